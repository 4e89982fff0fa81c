* KILAR front end and sequencer from power-up

.include ../spice/front_end.sp
.include ../spice/lowpass.sp
.include ../spice/averager.sp
.include ../tests/cases/prbs7_103.sp

.param maxstep = 2n
.param guarded = 1
.csparam maxstep = {maxstep}

* Carrier peak current for 0.6 V at the high level
.param ipk = 4.7735m

* Supply ramp and bias
VDD vdd 0 pwl(0 0 1u {vdd})
IBIAS vdd ibias pwl(0 0 1u 10u)

* Reset, released through 1 kOhm
VRSTN rstn_source 0 pwl(0 0 2u 0 2.005u {vdd})
RRSTN rstn_source rstn 1k

* Tank
LTANK rfin coil 1u
RCOIL coil 0 3.1416
CTANK rfin 0 253.3p
RLOAD rfin 0 139.63
Bdrive 0 rfin I = {ipk} * v(ask) * sin(2 * pi * 10e6 * time)

* Bias, front end and sequencer
XBIAS ibias vbn vbp vbin vdd 0 bias
XFE rfin pwm acq vbn vbp vbin vdd 0 front_end
XSEQ pwm rstn acq dll_en vdd 0 sequencer
XGATE linein pwm dll_en vdd 0 sg13g2_and2_1
XCW1 pwm 0 cparasitic c=15f

* Step guard on the comparator's second stage
NSTAGE xfe.xcmp.stage vdd guard
* Its window is the receiver bench's, so the same edges are bounded.
.param stage_low = 0.1 stage_high = 0.9
.csparam stage_low = {stage_low}
.csparam stage_high = {stage_high}
.model guard step_guard vlo={stage_low * vdd} vhi={stage_high * vdd} von={0.5 * vdd}
+ hmax={guarded > 0 ? 0.2n : 1}

.save v(pwm) v(acq) v(dll_en) v(vdd) v(xfe.xcmp.stage) v(xseq.pwmb) v(xseq.qb0) v(xseq.qb1) v(xseq.q2)

.control
set wr_singlescale
set wr_vecnames
tran 1n 40u 0 $&maxstep
rusage all > rusage.txt
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran acq_fall when v(acq)=$&half fall=1
meas tran enable_rise when v(dll_en)=$&half rise=1
let acq_us = acq_fall * 1e6
let enable_us = enable_rise * 1e6
echo "acq_fall_us = $&acq_us"
echo "dll_en_rise_us = $&enable_us"
let guard_pwm = v(xfe.xcmp.stage)
let stage_low_v = stage_low * v(vdd)
let stage_high_v = stage_high * v(vdd)
let sequencer_clock = v(xseq.pwmb)
let counter_bit0 = v(xseq.qb0)
let counter_bit1 = v(xseq.qb1)
let q2 = v(xseq.q2)
wrdata reduced_receiver.dat guard_pwm stage_low_v stage_high_v pwm sequencer_clock
+ counter_bit0 counter_bit1 q2 acq dll_en vdd
.endc
.end
