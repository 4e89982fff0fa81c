Design review
=============

The plan of the receiver was reviewed by reading and hand calculation before the first circuit, and a second reading added two cases. Each finding below is kept with the test or run that covers it now. Findings that concern a part not built yet stand in ``signoff/pending`` with the rule that the part must follow.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The loop is enabled while a pulse is inside the line. The swallower then drops the second edge, the first pump pulse lasts 2T - D0 and the loop parks at maximum delay, paired with the reference two bits later.
     - blocks lock and decode
     - The line input is an AND gate on DLL_EN. The sequencer raises DLL_EN just after a PWM falling edge, and the swallower arms on the first REF falling edge after DLL_EN, so the dropped edge is the first one in the line.
     - ``receiver`` at every corner (lock_bits, delay_periods); pending, because the run stops before its end (see the design-failure notes)
   * - R2
     - With TM high from power-up, the checker seeds from bits decoded while the line is still at minimum delay and counts half of a good stream as errors.
     - defeats the test mode
     - RCLK runs only after DLL_EN. The checker must seed only after 32 RCLK edges with TM high.
     - not built yet; the test-mode bench must start with TM high from reset
   * - R3
     - A linear V-to-I makes the line gain grow as the square of the delay, so the loop gain at minimum delay is too small and lock comes after 40 bits.
     - blocks lock time
     - The V-to-I current is capped by a mirror of IBIAS, so the minimum delay tracks the floor. The loop gain at lock is set between 0.45 and 0.9.
     - ``delay_line`` (min_delay_ns, max_delay_ns, loop_beta) and ``receiver`` lock_bits
   * - R4
     - A follower detector cannot both follow the falling envelope and hold its ripple down, so pulses widen by 16 to 25 ns or the carrier ripple moves both edges.
     - blocks duty-cycle distortion
     - The detector recharges at 1.5 to 2.5 mV/ns into a passive RC pole near 4 MHz, followed by a Butterworth gm-C biquad near 2 MHz.
     - ``front_end`` dcd_ns at four carrier phases, ``lowpass`` rejection_db
   * - R5
     - A plain subthreshold averager pair is steered fully by the 139 mV swing, so each 40% one moves VTH by 19 mV and acquisition ends off centre.
     - blocks decode margin
     - A passive RC pre-average ahead of the follower keeps the pair linear. Tau is about 7 us, and about 1 us while ACQ is high.
     - ``averager`` (wander_mv, tau_normal_us, tau_acquire_us), ``front_end`` pattern
   * - R6
     - Starved stages driving starved stages switch one threshold from the far rail, so no single floor current keeps the maximum delay between one and two periods at every corner.
     - blocks lock range
     - Each stage is a starved inverter followed by a plain inverter, so every node switches near mid-supply.
     - ``delay_line`` at every corner
   * - R7
     - A sharp reference edge against ramped taps moves tap k by (36 - k)/36 of the ramp difference.
     - erodes margin
     - Two entry stages precede stage 1, and REF is taken after them through the same tap load as every tap.
     - ``receiver`` tap16_ns and tap20_ns; pending with the receiver run
   * - R8
     - The line's own jitter was missing from the timing budget.
     - erodes margin
     - A line term is budgeted from .noise of one stage held at its switching point.
     - ``delay_line`` jitter_tap20_ns_6sigma, an estimate from .noise
   * - R9
     - The receiver run time was underestimated.
     - erodes the CI aim
     - The receiver's cost is measured on a 10 us run, and each bench's run time is recorded.
     - run times in the README

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R10
     - The receiver transient stops with "Timestep too small" at a flip-flop edge before its end (41.9 us at typical, 8.4 us at slow_cold); at fast_hot it did not end within 110 minutes.
     - blocks every receiver row
     - The stop was traced to the gate-to-channel tunnelling current of the kit's PSP model as ngspice runs it, and to a step that begins a flip-flop's edge unseen because the flip-flop's charges fall under ngspice's 10 fC charge floor. A truncation-error tolerance of 1, or chgtol 1e-15, removes it in the small decks, but each nearly doubles the receiver's time points after the line starts, so neither is landed until the receiver's cost falls (R11).
     - the one-flip-flop deck and the reduced receiver deck at four maximum steps, recorded in the design-failure notes; ``receiver`` at every corner, pending
   * - R11
     - The receiver costs too much for CI: about 600 time points a microsecond before the line starts and 1,600 after, about 4 Newton iterations a point, and 90% of the time in device evaluation.
     - erodes CI; with R10, blocks every receiver row
     - Not met. The sequencer's double count at reltol 1e-3 was traced to the simulator: the counter's first flip-flop changed state with its clock held low, while PWM had no glitch, so the tolerance stays at 1e-4. Freezing the start-up logic (R16) took 1% off the first 20 us. From the measured rates, a whole run at the landed options needs about 770,000 Newton iterations, 2.6 times the 300,000 that 40 minutes allow at 8 ms an iteration, and at trtol 1 about five times; chgtol 1e-15 removes the stop in the small decks at 12% less than trtol 1.
     - the reduced deck at reltol 1e-3 and the first 20 us of the receiver at typical, recorded in the design-failure notes; the run-time table of the README
   * - R16
     - The sequencer's counter and the swallower kept switching after start-up: 8 flip-flop clock edges a bit where 5 do work.
     - erodes supply current and the receiver run
     - Fixed: a NOR in place of each clock inverter holds the counter's clock low once DLL_EN is high and the swallower's once PASS is high.
     - the reduced deck at four maximum steps (ACQ on the 4th falling PWM edge, DLL_EN on the 8th, no clock edge after DLL_EN); ``receiver`` idd_ua, pending with R10

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - disposition
     - test or run
   * - 1
     - A checker whose DOUT is stuck at 0 seeds the all-zero state, which x^7 + x^6 + 1 never leaves, so it reports LOCK and no errors for a dead part.
     - Not built yet. The checker must refuse an all-zero seed and keep LOCK low until seven decoded bits are not all zero.
     - pending row ``test_checker_zero_seed``; the test-mode bench must hold DOUT at 0 and require LOCK low
   * - 2
     - A mismatch sample preset to a common VTH shows only part of its own averager offset after a few microseconds, so the distortion figure reads low.
     - Held for the plan, and fixed. Each sample first settles its own VTH with its own mismatch, 6 us in acquisition and then 18 us in normal mode, and every phase starts from that state. A phase whose VTH moves by more than 3 mV over the measured pulses fails the sample. A first pre-run in acquisition alone left 4.4 to 4.9 mV of drift, which this check caught.
     - ``front_end`` (kilar.measure front_end); all 30 samples of the CI run passed the drift check

Departures from the plan
------------------------

Each change to the plan made while building was worked through in the same way, by its failing case, before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - change
     - case worked through
     - test or run
   * - The sequencer counts falling PWM edges, so DLL_EN rises just after the 8th falling edge without a retiming flip-flop.
     - DLL_EN cannot rise while a pulse is high, so the first edge in the line is whole (R1).
     - ``receiver`` lock_bits and delay_periods
   * - The swallower drives the data input of the detector's reference flip-flop instead of gating REF.
     - PASS rises on a falling REF edge, so the next rising edge clocks in a one, and the dropped edge still clocks in a zero without a glitch. REF and FB clock identical flip-flops, so no gate delay needs matching (R1, R7).
     - ``receiver`` lock_bits and phase_error_ns
   * - The V-to-I reaches its cap only near VDD, and the pump gives 4 uA.
     - With a steep V-to-I the loop lost 11 bits in a dead band below VDD. The new one keeps the loop gain at lock at 0.55 and the minimum delay below 700 ns at typical (R3).
     - ``delay_line`` loop_beta and min_delay_ns; ``receiver`` lock_bits
