* KILAR averager
.subckt averager IN VTH ACQ VBN VDD VSS

* Pre-average the filtered envelope
XRA IN AVG VSS rhigh w=0.5u l=237u    $ 645 kOhm
XCA AVG VSS cap_cmim w=16u l=16u      $ 0.38 pF, the pair gate adds about as much again

* Follow onto the threshold capacitor
XOTA AVG VTH VTH ACQ VBN VDD VSS ota5t_acquire
XCV VTH VSS cap_cmim w=81.6u l=81.6u  $ 10 pF threshold capacitor
XCW AVG VSS cparasitic c=3f
.ends averager
