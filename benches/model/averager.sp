* KILAR model bench: averager time constants and offset

* The bench sets level, the front end's settled threshold.
.param step = 0.01
.param low = {level - 0.115}
.param high = {level + 0.115}

* Supplies and bias
VDD vdd 0 {vdd}
IBIAS vdd vbn 10u
XMBIAS vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Small step from the comparator's level
* The 16 kOhm source stands for the low-pass output. A 10 mV step keeps the subthreshold
* follower near its linear range, so the fit gives the small-signal poles.
VSTEP step 0 pwl(0 {level} 1u {level} 1.01u {level + step})
RSTEP step in_step 16k
XSTEP in_step vth_step vth_step acq vbn vdd 0 averager

* DC input at the same level for the offset of each mode
VLEVEL level 0 {level}
RLEVEL level in_level 16k
XLEVEL in_level vth_level vth_level acq vbn vdd 0 averager
* Zeros at the front end's swing for the offset under ripple
* The filtered envelope of a zero bit is low while the carrier is high.
VZEROS zeros 0 pwl(0 {high} 100n {low} 500n {low} 600n {high} 1000n {high}) r=0
RZEROS zeros in_zeros 16k
XZEROS in_zeros vth_zeros vth_zeros acq vbn vdd 0 averager
VACQ acq_source 0 dc 0
RACQ acq_source acq 1k

.ic v(vth_step)={level} v(xstep.avg)={level} v(vth_level)={level} v(xlevel.avg)={level}
+ v(vth_zeros)={level} v(xzeros.avg)={level}

* Allow a long first Newton solve, as the averager's own bench does
.options itl1=500

.control
set wr_singlescale
set wr_vecnames

* Normal mode
tran 10n 41u 0 10n
meas tran offset_normal avg v(vth_level) from=31u to=41u
meas tran input_normal avg v(in_level) from=31u to=41u
let offset_mv = (offset_normal - input_normal) * 1e3
echo "offset_mv = $&offset_mv"
meas tran ripple_vth avg v(vth_zeros) from=31u to=41u
meas tran ripple_input avg v(in_zeros) from=31u to=41u
let ripple_offset_mv = (ripple_vth - ripple_input) * 1e3
echo "ripple_offset_mv = $&ripple_offset_mv"
let input = v(in_step)
let vth = v(vth_step)
wrdata averager_normal.dat input vth

* Acquisition
alter VACQ dc = {vdd}
tran 10n 11u 0 10n
meas tran offset_acquire avg v(vth_level) from=6u to=11u
meas tran input_acquire avg v(in_level) from=6u to=11u
let acquisition_offset_mv = (offset_acquire - input_acquire) * 1e3
echo "acquisition_offset_mv = $&acquisition_offset_mv"
let input = v(in_step)
let vth = v(vth_step)
wrdata averager_acquire.dat input vth
rusage totiter
.endc
.end
