* KILAR comparator
.subckt comparator INP INN OUT VBN VDD VSS

* Input pair
* Each side is four 5 um units, as drawn in common centroid, because the kit's models give
* narrow units less current than one device of the same total width.
XM1A A INP TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ 60 um2 a side for offset, weak inversion
XM1B A INP TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ second unit
XM1C A INP TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ third unit
XM1D A INP TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ fourth unit
XM2A B INN TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ 60 um2 a side for offset, weak inversion
XM2B B INN TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ second unit
XM2C B INN TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ third unit
XM2D B INN TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ fourth unit
XM0 TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ 5 uA tail

* Hysteresis load
* The cross-coupled devices are 1.2 of the diodes, which gives 6 to 8 mV of hysteresis over the
* corners. That clears the 2 to 3 mV peak-to-peak carrier ripple at the input while keeping the
* edge shift from unequal slopes small.
* Each load is two units, as drawn in common centroid with the others.
XMD1A A A VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ 4 um2 diode load, offset against speed
XMD1B A A VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ second unit
XMD2A B B VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ 4 um2 diode load, offset against speed
XMD2B B B VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ second unit
XMX1A A B VDD VDD sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u           $ 1.2 of the diode sets the hysteresis
XMX1B A B VDD VDD sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u           $ second unit
XMX2A B A VDD VDD sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u           $ 1.2 of the diode sets the hysteresis
XMX2B B A VDD VDD sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u           $ second unit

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
