* KILAR averager OTA
.subckt ota5t_acquire INP INN OUT ACQ VBN VDD VSS

* Normal input pair
* The follower's output device has its drain on its own gate, so its drain-source voltage is
* its gate-source voltage. The kit's NMOS sits near 0.2 V threshold and would run there at
* 50 to 100 mV in weak inversion, in triode, which gave the NMOS pair of 4 to 23 mV of
* offset. A PMOS pair sits 0.3 V from its drain and its drain conductance is a tenth of the
* NMOS one, so the pair is PMOS.
* Each side is four 10 um units, as drawn in common centroid (ABBA ABBA). The kit's models
* give the units a shorter normal-mode tau than one 40 um device, 7.7 us where it gave 8.0 us
* (averager bench at typical, schematic).
XM1A D1 INP TAIL VDD sg13_lv_pmos w=10u l=2.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 100 um2 with XM1B to XM1D for offset, 40 um wide for headroom at 1.08 V
XM1B D1 INP TAIL VDD sg13_lv_pmos w=10u l=2.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ second unit
XM1C D1 INP TAIL VDD sg13_lv_pmos w=10u l=2.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ third unit
XM1D D1 INP TAIL VDD sg13_lv_pmos w=10u l=2.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ fourth unit
XM2A OUT INN TAIL VDD sg13_lv_pmos w=10u l=2.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 100 um2 with XM2B to XM2D for offset, 40 um wide for headroom at 1.08 V
XM2B OUT INN TAIL VDD sg13_lv_pmos w=10u l=2.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ second unit
XM2C OUT INN TAIL VDD sg13_lv_pmos w=10u l=2.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ third unit
XM2D OUT INN TAIL VDD sg13_lv_pmos w=10u l=2.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ fourth unit

* Cascoded NMOS mirror
* The cascodes hold both mirror drains at the diode's gate voltage, and the long devices keep
* that above 0.2 V, so neither mirror device runs in triode at any corner.
XM3C D1 D1 G3 VSS sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ diode cascode, puts D1 near VTH
XM4C OUT D1 S4 VSS sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ holds S4 at G3
XM3 G3 G3 VSS VSS sg13_lv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 40 um2, long for a 0.2 V gate voltage
XM4 S4 G3 VSS VSS sg13_lv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 40 um2, long for a 0.2 V gate voltage

* Normal tail
* Each mirror step has equal lengths, so the tail follows IBIAS at every corner.
XMA PB VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ about 1.3 uA off the 4/2 um reference
* XMB is twelve 1 um units like XMT, drawn in one row with XMT in the middle.
XMB1 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 12 um with XMB2 to XMB12, 12 times XMT
XMB2 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ unit
XMB3 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ unit
XMB4 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ unit
XMB5 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ unit
XMB6 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ unit
XMB7 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ unit
XMB8 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ unit
XMB9 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ unit
XMB10 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit
XMB11 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit
XMB12 PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit
XMT TAIL PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ 1/12 of XMB, about 110 nA for 8 us

* Acquisition follower
* It runs only while ACQ is high. Its output switch opens with ACQ low, because its idle pair
* would otherwise pass nanoamperes into OUT at fast_hot. The pull-ups hold FO and FT at VDD
* while idle, because with them floating the averager bench found no operating point at
* slow_cold.
XF1 FM INP FT VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ narrow for a 0.4 V gate voltage at 5 uA
XF2 FO INN FT VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ narrow for a 0.4 V gate voltage at 5 uA
XF3 FM FM VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ puts FM near VTH at 1.2 V
XF4 FO FM VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ puts FM near VTH at 1.2 V
XFX FO ACQ OUT VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ output switch
XFU FO ACQ VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ idle pull-up
XFV FT ACQ VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ idle pull-up
XF7 FT ACQ FS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ tail switch, above the source so FS never floats
XF6 FS VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ 10 uA while ACQ is high
.ends ota5t_acquire
