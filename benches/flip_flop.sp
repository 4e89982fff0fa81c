* KILAR flip-flop timing and retention

* Data-to-clock times of the two capture edges, at the sources
.param plain_rise = 1.5n
.param plain_fall = 1.5n
.param reset_rise = 1.5n
.param reset_fall = 1.5n

* Source ramps and reset pulse
.param clock_ramp = 1n
.param data_ramp = 0.5n
.param pulse = 0.3n

VDD vdd 0 {vdd}

* Clock
* Each source drives a kit inverter, so the pins see gate edges. The pins rise near 2, 6, 10,
* 14, 18, 22 and 30 ns and at 40.032 us, and fall 2 ns after each of these but the last two.
* The clock then stops high and low for 20 us each, with one stored value and then the other.
VCLOCK clock_source 0 pwl(0 {vdd} 1n {vdd} 2n 0 3n 0 4n {vdd} 5n {vdd} 6n 0 7n 0 8n {vdd}
+ 9n {vdd} 10n 0 11n 0 12n {vdd} 13n {vdd} 14n 0 15n 0 16n {vdd} 17n {vdd} 18n 0 19n 0 20n {vdd}
+ 21n {vdd} 22n 0 23n 0 24n {vdd} 29n {vdd} 30n 0 20.029u 0 20.030u {vdd}
+ 40.031u {vdd} 40.032u 0 60.031u 0 60.032u {vdd})

* Data
* D rises ahead of the 6 ns edge and falls ahead of the 14 ns edge, by the times above. It is
* high for the edges at 18, 22 and 30 ns and low for the one at 40.032 us, and it takes the
* other value while the clock is stopped, so each latch holds against its input.
VDATA1 data_source1 0 pwl(0 {vdd} {6n - plain_rise - data_ramp} {vdd} {6n - plain_rise} 0
+ {14n - plain_fall - data_ramp} 0 {14n - plain_fall} {vdd} 16n {vdd} {16n + data_ramp} 0
+ 31n 0 {31n + data_ramp} {vdd} 40.034u {vdd} {40.034u + data_ramp} 0)
VDATA2 data_source2 0 pwl(0 {vdd} {6n - reset_rise - data_ramp} {vdd} {6n - reset_rise} 0
+ {14n - reset_fall - data_ramp} 0 {14n - reset_fall} {vdd} 16n {vdd} {16n + data_ramp} 0
+ 31n 0 {31n + data_ramp} {vdd} 40.034u {vdd} {40.034u + data_ramp} 0)

* Reset
* RESET_B is low for the first ns, then pulses low at 19 ns with the clock high and at 25 ns
* with the clock low, each time with Q high.
VRESET reset_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 19n 0 19.1n {vdd} {19.1n + pulse} {vdd}
+ {19.2n + pulse} 0 25n 0 25.1n {vdd} {25.1n + pulse} {vdd} {25.2n + pulse} 0)

XICLOCK1 clock1 clock_source vdd 0 sg13g2_inv_1
XICLOCK2 clock2 clock_source vdd 0 sg13g2_inv_1
XIDATA1 data1 data_source1 vdd 0 sg13g2_inv_1
XIDATA2 data2 data_source2 vdd 0 sg13g2_inv_1
XIRESET reset_b reset_source vdd 0 sg13g2_inv_1

* Cells under test with wire loads and one kit inverter on Q
XPLAIN q1 qn1 clock1 data1 vdd 0 flip_flop
XRESET q2 qn2 clock2 data2 reset_b vdd 0 flip_flop_reset
XLOAD1 load1 q1 vdd 0 sg13g2_inv_1
XLOAD2 load2 q2 vdd 0 sg13g2_inv_1
CCLOCK1 clock1 0 3f
CCLOCK2 clock2 0 3f
CQ1 q1 0 3f
CQ2 q2 0 3f
CQN1 qn1 0 3f
CQN2 qn2 0 3f

* Step guards on every pin
* They hold the step to 5 ps through each edge, so the figures are read to about 1 ps while
* the 20 us holds run with long steps.
NGCLOCK1 clock1 edge_guard
NGCLOCK2 clock2 edge_guard
NGDATA1 data1 edge_guard
NGDATA2 data2 edge_guard
NGRESET reset_b edge_guard
NGQ1 q1 edge_guard
NGQ2 q2 edge_guard
.model edge_guard step_guard vlo={0.1 * vdd} vhi={0.9 * vdd} hmax=5p

.save v(vdd) v(clock1) v(clock2) v(data1) v(data2) v(reset_b) v(q1) v(q2)

.control
* Keep the search state in the constants plot, which outlives each run
setplot const
let low = unitvec(4) * -1e-9
let high = unitvec(4) * 1.5e-9
let trial = unitvec(4) * -1e-9
let pass = unitvec(2) * 0

* Run the whole sequence with the data well ahead of the clock
echo "flip_flop: timing at 1.5 ns data lead and 20 us holds"
tran 1p 80.04u 0 5n
let half = v(vdd)[0] / 2
let rail = v(vdd)[0]
set half = "$&half"

* Time the clock edges and Q at the capture edges
meas tran edge_one1 when v(clock1)=$half rise=2
meas tran edge_zero1 when v(clock1)=$half rise=4
meas tran edge_one2 when v(clock2)=$half rise=2
meas tran edge_zero2 when v(clock2)=$half rise=4
meas tran q_rise1 when v(q1)=$half rise=1 td=5n
meas tran q_fall1 when v(q1)=$half fall=1 td=13n
meas tran q_rise2 when v(q2)=$half rise=1 td=5n
meas tran q_fall2 when v(q2)=$half fall=1 td=13n

* Time the clears, with the clock high and then low
meas tran reset_high when v(reset_b)=$half fall=1 td=18n
meas tran clear_high when v(q2)=$half fall=1 td=18n
meas tran reset_low when v(reset_b)=$half fall=1 td=24n
meas tran clear_low when v(q2)=$half fall=1 td=24n

* Read Q where it must hold still
meas tran plain_captured_one find v(q1) at=9n
meas tran plain_captured_zero find v(q1) at=17n
meas tran reset_captured_one find v(q2) at=9n
meas tran reset_captured_zero find v(q2) at=17n
meas tran cleared_high find v(q2) at=21.5n
meas tran cleared_low find v(q2) at=29.5n
meas tran plain_one_high find v(q1) at=20.028u
meas tran plain_one_low find v(q1) at=40.030u
meas tran plain_zero_high find v(q1) at=60.030u
meas tran plain_zero_low find v(q1) at=80.03u
meas tran reset_one_high find v(q2) at=20.028u
meas tran reset_one_low find v(q2) at=40.030u
meas tran reset_zero_high find v(q2) at=60.030u
meas tran reset_zero_low find v(q2) at=80.03u

* Stop unless every edge came in its slot
if (abs(edge_one1 - 6n) > 1n | abs(edge_zero1 - 14n) > 1n | abs(edge_one2 - 6n) > 1n | abs(edge_zero2 - 14n) > 1n)
  echo "error: clock edges out of their slots"
  quit 1
end
if (q_rise1 > 9n | q_fall1 > 17n | q_rise2 > 9n | q_fall2 > 17n | clear_high > 21n | clear_low > 27n)
  echo "error: Q edges out of their slots"
  quit 1
end
if (plain_captured_one < half | plain_captured_zero > half | reset_captured_one < half | reset_captured_zero > half)
  echo "error: a cell missed data with a 1.5 ns lead"
  quit 1
end
if (cleared_high > half | cleared_low > half)
  echo "error: the reset cell did not stay clear after the pulse"
  quit 1
end

* Keep the first run's results as variables
let plain_clock_to_q = max(q_rise1 - edge_one1, q_fall1 - edge_zero1)
let reset_clock_to_q = max(q_rise2 - edge_one2, q_fall2 - edge_zero2)
let reset_to_q = max(clear_high - reset_high, clear_low - reset_low)
let plain_droop = max(max(rail - plain_one_high, rail - plain_one_low), max(plain_zero_high, plain_zero_low))
let reset_droop = max(max(rail - reset_one_high, rail - reset_one_low), max(reset_zero_high, reset_zero_low))
set plain_clock_to_q = "$&plain_clock_to_q"
set reset_clock_to_q = "$&reset_clock_to_q"
set reset_to_q = "$&reset_to_q"
set plain_droop = "$&plain_droop"
set reset_droop = "$&reset_droop"

* Search the least data-to-clock time of each capture by bisection
* Order: plain cell rising and falling data, then the reset cell. A capture passes when Q
* holds the new value 3 ns after the edge. The first pass checks that the lower bounds fail.
echo "flip_flop: setup search"
while pass[0] lt 11
  let first = trial[0]
  let second = trial[1]
  let third = trial[2]
  let fourth = trial[3]
  alterparam plain_rise = $&first
  alterparam plain_fall = $&second
  alterparam reset_rise = $&third
  alterparam reset_fall = $&fourth
  reset
  destroy all
  tran 1p 17n 0 5p
  let half = v(vdd)[0] / 2
  meas tran probe_plain_rise find v(q1) at=9n
  meas tran probe_plain_fall find v(q1) at=17n
  meas tran probe_reset_rise find v(q2) at=9n
  meas tran probe_reset_fall find v(q2) at=17n
  let captured = unitvec(4) * 0
  let captured[0] = probe_plain_rise gt half
  let captured[1] = probe_plain_fall lt half
  let captured[2] = probe_reset_rise gt half
  let captured[3] = probe_reset_fall lt half
  if pass[0] eq 0
    if (captured[0] | captured[1] | captured[2] | captured[3])
      echo "error: a cell captured data that changed 1 ns after its edge"
      quit 1
    end
  else
    let low[0] = low[0] + (1 - captured[0]) * (trial[0] - low[0])
    let high[0] = high[0] + captured[0] * (trial[0] - high[0])
    let low[1] = low[1] + (1 - captured[1]) * (trial[1] - low[1])
    let high[1] = high[1] + captured[1] * (trial[1] - high[1])
    let low[2] = low[2] + (1 - captured[2]) * (trial[2] - low[2])
    let high[2] = high[2] + captured[2] * (trial[2] - high[2])
    let low[3] = low[3] + (1 - captured[3]) * (trial[3] - low[3])
    let high[3] = high[3] + captured[3] * (trial[3] - high[3])
  end
  let trial[0] = (low[0] + high[0]) / 2
  let trial[1] = (low[1] + high[1]) / 2
  let trial[2] = (low[2] + high[2]) / 2
  let trial[3] = (low[3] + high[3]) / 2
  let pass[0] = pass[0] + 1
  let done = pass[0]
  echo "flip_flop: pass $&done done"
end

* Measure the setup times at the pins, 5 ps above the least passing times
* The bound itself can fail on a rerun, because the other captures change the steps and
* a capture within 1 ps of the boundary follows them.
echo "flip_flop: setup 5 ps above the least passing data leads"
let first = high[0] + 5p
let second = high[1] + 5p
let third = high[2] + 5p
let fourth = high[3] + 5p
alterparam plain_rise = $&first
alterparam plain_fall = $&second
alterparam reset_rise = $&third
alterparam reset_fall = $&fourth
reset
destroy all
tran 1p 17n 0 5p
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran last_edge_one1 when v(clock1)=$half rise=2
meas tran last_edge_zero1 when v(clock1)=$half rise=4
meas tran last_edge_one2 when v(clock2)=$half rise=2
meas tran last_edge_zero2 when v(clock2)=$half rise=4
meas tran data_rise1 when v(data1)=$half rise=1
meas tran data_fall1 when v(data1)=$half fall=1
meas tran data_rise2 when v(data2)=$half rise=1
meas tran data_fall2 when v(data2)=$half fall=1
meas tran last_plain_rise find v(q1) at=9n
meas tran last_plain_fall find v(q1) at=17n
meas tran last_reset_rise find v(q2) at=9n
meas tran last_reset_fall find v(q2) at=17n
if (last_plain_rise < half | last_plain_fall > half | last_reset_rise < half | last_reset_fall > half)
  echo "error: a capture failed 5 ps above its least passing data lead"
  quit 1
end
if (data_rise1 > last_edge_one1 + 1n | data_fall1 > last_edge_zero1 + 1n | data_rise2 > last_edge_one2 + 1n | data_fall2 > last_edge_zero2 + 1n)
  echo "error: data edges out of their slots"
  quit 1
end
let plain_setup = max(last_edge_one1 - data_rise1, last_edge_zero1 - data_fall1)
let reset_setup = max(last_edge_one2 - data_rise2, last_edge_zero2 - data_fall2)

* Print the figures
let flip_flop_clock_to_q_ns = $plain_clock_to_q * 1e9
let flip_flop_setup_ns = plain_setup * 1e9
let flip_flop_droop_mv = $plain_droop * 1e3
let flip_flop_reset_clock_to_q_ns = $reset_clock_to_q * 1e9
let flip_flop_reset_setup_ns = reset_setup * 1e9
let flip_flop_reset_droop_mv = $reset_droop * 1e3
let flip_flop_reset_reset_to_q_ns = $reset_to_q * 1e9
echo "flip_flop_clock_to_q_ns = $&flip_flop_clock_to_q_ns"
echo "flip_flop_setup_ns = $&flip_flop_setup_ns"
echo "flip_flop_droop_mv = $&flip_flop_droop_mv"
echo "flip_flop_reset_clock_to_q_ns = $&flip_flop_reset_clock_to_q_ns"
echo "flip_flop_reset_setup_ns = $&flip_flop_reset_setup_ns"
echo "flip_flop_reset_droop_mv = $&flip_flop_reset_droop_mv"
echo "flip_flop_reset_reset_to_q_ns = $&flip_flop_reset_reset_to_q_ns"
.endc
.end
