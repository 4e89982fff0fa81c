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
