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
Bdrive 0 rfin I = {ipk} * v(ask) * sin(2 * pi * 10e6 * time)

* Receiver and its output loads
XRX rfin ibias rstn dout rclk vdd 0 receiver
XLOAD1 dout_load dout vdd 0 sg13g2_inv_1
XLOAD2 rclk_load rclk vdd 0 sg13g2_inv_1

* Preset the state after start-up
* The sequencer and swallower flip-flops hold a one on their slave node (net5), so
* ACQ is low and the loop is enabled. VCTRL starts near an 800 ns line delay and the
* threshold at its settled value, so the loop only trims the delay. The comparator's
* latch is preset with PWM low, because with hysteresis it has two DC states and the
* operating point at full supply is not found without it.
.ic v(xrx.xseq.xen.net5)={vdd} v(xrx.xseq.xen.net2)=0 v(xrx.xseq.xen.net1)=0
+ v(xrx.xseq.xacq.net5)={vdd} v(xrx.xseq.xacq.net2)=0 v(xrx.xseq.xacq.net1)=0
+ v(xrx.xsw.xarm.net5)={vdd} v(xrx.xsw.xarm.net2)=0 v(xrx.xsw.xarm.net1)=0
+ v(xrx.vctrl)=0.55 v(xrx.xfe.vth)=0.60 v(xrx.xfe.xavg.avg)=0.60
+ v(xrx.xfe.xcmp.a)={vdd} v(xrx.xfe.xcmp.b)=0.54 v(xrx.xfe.xcmp.stage)={vdd} v(xrx.pwm)=0

.save v(xrx.ref) v(xrx.fb) v(xrx.t16) v(xrx.t20) v(dout) v(rclk) v(vdd) i(VDD)
+ v(xrx.pwm) v(xrx.vctrl)

.control
set wr_singlescale
set wr_vecnames
tran 1n 51.2u 0 2n
rusage all > rusage.txt
let ref = v(xrx.ref)
let fb = v(xrx.fb)
let t16 = v(xrx.t16)
let t20 = v(xrx.t20)
let idd = -i(VDD)
let pwm = v(xrx.pwm)
let vctrl = v(xrx.vctrl)
wrdata receiver_fast.dat ref fb t16 t20 dout rclk idd vdd pwm vctrl
.endc
.end
