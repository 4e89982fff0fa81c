* KILAR static flip-flop with reset
.subckt flip_flop_reset Q Q_N CLK D RESET_B VDD VSS

* Local clock phase
* CLK drives the other phase itself, so the cell has one clock inverter. Both latches then
* conduct briefly on each CLK edge, which toggles and shift pairs tolerate for CLK ramps of
* up to 5 ns at every kit corner. The line's taps rise in 6 to 9 ns (10 to 90%), but the
* cells that they clock sample data that hold still for tens of ns around the edge.
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCP CLKB CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u

* Master latch, open while CLK is low
XMIN D CLKB MASTER VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP D CLK MASTER VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN MASTERB MASTER MSTACK VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMRN MSTACK RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMAP MASTERB MASTER VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMRP MASTERB RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u          $ clears the master with CLK high
XMFN MASTER CLK MHOLDN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u              $ keeper, off while the input gate is open
XMKN MHOLDN MASTERB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFP MASTER CLKB MHOLDP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u             $ keeper, off while the input gate is open
XMKP MHOLDP MASTERB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Slave latch, open while CLK is high
XSIN MASTERB CLK SLAVE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSIP MASTERB CLKB SLAVE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQN Q SLAVE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XQP Q SLAVE VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XQBN Q_N Q QSTACK VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XQRN QSTACK RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XQBP Q_N Q VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XQRP Q_N RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u              $ clears the slave with CLK low
XSFN Q_N CLKB SLAVE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u                 $ feedback gate, off while the input gate is open
XSFP Q_N CLK SLAVE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u                  $ feedback gate, off while the input gate is open
.ends flip_flop_reset
