* KILAR averager OTA
.subckt ota5t_acquire INP INN OUT ACQ VBN VDD VSS

* Input pair
XM1 MIR INP TAIL VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ 20 um2 pair for offset
XM2 OUT INN TAIL VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ 20 um2 pair for offset

* Mirror load
XM3 MIR MIR VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ mirror sources the 10 uA acquisition current
XM4 OUT MIR VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ mirror sources the 10 uA acquisition current

* Normal tail
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=0.3u l=45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ about 30 nA, tau near 7 us on 10 pF

* Acquisition tail
XM7 TAIL ACQ FAST VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ acquisition switch, above the source so FAST never floats
XM6 FAST VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ 10 uA while ACQ is high
.ends ota5t_acquire
