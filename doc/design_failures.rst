Design failures
===============

Each failure met while the first cut was built is kept here with its cause and fix.

Delay-line bench stopped at the first edge
------------------------------------------

The bench stopped with "Timestep too small" at the line's PMOS starving gate (VPS) 1 ns into the first input edge, at VCTRL = 0. Its noise stage held its timing node at mid-supply through a 1 MH inductor, which shares VPS and VNS with the line, and the inductor's stored current kicked the weak starving node in transient. The node is now held by a voltage source whose current is sensed by a CCVS, so .noise reads the starving noise current directly and the transient runs at every corner with a 2 ns maximum step.

Noise analysis aborted with no plot
-----------------------------------

.noise stopped with "Too many iterations without convergence" and left no noise plot, in the delay-line and front-end benches. The input source that .noise names had no AC value. Every such source now carries ``ac 1``, which changes nothing else.

Threshold ramped for 10 us after power-up
-----------------------------------------

In the first receiver run, VTH rose from 0 V at 70 mV/us, and the comparator gave its first PWM edge 9.4 us after the supply ramp, so ACQ fell at 12.9 us instead of bit 6. The averager's acquisition tail was 0.75 uA, and its PMOS mirror (2/8 um) could not have sourced more within the headroom. The acquisition tail is now 10 uA, as budgeted, and the mirror is 4/4 um, which gives 1 us acquisition and keeps the 7 us normal tau (averager bench, schematic, typical).

Threshold still moving in the front-end samples
-----------------------------------------------

With the stronger acquisition tail, the front-end bench settled each sample's VTH in acquisition and then measured in normal mode, and VTH moved by 4.4 to 4.9 mV over the measured pulses, which the measurement rejects above 3 mV. The averager's offset differs between its 10 uA and its 30 nA tail. The pre-run now acquires for 6 us and then settles for 18 us in normal mode before the state is preset.

Bench values lost between analyses
----------------------------------

A value kept with ``let`` before a ``tran`` was no longer found after the next analysis, because ngspice keeps vectors in the plot of the analysis that made them. The delay-line search failed with "Wrong format in line 'alterparam vctrl='". Values kept across analyses are now ``set`` variables.

Receiver transient stops with "Timestep too small"
--------------------------------------------------

The receiver bench stopped with "Timestep too small" at a logic event: ACQ falling, DLL_EN rising, the first edge in the line or, later, a tap edge (41.9 us at typical and 8.4 us at slow_cold on the first cut). Newton failed at every step size down to 2.5e-21 s. An earlier version of this note blamed the averager's 645 kOhm rhigh strip, because the runs that replaced it ran further. That was wrong: the strip in six segments still stops, and an ideal resistor stops too at another tolerance, so each change only moved the stop.

The stop needs a flip-flop clocked by an edge that the circuit times itself. One kit ``sg13g2_dfrbp_1`` wired as a toggle behind a kit inverter, clocked at 1 MHz by a smooth tanh source and run for 60 us at ss, 0 C and 1.08 V, reproduces it within seconds. Every stop of that deck fell at a clock edge, with the flip-flop's clock net named. In the one stop examined point by point, the last accepted step was a 1.2 ns second-order step that had just begun the edge.

Runs of that one-flip-flop deck, each at four to fourteen maximum steps between 1.0 and 3.0 ns:

.. list-table::
   :header-rows: 1

   * - setting or circuit
     - stops
   * - landed options (gear, reltol 1e-4, trtol 7)
     - 4 of 5 (1.9, 2.0, 2.1 ns at slow_cold, 1.9 ns at typical); 1.7 ns finished
   * - gmin 1e-10, or rshunt 1e12
     - 1 of 1 each
   * - a transmission-gate master-slave flip-flop of single transistors, with no reset and no stacked clocked devices
     - 2 of 4
   * - the clock inverters and a transmission gate alone, with no latch
     - 0 of 8
   * - trtol 5, 3 and 2
     - 2 of 2, 1 of 3, 2 of 16
   * - trtol 1
     - 1 of 26: none at 1.0 to 2.5 ns, at all three corners and seven clock phases; one at 3.0 ns
   * - trtol 1.5, or trtol 1 with reltol 3e-4
     - 0 of 4, 1 of 4
   * - scratch model cards, gate-to-channel tunnelling off (``iginvlw`` or ``swigate`` 0)
     - 0 of 4 each, at the landed trtol of 7
   * - scratch model cards, overlap tunnelling, GIDL or impact ionisation off
     - 3 of 4, 4 of 4, 4 of 4

The scratch model cards were copies outside the project, made only to locate the fault, and the kit's models are used as they are. They place the fault in the gate-to-channel tunnelling current (IGINV) of the kit's PSP model. Removing that current from the flip-flop's NMOS alone, or from its PMOS alone, also let one run finish, so no single device carries it. The public ngspice source of the transient step was read as well: after a failed Newton solve the step is cut by 8 and the next solve starts from the last, failed iterate, and the compiled PSP has no voltage limiting. A Newton solve that fails on a long step into a flip-flop's edge may therefore leave every later attempt to start from a state that it cannot leave. That reading was not confirmed by a run.

A truncation-error tolerance (trtol) of 1 in place of 7 removes the stop, because it keeps the step short into every self-timed edge. The reduced receiver deck (bias, front end and sequencer, 40 us at slow_cold) stopped at all four maximum steps of 1.7, 1.9, 2.0 and 2.1 ns with the landed options, and finished at all four with trtol 1, with trtol 2 and with chgtol 1e-16. It stopped at two of three with trtol 1 and reltol 1e-3, and at one of four with trapezoidal integration and trtol 1. In every finished run ACQ fell on the 4th falling PWM edge and DLL_EN rose on the 8th. Trtol 2 is not enough, because the one-flip-flop deck stopped in 2 of 16 runs with it.

Three later findings narrow the mechanism. Each stop names a "trouble" node, and in the 59 stops of the small decks examined it was always one of the first nodes in netlist order: the first node that no source fixes in the one-flip-flop decks, and IBIAS or RSTN, far from any flip-flop, in the reduced receiver deck. ngspice names the first node in netlist order that fails its convergence test, so nodes across the whole circuit had failed, not only the flip-flop's. A DC sweep of one kit NMOS (0.42/0.13 um, ss, 0 C) from -60 to 60 V on its gate and then on its drain kept the gate current under 4 nA, so the failed iterate does not come from an overflow of the tunnelling current itself. And a sharper clock does not help: with three or five kit inverters ahead of the flip-flop, the one-flip-flop deck still stopped in 2 of 5 runs each (1.7 to 2.3 ns).

The truncation-error control explains why the step is long at a flip-flop's edge. ngspice bounds each charge's error by reltol times the larger of the charge and chgtol, and chgtol is 10 fC by default. A flip-flop's nodes hold a few fC, so their error bound is set by that floor and is several times looser than the one on the line's 74 fF timing nodes or on the front end, and a long step can begin a flip-flop's edge unseen. Trtol 1 tightens every bound sevenfold; chgtol 1e-15 tightens only the floor, tenfold:

.. list-table::
   :header-rows: 1

   * - deck, chgtol 1e-15 with the landed options
     - stops
   * - one flip-flop, slow_cold, phases 0.3, 0.5 and 0.8, 1.7 to 3.0 ns
     - 1 of 14, at 3.0 ns
   * - one flip-flop, typical and fast_hot, 1.9, 2.1, 2.5 and 3.0 ns
     - 0 of 8
   * - reduced receiver deck, slow_cold, 1.7, 1.9, 2.0 and 2.1 ns
     - 0 of 4; ACQ on the 4th falling PWM edge and DLL_EN on the 8th in each

It holds as well as trtol 1 does, at less cost, but not at a cost that fits (table below).

The fix is not landed, because it does not fit CI. The first 20 us of the receiver at typical (schematic netlist of commit d69d9be, counted by ngspice's rusage, with eight to twelve simulations sharing the eight cores) cost:

.. list-table::
   :header-rows: 1

   * - setting
     - accepted points
     - rejected points
     - Newton iterations
     - wall time
   * - landed (gear, trtol 7)
     - 20,731
     - 6,084
     - 105,482
     - 975 s
   * - gear, trtol 1
     - 38,421
     - 18,568
     - 189,635
     - 1,771 s
   * - trapezoidal, trtol 1
     - 28,216
     - 11,569
     - 141,712
     - 1,333 s
   * - gear, trtol 2
     - 30,874
     - 13,838
     - 156,913
     - 1,298 s

With the start-up logic frozen (R16), the same 20 us (schematic netlist of commit 6716af0, three to ten simulations sharing the machine) cost:

.. list-table::
   :header-rows: 1

   * - setting
     - accepted points
     - rejected points
     - Newton iterations
     - wall time
     - points a microsecond, before and after the line starts
   * - landed (gear, trtol 7)
     - 20,530
     - 6,016
     - 104,287
     - 900 s
     - 610, 1,600
   * - gear, trtol 1
     - 37,840
     - 18,245
     - 186,321
     - 1,677 s
     - 970, 3,200
   * - gear, chgtol 1e-15
     - 33,620
     - 14,380
     - 164,719
     - 1,386 s
     - 780, 2,950

Freezing the start-up logic took 1% off the points, since the counter toggled only once a bit. Chgtol 1e-15 costs 12% fewer Newton iterations than trtol 1 and 58% more than the landed options; after the line starts, it nearly doubles the points, because the line's switching nodes and the logic's hold charges under 10 fC alike.

In the clean-clone run of ``.ci/run`` on the commit that froze the start-up logic, receiver_fast at typical ran its whole 51.2 us at the landed options for the first time (0 errors in 40 bits; it had stopped at 35.8 us before), while the receiver still stopped at all three corners (45.8, 8.4 and 22.4 us). One finished run shows no fix; the freeze removes clock events that could stop the run, but the line's and the decoder's remain.

Backward Euler (gear with maxord 1) had not finished the same 20 us after 2,990 s, and gear with chgtol 1e-16 not after 1,600 s. With trtol 1 the receiver takes about 970 points a microsecond before the line starts and 3,300 after it, twice the landed figures. Whole runs at trtol 1 (the receiver at all three corners and receiver_fast at typical, sharing the machine with a 30-sample front-end run) had not finished after 68 to 70 CPU minutes; receiver_fast was ended by its 80-minute limit and the receiver runs were ended by hand. Estimated from these point rates, a whole trtol-1 receiver run takes two hours or more a corner, against 40 minutes in the plan, so the receiver's cost must fall about threefold before this fix can be landed (R11). The receiver rows stay on the pending list until then.

The solution that every retry starts from is not a number. With ``set ngdebug`` before the transient, the one-flip-flop deck at slow_cold (gear, 2.0 ns maximum step, stop at 45.9 us) printed "non-convergence, node clk is nan" for each attempt before the stop, clk being the first node in netlist order. Once one Newton solve has left a NaN in the solution vector, the compiled PSP is evaluated at it on every later attempt and every attempt fails, so the step falls by eight each time down to 2.5e-21 s. This is why every stop names one of the first nodes and why the step size at the stop is always the same. Where the first NaN comes from was not found; the same kit NMOS evaluated at gate or drain voltages up to 1e5 V gave finite currents. Two Newton settings were tried on the same deck and changed nothing useful. An iteration limit (itl4) of 3 or 100 gave results identical to the default to the last iteration, because ngspice raises any transient limit below 100 to 100, and itl4 1000 stopped both runs earlier (2.0 and 2.1 ns). ``newtrunc`` gave identical results as well.

A flip-flop with no latch was tried as the cure. A true single-phase clock flip-flop of 13 MOS, with reset, finished all six runs of the one-flip-flop deck at slow_cold (1.7 to 2.5 ns maximum step) at the landed options, and cleared correctly when reset with its clock high, as the phase detector needs. It cannot be used, because its output node is dynamic while the clock is low. At fast_hot the toggle lost its state about 20 ns after every falling clock edge and counted 19 rising output edges for 20 clock edges, and with the smooth clock of the deck it also toggled on falling edges. A weak keeper (0.3/1 um) on that node held the state, but then the deck stopped again with "Timestep too small" at fast_hot at 4.5 us. So the stop follows regeneration itself, and every static flip-flop regenerates.

The receiver's time points follow the truncation-error floor of the MOS devices' own charges, not any one node. The line alone (38 stages with the phase detector and sampler loads, 1 MHz PWM, VCTRL held at 0.38 V, typical, counted from 3 to 8 us) took:

.. list-table::
   :header-rows: 1

   * - setting or circuit
     - points a microsecond
   * - landed options
     - 1,368
   * - output inverter at 0.13 um or 1 um length
     - 1,399 and 1,332
   * - 37 fF of cap_cmim on every tap
     - 1,630
   * - reltol 1e-3
     - 574, with the line delay 1.3 ns longer
   * - reltol 1e-3 and chgtol 1e-16
     - 1,440
   * - chgtol 1e-15, with or without cap_cmim on every stage node
     - 2,561 and 2,579

ngspice bounds each charge's error by reltol times the larger of the charge and chgtol, and each MOS carries its own terminal charges of well under 1 fC, so the product of reltol and chgtol sets every device's bound. The points scale as its cube root (tenfold looser gives 2.4 times fewer points, tenfold tighter 1.9 times more), and slower or faster edges change nothing, because the truncation error is scale-free. No tolerance can therefore be loosened for the line and kept tight for the flip-flops. The first 30 us of the receiver at typical (netlist of commit 6716af0, six runs sharing the machine) cost 200,295 Newton iterations and 677 s at the landed options, 215,121 with a 4 ns maximum step, 216,676 with none, 200,284 with gear of maximum order 3, and 328,242 (1,091 s) with chgtol 1e-15 and a 4 ns step; trapezoidal integration stopped at 28.0 us. The maximum step is therefore not what sets the receiver's cost once the line runs.

Whole receiver runs with chgtol 1e-15 were run outside CI on the netlist of commit 6716af0 (the front end before the comparator and averager changes), at all three corners, with the landed options and chgtol 1e-15, six to eleven other simulations sharing the machine and the runs niced for part of the time. All three ran their whole 103 us for the first time with one setting, and every receiver row held (kilar.measure on each run's waveforms):

.. list-table::
   :header-rows: 1

   * - corner
     - bit errors in 60
     - lock bit
     - delay (periods)
     - phase error
     - supply current
     - Newton iterations
     - accepted and rejected points
     - analysis time
   * - typical
     - 0
     - 25
     - 0.9998
     - -0.21 ns
     - 78.4 uA
     - 1,465,529
     - 278,443 and 138,364
     - 9,223 s
   * - slow_cold
     - 0
     - 33
     - 0.9998
     - -0.18 ns
     - 63.0 uA
     - 1,457,803
     - 280,715 and 136,482
     - 9,196 s
   * - fast_hot
     - 0
     - 21
     - 0.9989
     - -1.11 ns
     - 104.8 uA
     - 1,403,531
     - 268,799 and 131,427
     - 9,014 s

So chgtol 1e-15 holds over whole runs where the landed options stopped at 45.8, 8.4 and 22.4 us, and the circuit meets decode, lock_time, no_harmonic_lock, phase_error and supply_current there. It is not landed because the runs cost about 1.45 million Newton iterations, as the cost bound above predicted, which is about 80 minutes a corner at 3.4 ms an iteration on an unloaded machine and two and a half hours with the machine shared, against 40 minutes in the plan.

Step guards in place of a tighter tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

(R17) The receiver benches bound the step only where a flip-flop switches. A Verilog-A device of one terminal and no current (``benches/step_guard.va``, compiled by ``make guards`` with OpenVAF into ``build/osdi/``) calls ``$bound_step`` while its node lies inside a window given as fractions of VDD and its enable node is above VDD/2. The guards sit on the timing nodes of the entry stage that makes REF and of stages 16, 20 and 36 (window 0.4 to 0.6 of VDD), and on the comparator's second stage ahead of PWM and the sequencer (0.1 to 0.9 of VDD, enabled until the swallower arms, after which no flip-flop takes PWM or DLL_EN as clock or reset). The measurement fails a run when a guarded node does not span its open window, when a guard never opens, or when a flip-flop clock or reset edge falls outside every open window. No product subcircuit holds a guard.

The one-flip-flop deck (``toggle`` in ``crossings/kilar.toml``: the hand-written flip-flop with reset wired as a toggle behind a kit inverter, clocked at 1 MHz by a smooth tanh source, 60 us), at the three corners and at ss/0 C/1.32 V and ff/70 C/1.08 V, each at maximum steps of 1.7, 2.0, 2.3 and 3.0 ns, landed options (``signoff sim`` outside CI of the deck and cells of commit 77e2759, schematic):

.. list-table::
   :header-rows: 1

   * - guard
     - stops with "Timestep too small"
     - finished runs that counted right (29th rising Q edge at 57.45 us, or 56.45 us at the crossings)
   * - none
     - 10 of 20 (typical 2, slow_cold 3, fast_hot 1, ss/1.32 V 2, ff/1.08 V 2)
     - 0 of 10: each toggled on extra clock edges
   * - 0.2 ns, clock window 0.25 to 0.75 of VDD
     - 0 of 20
     - 20 of 20

So the kit's PSP not only stops at a long step into a flip-flop's edge; at the landed options the runs that finish count wrong. The reduced receiver deck (bias, front end and sequencer, 40 us) with its guard on the comparator's second stage finished all 20 runs at the same five corners and at 1.9, 2.0, 2.1 and 2.3 ns, with ACQ falling on the 4th and DLL_EN rising on the 8th counted PWM edge in each and every counter clock edge inside the window; unguarded, its four runs at slow_cold finished as well, so with the hand-written flip-flops that deck no longer separates the settings and the one-flip-flop deck does.

Whole receiver runs with the guards, hand-written flip-flops (568 MOS, 572 with the bench's loads), landed options (gear, reltol 1e-4, trtol 7), ``signoff sim`` outside CI of the circuits of commit 77e2759 (unchanged since commit b916471), schematic with the extracted low-pass, three to eight simulations sharing the machine. The bench settings are those named in each row; the comparator's guard window is 0.25 to 0.75 of VDD in the rows at 0.2 ns and in the fast_hot row at 0.1 ns, and 0.1 to 0.9 in the others, which are the benches of commit 77e2759 (with reltol 2e-4 added where named):

.. list-table::
   :header-rows: 1

   * - corner, setting
     - result
     - Newton iterations
     - accepted and rejected points
   * - typical, line guards 0.2 ns, comparator window 0.25 to 0.75
     - 0 errors in 60, lock at bit 23, 0.9996 periods, -0.45 ns, 78.6 uA
     - 869,359
     - 172,493 and 52,435
   * - typical, the same with a 1.5 ns maximum step
     - 0 errors, lock at bit 23, -0.44 ns
     - 863,788
     - 180,111 and 47,544
   * - slow_cold, line guards 0.2 ns, comparator window 0.25 to 0.75
     - 0 errors, lock at bit 27, -0.40 ns, 63.2 uA (read from the waveforms); the run failed its guard check, see below
     - 877,230
     - 175,854 and 51,127
   * - fast_hot, line guards 0.2 ns
     - stopped at 25.39 us at a rising REF edge, with 0.14 to 0.2 ns steps
     - 164,694 to the stop
     - 33,463 and 8,913
   * - fast_hot, line guards 0.2 ns, 1.5 ns maximum step
     - stopped at 85.94 us at a rising T20 edge, with 0.2 ns steps
     - 698,834 to the stop
     - 144,578 and 37,679
   * - fast_hot, line guards 0.2 ns and chgtol 1e-15
     - 0 errors, lock at bit 20, 0.9989 periods, -1.06 ns, 105.3 uA
     - 1,357,965
     - 276,713 and 116,913
   * - fast_hot, line guards 0.1 ns
     - 0 errors, lock at bit 20, 0.9989 periods, -1.11 ns, 105.4 uA
     - 932,201
     - 210,390 and 47,359
   * - typical, line guards 0.1 ns
     - 0 errors, lock at bit 23, 0.9996 periods, -0.44 ns, 78.6 uA
     - 969,979
     - 215,785 and 50,817
   * - slow_cold, line guards 0.1 ns
     - 0 errors, lock at bit 27, 0.9996 periods, -0.38 ns, 63.2 uA
     - 956,804
     - 211,004 and 49,623
   * - typical, line guards 0.1 ns, reltol 2e-4
     - 0 errors, lock at bit 24, -0.48 ns
     - 799,834
     - 187,718 and 34,989
   * - slow_cold, line guards 0.1 ns, reltol 2e-4
     - 0 errors, lock at bit 28, -0.34 ns
     - 790,217
     - 183,254 and 36,364
   * - fast_hot, line guards 0.1 ns, reltol 2e-4
     - locked near bit 11, then lost lock at about 28 us with VCTRL at VDD and the line at its 612 ns minimum to the end
     - 834,180
     - 179,128 and 39,193

With the hand-written flip-flops a bound of 0.2 ns no longer holds at fast_hot: both stops fell while a tap clocked its flip-flops with the steps already at the bound, so a short step alone does not keep Newton out of the state it cannot leave, and 0.1 ns on the line's guards is the setting that finishes every corner. The result does not follow the aid: at fast_hot the 0.1 ns guards and the 0.2 ns guards with chgtol 1e-15 decode the same 60 bits and lock at the same bit, with phase errors 0.05 ns apart, at typical the 0.2 ns and 0.1 ns guards and a 1.5 ns maximum step decode the same bits and lock at bit 23 (with reltol 2e-4, at bit 24), and at slow_cold the 0.2 ns and 0.1 ns guards lock at bit 27 (reltol 2e-4: 28). Reltol 2e-4 was tried for cost, since it takes about a sixth off the iterations (799,834 against 969,979 at typical), and was dropped: the fast_hot run lost lock that every run at 1e-4 kept, so at that tolerance the result follows the aid.

The cost stays above the budget. With 0.1 ns on the line's guards a receiver run costs 932,201 to 969,979 Newton iterations (fast_hot, slow_cold 956,804, typical), 533 to 555 million MOS evaluations against 500 million. About 30% of the points at 0.2 ns, and 45% at 0.1 ns, lie inside a guard window: the timing node crosses 0.4 to 0.6 of VDD in 10 to 14 ns, so each tap edge costs 50 to 70 points at 0.2 ns and twice that at 0.1 ns. The tap edges fall where the timing node is at 0.43 to 0.56 of VDD over the three corners (0.46 to 0.54 at typical), so the window cannot shrink by much without leaving an edge outside it at some corner or supply end.

The fine bound is now on the taps' own edges. A tap's output (REF, T16, T20 and FB, each a flip-flop clock) crosses 0.2 to 0.8 of VDD in a few ns while its timing node moves by only some tens of mV, so a 0.1 ns bound there covers the flip-flops' regeneration at a fraction of the points, and the timing nodes keep a 0.5 ns bound from 0.4 to 0.6 of VDD so that no step jumps over a tap's edge. On the schematic front end (``signoff sim`` outside CI, circuits of commit f9f39dd) the receiver cost 816,680 Newton iterations at fast_hot (467 million MOS evaluations) and 850,872 at typical (487 million), against 932,505 and 969,979 with 0.1 ns on the timing nodes. Both decoded the same 60 bits with no error and locked at the same bits (20 and 23), with phase errors within 0.02 ns of the earlier runs, and every flip-flop clock and reset edge (961 and 950) fell inside an open window. With the envelope detector, averager and comparator simulated from their drawn layout, the netlist grew from 572 to 619 MOS, because the drawn units and 20 dummies are separate devices. The same guards then cost 816,651 (fast_hot), 850,946 (typical) and 858,719 (slow_cold) iterations, 506 to 532 million MOS evaluations, and receiver_fast 468,217 (290 million). All three decoded 60 bits with no error and locked at bits 20, 23 and 27 (``signoff sim`` of commit 475c5b4 with the drawn cells). Two thirds of the points lie outside every guard window, at steps near 0.55 ns that the truncation error of the 10 MHz carrier sets, so the guards are no longer the main cost. ``receiver_cost`` stays open after four recorded attempts.

Guard window missed the counter's gated clock at slow_cold
----------------------------------------------------------

With the comparator's window at 0.25 to 0.75 of VDD, the reduced deck at slow_cold and the whole receiver at slow_cold each failed their guard check on one counter clock edge (and in the receiver on the phase detector's reset 0.1 ns later). DLL_EN rises two flip-flop delays after the 8th falling PWM edge and takes the NOR-gated counter clock down with it, 1.5 ns after PWM, when the comparator's second stage had already passed 0.75 of VDD (0.79). The window is now 0.1 to 0.9 of VDD, with which all 20 reduced-deck runs at the five corners put every counter clock edge inside it. The comparator's guard is enabled only until the swallower arms, so the wider window costs only the start-up's edges.

receiver_fast preset let the counter's last clock rise
------------------------------------------------------

receiver_fast preset QB1, the clock of the sequencer's last two flip-flops, at 0 V, but not the flip-flop that drives it, so QB1 rose to VDD in the first 0.3 ns and the guard check failed on that edge (a rising clock edge, at which the preset masters held the state). The counter's second flip-flop is now preset in master and slave with QB1 low.

receiver_fast over its budget
-----------------------------

receiver_fast at typical with the 64-bit case cost 555,327 Newton iterations (318 million MOS evaluations against 300 million; 104,234 points accepted and 34,819 rejected). It locks near 10.0 us and checks 40 bits after lock. Cut to 56 bits (44.8 us) it cost 489,189 iterations (280 million) with 0.2 ns line guards, but 535,770 (306 million; 111,047 points accepted and 29,946 rejected) with the 0.1 ns that the receiver needs. In that run the 40th checked bit was clocked at 41.6 us, so the case is now 54 bits (43.2 us), which leaves two bits spare; the points of the same run up to 43.2 us give about 517,000 iterations (296 million). The README's cost table gives the count of the CI run.

Sequencer counted an edge twice at reltol 1e-3
----------------------------------------------

A receiver run at reltol 1e-3 once showed the sequencer counting a PWM edge twice (R11). The reduced receiver deck (bias, front end and sequencer, 40 us at slow_cold, gear, trtol 7) was run again at reltol 1e-3 with the gated sequencer of R16, saving PWM, the counter's clock and its first flip-flop's QN. At a 1.9 ns maximum step, that flip-flop toggled at 8.801 us, 1.5 ns before the falling PWM edge, while its clock lay at 0 V, toggled back on the clock's rising edge at 8.803 us, and toggled again at 9.381 us on a falling clock edge. PWM had no two edges closer than 50 ns in any of the four runs (1.9, 2.0, 2.1 and 2.3 ns), and the clock had no glitch in the accepted points. A flip-flop that changes with its clock held low is the simulator's, not the circuit's. The reading that fits, not traced further, is that at the loose tolerance Newton settles the latch on its other state within a long step while another block switches. Two of the four runs stopped with "Timestep too small" (2.0 and 2.3 ns), and both finished ones counted wrong. At reltol 1e-4, ACQ fell on the 4th falling PWM edge and DLL_EN rose on the 8th in every finished run, so the tolerance stays at 1e-4. No circuit change was tried for it: the flip-flop changed state with no edge at its clock, which no counter design addresses.

Lock spent 11 bits with an unchanging delay
-------------------------------------------

In the first receiver run, VCTRL fell from VDD at 63 mV a bit for 11 bits while the line stayed at its minimum delay of 650 ns. The V-to-I transistor had only 37 kOhm of degeneration, so its current reached the cap at VCTRL = 0.45 V and the 0.75 V above that was dead. The degeneration is now 150 kOhm, so the cap is reached only near VDD, and the pump current is 4 uA to keep the loop gain at lock at 0.55 (delay-line bench, schematic, typical: minimum delay 668 ns, loop gain 0.55).

Receiver over its transistor budget
-----------------------------------

The first netlist counted 661 MOS against the 650 that keep the receiver bench within its run time. The swallower gated REF with an AND gate and matched it with a second gate in FB. It now drives the data input of the detector's reference flip-flop, which removes both gates and leaves 649 MOS.

Freezing gates put the receiver over its transistor budget
----------------------------------------------------------

The two NOR gates that freeze the sequencer's counter and the swallower (R16) replace two inverters and add 4 MOS, so the receiver counts 653 MOS against the plan's 650. The only 4-MOS saving found was a NAND with one inverted input in place of the decoder's XNOR, which decodes every pair of samples that one pulse can give in the same way; it was not taken, because the specification names the XNOR. The 4 added MOS add about 0.6% to the cost of a time point, while the freeze took 1% off the receiver's time points over its first 20 us, so the budget is left exceeded and stated here and in the README.

Comparator followed one node of its first stage
-----------------------------------------------

The first comparator had a class-A second stage whose PMOS was driven by one side of the first stage alone, so its trip point sat where that PMOS balanced its 2.5 uA sink, about 16 mV from the input balance, and its cross-coupled loads at 0.7 of the diodes gave no hysteresis (R15). On the new ``comparator`` bench the old circuit gave 0.70 mV of hysteresis and -16.1 mV of offset at typical. A PMOS on each side of the first stage now drives an NMOS mirror, so the output switches when the first stage flips, and the cross-coupled loads are 1.2 of the diodes. Loads of 3 by 3 um gave 0.64 mV of offset sigma but took 60 ns from the input balance to the output at 0.75 mV/ns, because the losing node must swing about 0.35 V on the pair's small imbalance current. Loads of 2 by 2 um take 44 to 50 ns at about 0.75 mV of offset sigma. In 2 of 20 mismatch samples the bench stopped with "Timestep too small" at an output edge, which clocks the bench's flip-flop load, at a 1 ns maximum step. The failing sample finished at 0.5 ns, so the bench uses 0.5 ns.

Centring the comparator exposed the averager's offset
-----------------------------------------------------

With the comparator centred, the front end's distortion went from -3.9 to +18.6 ns at typical with mismatch off, because the comparator's -16 mV offset had been hiding the averager follower's +11.5 to +12.4 mV offset (about +31 ns) and the detector's 2 mV/ns recharge (about +9 ns). The follower's offset comes from the pair's drains. The kit's NMOS conducts about 19 mV/V more as its drain rises in weak inversion, even at 5 um length, and the diode side sits near VDD while the output sits at VTH. The output-side device of the pair is now 1.2 times the other, which cancels the offset at typical (+0.3 mV at DC) but leaves about -6 mV at slow_cold and +20 mV at fast_hot. A ratio of 1.25 moved the acquisition offset to -19.5 mV, where the averager bench never reached its 63% step target and the phase-margin row was not measured. The detector's hold capacitor is halved to 0.75 pF, so it recharges at 4 mV/ns, above the envelope's 3.7 mV/ns decay. The larger pair (100 um2) loads the pre-average node and first slowed the averager to 12.6 us, so the pre-average capacitor is 0.38 pF and the normal tail about 50 nA (8.5 us and 1.4 us). Nominal runs of the front end with these changes give 12.6 ns of worst-case distortion at typical, -31.0 ns at slow_cold and +79.0 ns at fast_hot (``signoff sim``, one sample each, schematic), where the first cut gave -12.2, -34.3 and +39.3 ns with the comparator's offset masking the averager's. The fast_hot figure leaves no margin for decoding. Over 30 mismatch samples at typical the distortion is 11.6 ns mean and 5.3 ns sigma, -4.3 to 27.6 ns at 3 sigma against 18 ns, with one sample's worst pulse at -7.8 ns. One fix of the follower's offset at every corner was tried on the averager's OTA alone (DC, follower at 0.5 to 0.65 V, normal mode). With equal pair devices the offset is +1.2 to +4.7 mV at slow_cold, +7.0 to +10.4 mV at typical and +19.0 to +25.1 mV at fast_hot. An NMOS cascode of 40 by 0.5 um above each pair device, both gated by the output, so that the pair's drains sit equal, halved it at typical (+3.8 to +5.3 mV) but left +11.5 to +15.8 mV at fast_hot, so the pair's drains are not the only cause and the mirror's unequal drain voltages are the next suspect. It was not landed. A passive averager would remove the offset at every corner, but the specification's averager phase-margin row needs an OTA loop. The 1.2 ratio itself failed in the clean-clone CI run of commit 384dd15: at slow_cold it put the acquisition offset at -30 mV (DC, the same deck), so the averager bench's acquisition step never reached its 63% point and the averager phase-margin row gave no value. The pair is equal again, which passes the averager bench at all three corners (82.5, 83.3 and 81.7 deg; acquisition tau 0.61, 1.09 and 0.38 us) and leaves the follower's offset open. With it, the front end's worst distortion with no mismatch is +44.7 ns at typical and +19.6 ns at slow_cold (``signoff sim``, one sample each, schematic), which at typical leaves no decode margin of the 44 ns. At fast_hot the measurement refused the run, because VTH moved 3.02 mV over the measured bits against the 3 mV it allows, with the averager's normal time constant at 1.5 us there. The comparator is not given an offset to cancel it, since that would only move the same one-corner compensation into the comparator.

In the same CI run the receiver stopped earlier than before, at 14.4 us at typical, 2.2 us at slow_cold (during the supply ramp) and 9.8 us at fast_hot, and receiver_fast did not get past its initial operating point, whose Newton solution held NaN. A copy of that receiver_fast deck, run for 50 ns, reproduced the failed operating point and printed, before it, repeated warnings from the kit's rhigh model that the voltage across several resistors (the line's V-to-I degeneration, the averager's pre-average resistor, the detector's resistors and the bias gate resistor) exceeded the model's vmax, so the Newton iterates had left every physical range. receiver_fast starts with the supply already at 1.2 V, so its first operating point is one of the whole receiver at full supply. The same copy with its initial conditions removed failed in the same way, so the presets are not the cause. The receiver bench, whose supply ramps from 0 V, finds its first operating point. receiver_fast failed the same way in the CI run of commit 55de382, where the receiver stopped at 14.4 us at typical, 25.0 us at slow_cold and 21.3 us at fast_hot. The cause is the comparator's hysteresis: with its cross-coupled loads above the diodes it has two DC states, and the Newton solve of the whole receiver at full supply does not find either from its zero start. The same copy with the previous comparator found its operating point, and so did the new comparator with its latch preset (A at VDD, B at 0.54 V, PWM low). The bench now presets the latch with the other start-up state, and the threshold at its settled 0.60 V.

Floor mirror drifted over the kit's corners
-------------------------------------------

R14 predicted the line's window to break at the supply crossings because both delays scale with VDD. The crossing runs showed a different cause: the floor mirror (0.56 by 2 um against the 4 by 2 um diode of IBIAS) gave about 1.0 uA at slow_cold and 1.65 uA at fast_hot where 1.4 uA was meant. From 1.08 to 1.32 V the stages' swing grows 20%, but the mirrors' current grows 9 to 14% as well, so the delay moved only 3 to 10% with the supply. At ss, 0 C and 1.32 V the line gave 906 and 2,000 ns, not 1,070 and 2,340, and at ff, 70 C and 1.08 V a maximum of 1,081 ns, not 970. In the kit's corners a narrow copy of the diode gains current at fast and hot and a long one at slow and cold, and near 1.7 by 8 um the two cancel, so the floor is now 1.7 by 8 um (1.29 to 1.44 uA at every corner) and the cap mirror 2.65 by 8 um. Three other fixes were tried and dropped. An rhigh current from VPS to track VDD widened the maximum-delay spread from 1.31 to 1.68, because rhigh's corners move with the capacitor's. A weaker restoring NMOS flattened the swing against VDD but widened its process spread, and would have changed all 38 stages. A 4 by 28 um floor overcompensated, making ff slower than ss.

The delay-line bench voided its run at ss, 0 C and 1.32 V, because its VCTRL-at-0 transient ended at 3.4 us and the falling edge at tap 36 of a delay near 2 us was never reached. It now runs to 4.2 us, so a delay at the limit is measured rather than voided.

Low-pass schematic and drawing disagreed
----------------------------------------

The drawn low-pass first gave 31.1 dB of rejection against 29.3 dB on the schematic. Its OTAs are drawn as pairs of 2 um units for common centroid, while the schematic had single 4 um devices, and from the same bias diode the two narrow units carry about 7% less tail current, which lowers the crossover from 1.25 to 1.16 MHz. The schematic now has the drawn units. On the way, two port pads on adjacent input tracks at the minimum 0.6 um pitch were 0.20 um apart against 0.21 um (M2.b), so the port pads on Metal2 are now as narrow as a track.

Averager follower offset from a pair device in triode
-----------------------------------------------------

The averager's NMOS follower had +4 mV (slow_cold) to +23 mV (fast_hot) of systematic offset, which widened every sliced pulse by up to 85 ns at fast_hot and broke decoding there (R18). Holding the pair's drains at equal voltages was not enough. Self-cascodes on the NMOS pair and the PMOS mirror took the offset only from 9.3 to 6.0 mV at typical and from 23 to 19 mV at fast_hot. In a follower the output-side pair device has its drain on its own gate, and with the kit's NMOS threshold near 0.2 V (0.1 V at fast_hot) that device ran at 35 to 70 mV of drain-source voltage, in triode, where the kit's NMOS drain conductance is about 0.02 of its gm even at long length (the PMOS's is about 0.001). The follower now has a PMOS pair (40 by 2.5 um) into an NMOS mirror cascoded by 20 um devices whose 40 um diodes hold both mirror drains at the same voltage, above 0.2 V at every corner. Its 110 nA tail is mirrored from IBIAS through steps of equal length, so the normal-mode time constant stays at 6.5 to 10.4 us (it was 1.5 to 6.9 us). The ``averager`` bench gives 0.01 to 0.05 mV of offset at every corner at 1.08, 1.2 and 1.32 V (schematic).

The acquisition follower, idle while ACQ is low, leaked 8 nA into VTH at fast_hot through its floating pair. It now reaches VTH through a switch that opens with ACQ, and two pull-ups hold its idle nodes at VDD.

Averager bench lost its operating point at slow_cold
----------------------------------------------------

With the new follower, the ``averager`` bench found no operating point at slow_cold: gmin and source stepping, which ngspice tries after 100 plain Newton iterations, settled on a false state with the loops' outputs near 0.3 V, and the phase-margin measurement failed. Each of the bench's followers converged alone, and together they needed about 200 iterations. The bench now allows 500 first iterations (``itl1``) and starts its transient averagers at their input level by ``.ic``. Its loop-gain coil was also wrong: 1 H resonated with the 10 pF threshold capacitor near 50 kHz, above the normal loop's crossing near 20 kHz, so the normal loop's margin read 139 to 157 deg. The coil is now 1 GH, and the normal loop gives 84 to 86 deg.

Front-end bench measured an unsettled threshold
-----------------------------------------------

With the averager's offset removed, the front-end bench still gave +14.3 ns at typical and -25.2 ns at slow_cold, and refused fast_hot because VTH moved 3.23 mV over the measured bits. Most of it was the bench. The release of ACQ kicks VTH by 10 to 20 mV, and after 18 us in normal mode VTH was still 0.8 mV (fast_hot), 1.4 mV (typical) and 7.7 mV (slow_cold) short of the low-pass mean, which alone narrowed the pulses by about 19 ns at slow_cold. Every measured run also starts with an empty tank, whose first bit lifts the low-pass output by about 20 mV and pumped VTH up by 3 to 4 mV for the rest of the run. The pre-run now starts normal mode from the low-pass mean of its acquisition part, extrapolates the last of the approach from three window averages, and holds VTH at that value through the three unmeasured lead-in zeros, releasing it 3 us before the first measured pulse. The measured figures then come to +10.0 ns at typical, -12.1 ns at slow_cold and +11.7 ns at fast_hot (one sample, no mismatch, schematic), with VTH moving under 0.9 mV over the measured bits.

What remains is in the circuit. An averaging slicer puts VTH at the mean of the filtered envelope, and the envelope falls (carrier switching on) with a slower tail than it rises, so VTH sits 1.0 mV (typical) to 2.2 to 2.6 mV (fast_hot) above the middle of the two levels, about +3 and +6 to +7 ns of width. At slow_cold the follower settles 1.8 mV below the rippled low-pass mean, about -5.5 ns, against under 0.05 mV on a clean DC input. The detector's recharge current is near its best for this (4.8 um: +1.5 ns on a lone zero at fast_hot; 9.6 um: -4.7 ns and 110 mV higher levels; 3.6 um: +5.5 ns). The fix needs a more linear detector or a threshold corrected for the asymmetry and is not built (pending rows ``width_error_nominal`` and ``duty_cycle_distortion``).

Width error split into threshold wander and carrier phase
---------------------------------------------------------

The front end's width error was split on a copy of the front-end bench (one sample, no mismatch, schematic with the extracted low-pass, commit f9f39dd), with the low-pass crossing of VTH and the comparator's delay timed on each edge, and with VTH either free or held at its settled value through the measured bits. Holding VTH removes most of the spread between pulses. At typical the nine measured pulses span -1.0 to +6.6 ns at 0 deg with VTH free and +0.3 to +3.0 ns held, and +2.9 to +10.0 ns against +4.3 to +7.0 ns at 270 deg. slow_cold and fast_hot behave the same way.

The spread is the averaging slicer's own wander. A 40% or 60% one moves its bit's mean by a tenth of the 210 mV swing for 1 us, so VTH steps by about 0.1 x 210 mV x 1 us / 8 us = 2.6 mV and returns only with the next one of the other kind. At the crossing slope of 0.7 mV/ns that moves both edges of the following pulses, about 7 ns of width. It scales with the averager's time constant, which its project row holds to 5 to 12 us, and with the chain's transition time over its swing.

The carrier phase moves every pulse of a run together. 270 deg, where the keying edges fall on the carrier's negative peak, gives the widest pulses on average at every corner, 1 to 6 ns wider than the other three phases, and most of it lies in the low-pass crossing after the carrier switches off. The comparator's share is small (its two delays differ by -2.5 to +3.9 ns over corners and phases). At slow_cold the free VTH also sits about 1.7 mV under its held value through the pattern, which narrows every pulse there by about 5 ns.

Three low-pass variants were tried on the same copy at typical to steepen the crossing against the ripple. All were worse. Both capacitors at 0.7 of their size raised the slope from 0.69 to 0.86 mV/ns but doubled the ripple, and gave +0.1 to +8.7 ns at 0 deg and +6.0 to +13.8 ns at 270 deg. A Q of 0.58 at the same C1 C2 product gave -6.3 to +16.2 ns, and both together -4.8 to +13.8 ns. With this attempt, the averager's offset redesign and the detector's recharge sweep, ``width_error_nominal``, ``carrier_phase_spread`` and ``duty_cycle_distortion`` have three recorded attempts. They stay open at their CI figures until the rest of the specification is built. A threshold that does not follow the pattern, a faster chain with less ripple (a full-wave detector would double the ripple frequency), or an averager slower than its row allows would be needed.

Averager bench lost its operating point at a crossing
-----------------------------------------------------

At ss, 0 C and 1.08 V with best-case passives (the crossing ``slow_cold_high_crossed`` at its low supply end) the ``averager`` bench found no unity-gain crossing in its acquisition loop, and its offset row gave no value. The circuit was not at fault. Every stepping method failed within the 500 first iterations, and the transient operating point that ngspice falls back on ended with the 1 GH loop coils' currents unsettled, so the loop outputs sat at 0.09 and 0.82 V against a 0.515 V input, and the acquisition loop read -55 dB at 10 Hz. The same fallback left a transient averager's VTH at 0.24 V, and its offset read -22 mV after 41 us. With 2000 first iterations plain Newton converges there, and both loops give 84 and 89 deg, the offset 0.050 mV and the time constant 8.0 us (``signoff sim`` of the crossing, extracted averager). The figures at the three corners are unchanged.

Comparator preamplifier against the hysteresis stage's input range
------------------------------------------------------------------

The comparator's offset was 0.99 mV sigma over 30 samples, nine tenths of it from the one-stage comparator's 60 um2 pair and its small PMOS loads. A preamplifier with an NMOS pair and rhigh loads now sets the offset, and the hysteresis stage follows it. The first cuts failed on the stage's input range, found with the comparator bench on the schematic outside CI (the preamplifier's sizes as parameters):

- With a 5 uA tail and 146 kOhm loads the preamplifier's output crossed 56 to 66 ns after the input balance, and the comparator took 80 to 97 ns. A 10 uA tail with half the load gives the same gain at half the delay.
- The stage alone loses its hysteresis when its inputs sit high: at slow_cold it fell from 5.7 mV with its inputs at 0.56 V to 2.9 mV at 0.75 V and 1.5 mV at 0.85 V, because its input pair's drains sit only a PMOS Vsg below VDD. The loads' drop must therefore stay near 0.4 V at every corner, while rhigh and the fixed tail current move it by a factor of two between slow_cold and fast_hot. With 53 kOhm loads the hysteresis at fast_hot fell to 1.9 mV and the delay difference reached -6.7 ns.
- With 73 kOhm loads (0.36 V of drop at typical) fast_hot held, but at slow_cold the winning preamplifier device ran deep into triode once fully steered, and its recovery depended on the input's common mode, so the rising and falling delays differed by 3.2 ns.

The stage's diode loads are now 1.5 um and its cross-coupled loads 3 um (twice the diodes, so about 40 mV of hysteresis at the stage). The lower Vsg lets the stage take inputs up to about 0.8 V at slow_cold, so 70 kOhm loads serve every corner. On the drawn cell (``signoff sim signoff/kilar.toml comparator``) the comparator gives 8.2, 7.0 and 8.9 mV of hysteresis and -0.62, -1.36 and -2.25 ns of delay difference at typical, slow_cold and fast_hot, and 0.248 mV of offset sigma over 30 samples at typical. Its delay is 76 ns at typical, against 55 ns before, which the loop and the decoder do not see because both edges move together.

The large pair also couples the low-pass swing into VTH. In a deck outside the project with the comparator's INP on 10 pF behind 800 kOhm (the averager's output impedance) and its INN swung by 200 mV, VTH followed with an 11.4 mV square wave, against 1.7 mV with the one-stage comparator, and its mean moved by 0.04 mV. The coupling is capacitive and follows the signal, so it scales the swing at the comparator by about 6% and does not shift the threshold's mean. The front-end bench takes it into account when it releases the threshold (below).

Low-pass phase margin with the comparator as its load
-----------------------------------------------------

The preamplifier's pair adds about 1.4 pF of gate capacitance to the low-pass output, which adds to C2 and raises Q. With the low-pass bench's filter copies loaded by a comparator, the phase margin at typical fell from 68.7 to 61.6 deg. C2 is now a 38 um cap_cmim unit (2.2 pF) in place of 48 um, so C2 with the comparator's input is again about half of C1. The margin is 67.0, 67.3 and 66.6 deg and the rejection 31.1, 31.8 and 30.2 dB at typical, slow_cold and fast_hot (``signoff sim`` of the lowpass bench, extracted low-pass and comparator).

Front-end bench released the threshold off its settled path
-----------------------------------------------------------

The front-end bench released VTH at its time mean, extrapolated from a settling run on zeros, at the start of the first measured bit. With the one-stage comparator VTH then sat 0.5 to 1.3 mV above the release value over the measured bits. With the preamplifier the bench failed outright: the input pair couples about 6% of the low-pass swing into VTH, so at a bit boundary VTH sits about 6 mV above its mean over the bit, and a VTH released at its mean started several mV off its settled path. In ``signoff sim`` runs of the bench at typical outside CI, VTH moved 4.7 mV from the first measured bit to the last, and the measurement refused the run.

Two other releases were tried and dropped. Releasing each phase where VTH's mean over the measured bits equals the release value converged in two runs, but left VTH 4.6 mV below the zeros' level and climbing, because that mean holds the pattern's own wander (about 0.8 mV at typical) and the coupled ripple. Releasing at the first PWM rising edge at the value read at the zeros' rising edges left the first measured pulse 9 ns narrower than the rest, since the comparator's edge had already kicked VTH when the hold opened.

The settling run now reads VTH at the bit boundaries, where the pattern runs release it, and extrapolates that value. Each phase is then checked at the starts of bits 7, 8 and 11, which follow as many 40% as 60% ones, so a settled VTH is back at its release value there. A phase that misses by more than 0.25 mV runs again from the corrected release (twice the miss, since a miss has decayed to about half at those bits). At typical without mismatch and with the first bound of 0.15 mV, phases 0 and 1 passed at once (0.07 and 0.13 mV), and phases 2 and 3 (0.18 and -0.6 mV) needed a second run, which brought them to 0.01 mV and under 0.15 mV. Every extra run costs a sixth of the bench, so the bound is now 0.25 mV, which still leaves the refusal at 0.3 mV as the figure's limit. The measurement prints the worst phase's miss as ``vth_release_mv`` (0.13 mV in that run) and refuses a run beyond 0.3 mV. The run gave a worst pulse of +6.0 ns at 270 deg, a mean error of +1.5 ns and a carrier-phase spread of 1.3 ns, against +10.0, +4.5 and 3.2 ns with the one-stage comparator and the old release (``signoff sim signoff/kilar.toml front_end --corner typical --samples 0``, extracted front end).

Front end's width error at slow_cold with the preamplifier
----------------------------------------------------------

With the preamplifier the front end's worst pulse without mismatch is +6.0 ns at typical and +8.7 ns at fast_hot, against +10.0 and +10.6 ns before, but -20.0 ns at slow_cold (mean -13.3 ns) against +11.2 ns (``signoff sim`` of the front-end bench of commit 4679b82 at each corner, extracted front end). The likely cause is the preamplifier's input capacitance on the low-pass output, which depends on the comparator's state at slow_cold. In a deck outside the project with the comparator alone, the capacitance at INN with INN 70 mV above INP (the low-pass above the threshold, its side of the pair winning) is 2.1 pF at typical, 1.4 pF at fast_hot and 4.7 pF at slow_cold, against about 1.4 pF at balance. At slow_cold the loads (about 100 kOhm) take the winning side's drain down to its source once the pair is fully steered, so that side runs in triode and its gate capacitance rises. C2 of the biquad then changes with every PWM edge. Keeping the winning side out of triode at slow_cold needs less than 0.3 V of drop at balance, while the hysteresis stage needs more than about 0.28 V there and more at fast_hot, where rhigh is 0.7 of its slow_cold value. No fix was tried in this change. The row stays pending with the new figures.

Model's agreement lost with the preamplifier
--------------------------------------------

With the preamplifier the model bench at typical gives a model width error of 8.50 ns against 5.98 ns for the extracted front end, 2.53 ns apart against the specification's 2 ns, where it gave -0.04 ns before (``signoff sim signoff/kilar.toml model --corner typical``, twice, with the block decks at the bench's release level and at the threshold's mean). The front end's carrier-phase spread fell from 3.2 to 1.3 ns with the preamplifier, while the model's stays at 4.2 ns. The likely cause is the preamplifier's output pole, about 30 ns at typical (its output crossed 34 ns after the input balance on the comparator bench's fast ramp, schematic), which filters the 10 MHz ripple before the hysteresis stage trips. The model's comparator has trip points and slope-dependent delays but no input pole, so it keeps the full ripple. The model also has no coupling of the low-pass swing into VTH and no state-dependent input capacitance. A pole fitted from the comparator deck, with the fitted delays reduced by it, is the fix to try first. It was not tried in this change, and model_agreement is pending.
