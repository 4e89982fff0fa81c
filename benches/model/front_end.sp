* KILAR model bench: extracted front end on the front-end pattern

.param phase = 0
.param prerun = 1 acquire = 1 held = 0
* Node presets at a bit boundary, replaced by the first run
.param vth0 = 0.55 avg0 = 0.55 lpf0 = 0.62 mid0 = 0.62 env0 = 0.64 hold0 = 0.68
.param ipk = 4.7735m

* Supplies and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias dc 10u ac 1
XBIAS ibias vbn vbp vbin vdd 0 bias

* Tank
* The coil has Q of 20 and the rectifier load brings the tank to Q of 2.
LTANK rfin coil 1u
RCOIL coil 0 3.1416
CTANK rfin 0 253.3p
RLOAD rfin 0 139.63

* Zeros for the first run
VZERO zeros 0 pwl(0n 0.5385 1n 1 500n 1 501n 0.5385 1000n 0.5385) r=0
BAMPLITUDE amplitude 0 V = {prerun} * v(zeros) + (1 - {prerun}) * v(ask)
Bdrive 0 rfin I = {ipk} * v(amplitude) * sin(2*pi*10e6*time + {phase})

* Front end
XFE rfin pwm acq vbn vbp vbin vdd 0 front_end
VACQ acqsrc 0 {vdd * acquire}
RACQ acqsrc acq 1k

* Hold the threshold through the lead-in bits
* Every run after the first starts with an empty tank, whose first bit lifts the low-pass
* output by about 20 mV and would pump the threshold up by 2 to 4 mV for the next 10 us.
* The threshold is therefore held at its preset for the three lead-in zeros, while the tank,
* detector and low-pass reach their own steady state.
VRELEASE release 0 pwl(0 {held} 3u {held} 3.001u 0)
VHOLD vthhold 0 {vth0}
SHOLD xfe.vth vthhold release 0 threshold_hold
.model threshold_hold sw vt=0.5 vh=0.1 ron=10 roff=1e14

* Standard-cell load on PWM
XCLK pwmq pwm vdd vdd vdd 0 sg13g2_dfrbpq_1
XAND pwma pwm vdd vdd 0 sg13g2_and2_1

* Start at a bit boundary from the state that the previous run settled
.ic v(xfe.vth)={vth0} v(xfe.xavg.avg)={avg0} v(xfe.lpf)={lpf0} v(xfe.xlpf.mid)={mid0}
+ v(xfe.env)={env0} v(xfe.xdet.hold)={hold0}
.save v(pwm) v(xfe.vth) v(vdd) v(xfe.lpf) v(xfe.xavg.avg) v(xfe.xlpf.mid) v(xfe.env) v(xfe.xdet.hold)
+ v(xfe.xdet.gate) v(rfin)

.control
set wr_singlescale
set wr_vecnames

* Acquire on zeros
tran 0.5n 6.01u 0 0.5n
meas tran lpf_mean avg v(xfe.lpf) from=5u to=6u
meas tran avg_end find v(xfe.xavg.avg) at=6u
meas tran lpf_end find v(xfe.lpf) at=6u
meas tran mid_end find v(xfe.xlpf.mid) at=6u
meas tran env_end find v(xfe.env) at=6u
meas tran hold_end find v(xfe.xdet.hold) at=6u

* Settle in normal mode from the mean of the low-pass output
* The release of ACQ kicks the threshold by 10 to 20 mV, and the normal-mode time constant is
* 6 to 16 us, so a threshold left to recover from the kick was still 1 to 8 mV short after
* 18 us. Starting from the input mean leaves only the normal-mode offset to settle.
alterparam acquire = 0
alterparam held = 1
alterparam vth0 = $&lpf_mean
alterparam avg0 = $&avg_end
alterparam lpf0 = $&lpf_end
alterparam mid0 = $&mid_end
alterparam env0 = $&env_end
alterparam hold0 = $&hold_end
rusage totiter
reset
tran 0.5n 18.01u 0 0.5n
* Read the threshold at the bit boundaries, where the pattern runs release it
* The comparator's input pair couples about 6% of the low-pass swing into VTH, so VTH's level
* depends on the point of the bit: at a boundary it sits about 6 mV above its mean over the
* bit. Each window averages VTH at its three boundaries.
let windows = vector(3)
set index = 0
foreach start 9 12 15
  let total = 0
  foreach bit 0 1 2
    let boundary = ($start + $bit) * 1e-6
    meas tran boundary_vth find v(xfe.vth) at=$&boundary
    let total = total + boundary_vth
  end
  let windows[$index] = total / 3
  let next = $index + 1
  set index = $&next
end
let half = v(vdd)[0] / 2
set half = $&half
let vth_early = windows[0]
let vth_middle = windows[1]
let vth_settled = windows[2]
if vth_settled < 0.1
  echo "error: threshold did not settle"
  quit 1
end

* Extrapolate to the final threshold
* Aitken's extrapolation of the three windows removes what is left of the offset's
* approach. A ratio outside 0 to 0.9 means no steady approach, and the last average is kept.
let step_early = vth_middle - vth_early
let step_late = vth_settled - vth_middle
let ratio = 0
if abs(step_early) > 1e-6
  let ratio = step_late / step_early
end
if ratio > 0 & ratio < 0.9
  let vth_settled = vth_settled + step_late * ratio / (1 - ratio)
end
echo "vth_settled_v = $&vth_settled"

* Keep the threshold's mean over the last window for the block decks' operating level
meas tran vth_mean avg v(xfe.vth) from=15u to=18u
echo "vth_mean_v = $&vth_mean"
meas tran vth_end find v(xfe.vth) at=18u
meas tran avg_end find v(xfe.xavg.avg) at=18u
meas tran lpf_end find v(xfe.lpf) at=18u
meas tran mid_end find v(xfe.xlpf.mid) at=18u
meas tran env_end find v(xfe.env) at=18u
meas tran hold_end find v(xfe.xdet.hold) at=18u
set preset = ( vth0 $&vth_settled avg0 $&avg_end lpf0 $&lpf_end mid0 $&mid_end env0 $&env_end hold0 $&hold_end )
set slope = 0
set index = 0

* Run the pattern at each carrier phase
* Each phase is released at its own settled threshold. Bits 7, 8 and 11 follow as many 40% as
* 60% ones, so a settled VTH is back at its released value where they start, and a miss there
* decays with the normal-mode time constant to about half at those bits. A phase that misses
* by more than 0.25 mV runs again from its corrected release, which starts the next phase.
set release = $&vth_settled
foreach angle 0 90 180 270
  alterparam prerun = 0
  alterparam avg0 = $preset[4]
  alterparam lpf0 = $preset[6]
  alterparam mid0 = $preset[8]
  alterparam env0 = $preset[10]
  alterparam hold0 = $preset[12]
  let radians = $angle * pi / 180
  alterparam phase = $&radians
  repeat 3
    alterparam vth0 = $release
    rusage totiter
    reset
    tran 0.5n 12u 0 0.5n
    let balanced = 0
    foreach start 7u 8u 11u
      meas tran start_vth find v(xfe.vth) at=$start
      let balanced = balanced + start_vth / 3
    end
    let miss = balanced - $release
    if abs(miss) < 0.25e-3
      break
    end
    let corrected = $release + 2 * miss
    set release = $&corrected
  end

  * Slope at the comparator input, first phase only
  if $index eq 0
    let difference = v(xfe.lpf) - v(xfe.vth)
    meas tran cross_fall when difference=0 fall=1 td=4u
    meas tran cross_rise when difference=0 rise=1 td=4u
    let rate = deriv(difference)
    meas tran slope_fall find rate at=cross_fall
    meas tran slope_rise find rate at=cross_rise
    let slope = (abs(slope_fall) + abs(slope_rise)) / 2
    set slope = $&slope
  end

  * Waveforms for the post script
  let pwm = v(pwm)
  let vth = v(xfe.vth)
  let vdd = v(vdd)
  let lpf = v(xfe.lpf)
  let env = v(xfe.env)
  let hold = v(xfe.xdet.hold)
  let gate = v(xfe.xdet.gate)
  let rfin = v(rfin)
  wrdata front_end_phase{$index}.dat pwm vth vdd lpf env hold gate rfin
  let next = $index + 1
  set index = $&next
end


* Jitter estimate from .noise
* ngspice devices are silent in transient, so the edge jitter is the rms noise at the
* comparator input from .noise over the crossing slope, given at 6 sigma an edge.
alterparam held = 0
rusage totiter
reset
save all
noise v(xfe.lpf, xfe.vth) IBIAS dec 20 1k 100meg
let jitter = 6 * onoise_total / $slope * 1e9
echo "jitter_estimate_ns = $&jitter"
let slope_mv_per_ns = $slope * 1e-6
echo "slope_mv_per_ns = $&slope_mv_per_ns"
rusage totiter
.endc
.end
