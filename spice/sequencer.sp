* KILAR start-up sequencer
.subckt sequencer PWM RSTN ACQ DLL_EN VDD VSS

* Count falling PWM edges until the loop starts
* Counting falling rather than rising edges saves a retiming flip-flop,
* and DLL_EN still changes just after a falling edge, so no runt enters the line.
* The NOR stops the count once DLL_EN is high (R16): the counter then holds still,
* drawing no switching current, instead of toggling on every bit. DLL_EN rises while
* PWM is low, so the gated clock only falls then, which no flip-flop acts on.
XCKG PWMB PWM DLL_EN VDD VSS sg13g2_nor2_1
XC0 Q0 QB0 PWMB QB0 RSTN VDD VSS flip_flop_reset
XC1 Q1 QB1 QB0 QB1 RSTN VDD VSS flip_flop_reset

* End acquisition at the 4th edge
XACQ Q2 ACQ QB1 VDD RSTN VDD VSS flip_flop_reset

* Open the loop at the 8th edge
XEN DLL_EN DLL_ENB QB1 Q2 RSTN VDD VSS flip_flop_reset

* Wire loads
XCW1 PWMB VSS cparasitic c=2f
XCW2 QB0 VSS cparasitic c=2f
XCW3 QB1 VSS cparasitic c=3f
.ends sequencer
