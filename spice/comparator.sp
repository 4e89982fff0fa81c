* KILAR comparator
.subckt comparator INP INN OUT VBN VDD VSS

* Input pair
XM1 A INP TAIL VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u             $ 20 um2 pair for offset
XM2 B INN TAIL VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u             $ 20 um2 pair for offset
XM0 TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ 5 uA tail

* Hysteresis load
XMD1 A A VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ diode load
XMD2 B B VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ diode load
XMX1 A B VDD VDD sg13_lv_pmos w=1.4u l=1u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u            $ 0.7 of the diode sets the hysteresis
XMX2 B A VDD VDD sg13_lv_pmos w=1.4u l=1u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u            $ 0.7 of the diode sets the hysteresis

* Second stage
XMP3 STAGE A VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ second stage
XMN3 STAGE VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ 2.5 uA load

* Output inverters
XMP4 STAGEB STAGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum inverter
XMN4 STAGEB STAGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum inverter
XMP5 OUT STAGEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ drives the gate and sequencer
XMN5 OUT STAGEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ drives the gate and sequencer
.ends comparator
