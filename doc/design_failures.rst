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

Bench values lost between analyses
----------------------------------

A value kept with ``let`` before a ``tran`` was no longer found after the next analysis, because ngspice keeps vectors in the plot of the analysis that made them. The delay-line search failed with "Wrong format in line 'alterparam vctrl='". Values kept across analyses are now ``set`` variables.

Receiver transient stopped at logic events
------------------------------------------

The receiver bench stopped with "Timestep too small" at 7.8, 11.8, 12.4 or 27.7 us, the instants when ACQ fell, DLL_EN rose or the first edge entered the line. The node named was always the first unknown of the deck (IBIAS, or RSTN once IBIAS was forced), so the name did not locate the fault. Neither gmin, which the compiled PSP models ignore, nor a larger iteration limit, a larger trtol, the trapezoidal method or a 1 pF pin capacitance helped. A decoupling capacitor on VBN moved the stop but did not remove it. The run passes with ``cshunt=1e-15``, which puts 1 fF from every node to ground, far below the estimated wire loads, and this option is now set for every bench in ``signoff/kilar.toml``. The same runs with reltol=1e-3 ran three times faster but flipped sequencer flip-flops (ACQ fell on the 3rd edge and rose again without a reset), so reltol stays at 1e-4.

Lock spent 11 bits with an unchanging delay
-------------------------------------------

In the first receiver run, VCTRL fell from VDD at 63 mV a bit for 11 bits while the line stayed at its minimum delay of 650 ns. The V-to-I transistor had only 37 kOhm of degeneration, so its current reached the cap at VCTRL = 0.45 V and the 0.75 V above that was dead. The degeneration is now 150 kOhm, so the cap is reached only near VDD, and the pump current is 4 uA to keep the loop gain at lock at 0.55 (delay-line bench, schematic, typical: minimum delay 668 ns, loop gain 0.55).

Receiver over its transistor budget
-----------------------------------

The first netlist counted 661 MOS against the 650 that keep the receiver bench within its run time. The swallower gated REF with an AND gate and matched it with a second gate in FB. It now drives the data input of the detector's reference flip-flop, which removes both gates and leaves 649 MOS.
