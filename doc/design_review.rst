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
     - RCLK runs only after DLL_EN. The checker seeds only after 32 RCLK edges with TM high, counted again each time TM rises.
     - ``test_mode`` case ones_before_stream (TM high from reset, 31 ones ahead of the PRBS7, three flips counted as 3), and case clean_stream, which fails if LOCK rises before the 39th RCLK edge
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
     - ``delay_line`` at every corner; the project row max_delay_window at both supply ends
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
     - The stop was traced to the gate-to-channel tunnelling current of the kit's PSP model as ngspice runs it, and to a step that begins a flip-flop's edge unseen because the flip-flop's charges fall under ngspice's 10 fC charge floor. Once that step's Newton solve fails, the solution holds NaN and every retry starts from it, so the step falls to 2.5e-21 s. A flip-flop with no latch (true single-phase clock) does not stop, but loses its state at fast_hot, and one with a keeper stops again. A truncation-error tolerance of 1, or chgtol 1e-15, removes it in the small decks, but each nearly doubles the receiver's time points after the line starts, so neither is landed until the receiver's cost falls (R11).
     - the one-flip-flop deck and the reduced receiver deck at four maximum steps, and whole receiver runs with chgtol 1e-15 at all three corners outside CI (every receiver row met on the netlist of commit 6716af0), recorded in the design-failure notes; ``receiver`` at every corner, pending
   * - R11
     - The receiver costs too much for CI: about 600 time points a microsecond before the line starts and 1,600 after, about 4 Newton iterations a point, and 90% of the time in device evaluation.
     - erodes CI; with R10, blocks every receiver row
     - Not met. The sequencer's double count at reltol 1e-3 was traced to the simulator: the counter's first flip-flop changed state with its clock held low, while PWM had no glitch, so the tolerance stays at 1e-4. Freezing the start-up logic (R16) took 1% off the first 20 us. From the measured rates, a whole run at the landed options needs about 770,000 Newton iterations, 2.6 times the 300,000 that 40 minutes allow at 8 ms an iteration, and at trtol 1 about five times; chgtol 1e-15 removes the stop in the small decks at 12% less than trtol 1.
     - the reduced deck at reltol 1e-3 and the first 20 us of the receiver at typical, recorded in the design-failure notes; the run-time table of the README
   * - R12
     - The sliced PWM's duty-cycle distortion over 30 mismatch samples was -11.0 ns mean and 12.2 ns sigma, -47.5 to 25.5 ns at 3 sigma against 18 ns.
     - blocks duty_cycle_distortion
     - The mean was a difference of large terms. At typical with mismatch off, the rising PWM edge came 40 ns after LPF crossed VTH because of the comparator's -16 mV offset (R15), and this hid two positive terms, the averager follower's +11.5 to +12.4 mV offset (about +31 ns) and the detector's 2 mV/ns recharge (about +9 ns). The comparator is centred, the detector's hold capacitor is halved to 0.75 pF (4 mV/ns, above the envelope's 3.7 mV/ns decay), and the averager's pair is 100 um2 with a 64 um2 mirror. The follower's offset from its pair's unequal drain voltages (+4 to +23 mV from slow_cold to fast_hot) is not yet removed: a 1.2 pair ratio cancelled it at typical only and broke acquisition at slow_cold, and a cascode halved it at typical only. Not met.
     - ``front_end`` 30-sample run at typical
   * - R13
     - The edge budget of the plan assumed a 1.2 mV/ns slope and 6 ns of systematic distortion.
     - erodes the decode margin
     - Redone with measured terms, as a table in the README, each term naming its run.
     - README edge-budget table
   * - R14
     - The line's delay window was expected to break at the supply crossings, because both delays scale with VDD.
     - blocks lock at the supply crossings
     - The crossing runs showed that the floor mirror's drift over the kit's corners (1.0 to 1.65 uA where 1.4 uA was meant) set most of the spread, while the supply moved the delays by only 3 to 10%. The floor and cap mirrors are now 8 um long (1.7 and 2.65 um wide), where the kit's narrow-width and long-channel corner shifts cancel. The window holds at all nine corners with at least 250 ns of margin.
     - ``make crossings``; the project rows min_delay_supply and max_delay_supply, which run ``delay_line`` at 1.08 and 1.32 V at every corner in CI
   * - R15
     - The comparator had no hysteresis and -13 to -18 mV of systematic offset, because its class-A output stage followed one node of the first stage.
     - blocks the hysteresis comparator; part of R12
     - The cross-coupled loads are 1.2 of the diode loads (4 um2 each), which gives 5.8 to 7.7 mV of hysteresis, enough for the 2.5 mV peak-to-peak carrier ripple at its input. A PMOS on each side of the first stage drives an NMOS mirror, so the output switches when the first stage flips. One output inverter replaces two, so the count stays at 13 MOS.
     - ``comparator`` bench at every corner (trip points, hysteresis, offset, delays)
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
     - Fixed. The checker keeps the last seven decoded bits while it seeds and locks only once they are not all zero.
     - ``test_mode`` case dout_stuck_at_zero (200 zero bits with LOCK low and no error, then the PRBS7, which locks)
   * - 2
     - A mismatch sample preset to a common VTH shows only part of its own averager offset after a few microseconds, so the distortion figure reads low.
     - Held for the plan, and fixed. Each sample first settles its own VTH with its own mismatch, 6 us in acquisition and then 18 us in normal mode, and every phase starts from that state. A phase whose VTH moves by more than 3 mV over the measured pulses fails the sample. A first pre-run in acquisition alone left 4.4 to 4.9 mV of drift, which this check caught.
     - ``front_end`` (kilar.measure front_end); all 30 samples of the CI run passed the drift check

Cases of the second reading of the first cut
--------------------------------------------

These come from the second reading of the first cut in the plan review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - disposition
     - test or run
   * - 1
     - The crossing runs named only three blocks at 1.08 V, so the supply crossings of R14 and the buffer, pump, detector and comparator were never run there.
     - ``make crossings`` runs every block's shortest bench and one front-end sample at ss, 0 C, 1.32 V and ff, 70 C, 1.08 V with their own and with crossed passives, and the locked corners with crossed passives, from a configuration outside ``signoff/``. The receiver's start-up at the crossings is not run yet.
     - ``make crossings``; figures in the README
   * - 2
     - Once the low-pass is drawn, its bench simulates the extracted netlist, so the biquad-capacitor patch of the schematic changes nothing simulated.
     - The patch changes the schematic and the layout script alike (the second C1 unit joined to the output), with ``build = "make layout"``.
     - the fault run of ``signoff/kilar.toml`` (lowpass_phase_margin)
   * - 3
     - A fault in a block that the model characterises moves both terms of model_agreement, and model_errors_15pct is a stretch row, so neither model row can catch the model fault.
     - The fault ``large_stage_capacitor`` draws a line stage's timing capacitor 8 by 8 um in place of 7 by 7 um, in the schematic delay stage that the model bench characterises, and the project row max_delay_window catches it. The model bench prints the stage delay that it reads.
     - the fault run of ``signoff/kilar.toml`` (max_delay_window), and the model bench on the patched copy (README)
   * - 4
     - receiver_fast had no cap and the receiver ran 95 us, while lock at bit 40, 60 checked bits and one bit of latency need about 103 us.
     - The receiver runs 103 us and both receiver benches have a cap (85 and 80 minutes). The 40 minutes a corner are not met (R11).
     - the run-time table of the README
   * - 5
     - A missing dummy cannot be caught, and a patched layout script is not rebuilt without a build key.
     - The layout fault is a swapped net: the first OTA of the drawn low-pass has its two inputs swapped, in the analog configuration with ``build = "make layout"`` and ``fails = "lvs"``. The comparator is not drawn yet.
     - the fault run of ``signoff/front_end.toml``

Findings on the corners work
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R17
     - The only setting known to finish the receiver (chgtol 1e-15) cost 930 to 990 million MOS evaluations a run, beyond what CI can give, and ten kit flip-flops of 32 to 34 MOS were half of the receiver's 671 MOS.
     - blocks every receiver row in CI
     - A Verilog-A step guard of no current, compiled by ``make guards`` and loaded by the configuration, bounds the step while a tap (REF, T16, T20 and FB) crosses 0.2 to 0.8 of VDD (0.1 ns), while the timing node ahead of it crosses 0.4 to 0.6 of VDD (0.5 ns), or while the comparator's second stage crosses 0.1 to 0.9 of VDD until the swallower arms (0.2 ns). A 0.2 ns bound on the timing nodes alone stopped the run at fast_hot with the new flip-flops, and 0.1 ns there finished but cost too much. The guards sit in the receiver benches only. The post script fails a run when a guarded node does not span its window or a flip-flop clock or reset edge falls outside every window, the sequencer's ripple-clocked flip-flops included. Ten hand-written static flip-flops of 18 and 22 MOS replace the kit cells, so the receiver has 568 MOS (572 with the bench's loads). With the fine bound on the taps a run cost 467 and 487 million MOS evaluations at fast_hot and typical outside CI, within the budget of 500 million; reltol 2e-4 was dropped, since it lost lock at fast_hot.
     - ``receiver`` and ``receiver_fast`` in CI with rusage; the one-flip-flop deck (``toggle``) and the reduced deck in the design-failure notes; ``kilar.guards`` tests
   * - R18
     - With the averager follower's +4 to +23 mV offset, every sliced pulse came out wider than sent by up to 85 ns at fast_hot, where the receiver decoded 17 errors in 60.
     - blocks decode at fast_hot and duty_cycle_distortion
     - The follower has a PMOS pair into a cascoded NMOS mirror of long devices, so no pair or mirror device runs in triode, and its tail is mirrored at equal lengths. Its offset is under 0.05 mV and its time constant 6.3 to 9.7 us at every corner and supply end (schematic with the pair in its drawn units). The front end's width error without mismatch is +10.0, -12.1 and +11.7 ns at typical, slow_cold and fast_hot. It is not met after three recorded attempts: the threshold follows each 40% or 60% one by about 2.6 mV, which spreads the pulses by 7 ns, and the carrier phase moves them by 1 to 6 ns.
     - ``averager`` rows averager_offset and averager_tau; ``front_end`` rows width_error_nominal and carrier_phase_spread; ``receiver`` at every corner, keyed at the front end's worst carrier phase

Review of the flip-flop change
------------------------------

The hand-written flip-flops were read and run against the receiver's clocks by a reviewer with no part in them, before they replaced the kit cells.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - disposition
     - test or run
   * - 1
     - At the guarded runs' iteration counts of the kit-cell netlist (916,283 to 942,786), 557 MOS still give 510 to 525 million MOS evaluations against 500 million, and receiver_fast 336 million against 300 million.
     - Measured again on the new netlist: 869,359 iterations at typical with 0.2 ns guards (497 million MOS evaluations), but 0.2 ns stopped at fast_hot, and the 0.1 ns that finishes costs 932,201 to 969,979 (533 to 555 million); not met, pending row ``receiver_cost``. receiver_fast, shortened to 56 bits, meets its 300 million; see the README's cost table.
     - ``receiver`` and ``receiver_fast`` rusage in CI
   * - 2
     - The cells' bench clocks them with 1 ns edges, while the line's taps rise in 6 to 9 ns, so the published setup and aperture do not describe the receiver's edges.
     - The cells clocked by taps sample data that hold still for tens of ns around the edge (REF, ARM, VDD and BIT), and no toggle or shift pair is tap-clocked, so nothing fails. The cells' comment now gives the tap ramps. A bench case clocked through a delay stage is not built.
     - reviewer's phase-detector deck with REF and FB through real stages at four corners
   * - 3
     - receiver_fast preset only the slaves, so its state held only because the operating point put the counter's last clock low.
     - The preset now also holds that clock low and the two masters at their state.
     - ``receiver_fast`` at typical

Cases of the second reading of the corners review
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - disposition
     - test or run
   * - 1
     - Removing the averager's offset leaves the carrier-phase term, the receiver keys only one phase, the averager's 1.5 us time constant at fast_hot lets VTH follow the pattern, and the follower's offset moves with VDD.
     - The front-end bench prints the spread over four phases and its worst phase. The receiver benches key the carrier at 270 deg, the worst phase at typical and fast_hot. Tau is 6.3 to 9.7 us, and the offset row runs at 1.08 and 1.32 V at every corner.
     - project rows averager_offset, averager_tau, width_error_nominal and carrier_phase_spread
   * - 2
     - Ripple-clocked sequencer flip-flops switch on edges that no guard window covers, the comparator's window after its trip shrinks at 1.32 V, and a renamed net leaves a guard watching a floating node.
     - The comparator's guard window is 0.1 to 0.9 of VDD and is enabled while the swallower's PASSB is high, that is, until the swallower arms, after which no flip-flop takes PWM or DLL_EN as its clock or reset; the line's guards are 0.4 to 0.6 of VDD on the stages' timing nodes. The post script checks every flip-flop clock and reset edge against the open windows (the counter's ripple clocks QB0 and QB1 included, which switch within a few ns of the comparator's edge), and fails a run whose guarded node does not span its window while enabled, or whose guard never opens.
     - ``receiver`` at every corner in CI (kilar.guards); reduced deck at the crossings
   * - 3
     - signoff queued receiver_fast 49th, so the CI timeline reached about 104 minutes.
     - The lock's reordered rows are copied, so receiver_fast starts with the receivers. The timeline is read from the CI log.
     - README run-time table
   * - 4
     - The model fault planned on max_delay at slow_cold no longer catches a line stage's timing capacitor.
     - The project row max_delay_window holds the line's floor to R6's window, 1.2 to 1.8 us, at 1.08 and 1.32 V at every corner. The landed line gives 1,250 to 1,611 ns, and the patched line 1,891 and 2,019 ns at slow_cold (``signoff sim`` of the delay-line bench on the patched copy).
     - the fault run of ``signoff/kilar.toml`` (max_delay_window)
   * - 5
     - Hand-written flip-flops remove the kit cells' internal nodes that receiver_fast presets.
     - The change was reviewed before the swap (above), and receiver_fast presets the new cells' storage nodes.
     - ``receiver_fast`` at typical

Findings on the drawn front end
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R19
     - Over 30 samples the worst pulse of 24 samples lay at +5 to +16 ns and of six at -10 to -6 ns, so the mean and 3 sigma reached 29.4 ns although no sample exceeded 16 ns. The comparator's offset (0.99 mV sigma) gave nine tenths of the offset variance.
     - blocks duty_cycle_distortion
     - A preamplifier ahead of the hysteresis stage sets the comparator's offset: an NMOS pair of 720 um2 a side in weak inversion, two 70 kOhm rhigh loads of 1,300 um2 each and a 10 uA tail, gain about 8 at typical. The hysteresis stage keeps its nodes and delays, with its cross-coupled loads at twice its diodes for 7 to 9 mV at the comparator's input. The low-pass's C2 is smaller by the pair's input capacitance. On the drawn cell the offset sigma is 0.248 mV, the averager's 0.360 mV. The samples' mean width error fell from 3.3 to 2.0 ns sigma, but the worst pulse still changes side in about half of the samples, and duty_cycle_distortion is 21.9 ns against 18 ns (CI run of commit c7560f8, pending with its analysis).
     - project rows comparator_offset_sigma (0.3 mV), averager_offset_sigma (0.4 mV) and comparator_delay_difference (3 ns); ``front_end`` 30-sample run (duty_cycle_distortion)
   * - R22
     - In every run of the 30 samples VTH over the measured pulses sat 0.5 to 1.3 mV above the value at which the bench released it.
     - erodes duty_cycle_distortion
     - The bench released VTH at its time mean, while VTH at the release instant sits elsewhere on its ripple. With the preamplifier the comparator couples about 6% of the low-pass swing into VTH, so at a bit boundary VTH sits about 6 mV above its mean. The settling run now reads VTH at the bit boundaries, where the pattern runs release it, and each phase is released at its own settled value. The measurement prints vth_release_mv, VTH at the starts of the bits that follow as many 40% as 60% ones less its value at release, and refuses a run beyond 0.3 mV. VTH's plain mean over the measured bits is not used, because the pattern's own wander puts it about 0.8 mV above a settled release.
     - ``front_end`` post script (kilar.measure) and its pytest cases; the 30-sample run

Cases of the second reading of the drawn-front-end review
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - disposition
     - test or run
   * - 1
     - Drawing the delay line flattens it, so guards and measurements on its inner nets would watch new, undriven nodes, and the stage-capacitor fault would not rebuild the drawing.
     - Not built yet: the loop's core is still a schematic. The drawn line must label every node a bench reads and move the guards with it, and the fault must rebuild the layout. Until then the guards' span check fails any guard whose node does not span its window.
     - ``kilar.guards`` span check in every receiver run
   * - 2
     - Two offsets of 0.4 mV each give 1.7 ns of width sigma, so one of 30 samples may flip side.
     - The comparator is held to 0.3 mV and the averager to 0.4 mV, about 0.44 mV combined.
     - comparator_offset_sigma, averager_offset_sigma
   * - 3
     - A one-stage comparator with a 400 um2 pair would slow to about 100 ns and widen its rise-fall difference, and the low-pass bench loaded its output with 10 fF only.
     - A preamplifier with rhigh loads sets the offset. The rise-fall difference is held to 3 ns at every corner, and the low-pass bench loads both filter copies with a comparator.
     - comparator_delay_difference; lowpass rows filter_rejection and lowpass_phase_margin
   * - 5
     - Larger pairs, loads and dummies could take receiver_fast past its 300 million MOS evaluations.
     - The preamplifier adds 7 MOS to the receiver (two 72 um units a side, two dummies and the tail), 619 to 626 with the bench's loads. Its loads are rhigh.
     - README cost table from the CI run's rusage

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
