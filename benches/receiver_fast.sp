* KILAR receiver at 1.25 Mb/s from a locked state

.include ../spice/receiver.sp
.include ../spice/front_end.sp
.include ../spice/lowpass.sp
.include ../spice/averager.sp
.include ../spice/delay_line.sp
.include ../spice/charge_pump.sp
.include ../tests/cases/prbs7_fast.sp

* Carrier peak current for 0.6 V at the high level
.param ipk = 4.7735m

* Carrier phase at the bit boundaries
* The front-end bench finds its widest sliced pulses at 270 degrees (4.712389 rad) at typical
* and fast_hot.
.param carrier_phase = 4.712389

* Supply, bias and reset already settled
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VRSTN rstn_source 0 {vdd}
RRSTN rstn_source rstn 1k

* Tank
* The coil has Q of 20 and the rectifier load brings the tank to Q of 2.
LTANK rfin coil 1u
RCOIL coil 0 3.1416
CTANK rfin 0 253.3p
RLOAD rfin 0 139.63
Bdrive 0 rfin I = {ipk} * v(ask) * sin(2 * pi * 10e6 * time + {carrier_phase})

* Receiver and its output loads
XRX rfin ibias rstn dout rclk vdd 0 receiver
XLOAD1 dout_load dout vdd 0 sg13g2_inv_1
XLOAD2 rclk_load rclk vdd 0 sg13g2_inv_1

.include receiver_guards.sp

* Preset the state after start-up
* The slaves of the sequencer's last two flip-flops and of the swallower hold a one, so ACQ
* is low and the loop is enabled. The counter's second flip-flop is preset in master and
* slave with QB1 low, so the clock of the last two stays low from the first instant (a
* preset of QB1 alone let it rise 0.1 ns in), those slaves stay closed and their masters
* hold a one. VCTRL starts near an 800 ns line delay and the
* threshold at its settled value, so the loop only trims the delay. The comparator's
* latch is preset with PWM low, because with hysteresis it has two DC states and the
* operating point at full supply is not found without it.
.ic v(xrx.xseq.xen.slave)=0 v(xrx.xseq.dll_enb)=0 v(xrx.xseq.xacq.slave)=0 v(xrx.acq)=0
+ v(xrx.xsw.xarm.slave)=0 v(xrx.xsw.passb)=0 v(xrx.xseq.qb1)=0 v(xrx.xseq.xen.masterb)=0
+ v(xrx.xseq.xacq.masterb)=0 v(xrx.xseq.xc1.slave)=0 v(xrx.xseq.xc1.masterb)=0
+ v(xrx.vctrl)=0.55 v(xrx.xfe.vth)=0.60 v(xrx.xfe.xavg.avg)=0.60
+ v(xrx.xfe.xcmp.a)={vdd} v(xrx.xfe.xcmp.b)=0.54 v(xrx.xfe.xcmp.stage)={vdd} v(xrx.pwm)=0

.save v(xrx.ref) v(xrx.fb) v(xrx.t16) v(xrx.t20) v(dout) v(rclk) v(vdd) i(VDD)
+ v(xrx.pwm) v(xrx.vctrl)

.control
set wr_singlescale
set wr_vecnames
tran 1n 43.2u 0 2n
rusage all > rusage.txt
let ref = v(xrx.ref)
let fb = v(xrx.fb)
let t16 = v(xrx.t16)
let t20 = v(xrx.t20)
let idd = -i(VDD)
let pwm = v(xrx.pwm)
let vctrl = v(xrx.vctrl)

* Add the guarded nodes, their windows and the flip-flop clocks
let guard_ref = v(xrx.xline.xe2.slow)
let guard_t16 = v(xrx.xline.xs16.slow)
let guard_t20 = v(xrx.xline.xs20.slow)
let guard_t36 = v(xrx.xline.xs36.slow)
let guard_pwm = v(xrx.xfe.xcmp.stage)
let guard_edge_ref = v(xrx.ref)
let guard_edge_t16 = v(xrx.t16)
let guard_edge_t20 = v(xrx.t20)
let guard_edge_t36 = v(xrx.fb)
let line_low_v = line_low * v(vdd)
let line_high_v = line_high * v(vdd)
let edge_low_v = edge_low * v(vdd)
let edge_high_v = edge_high * v(vdd)
let stage_on = v(xrx.xsw.passb) gt (0.5 * v(vdd))
let stage_low_v = stage_low * v(vdd) * stage_on
let stage_high_v = stage_high * v(vdd) * stage_on
let sequencer_clock = v(xrx.xseq.pwmb)
let counter_bit0 = v(xrx.xseq.qb0)
let counter_bit1 = v(xrx.xseq.qb1)
let swallower_clock = v(xrx.xsw.refb)
let detector_reset = v(xrx.xpd.resetb)
wrdata receiver_fast.dat ref fb t16 t20 dout rclk idd vdd pwm vctrl guard_ref guard_t16 guard_t20
+ guard_t36 guard_pwm guard_edge_ref guard_edge_t16 guard_edge_t20 guard_edge_t36 line_low_v
+ line_high_v edge_low_v edge_high_v stage_low_v stage_high_v sequencer_clock
+ counter_bit0 counter_bit1 swallower_clock detector_reset
.endc
.end
