* KILAR decoder
.subckt decoder REF T16 T18 T20 T36 RSTN DOUT RCLK VDD VSS

* Sample REF at 16/36 and 20/36 of the period
XS16 S16 S16B T16 REF VDD VSS flip_flop
XS20 S20 S20B T20 REF VDD VSS flip_flop

* 00 and 11 are ones, 10 is a zero
XBIT BIT S16 S20 VDD VSS sg13g2_xnor2_1

* Retime on tap 36, one bit of latency
XOUT DOUT DOUTB T36 BIT RSTN VDD VSS flip_flop_reset

* Recovered clock from tap 18, mid-bit of DOUT
XCLK RCLK T18 VDD VSS sg13g2_buf_1

* Wire loads
XCW1 S16 VSS cparasitic c=2f
XCW2 S20 VSS cparasitic c=2f
XCW3 BIT VSS cparasitic c=2f
.ends decoder
