* KILAR low-pass
.subckt lowpass IN OUT VBN VDD VSS
XCORE IN OUT OUT OUT VBN VDD VSS lowpass_loops
.ends lowpass

* Biquad with both feedback inputs brought out, so a bench can open either loop
.subckt lowpass_loops IN OUT BACK1 BACK2 VBN VDD VSS

* Integrate input minus output
* Q is the root of C2 over C1, so C1 of twice C2 gives 0.71.
XOTA1 IN BACK1 MID VBN VDD VSS ota5t
XC1 MID VSS cap_cmim w=68u l=68u  $ 6.9 pF, fc near 2 MHz with the OTA gm

* Follow onto the output
XOTA2 MID BACK2 OUT VBN VDD VSS ota5t
XC2 OUT VSS cap_cmim w=48u l=48u  $ 3.5 pF, half of C1 for Q
XCW MID VSS cparasitic c=5f
.ends lowpass_loops
