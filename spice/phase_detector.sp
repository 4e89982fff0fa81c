* KILAR phase detector
.subckt phase_detector REF FB ARM UP DN RSTN VDD VSS

* Edge flip-flops
* REF and FB clock identical cells directly, so no gate delay needs matching.
XUP UP UPB REF ARM RESETB VDD VSS flip_flop_reset
XDN DN DNB FB VDD RESETB VDD VSS flip_flop_reset

* Clear on both high, and hold clear while the loop is off
XRI RST RSTN VDD VSS sg13g2_inv_1
XCLR RESETB UP DN RST VDD VSS sg13g2_a21oi_1

* Wire loads
XCW1 RESETB VSS cparasitic c=3f
XCW2 UP VSS cparasitic c=4f
XCW3 DN VSS cparasitic c=4f
.ends phase_detector
