* KILAR model bench: comparator trip points and delays

* The bench sets reference, the front end's settled threshold.
.param near = 0.012
.param far = 0.06

* Supplies and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
XBIAS ibias vbn vbp vbin vdd 0 bias

* Threshold input on the averager's capacitor
VREF reference 0 {reference}
RREF reference inp 16k
XCREF inp 0 cap_cmim w=81.6u l=81.6u

* Signal input
* A sweep at 2 mV/us up and down gives the static trip points, within 0.2 mV of delay. Ramps at
* 0.65 mV/ns, the front end's crossing slope, and at half of it, which a 15% index gives, then
* time the output from the trip points. They span 60 mV either side, so the overdrive keeps
* growing through the delay as it does on the filtered envelope.
VRAMP ramp 0 pwl(0 {reference - near} 1u {reference - near} 13u {reference + near}
+ 14u {reference + near} 26u {reference - near} 27u {reference - far} 28u {reference - far}
+ 28.184615u {reference + far} 29u {reference + far} 29.184615u {reference - far}
+ 30u {reference - far} 30.369231u {reference + far} 31.5u {reference + far}
+ 31.869231u {reference - far} 33u {reference - far})
RRAMP ramp inn 16k
XCW inn 0 cparasitic c=10f

* Comparator with the front end's standard-cell load
XCMP inp inn out vbn vdd 0 comparator
XCLK outq out vdd vdd vdd 0 sg13g2_dfrbpq_1
XAND outa out vdd vdd 0 sg13g2_and2_1
.save v(inp) v(inn) v(out) v(vdd)

.control
tran 0.5n 33u 0 1n
set wr_singlescale
set wr_vecnames
let inp = v(inp)
let inn = v(inn)
let out = v(out)
let vdd = v(vdd)
wrdata comparator.dat inp inn out vdd
rusage totiter
.endc
.end
