* KILAR first-edge swallower
.subckt swallower REF DLL_EN PASS VDD VSS

* Arm on the first falling REF edge after DLL_EN
* PASS feeds the data input of the detector's reference flip-flop, so the first
* rising edge clocks in a zero and is dropped. PASS changes only while REF is low.
* Once PASS is high the NOR holds the clock low (R16), so the flip-flop stops
* switching on every REF edge. PASS rises just after the gated clock does, so the
* clock only falls then, which the flip-flop does not act on.
XCKG REFB REF PASS VDD VSS sg13g2_nor2_1
XARM PASS PASSB REFB DLL_EN DLL_EN VDD VSS flip_flop_reset

* Wire loads
XCW1 PASS VSS cparasitic c=2f
XCW2 REFB VSS cparasitic c=2f
.ends swallower
