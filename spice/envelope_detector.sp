* KILAR envelope detector
.subckt envelope_detector RFIN ENV VBIN VBP VDD VSS

* Couple the carrier onto the gate
* Both resistors are folded into three strips by the kit's cell. Their l is one strip, and the
* model adds the two bends, so XRB stays 100 um long and XRP 34 um.
XCC RFIN GATE cap_cmim w=36.5u l=36.5u                                                      $ 2 pF coupling
XRB GATE VBIN VSS rhigh w=0.5u l=32.88u b=2                                                 $ 270 kOhm to VBIN, corner far below the carrier

* Follow the negative peak
* The follower sits in its own well, so the hold node sees no body effect.
XMF VSS GATE HOLD HOLD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ follower, short for speed on the falling carrier peak
XMS HOLD VBP VDD VDD sg13_lv_pmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u  $ 3 uA pull-up
XCH HOLD VSS cap_cmim w=22.3u l=22.3u                                                       $ 0.75 pF hold, 4 mV/ns recharge, above the envelope's 3.7 mV/ns decay

* Smooth the sawtooth
XRP HOLD ENV VSS rhigh w=0.5u l=10.88u b=2                                                  $ 92 kOhm with CP, pole near 4 MHz
XCP ENV VSS cap_cmim w=16.3u l=16.3u                                                        $ 0.4 pF
.ends envelope_detector
