* KILAR charge-pump buffer
.subckt buffer IN OUT VBN VDD VSS

* The inverting input is tied to OUT inside the cell, so the cell is a unity-gain
* follower. A PMOS pair keeps the input range down to about 0.1 V, where VCTRL locks.

* tail bias
XMBN PBIAS VBN VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ 2 uA reference
XMBP PBIAS PBIAS VDD VDD sg13_lv_pmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ PMOS diode
XMT TAIL PBIAS VDD VDD sg13_lv_pmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u    $ 2 uA tail

* input pair, own well
XM1 MIRROR IN TAIL TAIL sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u     $ wide pair, input range down to 0.1 V
XM2 OUT OUT TAIL TAIL sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u       $ wide pair, input range down to 0.1 V

* mirror load
XM3 MIRROR MIRROR VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ mirror load
XM4 OUT MIRROR VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ mirror load

* dominant pole
XCC OUT VSS cap_cmim w=18u l=18u                                                              $ 0.5 pF dominant pole
.ends buffer
