* KILAR five-transistor OTA
.subckt ota5t INP INN OUT VBN VDD VSS

* Input pair
* Every device is two 2 um units, as drawn in common centroid, because the kit's models
* give two narrow units about 7% less current than one device of the same total width.
XM1A MIR INP TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long pair for offset and gain
XM1B MIR INP TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ second unit
XM2A OUT INN TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long pair for offset and gain
XM2B OUT INN TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ second unit

* Mirror load
XM3A MIR MIR VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ mirror, short enough for headroom at 0.75 V out
XM3B MIR MIR VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ second unit
XM4A OUT MIR VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ mirror, short enough for headroom at 0.75 V out
XM4B OUT MIR VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ second unit

* Tail
XM5A TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ about 9.3 uA tail with XM5B
XM5B TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ second unit
.ends ota5t
