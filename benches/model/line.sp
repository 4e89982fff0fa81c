* KILAR model bench: delay-line stage delay, gain and noise

.param vctrl = 0

* Supplies and bias
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
IB 0 vbn 10u
XMB vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Control voltage and enable
* VCTRL ramps up from 0 in transient, because at slow_cold no operating point is found with
* VCTRL at VDD. .op and .noise take the DC value.
VC vctrl 0 dc {vctrl} ac 1 pwl(0 0 0.3u {vctrl})
VEN en 0 {vdd}
REN en dll_en 1k

* One 400 ns pulse through 1 kOhm, once the starving bias has settled
VP pwm_source 0 PULSE(0 {vdd} 1u 1n 1n 400n 20u)
RP pwm_source pwm 1k

XDUT pwm dll_en vctrl vbn ref t16 t18 t20 t36 vdd 0 delay_line

* Phase detector and sampler clock loads
XLR qr ref vddl vddl vddl 0 sg13g2_dfrbpq_1
XL16 q16 t16 vddl vddl vddl 0 sg13g2_dfrbpq_1
XL18 q18 t18 vddl vddl vddl 0 sg13g2_dfrbpq_1
XL20 q20 t20 vddl vddl vddl 0 sg13g2_dfrbpq_1
XL36 q36 t36 vddl vddl vddl 0 sg13g2_dfrbpq_1

* Noise stage at its switching point
* Its timing node is held at mid-supply by a source whose current is sensed as a voltage, so
* .noise gives the starving noise current directly. The next stage loads it.
XNZ vdd noise_out xdut.vns xdut.vps vdd 0 delay_stage
VHOLD xnz.slow 0 {vdd/2}
HSENSE sense 0 VHOLD 1
XNZLOAD noise_out noise_load xdut.vns xdut.vps vdd 0 delay_stage

.control
save v(vdd) v(ref) v(t16) v(t20) v(t36) vhold#branch
set target = 1e-6

* Loop capacitor empty, VCTRL at 0
tran 2n 3.4u 0 2n
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2
meas tran dmax trig v(ref) val=$&vh rise=1 targ v(t36) val=$&vh rise=1
let stage_delay_ns = dmax / 36 * 1e9
echo "stage_delay_ns = $&stage_delay_ns"
set vh = $&vh
set dmax = $&dmax

* Second point at mid-supply, then two secant steps on 1/delay for the lock point
* The line current, and so 1/delay, is close to linear in VCTRL near lock.
let vmid = vsup / 2
set vmid = $&vmid
alterparam vctrl = $vmid
rusage totiter
reset
tran 2n 2.4u 0 2n
meas tran dmid trig v(ref) val=$vh rise=1 targ v(t36) val=$vh rise=1
let slope = (1 / dmid - 1 / $dmax) / $vmid
let vfirst = $vmid + (1 / $target - 1 / dmid) / slope
set vfirst = $&vfirst
set dmid = $&dmid
alterparam vctrl = $vfirst
rusage totiter
reset
tran 2n 2.4u 0 2n
meas tran dfirst trig v(ref) val=$vh rise=1 targ v(t36) val=$vh rise=1
let slope = (1 / dfirst - 1 / $dmid) / ($vfirst - $vmid)
let vlock = $vfirst + (1 / $target - 1 / dfirst) / slope
set vlock = $&vlock
set slope = $&slope
alterparam vctrl = $vlock
rusage totiter
reset
tran 2n 2.4u 0 2n
meas tran d16 trig v(ref) val=$vh rise=1 targ v(t16) val=$vh rise=1
meas tran d20 trig v(ref) val=$vh rise=1 targ v(t20) val=$vh rise=1
meas tran d36 trig v(ref) val=$vh rise=1 targ v(t36) val=$vh rise=1
let kdl_ns_per_mv = $target * $target * $slope * 1e6
let lock_vctrl_v = $vlock
let lock_delay_ns = d36 * 1e9
let tap16_error_ns = (d16 - d36 * 16 / 36) * 1e9
let tap20_error_ns = (d20 - d36 * 20 / 36) * 1e9
echo "lock_vctrl_v = $&lock_vctrl_v"
echo "lock_delay_ns = $&lock_delay_ns"
echo "kdl_ns_per_mv = $&kdl_ns_per_mv"
echo "tap16_error_ns = $&tap16_error_ns"
echo "tap20_error_ns = $&tap20_error_ns"

* Starving noise at 10 MHz, line biased at the lock point
op
let istage = abs(vhold#branch)
set istage = $&istage
noise v(sense) VC lin 1 10meg 10meg
let si = onoise_spectrum^2
let sigma_stage = sqrt(si * $target / 36 / 2) / $istage
let line_jitter_ns = 6 * sqrt(20) * sigma_stage * 1e9
echo "line_jitter_ns = $&line_jitter_ns"
rusage totiter
.endc
.end
