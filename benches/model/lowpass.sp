* KILAR model bench: low-pass transfer function

* The bench sets venv, the middle of the envelope swing.

* Supplies and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
XBIAS ibias vbn vbp vbin vdd 0 bias

* Front end with ENV held by the bench
* The source overrides the detector's output resistor, so the response is LPF over ENV with
* the averager and comparator on LPF. In transient it steps by the envelope's swing, over
* which the OTAs slew.
XFE rfin pwm acq vbn vbp vbin vdd 0 front_end
RSRC rfin 0 125
RACQ acq 0 1k
VENV xfe.env 0 dc {venv} ac 1 pwl(0 {venv + 0.115} 1u {venv + 0.115} 1.05u {venv - 0.115} 2u
+ {venv - 0.115} 2.05u {venv + 0.115} 3u {venv + 0.115})
XCLK pwmq pwm vdd vdd vdd 0 sg13g2_dfrbpq_1
XAND pwma pwm vdd vdd 0 sg13g2_and2_1

.control
ac dec 40 10k 50meg
set wr_singlescale
set wr_vecnames
let ratio = v(xfe.lpf) / v(xfe.env)
let real_part = real(ratio)
let imaginary_part = imag(ratio)
wrdata lowpass.dat real_part imaginary_part

* Large steps for the OTAs' slew
tran 0.25n 3u 0 0.25n
let env = v(xfe.env)
let lpf = v(xfe.lpf)
wrdata lowpass_step.dat env lpf
rusage totiter
.endc
.end
