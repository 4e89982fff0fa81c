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

* Carrier full, keyed down by the 30% index, then full again
* The first 4 us let the gate's 0.54 us bias time constant settle. The later steps give
* the attack on a full carrier and the slew of the hold node when the carrier drops.
VAMPLITUDE amplitude 0 pwl(0 1 4u 1 4.001u 0.5385 5u 0.5385 5.001u 1 5.6u 1 5.601u 0.5385
+ 6u 0.5385 6.001u 1 6.4u 1 6.401u 0.5385 7u 0.5385 7.001u 1 7.5u 1 7.501u 0.5385 9u 0.5385)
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
tran 0.25n 9u 3u 0.25n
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
