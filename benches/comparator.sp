* KILAR comparator trip points and delays

.include ../spice/comparator.sp
.include ../spice/bias.sp

* Threshold level near the front end's operating point
.param reference = 0.56
.param span = 0.04

* Supplies and bias
* The comparator has its own supply, so its current is read alone.
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
IBIAS vdd ibias 10u
XBIAS ibias vbn vbp vbin vdd 0 bias

* Threshold input on the averager's capacitor
VREF reference 0 {reference}
RREF reference inp 16k
XCREF inp 0 cap_cmim w=81.6u l=81.6u

* Signal input
* The 16 kOhm source stands for the low-pass output. The first sweep runs at 10 mV/us
* for the static trip points, the second at 0.75 mV/ns, the front end's crossing slope.
VRAMP ramp 0 pwl(0 {reference - span} 1u {reference - span} 9u {reference + span}
+ 17u {reference - span} 18u {reference - span} 18.107u {reference + span}
+ 19u {reference + span} 19.107u {reference - span} 20u {reference - span})
RRAMP ramp inn 16k
XCW inn 0 cparasitic c=10f

* Comparator with the front end's standard-cell load
XCMP inp inn out vbn vddc 0 comparator
XCLK outq out vdd vdd vdd 0 sg13g2_dfrbpq_1
XAND outa out vdd vdd 0 sg13g2_and2_1
.save v(inp) v(inn) v(out) v(vdd) i(VDDC)

.control
tran 0.5n 20u 0 0.5n
let half = v(vdd)[0] / 2
set half = $&half
let difference = v(inn) - v(inp)

* Start each time at zero, since a failed measure keeps its old value
let trip_rise_time = 0
let trip_fall_time = 0
let edge_down = 0
let edge_up = 0
let balance_up = 0
let balance_down = 0

* Find the trip points on the slow sweep
meas tran trip_rise_time when v(out)=$half fall=1 td=1u
meas tran trip_fall_time when v(out)=$half rise=1 td=9u
if (trip_rise_time < 1u | trip_rise_time > 9u | trip_fall_time < 9u | trip_fall_time > 17u)
  echo "error: no output edge on the slow sweep"
  quit 1
end
meas tran trip_rise find v(inn) at=$&trip_rise_time
meas tran trip_fall find v(inn) at=$&trip_fall_time
meas tran level find v(inp) at=$&trip_rise_time

* Time the edges from the input balance on the fast sweep
meas tran balance_up when difference=0 rise=1 td=18u
meas tran edge_down when v(out)=$half fall=1 td=18u
meas tran balance_down when difference=0 fall=1 td=19u
meas tran edge_up when v(out)=$half rise=1 td=19u
if (edge_down < 18u | edge_down > 19u | edge_up < 19u | edge_up > 20u | balance_up < 18u | balance_down < 19u)
  echo "error: no output edge on the fast sweep"
  quit 1
end

* Supply current over the slow sweep, both output states
meas tran supply avg i(VDDC) from=1u to=17u

* Print the figures
* The trip points are INN levels, on its rising and its falling sweep. A delay is named by
* the output edge.
let trip_rise_mv = trip_rise * 1e3
let trip_fall_mv = trip_fall * 1e3
let hysteresis_mv = (trip_rise - trip_fall) * 1e3
let offset_mv = ((trip_rise + trip_fall) / 2 - level) * 1e3
let delay_rise_ns = (edge_up - balance_down) * 1e9
let delay_fall_ns = (edge_down - balance_up) * 1e9
let delay_difference_ns = delay_rise_ns - delay_fall_ns
let supply_ua = -supply * 1e6
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_difference_ns = $&delay_difference_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
