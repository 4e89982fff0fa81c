* KILAR comparator
.subckt comparator INP INN OUT VBN VDD VSS

* Preamplifier
* Its pair sets the comparator's offset: 720 um2 a side gives about 0.19 mV sigma, the rhigh
* loads about 0.07 mV, and the hysteresis stage's own offset is divided by the gain (about 8 at
* typical). The loads' drop (about 0.36 V at typical) keeps the stage's inputs low enough for
* its hysteresis at fast_hot; at slow_cold the winning side goes into triode once fully steered.
XP1A AMPN INP PTAIL VSS sg13_lv_nmos w=72u l=5u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u  $ weak inversion, wide for gain
XP1B AMPN INP PTAIL VSS sg13_lv_nmos w=72u l=5u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u  $ second unit
XP2A AMPP INN PTAIL VSS sg13_lv_nmos w=72u l=5u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u  $ weak inversion, wide for gain
XP2B AMPP INN PTAIL VSS sg13_lv_nmos w=72u l=5u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u  $ second unit
XP0 PTAIL VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u           $ 10 uA tail, a 30 ns output pole
XRP VDD AMPP VSS rhigh w=5u l=48.56u b=4                                                        $ 73 kOhm, 1,300 um2 of strip for matching
XRN VDD AMPN VSS rhigh w=5u l=48.56u b=4                                                        $ 73 kOhm, 1,300 um2 of strip for matching

* Hysteresis stage input pair
* Each side is four 5 um units, as drawn in common centroid, because the kit's models give
* narrow units less current than one device of the same total width.
XM1A A AMPP TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ 60 um2 a side, weak inversion
XM1B A AMPP TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ second unit
XM1C A AMPP TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ third unit
XM1D A AMPP TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ fourth unit
XM2A B AMPN TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ 60 um2 a side, weak inversion
XM2B B AMPN TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ second unit
XM2C B AMPN TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ third unit
XM2D B AMPN TAIL VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u            $ fourth unit
XM0 TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ 5 uA tail

* Hysteresis load
* The cross-coupled devices are twice the diodes, which gives about 40 mV of hysteresis at the
* stage and 7 to 9 mV at the comparator's input over the corners. That clears the 2 to 3 mV
* peak-to-peak carrier ripple while keeping the edge shift from unequal slopes small.
* Each load is two units, as drawn in common centroid with the others.
XMD1A A A VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u             $ diode load, wide enough for a low Vsg at slow_cold
XMD1B A A VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u             $ second unit
XMD2A B B VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u             $ diode load, wide enough for a low Vsg at slow_cold
XMD2B B B VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u             $ second unit
XMX1A A B VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u               $ twice the diode sets the hysteresis
XMX1B A B VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u               $ second unit
XMX2A B A VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u               $ twice the diode sets the hysteresis
XMX2B B A VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u               $ second unit

* Second stage
* The losing side of the hysteresis stage is pulled near VDD and turns its PMOS off, so STAGE
* switches when the first stage flips, not at a level of one node.
XMP3 MIRROR A VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ side A, carries current only while INP wins
XMP4 STAGE B VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ side B, carries current only while INN wins
XMN3 MIRROR MIRROR VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ mirror diode
XMN4 STAGE MIRROR VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ mirror

* Output inverter
XMP5 OUT STAGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ drives the gate and sequencer
XMN5 OUT STAGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ drives the gate and sequencer
.ends comparator
