* KILAR delay stage
.subckt delay_stage IN OUT VNS VPS VDD VSS

* starved inverter
XMPS PLOW VPS VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ PMOS starving source, long for matching
XMPW SLOW IN PLOW VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ switch
XMNW SLOW IN NLOW VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch
XMNS NLOW VNS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ NMOS starving source, long for matching

* timing capacitance
XCS SLOW VSS cap_cmim w=7u l=7u                                                             $ 74 fF timing capacitor, 28 ns at lock

* plain inverter and tap
XMPI OUT SLOW VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ wide PMOS puts the threshold near mid-supply
XMNI OUT SLOW VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ restores the edge and loads the tap
.ends delay_stage
