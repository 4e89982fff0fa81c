* KILAR model bench: delay-line stage mismatch at the lock point

* Supplies and bias
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
IB 0 vbn 10u
XMB vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Control voltage at the nominal line's lock point, which the bench sets as vctrl, and enable
VC vctrl 0 pwl(0 0 0.3u {vctrl})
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

.control
tran 2n 2.6u 0 2n
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2
set vh = $&vh

* Time the rising edge of REF through every stage
* Odd stages invert, so each node is timed at its first crossing after the pulse starts. The
* taps that are ports of the line are named by the bench's nets.
meas tran edge0 when v(ref)=$vh rise=1 td=1u
set last = $&edge0
foreach stage 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  set node = xdut.t$stage
  if $stage = 16 | $stage = 18 | $stage = 20 | $stage = 36
    set node = t$stage
  end
  meas tran edge when v($node)=$vh cross=1 td=$last
  let delay = (edge - $last) * 1e9
  echo "stage_$stage = $&delay"
  set last = $&edge
end
rusage totiter
.endc
.end
