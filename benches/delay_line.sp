Delay line bench
.include ../spice/delay_line.sp

.param vctrl = {vdd}

* supplies and bias
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
IB 0 vbn 10u
XMB vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* control voltage and enable
* VCTRL ramps up from 0 in transient, because at slow_cold no operating point is
* found with VCTRL at VDD. .op and .noise take the DC value.
VC vctrl 0 dc {vctrl} ac 1 pwl(0 0 0.3u {vctrl})
VEN en 0 {vdd}
REN en dll_en 1k

* one 400 ns pulse through 1 kOhm, once the starving bias has settled
VP pwm_source 0 PULSE(0 {vdd} 1u 1n 1n 400n 20u)
RP pwm_source pwm 1k

XDUT pwm dll_en vctrl vbn ref t16 t18 t20 t36 vdd 0 delay_line

* phase detector and sampler clock loads
XLR qr ref vddl vddl vddl 0 sg13g2_dfrbpq_1
XL16 q16 t16 vddl vddl vddl 0 sg13g2_dfrbpq_1
XL18 q18 t18 vddl vddl vddl 0 sg13g2_dfrbpq_1
XL20 q20 t20 vddl vddl vddl 0 sg13g2_dfrbpq_1
XL36 q36 t36 vddl vddl vddl 0 sg13g2_dfrbpq_1

* noise stage at its switching point
* Its timing node is held at mid-supply by a source, and the source current is sensed
* as a voltage, so .noise gives the starving noise current directly.
XNZ vdd noise_out xdut.vns xdut.vps vdd 0 delay_stage
VHOLD xnz.slow 0 {vdd/2}
HSENSE sense 0 VHOLD 1

* Load the noise stage like any other
* Its output sits at the inverter's switching point, where no operating point is
* found at slow_cold unless the next stage loads it.
XNZLOAD noise_out noise_load xdut.vns xdut.vps vdd 0 delay_stage

.control
save v(vdd) v(ref) v(t16) v(t20) v(t36) i(VDD) vhold#branch
* A let vector lives in the plot of its analysis, so values kept across runs are set variables.
set target = 1e-6

* Minimum delay, VCTRL at VDD
tran 2n 2.6u 0 2n
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2
meas tran dmin trig v(ref) val=$&vh rise=1 targ v(t36) val=$&vh rise=1
meas tran wmin trig v(t36) val=$&vh rise=1 targ v(t36) val=$&vh fall=1
set vsup = $&vsup
set vh = $&vh
set dmin = $&dmin
set wmin = $&wmin

* Maximum delay, VCTRL at 0, run long enough to time a pulse at the 2 us limit
alterparam vctrl = 0
reset
tran 2n 4.2u 0 2n
meas tran dmax trig v(ref) val=$vh rise=1 targ v(t36) val=$vh rise=1
meas tran wmax trig v(t36) val=$vh rise=1 targ v(t36) val=$vh fall=1
let stop = dmax + 1.2e-6
set dmax = $&dmax
set wmax = $&wmax
set stop = $&stop

* Bisect for lock on 1/delay, which is linear in the line current
set vlow = 0
let glow = 1 / $dmax - 1 / $target
set glow = $&glow
set vhigh = $vsup
let ghigh = 1 / $dmin - 1 / $target
set ghigh = $&ghigh
foreach trial 1 2 3 4 5
  let vnext = ($vlow + $vhigh) / 2
  set vnext = $&vnext
  alterparam vctrl = $vnext
  reset
  tran 2n $stop 0 2n
  meas tran dnext trig v(ref) val=$vh rise=1 targ v(t36) val=$vh rise=1
  meas tran inext avg i(VDD) from=0.8u to=0.98u
  let gnext = 1 / dnext - 1 / $target
  let idle = -inext
  set idle = $&idle
  if gnext < 0
    set vlow = $vnext
    set glow = $&gnext
  else
    set vhigh = $vnext
    set ghigh = $&gnext
  end
end
echo "lock search: VCTRL between $vlow and $vhigh V"

* Lock point and line gain from the final bracket
let slope = ($ghigh - $glow) / ($vhigh - $vlow)
let vlock = $vlow - $glow / slope
let kdl = $target * $target * slope
set slope = $&slope
set vlock = $&vlock
set kdl = $&kdl

* Tap placement at lock
* The loop sets tap 36 one period after REF, so the samplers' error is each tap's delay
* less its share of tap 36's.
alterparam vctrl = $vlock
reset
tran 2n $stop 0 2n
meas tran d16 trig v(ref) val=$vh rise=1 targ v(t16) val=$vh rise=1
meas tran d20 trig v(ref) val=$vh rise=1 targ v(t20) val=$vh rise=1
meas tran d36 trig v(ref) val=$vh rise=1 targ v(t36) val=$vh rise=1
let tap16_error_ns = (d16 - d36 * 16 / 36) * 1e9
let tap20_error_ns = (d20 - d36 * 20 / 36) * 1e9
set tap16_error_ns = $&tap16_error_ns
set tap20_error_ns = $&tap20_error_ns

* Starving noise at 10 MHz, line biased at lock
alterparam vctrl = $vlock
reset
op
let istage = abs(vhold#branch)
set istage = $&istage
noise v(sense) VC lin 1 10meg 10meg
let si = onoise_spectrum^2
let sigma_stage = sqrt(si * $target / 36 / 2) / $istage

* Figures
let min_delay_ns = $dmin * 1e9
let max_delay_ns = $dmax * 1e9
let width_change_min_ns = $wmin * 1e9 - 400
let width_change_max_ns = $wmax * 1e9 - 400
let lock_vctrl_v = $vlock
let kdl_ns_per_mv = $kdl * 1e6
let loop_beta = 4e-6 * $kdl / 10e-12
let line_idle_ua = $idle * 1e6
print min_delay_ns max_delay_ns width_change_min_ns width_change_max_ns
print lock_vctrl_v kdl_ns_per_mv loop_beta line_idle_ua
let tap16_error_ns = $tap16_error_ns
let tap20_error_ns = $tap20_error_ns
print tap16_error_ns tap20_error_ns

* Jitter estimate from .noise
* ngspice devices are silent in transient, so the jitter at tap 20 is the starving
* noise current integrated over one stage delay, for 20 independent stages.
let jitter_tap20_ns_6sigma = 6 * sqrt(20) * sigma_stage * 1e9
print jitter_tap20_ns_6sigma
.endc
.end
