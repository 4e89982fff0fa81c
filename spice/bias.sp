* KILAR bias
.subckt bias IBIAS VBN VBP VBIN VDD VSS

* NMOS reference diode
* The drain takes IBIAS and the gate is VBN through a short rhigh, so VBN is quiet.
XMN0 IBIAS VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 10 uA diode, long for matching; mirrors give 2.5 uA/um
XRG IBIAS VBN VSS rhigh w=0.5u l=2u                                                       $ short gate resistor

* PMOS reference, 5 uA
XMN1 VBP VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 5 uA into the PMOS diode
XMP0 VBP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    $ PMOS diode; mirrors give 0.625 uA/um

* Detector gate bias
XMP1 VBIN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ 1.25 uA for VBIN
XMN2 VBIN VBIN VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long diode sets VBIN near 0.45 V

* Decouple VBN
* Every tail and mirror of the macro hangs on VBN, and the ACQ switch and the line kick it.
XCBN VBN VSS cap_cmim w=20u l=20u  $ 0.6 pF
.ends bias
