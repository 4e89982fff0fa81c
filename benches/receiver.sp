* KILAR receiver from power-up on PRBS7

.include ../spice/receiver.sp
.include ../spice/front_end.sp
.include ../spice/lowpass.sp
.include ../spice/averager.sp
.include ../spice/delay_line.sp
.include ../spice/charge_pump.sp
.include ../tests/cases/prbs7_103.sp

* Carrier peak current for 0.6 V at the high level
.param ipk = 4.7735m

* Supply ramp and bias
VDD vdd 0 pwl(0 0 1u {vdd})
IBIAS vdd ibias pwl(0 0 1u 10u)

* Reset, released through 1 kOhm
VRSTN rstn_source 0 pwl(0 0 2u 0 2.005u {vdd})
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

.save v(xrx.ref) v(xrx.fb) v(xrx.t16) v(xrx.t20) v(dout) v(rclk) v(vdd) i(VDD)
+ v(xrx.pwm) v(xrx.vctrl)

.control
set wr_singlescale
set wr_vecnames
tran 1n 103u 0 2n
rusage all > rusage.txt
let ref = v(xrx.ref)
let fb = v(xrx.fb)
let t16 = v(xrx.t16)
let t20 = v(xrx.t20)
let idd = -i(VDD)
let pwm = v(xrx.pwm)
let vctrl = v(xrx.vctrl)
wrdata receiver.dat ref fb t16 t20 dout rclk idd vdd pwm vctrl
.endc
.end
