* KILAR averager OTA
.subckt ota5t_acquire INP INN OUT ACQ VBN VDD VSS

* Input pair
* The kit's NMOS conducts about 19 mV/V more in weak inversion as its drain rises, and the
* diode side sits near VDD while the output sits at VTH, so the follower has 4 to 23 mV of
* offset over the corners. A wider M2 cancels it at typical only and moves the acquisition
* offset to -30 mV at slow_cold, where acquisition then fails, so the pair is equal.
XM1 MIR INP TAIL VSS sg13_lv_nmos w=20u l=5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u      $ 100 um2 for offset
XM2 OUT INN TAIL VSS sg13_lv_nmos w=20u l=5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u      $ 100 um2 for offset

* Mirror load
XM3 MIR MIR VDD VDD sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ 64 um2 for offset, sources the 10 uA acquisition current
XM4 OUT MIR VDD VDD sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ 64 um2 for offset, sources the 10 uA acquisition current

* Normal tail
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=0.5u l=45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ about 50 nA, tau 1.5 to 6.9 us on 10 pF over the corners

* Acquisition tail
XM7 TAIL ACQ FAST VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ acquisition switch, above the source so FAST never floats
XM6 FAST VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ 10 uA while ACQ is high
.ends ota5t_acquire
