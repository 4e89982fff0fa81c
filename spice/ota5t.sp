* KILAR five-transistor OTA
.subckt ota5t INP INN OUT VBN VDD VSS

* Input pair
XM1 MIR INP TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long pair for offset and gain
XM2 OUT INN TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long pair for offset and gain

* Mirror load
XM3 MIR MIR VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ mirror, short enough for headroom at 0.75 V out
XM4 OUT MIR VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ mirror, short enough for headroom at 0.75 V out

* Tail
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 10 uA tail
.ends ota5t
