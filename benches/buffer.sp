Charge-pump buffer loop gain
.include ../spice/charge_pump.sp

.param vctrl = 0.4

* supplies and bias
VDD vdd 0 {vdd}
IB 0 vbn 10u
XMB vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pump idle, loop enabled
VUP up_source 0 0
RUP up_source up 1k
VDN dn_source 0 0
RDN dn_source dn 1k
VEN en 0 {vdd}
REN en dll_en 1k

* VCTRL driven with the AC test signal
VC vctrl 0 {vctrl} ac 1

XCP up dn dll_en vctrl vbn vdd 0 charge_pump

.control
save v(vctrl) v(xcp.idle)

* The feedback is tied inside the buffer, so the loop gain is recovered from the
* closed-loop response as T = H / (1 - H). This folds the mirror pole of the
* non-inverting path into T, which reads the margin slightly low.

* loop gain at three VCTRL values across the locking range
let pm_worst = 1000
let ugf_worst = -1
let gain_dc_worst = -1
let points = 0
set vcset = ( 0.2 0.4 0.6 )
foreach k 1 2 3
  set vc = $vcset[$k]
  alterparam vctrl = $vc
  reset
  ac dec 40 1k 10g
  let h = v(xcp.idle) / v(vctrl)
  let t = h / (1 - h)
  let tmag = mag(t)
  let tphase = 180 / pi * cph(t)
  let ugf$k = -1
  meas ac ugf$k when tmag=1 fall=1
  let ugf = ugf$k
  if ugf > 0
    meas ac phase$k find tphase at=ugf
    let pmv = 180 + phase$k
    let g0 = db(tmag[0])
    echo VCTRL $vc V: loop gain $&g0 dB, unity gain $&ugf Hz, margin $&pmv deg
    let points = points + 1
    if pmv < pm_worst
      let pm_worst = pmv
      let ugf_worst = ugf
      let gain_dc_worst = g0
    end
  end
end

* figures
if points = 3
  let phase_margin_deg = pm_worst
  let unity_gain_mhz = ugf_worst / 1e6
  let loop_gain_db = gain_dc_worst
  print phase_margin_deg unity_gain_mhz loop_gain_db
else
  echo error: unity-gain crossing not found at every VCTRL
end
.endc
.end
