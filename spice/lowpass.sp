* KILAR low-pass
.subckt lowpass IN OUT BACK1 BACK2 VBN VDD VSS

* Integrate input minus output
* Q is the root of C2 over C1, so C1 of twice C2 gives 0.71. The comparator's preamplifier pair
* loads OUT with about 1.4 pF, so C2 is drawn smaller by that much. BACK1 and BACK2 are the OTAs'
* inverting inputs, tied to OUT by the level above and opened by the loop-gain bench.
XOTA1 IN BACK1 MID VBN VDD VSS ota5t
XC1A MID VSS cap_cmim w=48u l=48u  $ with XC1B 6.9 pF, fc near 2 MHz with the OTA gm
XC1B MID VSS cap_cmim w=48u l=48u  $ second unit of C1

* Follow onto the output
XOTA2 MID BACK2 OUT VBN VDD VSS ota5t
XC2 OUT VSS cap_cmim w=38u l=38u  $ 2.2 pF, with the comparator half of C1 for Q
.ends lowpass
