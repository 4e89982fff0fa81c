* KILAR comparator
.subckt comparator INP INN OUT VBN VDD VSS

* Input pair
XM1 A INP TAIL VSS sg13_lv_nmos w=20u l=3u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u            $ 60 um2 for offset, weak inversion
XM2 B INN TAIL VSS sg13_lv_nmos w=20u l=3u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u            $ 60 um2 for offset, weak inversion
XM0 TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ 5 uA tail

* Hysteresis load
* The cross-coupled devices are 1.2 of the diodes, which gives 6 to 8 mV of hysteresis over the
* corners. That clears the 2 to 3 mV peak-to-peak carrier ripple at the input while keeping the
* edge shift from unequal slopes small.
XMD1 A A VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ 4 um2 diode load, offset against speed
XMD2 B B VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ 4 um2 diode load, offset against speed
XMX1 A B VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u             $ 1.2 of the diode sets the hysteresis
XMX2 B A VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u             $ 1.2 of the diode sets the hysteresis

* Second stage
* The losing side of the first stage is pulled near VDD and turns its PMOS off, so STAGE
* switches when the first stage flips, not at a level of one node.
XMP3 MIRROR A VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ side A, carries current only while INP wins
XMP4 STAGE B VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ side B, carries current only while INN wins
XMN3 MIRROR MIRROR VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ mirror diode
XMN4 STAGE MIRROR VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ mirror

* Output inverter
XMP5 OUT STAGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ drives the gate and sequencer
XMN5 OUT STAGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ drives the gate and sequencer
.ends comparator
