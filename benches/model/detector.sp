* KILAR model bench: envelope detector attack and decay

.param ipk = 4.7735m

* Supplies and bias
* The detector has its own supply, so the pull-up current is read alone.
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdd ibias 10u
XBIAS ibias vbn vbp vbin vdd 0 bias

* Tank
* The coil has Q of 20 and the rectifier load brings the tank to Q of 2.
LTANK rfin coil 1u
RCOIL coil 0 3.1416
CTANK rfin 0 253.3p
RLOAD rfin 0 139.63

* Carrier full, then keyed at each quarter of the carrier period in turn
* The first 4 us let the gate's 0.54 us bias time constant settle. The pulses that follow are
* 400 to 600 ns long and start and end at 0, 90, 180 and 270 degrees of the carrier, so the fit
* sees the attack and the hold node's slew at every phase that the front-end bench keys.
VAMPLITUDE amplitude 0 pwl(0 1 4u 1 4.001u 0.5385 4.525u 0.5385 4.526u 1 5u 1 5.001u 0.5385
+ 5.55u 0.5385 5.551u 1 6.15u 1 6.151u 0.5385 6.575u 0.5385 6.576u 1 7.075u 1 7.076u 0.5385
+ 7.6u 0.5385 7.601u 1 8.025u 1 8.026u 0.5385 8.65u 0.5385 8.651u 1 9.2u 1 9.201u 0.5385
+ 9.775u 0.5385 9.776u 1 10.25u 1 10.251u 0.5385 11u 0.5385)
BDRIVE 0 rfin I = {ipk} * v(amplitude) * sin(2*pi*10e6*time)

* Detector with the front end's load on ENV
XDET rfin env vbin vbp vddd 0 envelope_detector
XLPF env lpf lpf lpf vbn vdd 0 lowpass
XCW1 env 0 cparasitic c=10f
.save v(rfin) v(xdet.gate) v(xdet.hold) v(env) v(vbin) i(VDDD)

.control
* Pull-up current and bias with the carrier off, as the drive is zero at time zero
op
let pullup_ua = -i(VDDD) * 1e6
let vbin_v = v(vbin)
let hold_idle_v = v(xdet.hold)
echo "pullup_ua = $&pullup_ua"
echo "vbin_v = $&vbin_v"
echo "hold_idle_v = $&hold_idle_v"

* Keyed carrier for the attack and decay fit
tran 0.25n 11u 3u 0.25n
set wr_singlescale
set wr_vecnames
let rfin = v(rfin)
let gate = v(xdet.gate)
let hold = v(xdet.hold)
let env = v(env)
wrdata detector.dat rfin gate hold env
rusage totiter
.endc
.end
