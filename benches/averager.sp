* KILAR averager loop gain, settling and wander

.include ../spice/averager.sp
.include ../spice/ota5t_acquire.sp

.param low = 0.40
.param high = 0.63
.param middle = {(low + high) / 2}
.param level = 0.55

* Supplies and bias
VDD vdd 0 {vdd}
IBIAS vdd vbn 10u
XMBIAS vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Steps for the settling runs
* The 16 kOhm source stands for the low-pass output.
VSTEP step 0 pwl(0 {middle} 1u {middle} 1.1u {middle + 0.05})
RSTEP step in_step 16k
XSTEP in_step vth_step vth_step acq_step vbn vdd 0 averager
VACQ acq_source 0 dc 0
RACQ acq_source acq_step 1k

* DC input at the comparator's level for the offsets
* It shares ACQ with the step, so each settling run also gives the offset of its mode.
VLEVEL level 0 {level}
RLEVEL level in_level 16k
XLEVEL in_level vth_level vth_level acq_step vbn vdd 0 averager

* Zeros with one 40% one in the middle
* The filtered envelope is low while the carrier is high.
VPATTERN pattern 0 pwl(
+ 0n {high} 100n {low} 500n {low} 600n {high} 1000n {high} 1100n {low} 1500n {low} 1600n
+ {high} 2000n {high} 2100n {low} 2400n {low} 2500n {high} 3000n {high} 3100n {low} 3500n
+ {low} 3600n {high} 4000n {high} 4100n {low} 4500n {low} 4600n {high} 5000n {high} 5100n
+ {low} 5500n {low} 5600n {high} 6000n {high} 6100n {low} 6500n {low} 6600n {high} 7000n
+ {high} 7100n {low} 7500n {low} 7600n {high} )
RPATTERN pattern in_pattern 16k
XPATTERN in_pattern vth_pattern vth_pattern 0 vbn vdd 0 averager

* Zeros alone, the reference for the wander
VZEROS zeros 0 pwl(0 {high} 100n {low} 500n {low} 600n {high} 1000n {high}) r=0
RZEROS zeros in_zeros 16k
XZEROS in_zeros vth_zeros vth_zeros 0 vbn vdd 0 averager

* Start every transient averager at its input level
.ic v(vth_pattern)={middle} v(xpattern.avg)={middle} v(vth_zeros)={middle} v(xzeros.avg)={middle}
+ v(vth_step)={middle} v(xstep.avg)={middle} v(vth_level)={level} v(xlevel.avg)={level}

* Loop gain, normal and acquisition
* Each loop is opened at the averager's BACK port, so the whole averager is measured. A 1 GH
* coil closes the loop at DC and a 1 F capacitor injects the test signal. A 1 H coil
* resonated with the 10 pF near 50 kHz, above the normal loop's crossing near 20 kHz.
VIN in_loop 0 {middle}
XNORMAL in_loop out_normal loop_normal 0 vbn vdd 0 averager
LNORMAL out_normal loop_normal 1g
CNORMAL loop_normal inject 1
XFAST in_loop out_fast loop_fast vdd vbn vdd 0 averager
LFAST out_fast loop_fast 1g
CFAST loop_fast inject 1
VINJECT inject 0 dc 0 ac 1

* Allow a long first Newton solve
* The six followers' 110 nA tails and long mirrors converge slowly. At slow_cold the
* operating point needs about 200 iterations, and gmin and source stepping, which take
* over after the default 100, settle on a false state. At ss, 0 C and 1.08 V with
* best-case passives 500 were not enough, and the transient operating point that took over
* left both loops without a crossing and VTH 22 mV off after 41 us.
.options itl1=2000

.control
* A failed meas leaves its vector alone, so every figure starts at this mark
let missing = 1e9

ac dec 50 10 100meg

* Phase margin in both modes
let loop_normal = -v(out_normal) / v(loop_normal)
let loop_fast = -v(out_fast) / v(loop_fast)
let mag_normal = db(loop_normal)
let mag_fast = db(loop_fast)
let phase_normal = 180 + cph(loop_normal) * 180 / pi
let phase_fast = 180 + cph(loop_fast) * 180 / pi
let margin_normal = missing
let margin_fast = missing
meas ac margin_normal find phase_normal when mag_normal = 0 fall=1
meas ac margin_fast find phase_fast when mag_fast = 0 fall=1
if margin_normal < missing & margin_fast < missing
  let worst = margin_normal
  if margin_fast < worst
    let worst = margin_fast
  end
  echo "phase_margin_deg = $&worst"
else
  echo "error: a loop has no unity-gain crossing"
end

* Step settling and offset, normal mode
tran 10n 41u
let target = v(step)[0] + 0.05 * 0.632
let level_error = v(vth_level) - v(in_level)
let reach_normal = missing
let offset_normal = missing
meas tran reach_normal when v(vth_step)=$&target rise=1
meas tran offset_normal avg level_error from=31u to=41u
if reach_normal < missing
  let tau_normal = (reach_normal - 1.05e-6) * 1e6
  echo "tau_normal_us = $&tau_normal"
else
  echo "error: the normal step never reached its 63% point"
end
if offset_normal < missing
  let offset = offset_normal * 1e3
  echo "offset_mv = $&offset"
else
  echo "error: no normal-mode offset"
end

* Step settling and offset, acquisition
alter VACQ dc = {vdd}
tran 10n 11u
let target = v(step)[0] + 0.05 * 0.632
let level_error = v(vth_level) - v(in_level)
let reach_fast = missing
let offset_fast = missing
meas tran reach_fast when v(vth_step)=$&target rise=1
meas tran offset_fast avg level_error from=6u to=11u
if reach_fast < missing
  let tau_fast = (reach_fast - 1.05e-6) * 1e6
  echo "tau_acquire_us = $&tau_fast"
else
  echo "error: the acquisition step never reached its 63% point"
end
if offset_fast < missing
  let offset = offset_fast * 1e3
  echo "acquisition_offset_mv = $&offset"
else
  echo "error: no acquisition offset"
end

* Wander after a 40% one, before the next one
let moved = v(vth_pattern) - v(vth_zeros)
let wander_peak = missing
meas tran wander_peak max moved from=2u to=8u
if wander_peak < missing
  let wander = wander_peak * 1e3
  echo "wander_mv = $&wander"
else
  echo "error: no wander"
end
.endc
.end
