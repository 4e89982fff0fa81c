* KILAR charge pump
.subckt charge_pump UP DN DLL_EN VCTRL VBN VDD VSS

* up and down sources
XMRN PREF VBN VSS VSS sg13_lv_nmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u     $ 4 uA reference
XMRP PREF PREF VDD VDD sg13_lv_pmos w=6.4u l=2u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u    $ PMOS diode
XMUP SOURCE PREF VDD VDD sg13_lv_pmos w=6.4u l=2u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u  $ 4 uA up source
XMDN SINK VBN VSS VSS sg13_lv_nmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u     $ 4 uA down sink

* switch drives
XIUP UPB UP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIUN UPB UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIDP DNB DN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIDN DNB DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* steering switches
XSUC VCTRL UPB SOURCE VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ steers to VCTRL
XSUI IDLE UP SOURCE VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ steers to the idle branch
XSDC VCTRL DN SINK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ steers to VCTRL
XSDI IDLE DNB SINK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ steers to the idle branch

* idle branch follows VCTRL
XBUF VCTRL IDLE VBN VDD VSS buffer

* precharge while the loop is off
XMPC VCTRL DLL_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ precharge to minimum delay

* loop capacitor
XCL VCTRL VSS cap_cmim w=81.65u l=81.65u                                                      $ 10 pF loop capacitor
.ends charge_pump
