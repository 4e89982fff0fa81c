* KILAR decoder
.subckt decoder REF T16 T18 T20 T36 RSTN DOUT RCLK VDD VSS

* Sample REF at 16/36 and 20/36 of the period
XS16 S16 T16 REF RSTN VDD VSS sg13g2_dfrbpq_1
XS20 S20 T20 REF RSTN VDD VSS sg13g2_dfrbpq_1

* 00 and 11 are ones, 10 is a zero
XBIT BIT S16 S20 VDD VSS sg13g2_xnor2_1

* Retime on tap 36, one bit of latency
XOUT DOUT T36 BIT RSTN VDD VSS sg13g2_dfrbpq_1

* Recovered clock from tap 18, mid-bit of DOUT
XCLK RCLK T18 VDD VSS sg13g2_buf_1

* Wire loads
XCW1 S16 VSS cparasitic c=2f
XCW2 S20 VSS cparasitic c=2f
XCW3 BIT VSS cparasitic c=2f
.ends decoder
