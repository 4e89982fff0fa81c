* KILAR low-pass response and loop gains

.include ../spice/front_end.sp
.include ../spice/lowpass.sp
.include ../spice/averager.sp
.include ../spice/bias.sp
.include ../spice/envelope_detector.sp
.include ../spice/ota5t.sp
.include ../spice/ota5t_acquire.sp
.include ../spice/comparator.sp

* Middle of the envelope swing
.param venv = 0.55

* Supplies and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
XBIAS ibias vbn vbp vbin vdd 0 bias

* Front end with ENV held by the bench
* The source overrides the detector's output resistor, so the response is LPF over ENV.
XFE rfin pwm acq vbn vbp vbin vdd 0 front_end
RSRC rfin 0 125
RACQ acq 0 1k
VENV xfe.env 0 dc {venv} ac 1
XCLK pwmq pwm vdd vdd vdd 0 sg13g2_dfrbpq_1
XAND pwma pwm vdd vdd 0 sg13g2_and2_1

* The low-pass with one loop opened at a time
* Each copy drives a comparator, whose preamplifier pair adds about 1.4 pF to C2.
* A 1 H coil closes the loop at DC and a 1 F capacitor injects the test signal, so the
* operating point is that of the closed filter.
VIN in 0 {venv}
XOUTER in outa loopa outa vbn vdd 0 lowpass
XWA outa 0 cparasitic c=10f
XCMPA in outa slicea vbn vdd 0 comparator
LBA outa loopa 1
CBA loopa inja 1
VINJA inja 0 dc 0 ac 1

XINNER in outb outb loopb vbn vdd 0 lowpass
XWB outb 0 cparasitic c=10f
XCMPB in outb sliceb vbn vdd 0 comparator
LBB outb loopb 1
CBB loopb injb 1
VINJB injb 0 dc 0 ac 1

.control
ac dec 100 1k 1g

* Rejection at the carrier
let ratio = db(v(xfe.lpf) / v(xfe.env))
meas ac gain_dc find ratio at=10k
meas ac gain_carrier find ratio at=10meg

* Phase margin of each loop
let loop_outer = -v(outa) / v(loopa)
let loop_inner = -v(outb) / v(loopb)
let mag_outer = db(loop_outer)
let mag_inner = db(loop_inner)
let phase_outer = 180 + cph(loop_outer) * 180 / pi
let phase_inner = 180 + cph(loop_inner) * 180 / pi
meas ac cross_outer when mag_outer = 0 fall=1
meas ac cross_inner when mag_inner = 0 fall=1
meas ac margin_outer find phase_outer when mag_outer = 0 fall=1
meas ac margin_inner find phase_inner when mag_inner = 0 fall=1

* Keep the response for the datasheet
let response_db = ratio
let response_deg = cph(v(xfe.lpf) / v(xfe.env)) * 180 / pi
wrdata lowpass_response.dat response_db response_deg

* Print the figures
if (gain_dc > -100 & gain_carrier > -200)
  let rejection = gain_dc - gain_carrier
  echo "rejection_db = $&rejection"
end
if (margin_outer > -360 & margin_inner > -360)
  let worst = margin_outer
  if (margin_inner < worst)
    let worst = margin_inner
  end
  echo "phase_margin_deg = $&worst"
  let crossover_mhz = cross_outer / 1e6
  echo "crossover_outer_mhz = $&crossover_mhz"
end
.endc
.end
