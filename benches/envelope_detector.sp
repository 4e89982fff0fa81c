* KILAR envelope detector hold-node range

.include ../spice/envelope_detector.sp
.include ../spice/bias.sp
.include ../spice/lowpass.sp
.include ../spice/ota5t.sp

.param ipk = 4.7735m

* Supplies and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
XBIAS ibias vbn vbp vbin vdd 0 bias

* Tank
* The coil has Q of 20 and the rectifier load brings the tank to Q of 2.
LTANK rfin coil 1u
RCOIL coil 0 3.1416
CTANK rfin 0 253.3p
RLOAD rfin 0 139.63

* Carrier full, keyed down by the 30% index, then full again
* Each level lasts 4 us, several times the gate's 0.54 us bias time constant, so the hold
* node reaches its steady sawtooth before the window that measures it.
VAMPLITUDE amplitude 0 pwl(0 1 4u 1 4.001u 0.5385 8u 0.5385 8.001u 1 12u 1)
BDRIVE 0 rfin I = {ipk} * v(amplitude) * sin(2*pi*10e6*time)

* Detector with the front end's load on ENV
XDET rfin env vbin vbp vdd 0 envelope_detector
XLPF env lpf lpf lpf vbn vdd 0 lowpass
XCW1 env 0 cparasitic c=10f
.save v(env) v(xdet.hold)

.control
tran 0.5n 12u 0 0.5n

* Measure each level once settled
meas tran hold_full_min_v min v(xdet.hold) from=2u to=4u
meas tran hold_full_max_v max v(xdet.hold) from=2u to=4u
meas tran hold_low_min_v min v(xdet.hold) from=6u to=8u
meas tran hold_low_max_v max v(xdet.hold) from=6u to=8u

* Take the extremes over both keying edges too
meas tran hold_min_v min v(xdet.hold) from=2u to=12u
meas tran hold_max_v max v(xdet.hold) from=2u to=12u

* Print the envelope step at ENV
meas tran env_full avg v(env) from=3u to=4u
meas tran env_low avg v(env) from=7u to=8u
let step = (env_low - env_full) * 1000
echo "env_step_mv = $&step"
.endc
.end
