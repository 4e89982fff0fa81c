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

Backward Euler (gear with maxord 1) had not finished the same 20 us after 2,990 s, and gear with chgtol 1e-16 not after 1,600 s. With trtol 1 the receiver takes about 970 points a microsecond before the line starts and 3,300 after it, twice the landed figures. Whole runs at trtol 1 (the receiver at all three corners and receiver_fast at typical, sharing the machine with a 30-sample front-end run) had not finished after 68 to 70 CPU minutes; receiver_fast was ended by its 80-minute limit and the receiver runs were ended by hand. Estimated from these point rates, a whole trtol-1 receiver run takes two hours or more a corner, against 40 minutes in the plan, so the receiver's cost must fall about threefold before this fix can be landed (R11). The receiver rows stay on the pending list until then.

Lock spent 11 bits with an unchanging delay
-------------------------------------------

In the first receiver run, VCTRL fell from VDD at 63 mV a bit for 11 bits while the line stayed at its minimum delay of 650 ns. The V-to-I transistor had only 37 kOhm of degeneration, so its current reached the cap at VCTRL = 0.45 V and the 0.75 V above that was dead. The degeneration is now 150 kOhm, so the cap is reached only near VDD, and the pump current is 4 uA to keep the loop gain at lock at 0.55 (delay-line bench, schematic, typical: minimum delay 668 ns, loop gain 0.55).

Receiver over its transistor budget
-----------------------------------

The first netlist counted 661 MOS against the 650 that keep the receiver bench within its run time. The swallower gated REF with an AND gate and matched it with a second gate in FB. It now drives the data input of the detector's reference flip-flop, which removes both gates and leaves 649 MOS.
