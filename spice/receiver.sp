* KILAR receiver
.subckt receiver RFIN IBIAS RSTN DOUT RCLK VDD VSS

* Bias
XBIAS IBIAS VBN VBP VBIN VDD VSS bias

* Slice the carrier envelope
XFE RFIN PWM ACQ VBN VBP VBIN VDD VSS front_end

* Sequence acquisition and the loop start
XSEQ PWM RSTN ACQ DLL_EN VDD VSS sequencer

* Delay-locked loop
XLINE PWM DLL_EN VCTRL VBN REF T16 T18 T20 FB VDD VSS delay_line
XSW REF DLL_EN PASS VDD VSS swallower
XPD REF FB PASS UP DN DLL_EN VDD VSS phase_detector
XCP UP DN DLL_EN VCTRL VBN VDD VSS charge_pump

* Decode
XDEC REF T16 T18 T20 FB RSTN DOUT RCLK VDD VSS decoder

* Wire loads
* The taps run from the line to the decoder across the macro, so they get the longest wires.
XCW1 PWM VSS cparasitic c=15f
XCW2 REF VSS cparasitic c=10f
XCW3 FB VSS cparasitic c=10f
XCW4 T16 VSS cparasitic c=10f
XCW5 T18 VSS cparasitic c=10f
XCW6 T20 VSS cparasitic c=10f
XCW7 VCTRL VSS cparasitic c=5f
XCW8 DLL_EN VSS cparasitic c=10f
XCW9 ACQ VSS cparasitic c=10f
XCW10 RSTN VSS cparasitic c=15f
.ends receiver
