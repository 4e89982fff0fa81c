* KILAR delay line
.subckt delay_line PWM DLL_EN VCTRL VBN REF T16 T18 T20 T36 VDD VSS

* input gate
XGATE LINEIN PWM DLL_EN VDD VSS sg13g2_and2_1                                              $ opens with DLL_EN

* entry stages
XE1 LINEIN E1 VNS VPS VDD VSS delay_stage
XE2 E1 REF VNS VPS VDD VSS delay_stage

* timed stages
XS1 REF T1 VNS VPS VDD VSS delay_stage
XS2 T1 T2 VNS VPS VDD VSS delay_stage
XS3 T2 T3 VNS VPS VDD VSS delay_stage
XS4 T3 T4 VNS VPS VDD VSS delay_stage
XS5 T4 T5 VNS VPS VDD VSS delay_stage
XS6 T5 T6 VNS VPS VDD VSS delay_stage
XS7 T6 T7 VNS VPS VDD VSS delay_stage
XS8 T7 T8 VNS VPS VDD VSS delay_stage
XS9 T8 T9 VNS VPS VDD VSS delay_stage
XS10 T9 T10 VNS VPS VDD VSS delay_stage
XS11 T10 T11 VNS VPS VDD VSS delay_stage
XS12 T11 T12 VNS VPS VDD VSS delay_stage
XS13 T12 T13 VNS VPS VDD VSS delay_stage
XS14 T13 T14 VNS VPS VDD VSS delay_stage
XS15 T14 T15 VNS VPS VDD VSS delay_stage
XS16 T15 T16 VNS VPS VDD VSS delay_stage
XS17 T16 T17 VNS VPS VDD VSS delay_stage
XS18 T17 T18 VNS VPS VDD VSS delay_stage
XS19 T18 T19 VNS VPS VDD VSS delay_stage
XS20 T19 T20 VNS VPS VDD VSS delay_stage
XS21 T20 T21 VNS VPS VDD VSS delay_stage
XS22 T21 T22 VNS VPS VDD VSS delay_stage
XS23 T22 T23 VNS VPS VDD VSS delay_stage
XS24 T23 T24 VNS VPS VDD VSS delay_stage
XS25 T24 T25 VNS VPS VDD VSS delay_stage
XS26 T25 T26 VNS VPS VDD VSS delay_stage
XS27 T26 T27 VNS VPS VDD VSS delay_stage
XS28 T27 T28 VNS VPS VDD VSS delay_stage
XS29 T28 T29 VNS VPS VDD VSS delay_stage
XS30 T29 T30 VNS VPS VDD VSS delay_stage
XS31 T30 T31 VNS VPS VDD VSS delay_stage
XS32 T31 T32 VNS VPS VDD VSS delay_stage
XS33 T32 T33 VNS VPS VDD VSS delay_stage
XS34 T33 T34 VNS VPS VDD VSS delay_stage
XS35 T34 T35 VNS VPS VDD VSS delay_stage
XS36 T35 T36 VNS VPS VDD VSS delay_stage

* floor current
* Size both mirrors of IBIAS at 8 um length. Against the 4u x 2u bias diode the kit's
* corners make a narrow copy gain at fast and hot and a long one at slow and cold, and
* near 1.7u x 8u the two cancel. A 0.56u x 2u floor gave 1.0 uA at slow_cold and
* 1.65 uA at fast_hot, which spread the maximum delay past the window at the crossings.
XMF VPS VBN VSS VSS sg13_lv_nmos w=1.7u l=8u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u   $ floor, about 1.4 uA at every corner

* control current, degenerated and capped
XMV VPS VCTRL VSRC VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ V-to-I
XRV VSRC VCAP VSS rhigh w=0.5u l=55u                                                       $ 150 kOhm, so the cap is reached only near VDD
XMC VCAP VBN VSS VSS sg13_lv_nmos w=2.65u l=8u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u  $ cap at 2.1 uA, same length as the floor

* starving gate voltages
XMPD VPS VPS VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ diode of the starving current
XMPM VNS VPS VDD VDD sg13_lv_pmos w=3.6u l=2u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u   $ copy to the NMOS side
XMND VNS VNS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ NMOS starving diode
.ends delay_line
