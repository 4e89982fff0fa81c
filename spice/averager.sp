* KILAR averager
.subckt averager IN VTH BACK ACQ VBN VDD VSS

* Pre-average the filtered envelope
* The strip is drawn in four legs by the kit's PCell, so l is one leg and b counts the bends.
XRA IN AVG VSS rhigh w=0.5u l=58.74u b=3  $ 645 kOhm, 237 um of strip
XCA AVG VSS cap_cmim w=16u l=16u      $ 0.38 pF, the pair gate adds about as much again

* Follow onto the threshold capacitor
* BACK is the OTA's inverting input, tied to VTH by the level above and opened by the
* loop-gain bench. The four units of 40.775 um hold the 10 pF of one 81.6 um square with
* their extra edge.
XOTA AVG BACK VTH ACQ VBN VDD VSS ota5t_acquire
XCVA VTH VSS cap_cmim w=40.775u l=40.775u  $ 10 pF threshold capacitor with XCVB to XCVD
XCVB VTH VSS cap_cmim w=40.775u l=40.775u  $ second unit
XCVC VTH VSS cap_cmim w=40.775u l=40.775u  $ third unit
XCVD VTH VSS cap_cmim w=40.775u l=40.775u  $ fourth unit
.ends averager
