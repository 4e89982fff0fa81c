* KILAR front end
.subckt front_end RFIN PWM ACQ VBN VBP VBIN VDD VSS

* Detect the envelope
XDET RFIN ENV VBIN VBP VDD VSS envelope_detector

* Remove the carrier
XLPF ENV LPF LPF LPF VBN VDD VSS lowpass

* Average for the threshold
XAVG LPF VTH VTH ACQ VBN VDD VSS averager

* Slice
* The envelope falls while the carrier is high, so VTH drives the positive input.
XCMP VTH LPF PWM VBN VDD VSS comparator

* Wire loads
XCW1 ENV VSS cparasitic c=10f
XCW2 LPF VSS cparasitic c=10f
XCW3 VTH VSS cparasitic c=5f
.ends front_end
