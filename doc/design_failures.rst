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

This failure is still open. The receiver bench stops with "Timestep too small" at a logic event: ACQ falling (7.8 us), DLL_EN rising (11.8 us), the first edge in the line (12.4 us) or, later, a tap edge (41.9 us at typical, 8.4 us at slow_cold). The node that ngspice names is always the first unknown of the deck (IBIAS, or RSTN once IBIAS was forced by a source), so the name does not locate the fault. The Newton iteration fails even at a 2.5e-21 s step, where every capacitive node is pinned, which points at a device whose own internal nodes carry no charge.

These runs were made at typical, on the receiver netlist of the time, each to its own stop between 15 and 45 us:

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - gmin = 1e-10, itl4 = 50, trtol = 20, trapezoidal method, 1 pF on the IBIAS pin, rshunt = 1e12
     - stop moves, does not go away
   * - 0.6 pF cap_cmim on VBN, acquisition switch moved above its current source
     - stop moves, does not go away; both kept as good practice
   * - cshunt = 1e-15 (1 fF on every node)
     - stop moves to 41.9 us at typical; kept in ``signoff/kilar.toml``
   * - reltol = 1e-3
     - three times faster, but sequencer flip-flops flipped without a clock (ACQ fell on the 3rd edge and rose again without a reset), so reltol stays at 1e-4
   * - every rhigh replaced by an ideal resistor of the same value
     - runs through 45 us with no stop
   * - one rhigh at a time replaced by an ideal resistor, to 16 us
     - bias gate (5.4 kOhm, removed), detector bias, detector pole and V-to-I: stops at 18.9, 7.8, 9.8 and 9.3 us; averager pre-average (645 kOhm): no stop

The kit's rhigh is the CMC R3 model, compiled for ngspice, and the averager's pre-average resistor, a single 474-square strip, is the one that stops the run. The next step is to redraw that resistor, for example as series segments, and to run the receiver through at every corner with it. The receiver rows stay on the pending list until then.

Lock spent 11 bits with an unchanging delay
-------------------------------------------

In the first receiver run, VCTRL fell from VDD at 63 mV a bit for 11 bits while the line stayed at its minimum delay of 650 ns. The V-to-I transistor had only 37 kOhm of degeneration, so its current reached the cap at VCTRL = 0.45 V and the 0.75 V above that was dead. The degeneration is now 150 kOhm, so the cap is reached only near VDD, and the pump current is 4 uA to keep the loop gain at lock at 0.55 (delay-line bench, schematic, typical: minimum delay 668 ns, loop gain 0.55).

Receiver over its transistor budget
-----------------------------------

The first netlist counted 661 MOS against the 650 that keep the receiver bench within its run time. The swallower gated REF with an AND gate and matched it with a second gate in FB. It now drives the data input of the detector's reference flip-flop, which removes both gates and leaves 649 MOS.
