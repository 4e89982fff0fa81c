# KILAR

KILAR is the data receiver of a retinal-stimulator implant on IHP SG13G2, built on the sg13_lv core devices. It takes the voltage of the implant's secondary tank, a 10 MHz carrier keyed by 30% in alternate-mark-inversion PWM, and recovers the 1 Mb/s NRZ data and its clock. A zero is a 500 ns high pulse, and ones alternate between 400 and 600 ns.

The receiver's defining part is a delay-locked loop. The sliced PWM enters a 36-stage current-starved line, which the loop locks to one bit period on the rising edges. Taps 16 and 20 fire 444 and 556 ns after each rising edge and sample the PWM, so a 40% pulse gives 00, a zero 10 and a 60% pulse 11, and the XNOR of the two samples is the bit. Every PWM edge lies 44 ns from the nearer sampling instant.

## Block diagram

```
RFIN -> envelope_detector -> lowpass (gm-C biquad) -> comparator -> PWM
                                   \-> averager (VTH) --------^
PWM -> AND(DLL_EN) -> 2 entry stages -> REF -> 36 stages -> taps 16, 18, 20, 36 (FB)
REF, FB -> phase_detector (armed by the swallower) -> charge_pump + buffer -> VCTRL -> line current
REF, taps 16/20/36 -> decoder -> DOUT;  tap 18 -> RCLK
IBIAS -> bias -> every block;  RSTN -> sequencer -> ACQ, DLL_EN
```

| pin | direction | function |
|---|---|---|
| RFIN | analog in | tank voltage, 0.6 V peak |
| IBIAS | analog in | 10 uA reference current into a diode-connected NMOS |
| RSTN | in | active-low reset |
| DOUT | out | NRZ data, changes on tap 36 rising, one bit of latency |
| RCLK | out | recovered clock, buffered tap 18 |
| TM | in | test mode, low holds the test checker clear |
| LOCK | out | test checker seeded from seven decoded bits that are not all zero, static |
| ERRCNT[7:0] | out | bits that differ from the checker's PRBS7 prediction, saturating at 255, static |
| VDD, VSS | supply | 1.08 to 1.32 V |

`doc/datasheet.rst` gives the pins, the operating range, the start-up sequence, the test mode and every row with its value at each corner, its margin and its source, with the curves in `doc/`.

## Results

The figures below come from the clean-clone CI run of commit c7560f8, with the envelope detector, low-pass, averager and comparator simulated from their drawn layout (schematic netlists with estimated wire loads for the rest). It ended with exit 0 and SIGNOFF OPEN for both configurations: 40 of 43 spec items of `signoff/kilar.toml` passed, and the three failures (duty_cycle_distortion, width_error_nominal and model_agreement) are on the pending list. signoff's table labels a row run on the drawn front end as met on the schematic, since the bench's other cells are schematics.

| row | limit | typical | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| decode_typical, decode: bit errors in 60 bits after lock | 0 | 0 | 0 | 0 | met |
| bits_checked | at least 60 | 60 | 60 | 60 | met |
| lock_time: lock from power-up | at most 40 bits | bit 23 | bit 29 | bit 20 | met |
| no_harmonic_lock: line delay at lock | 0.9 to 1.1 periods | 0.9995 | 0.9994 | 0.9990 | met |
| phase_error at lock | within 5 ns | -0.48 ns | -0.62 ns | -0.99 ns | met |
| supply_current | at most 200 uA | 88.8 uA | | | met |
| decode_fast_rate (stretch): bit errors in 40 bits at 1.25 Mb/s | 0 | 0 | | | stretch, met |
| min_delay: line delay, loop capacitor full | at most 1000 ns | 631 ns | 733 ns | 608 ns | met |
| max_delay: line delay, loop capacitor empty | at most 2000 ns | 1458 ns | 1508 ns | 1386 ns | met |
| min_delay_supply, max_delay_supply (project rows): the same at 1.08 and 1.32 V | at most 1000 ns; 1000 to 2000 ns | | 733 and 1611 ns at worst | 549 and 1250 ns at worst | met |
| max_delay_window (project row): the floor within its design window (R6) at 1.08 and 1.32 V | 1200 to 1800 ns | 1393 to 1524 ns | 1508 to 1611 ns | 1250 to 1386 ns | met |
| duty_cycle_distortion: mean and 3 sigma of 30 mismatch samples | within 18 ns | -0.54 ns mean, 7.11 ns sigma (-21.9 to +20.8 ns) | | | pending |
| width_error_nominal (project row): worst pulse, no mismatch, worst of four carrier phases | within 5 ns | +6.0 ns (270 deg) | -20.0 ns (90 deg) | +8.7 ns (180 deg) | pending |
| carrier_phase_spread (project row): spread of the mean error over four phases | at most 6 ns | 1.5 ns | 3.1 ns | 2.3 ns | met |
| filter_rejection at 10 MHz, extracted, comparator as load | at least 20 dB | 31.1 dB | 31.8 dB | 30.2 dB | met |
| lowpass_phase_margin, extracted, comparator as load | at least 60 deg | 67.0 deg | 67.3 deg | 66.6 deg | met |
| averager_phase_margin, extracted | at least 60 deg | 84.0 deg | 85.0 deg | 83.0 deg | met |
| averager_offset (project row), at 1.08 and 1.32 V, extracted | within 1 mV | 0.009 to 0.018 mV | 0.050 to 0.053 mV | -0.035 to -0.007 mV | met |
| averager_offset_sigma (project row): 30 mismatch samples, extracted | at most 0.4 mV | 0.360 mV | | | met |
| averager_tau (project row): normal-mode time constant, extracted | 5 to 12 us | 7.8 us | 9.9 us | 6.4 us | met |
| buffer_phase_margin | at least 60 deg | 90.8 deg | 88.0 deg | 91.7 deg | met |
| comparator_hysteresis, comparator_offset (project rows), extracted | 3 to 15 mV; within 2 mV | 8.2 mV; -0.033 mV | 7.0 mV; -0.032 mV | 8.9 mV; -0.094 mV | met |
| comparator_offset_sigma (project row): 30 mismatch samples, extracted | at most 0.3 mV | 0.248 mV | | | met |
| comparator_delay_difference (project row): rising less falling delay, extracted | within 3 ns | -0.62 ns | -1.36 ns | -2.25 ns | met |
| flip-flop rows (project rows), at 1.08 and 1.32 V: clock-to-Q, setup, reset-to-Q, droop | at most 1, 1, 0.5 ns and 10 mV | | 0.35, 0.22 and 0.42 ns at worst (1.08 V) | 0.0034 mV at worst | met |
| model_agreement: model width error less the extracted front end's | within 2 ns, typical only | +2.53 ns | +31.1 ns (not judged) | +2.87 ns (not judged) | pending |
| model_errors_15pct (stretch): model bit errors in 10^6 bits at a 15% index | at most 10 | 0 | 0 | 0 | stretch, met |
| test_mode_failures, test_mode_three_flips, test_mode_tests | 0; exactly 3; at least 3 | 0; 3; 7 | | | met |
| flow rows: setup and hold slack at the slow and fast corners, route violations, derate | at least 0 ns; 0; at least 5% | setup 196.5 and 197.4 ns, hold 0.290 and 0.122 ns, 0 violations, 5.0% | | | met |

Every receiver row is met at all three corners with the front end simulated from its drawn layout. The comparator now has a preamplifier ahead of its hysteresis stage, which took its offset sigma from 0.99 to 0.25 mV, and the front-end bench releases the threshold on its settled path. The mean width error of the 30 samples now varies with 2.0 ns sigma (3.3 ns before), and the front end's width error without mismatch fell to +6.0 ns at typical and +8.7 ns at fast_hot (+10.0 and +10.6 ns before), but it is -20.0 ns at slow_cold, where the preamplifier's input capacitance changes with the comparator's state (design-failure notes). duty_cycle_distortion still misses: the nominal pulses span about -2 to +8 ns at typical, and about half of the samples have their worst pulse on the narrow side, so the worst-pulse distribution stays wide. model_agreement, met before, misses by 0.53 ns with the preamplifier, whose output pole the model's comparator lacks. All three are pending with their analysis.

### The receiver's transient

The kit's PSP stops a whole-receiver run with "Timestep too small" when one Newton solve at a flip-flop's edge leaves a NaN from which no retry starts again (design-failure notes). Each receiver bench therefore carries step guards (R17): `benches/step_guard.va`, a Verilog-A device of no current compiled by `make guards`, bounds the step while a node crosses its window. The taps that clock flip-flops (REF, T16, T20 and FB) carry a 0.1 ns bound from 0.2 to 0.8 of VDD, where the flip-flops regenerate. The timing nodes of the stages that drive them carry a 0.5 ns bound from 0.4 to 0.6 of VDD, so that no step jumps over a tap's edge. The comparator's second stage carries a 0.2 ns bound from 0.1 to 0.9 of VDD until the swallower arms. The measurement fails a run whose guarded node does not span its window, whose guard never opens, or which has a flip-flop clock or reset edge outside every open window (949 to 961 edges a run, all inside). The guards live in the benches only.

Outside CI, the result does not follow the aid. With the earlier guards (`signoff sim` of commit 77e2759's benches, schematic), 0.2 ns guards with chgtol 1e-15 at fast_hot decode the same 60 bits and lock at the same bit 20 as the 0.1 ns guards, and at typical a 1.5 ns maximum step and 0.2 ns guards give the same bits and lock bit 23. Moving the fine bound onto the taps kept the bits, the lock bits (20 and 23) and the phase errors within 0.02 ns at fast_hot and typical. On the one-flip-flop deck the guard finished 20 of 20 runs (three corners and both crossings, four maximum steps each), all counting right, where the landed options stopped 10 of 20 and miscounted in every run that finished. The reduced deck (bias, front end and sequencer) finished all 20 of its runs with ACQ on the 4th and DLL_EN on the 8th PWM edge.

The cost of a receiver run with the drawn front end stays just over its budget (pending row `receiver_cost`):

| run, CI of commit c7560f8 | points accepted and rejected | Newton iterations | MOS | MOS evaluations | budget | analysis time |
|---|---|---|---|---|---|---|
| receiver, typical | 168,248 and 53,871 | 856,805 | 626 | 536 million | 500 million | 3,334 s |
| receiver, slow_cold | 173,798 and 51,668 | 868,904 | 626 | 544 million | 500 million | 3,315 s |
| receiver, fast_hot | 162,412 and 49,118 | 815,863 | 626 | 511 million | 500 million | 3,220 s |
| receiver_fast, typical (54 bits) | 85,329 and 30,559 | 461,434 | 626 | 289 million | 300 million | 1,788 s |

MOS are counted from each run's netlist with the bench's two load inverters. The drawn cells' units and 20 dummies add 47 MOS to the 572 of the schematic front end, and the comparator's preamplifier 7 more (four pair units, two dummies and its tail), which cost about 1% of iterations against the CI run of commit f55896f; on which the same guards cost 467 and 487 million MOS evaluations at fast_hot and typical. The levers, each measured on whole runs (design-failure notes): the hand-written flip-flops and the averager's new follower took the netlist from 675 to 572 MOS; 0.2 ns on the timing nodes cost 869,359 iterations at typical but stopped at fast_hot; 0.1 ns there finished at 932,505 to 969,979 iterations; reltol 2e-4 took about a sixth off but lost lock at fast_hot; the fine bound on the taps took about 12% off; receiver_fast was cut from 64 to 54 bits. About two thirds of the points now lie outside every guard window, at steps near 0.55 ns that the carrier's truncation error sets.

### Edge budget

Every PWM edge lies 44 ns from the nearer sampling instant. The terms below use the measured slope of 0.65 mV/ns at the comparator input (front-end bench, typical) and the CI run of commit 1b40d9e unless a row says otherwise.

| term | plan | measured or carried | source |
|---|---|---|---|
| front-end distortion, mean plus 3 sigma | 18 ns (12 ns target) | 21.9 ns (29.4 ns with the one-stage comparator) | 30-sample `front_end` run, typical, front end from its drawn layout, CI of commit c7560f8 |
| DLL static phase error at tap 20 | 3 ns | 0.6 ns (20/36 of -1.06 ns, fast_hot) | `receiver` at the three corners |
| tap placement, systematic and stage mismatch | 6 ns with mismatch | 8.0 ns: 1.4 ns systematic (tap 20 at 557.0 against 555.6 ns, slow_cold) and 6.6 ns for 3 sigma of tap 16 (2.21 ns sigma; tap 20 2.11 ns) | `receiver` at the three corners; 30 mismatch samples of `delay_line` at lock, typical, schematic, commit 9edec51 |
| threshold wander, 2.47 mV after a one at 0.65 mV/ns | 5 ns | 3.8 ns | `averager` bench, fast_hot |
| VTH residue at the first checked bit | 1 ns | not measured, plan figure kept | |
| jitter of front end and line, 6 sigma | 4 ns | 2.2 ns (1.17 plus 1.02) | .noise estimates of the `front_end` and `delay_line` benches, typical |
| sampler aperture | 1 ns | not measured, plan figure kept | |
| total against 44 ns | 38 ns | 38.5 ns with the VTH residue and aperture at their plan figures | |

The terms sum to 38.5 ns against 44 ns, but the budget is not closed. The distortion term is 3.9 ns over its own 18 ns, the stage mismatch takes 2 ns more than the plan gave tap placement, and the VTH residue and the sampler's aperture are still carried from the plan. The worst-pulse distortion already holds the threshold's wander after a one, so the wander row counts it a second time.

### Layout

The four front-end blocks are drawn by `layout/front_end.py` with the kit's PCells, each as one leaf cell with its own capacitors and resistors (`make layout` writes `build/gds/*.gds`, which are not committed). `signoff/front_end.toml`, a configuration of kind analog, runs DRC, LVS and capacitance-only extraction on them and one row on each drawn block alone. The figures below come from `signoff run signoff/front_end.toml` on commit 62e68e2, and the comparator's row from the clean-clone CI run of commit b4fea86.

| cell | drawn as | size | area | extracted wiring | DRC, LVS |
|---|---|---|---|---|---|
| `envelope_detector` | follower in its own n-well, coupling, hold and output capacitors in a row, both rhigh folded in three strips | 82.5 by 56.9 um | 4,697 um2 | 66 fF | 0 errors, match |
| `lowpass` | each OTA in an NMOS row (dummy, tail, A, B, B, A, tail, dummy) and a PMOS mirror row (dummy, A, B, B, A, dummy), three 48 by 48 um cap_cmim units, C1 two units of C2 | 150.1 by 72.6 um | 10,902 um2 | 112 fF | 0 errors, match |
| `averager` | PMOS pair as four 10 um units a side (ABBA ABBA with dummies), tail mirror of twelve 1 um units, 10 pF as four cap_cmim units, the pre-average rhigh in four legs, its OTA flattened inside | 107.3 by 142.2 um | 15,257 um2 | 355 fF | 0 errors, match |
| `comparator` | preamplifier pair as two 72 um units a side (ABBA with dummies) with a substrate tie up each gap between the units, under the hysteresis stage, its two 70 kOhm rhigh loads folded in five 5 um strips beside it; the hysteresis stage's NMOS pair as four 5 um units a side (ABBA ABBA with dummies), its four PMOS loads as two units each around one centroid | 134.7 by 101.8 um | 13,720 um2 | 624 fF | 0 errors, match |

The four cells take 44,576 um2, of which the comparator's preamplifier and its loads take about 12,000 um2. Each schematic shows the units that are drawn, since the kit's models give narrow units less current than one wide device.

| row on the drawn block | limit | typical | slow_cold | fast_hot | schematic, typical | state |
|---|---|---|---|---|---|---|
| detector_hold_min, detector_hold_max: hold node over full and keyed-down carrier | 0.30 to 0.80 V | 0.321 to 0.823 V | 0.420 to 0.888 V | 0.215 to 0.747 V | 0.316 to 0.823 V | pending |
| filter_rejection at 10 MHz | at least 20 dB | 31.3 dB | 32.3 dB | 30.0 dB | 30.9 dB | met |
| averager_phase_margin, worse of both modes | at least 60 deg | 84.0 deg | 85.0 deg | 83.0 deg | 84.7 deg | met |
| comparator_hysteresis | 3 to 15 mV | 8.18 mV | 6.96 mV | 8.90 mV | 7.85 mV | met |

From schematic to extracted, the comparator's wiring (624 fF, most of it on the preamplifier's long output and load columns) slows it from 67.0 and 68.3 ns (``signoff sim --schematic`` of the comparator bench, commit 4e0b405) to 77.0 and 77.5 ns (comparator bench, CI run of commit b4fea86), rising and falling output at typical, and adds about 0.3 mV of apparent hysteresis, since the slow sweep reads 0.1 mV for each ns of delay. Splitting the averager's pair into units shortened its normal-mode time constant from 8.0 to 7.7 us at typical on the schematic. The detector's hold node misses its 0.30 to 0.80 V budget on the schematic as well: the 3 uA pull-up into 0.75 pF adds a 0.24 to 0.27 V sawtooth each carrier period, and at fast_hot the follower pulls the node to 0.21 V on the negative peak.

![Layout of the four front-end cells](doc/front_end_layout.png)

The plot is generated: `python3 layout/plot_layout.py` writes it from the GDS of `make layout` (from left, envelope detector, low-pass, averager and comparator).

### Supply crossings

`make crossings` runs the delay line, buffer, low-pass, averager and comparator benches and one front-end sample at the crossings of the specification's ranges, from `crossings/kilar.toml`, which CI does not run, with no mismatch samples. After the comparator's preamplifier was added, the low-pass, averager and comparator benches were run again (`make -k -j3 crossings CROSSING_BENCHES="comparator lowpass averager"` of commit 4679b82, extracted); the delay line, buffer and front-end columns come from `make -k -j3 crossings` of commit 5c8e74c, with the one-stage comparator. The front end was not run again at the crossings.

| corner | process, temperature, supply, passives | minimum delay (ns) | maximum delay (ns) | filter rejection | averager tau | hysteresis | comparator delay difference | width error, worst phase (5c8e74c) | phase spread (5c8e74c) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | ss, 0 C, 1.32 V, wcs | 700 | 1611 | 31.3 dB | 9.2 us | 6.7 mV | -0.73 ns | +11.4 ns | 5.2 ns |
| slow_cold_high_crossed | ss, 0 C, 1.32 V, bcs | 581 | 1371 | 28.4 dB | 7.5 us | 7.6 mV | -0.37 ns | +9.0 ns | 6.0 ns |
| fast_hot_low | ff, 70 C, 1.08 V, bcs | 549 | 1250 | 30.5 dB | 6.8 us | 8.0 mV | -2.10 ns | +11.6 ns | 3.6 ns |
| fast_hot_low_crossed | ff, 70 C, 1.08 V, wcs | 656 | 1465 | 33.7 dB | 8.3 us | 8.7 mV | -4.07 ns | +15.4 ns | 5.1 ns |
| slow_cold_crossed | ss, 0 C, 1.08 V, bcs | 553 | 1281 | 28.7 dB | 8.0 us | 7.6 mV | +0.19 ns | -7.8 ns | 5.3 ns |
| fast_hot_crossed | ff, 70 C, 1.32 V, wcs | 720 | 1621 | 33.3 dB | 7.9 us | 8.3 mV | -1.71 ns | +14.9 ns | 4.9 ns |

The delays at each crossing's other supply end lie between the same bounds (549 to 733 ns and 1,250 to 1,621 ns over all twelve), so the window (minimum below 1,000 ns, maximum between 1,000 and 2,000 ns, and the floor's own window of 1,200 to 1,800 ns) holds everywhere. The buffer's phase margin is 87.6 to 92.0 deg, the low-pass's 65.9 to 67.9 deg and the averager's 83.2 to 84.7 deg, the averager's offset stays within 0.053 mV at both supply ends, and the comparator's offset within 0.12 mV. The comparator's rise-fall delay difference is -4.07 ns at fast_hot_low_crossed against its project row's 3 ns (pending row `crossing_comparator_delay_difference`). Two front-end rows missed at the crossings with the one-stage comparator. The width error missed as at the locked corners (pending). The carrier-phase spread was 6.03 ns at slow_cold_high_crossed against its 6 ns (pending row `crossing_phase_spread`). The averager bench first found no operating point at slow_cold_high_crossed and 1.08 V, which was the bench's (design-failure notes).

The whole receiver, with the front end simulated from its drawn layout, starts up and decodes at the two supply crossings (`signoff sim crossings/kilar.toml receiver` of commit 475c5b4 with the drawn cells, outside CI):

| corner | bit errors in 60 | lock | line delay at lock | phase error | supply current | Newton iterations |
|---|---|---|---|---|---|---|
| slow_cold_high (ss, 0 C, 1.32 V) | 0 | bit 28 | 0.9997 periods | -0.34 ns | 75.9 uA | 917,506 |
| fast_hot_low (ff, 70 C, 1.08 V) | 0 | bit 19 | 0.9989 periods | -1.06 ns | 81.4 uA | 779,764 |

The reduced deck (bias, front end and sequencer) ran at ss/0 C/1.32 V and ff/70 C/1.08 V, four maximum steps each, with ACQ on the 4th and DLL_EN on the 8th PWM edge and every counter clock edge inside the comparator's guard window (`signoff sim` of commit 77e2759's benches, schematic).

### Behavioural model

The Python model in `model/` follows each PWM edge through the receiver. The tank is its RLC circuit, driven by the keyed carrier. The detector's hold node follows the gate's negative peaks through a subthreshold follower against its pull-up, and ENV is its RC. The low-pass is its fitted biquad with slewing OTAs, and the averager a pre-average pole ahead of the follower's pole, with the offset measured with the front end's ripple at its input. The comparator trips at its two trip points and switches after a delay that grows as the input slope falls. Each of the line's 36 stages has its own mismatch, the loop is first order, and the jitter comes from the .noise estimates of the front end and the line (one sixth of their 6 sigma figures). The 10^6-bit run tabulates the crossings of 81 bit contexts at each of four carrier phases, so it takes about 20 s on one core. The model has no flip-flop aperture and no phase-detector static error, and its 15% run reuses the block parameters measured at 30%.

The `model` bench simulates each block at its corner through its own decks in `benches/model/` (detector, low-pass, averager, comparator, line and a line of 36 mismatched stages), runs the extracted front end on the front-end pattern, fits the parameters and writes them with their sources to `parameters.json`, then runs the model on the same pattern and over 10^6 bits at a 15% index. `model/typical.json` comes from its typical run of commit f32d580, and `make model` runs 10^6 bits from it: 0 errors, with the smallest margin of a falling edge 36.2 ns and the mean 49.2 ns (model, `make model` on the clean clone of commit f55896f, 18 s). Figures from the CI run of commit c7560f8, with the comparator's preamplifier (the CI run of commit f55896f, before it, gave -0.04, -3.84 and +0.53 ns):

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| dcd_error_ns: model width error less the extracted front end's | +2.53 ns | +31.06 ns | +2.87 ns |
| model and extracted front end, worst width error | 8.52 and 5.98 ns | 11.05 and -20.00 ns | 11.56 and 8.68 ns |
| errors_15pct: model bit errors in 10^6 bits | 0 | 0 | 0 |
| stage_delay_ns, loop capacitor empty (schematic line) | 40.51 | 41.90 | 38.50 |
| Newton iterations of one corner, of them the front end's | 744,574 and 472,052 | 805,384 and 542,493 | 740,742 and 477,459 |

The model misses the specification's 2 ns at typical, the row's only corner, by 0.53 ns since the comparator has its preamplifier: the front end's carrier-phase spread fell from 3.2 to 1.3 ns, while the model's comparator has no input pole to filter the carrier ripple (pending row and design-failure notes). At slow_cold the extracted front end's -20 ns comes from the preamplifier's state-dependent input capacitance, which the model does not have either. At typical the model decodes without error down to an 8% index, with the smallest margin falling from 34.8 ns at 30% to 16.6 ns at 8% (model, 10^5 bits an index, `python3 -m model sweep` on the clean clone of commit f55896f).

### Test mode

The test checker (`rtl/test_checker.sv`) lets a production tester check the whole receiver with a PRBS7 pattern (x^7 + x^6 + 1) and two static outputs. You raise TM, release RSTN and key the carrier with the pattern. The checker waits 32 RCLK rising edges after its clear is released, so that the bits decoded while the loop locks are ignored (R2). It then loads seven decoded bits, refuses an all-zero window, raises LOCK and free-runs, so a flipped bit is counted once. A good part reads LOCK high and ERRCNT at 0 when the pattern ends. With DOUT stuck at 0, LOCK stays low. Lowering TM clears both outputs at once, and raising it again starts a new wait. The clear is asynchronous and its release is synchronised on RCLK, so the checker seeds after 34 edges.

`make testmode` runs the Icarus reset test, which fails on any unknown LOCK or ERRCNT bit in reset, after the release and after a second reset, and six cocotb cases on Icarus: a clean stream, three flipped bits, saturation at 255, TM high from reset with 31 ones before the stream, DOUT stuck at 0, and TM dropped and raised again. The same benches are the `test_mode` bench of the sign-off. In the CI run of commit f55896f they gave 0 failures in 7 tests, with three flipped bits counted as 3, in about 2 s.

### Test checker flow

`make flow` (`kilar/flow.py`) takes the checker through the stock sg13g2_stdcell OpenROAD flow with the kit's slow and fast Liberty into `build/flow`, then times the routed netlist with its extracted parasitics in OpenSTA, one corner at a time, under a 5% early and late derate that the script reads back from the timer. RCLK is timed at 500 ns against 800 ns at the 1.25 Mb/s stretch rate. DOUT arrives 0.4 to 0.6 of a period after RCLK rises, since it changes on tap 36. RSTN, TM, LOCK and ERRCNT are static and bounded by one period with no hold check. The same script is the `flow` bench of the sign-off. Figures from the CI run of commit f55896f, where the flow took 67 s:

| figure | slow | fast | limit |
|---|---|---|---|
| setup slack | 196.5 ns | 197.4 ns | at least 0 |
| hold slack | 0.290 ns | 0.122 ns | at least 0 |
| route violations | 0 | | 0 |
| derate | 5.0% | | at least 5% |

The routed checker has 139 cells besides fill (30 flip-flops and 9 clock buffers among them) and 2,622 um2 of cell area in a 124.3 um square die. The flow takes about 70 s with two threads. Both corners are timed with the platform's one set of nominal extraction rules, and KLayout DRC and LVS are not run on its GDS. The worst hold path is the clear's two-stage synchroniser.

### Planted faults

Each fault is a patch in `tests/faults/` that the sign-off applies to a copy of the project, and each must turn a passing row into a failing one.

| fault | slip | caught by |
|---|---|---|
| `swapped_biquad_capacitors` | the biquad's capacitors swapped in the schematic and the layout, Q from 0.71 to 1.41 | lowpass_phase_margin, `signoff/kilar.toml` |
| `large_stage_capacitor` | a delay stage's timing capacitor entered as 8 by 8 um in place of 7 by 7 um | max_delay_window, `signoff/kilar.toml` |
| `self_synchronising_checker` | the checker shifts the received bits into its register, so a flipped bit counts three times | test_mode_three_flips, `signoff/kilar.toml` |
| `swapped_lowpass_inputs` | the drawn low-pass's first OTA with its inputs swapped | LVS, `signoff/front_end.toml` |

The stage capacitor is read by the model. On the patched copy of commit 927bf91 the model bench at typical read a stage delay of 50.49 ns with the loop capacitor empty, against 40.51 ns, and a loop gain of 0.41 against 0.54, while model_agreement stayed at -0.04 ns, since the fault leaves the front end alone (`signoff sim signoff/kilar.toml model --corner typical` on the copy). The delay-line bench gave a floor of 1,891 ns at slow_cold and 1.08 V and 2,019 ns at 1.32 V against the window's 1,800 ns (`signoff sim` of commit 73be8cd), and the test-mode bench counted 9 flips with 3 failed cases (`signoff sim` of commit ca80555's benches).

## Using it

You need `ngspice` (45), OpenVAF, the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy, scipy, matplotlib, cocotb and pytest, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is `SIGNOFF PASS` signs the design off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make sim` | runs the receiver bench at typical and prints the decoded bits against the sent ones |
| `make test` | runs the measurement tests with pytest, draws the layout, then runs `signoff run signoff/kilar.toml` over every bench and corner and `signoff run signoff/front_end.toml` on the drawn core; this is the test command of CI |
| `make layout` | draws the front-end core into `build/gds/` with `layout/front_end.py` |
| `make guards` | compiles the benches' step guard `benches/step_guard.va` with OpenVAF into `build/osdi/`; `make sim`, `make test` and `make crossings` run it first |
| `make crossings` | runs every block's shortest bench at the supply crossings into `build/crossings/` (outside CI; `make -k -j2 crossings` runs two at a time) |
| `make corners` | runs every bench at every corner, with the mismatch run of the front end |
| `make stimuli` | writes the stimuli in `tests/cases/` again from `kilar/stimulus.py` |
| `make testmode` | runs the test checker's Icarus reset test and its cocotb cases |
| `make flow` | takes the test checker through the OpenROAD flow and times it at the slow and fast corners |
| `make model` | runs the Python model over 10^6 bits at typical and prints the bit-error rate and the edge-margin histogram |
| `make datasheet` | writes the datasheet's table and curves from the last sign-off run in `build/signoff/` (`RUN_NAME="..."` names that run in the table) |

`.ci/run` installs what the tests need, checks that the committed stimuli equal freshly generated ones, prints the pending list and runs `make test`.

## Layout of the project

| folder | content |
|---|---|
| `spice/` | one hand-written subcircuit a block, with the reason for each size beside the device |
| `benches/` | plain ngspice decks, one a figure group |
| `kilar/` | the stimulus generator and the timing measurements, which run as the benches' post scripts |
| `tests/` | pytest cases of the measurements, generated stimuli in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the copy of the locked limits, the configurations of the receiver and of the drawn core, and the pending list |
| `layout/` | the klayout.db script that draws the front-end core |
| `crossings/` | the configuration of the supply crossings and of the two study decks of the receiver's transient (`toggle`, one flip-flop, and `reduced_receiver`, bias, front end and sequencer), which CI does not run |
| `rtl/` | the test checker in SystemVerilog |
| `flow/` | the checker's settings and constraints for the OpenROAD flow, and its timing script |
| `model/` | the Python model of the receiver |
| `doc/` | the datasheet and its curves, the design review, the notes on design failures and the layout plot |

## Run times

Times are wall-clock on the 8-core machine of this project. Costs are counted as well, in Newton iterations and MOS evaluations, since machines differ by more than 1.5 times.

The clean-clone run of `.ci/run` on commit c7560f8 (06:42 to 08:00 UTC, shared/ copied beside the clone, empty HOME, nothing else running) took 4,690 s and ended with exit 0. 125 pytest cases passed, `signoff/kilar.toml` ended SIGNOFF OPEN (40 of 43 spec items passed, every failure pending, the three faults caught) and `signoff/front_end.toml` SIGNOFF OPEN (DRC, LVS, extraction and the fault passed, the detector's two hold-node rows pending). signoff ran eight simulations at a time and queued them as below (seconds from the start of the spec check, read from the run folders):

| part | start | end |
|---|---|---|
| package installs, stimulus check, pytest, `make layout` and `make guards` | | about 40 s before the spec check |
| receiver at typical, slow_cold and fast_hot, and receiver_fast, started together | 2 s | receiver_fast 1,799 s; receiver 3,357 s |
| 30 front-end mismatch samples, then the front end without mismatch at the three corners | 2 s | 3,971 s |
| delay_line at the three corners and at 1.08 and 1.32 V | 0 s | 3,436 s |
| lowpass, buffer and averager (30 averager samples included) | 2,520 s | 3,605 s |
| model at the three corners | 2,560 s | 3,371 s |
| test_mode and flow | 2,774 s | 2,842 s |
| comparator (30 samples included), flip_flop | 3,245 s | 3,667 s |
| fault runs (stage capacitor, checker, biquad) | 3,972 s | 4,618 s |
| `signoff/front_end.toml`: DRC, LVS, extraction, rows and fault | after the faults | about 50 s |

The spec check took 3,972 s, set by the front end's runs without mismatch at the three corners, which signoff queues after its samples. Each front-end run now costs five to six 12 us pattern runs instead of four, since a phase whose threshold misses its settled path runs again. The whole run stays within the 100 minutes that CI allows itself, with 22 minutes to spare, and the caps in `signoff/kilar.toml` (90 minutes for the receiver, 60 for receiver_fast, 25 for the model, 15 for the flow) hold.

| receiver run, CI of commit c7560f8 | points accepted and rejected | Newton iterations | MOS | MOS evaluations | budget | analysis time |
|---|---|---|---|---|---|---|
| receiver, typical | 168,248 and 53,871 | 856,805 | 626 | 536 million | 500 million | 3,334 s |
| receiver, slow_cold | 173,798 and 51,668 | 868,904 | 626 | 544 million | 500 million | 3,315 s |
| receiver, fast_hot | 162,412 and 49,118 | 815,863 | 626 | 511 million | 500 million | 3,220 s |
| receiver_fast, typical | 85,329 and 30,559 | 461,434 | 626 | 289 million | 300 million | 1,788 s |

The CI run of commit f55896f (4,490 s) gave 850,946, 858,719, 816,651 and 468,217 iterations with 619 MOS, before the preamplifier.

The runs of commits 1b40d9e (4,184 s, SIGNOFF FAIL on a stale pending row) and 3e8d505 (3,459 s, exit 0) gave the same receiver figures and iteration counts, without the model, test-mode and flow benches.

Earlier runs: the clean-clone run of commit ced9726 took 3,126 s and ended with exit 0 (SIGNOFF OPEN for `signoff/kilar.toml` with every failure pending, SIGNOFF PASS for `signoff/front_end.toml`), with the front end on its schematic apart from the low-pass.

| bench | one corner, in the CI run of commit 77e2759 |
|---|---|
| lowpass, buffer | 1 s |
| averager | 7 to 15 s |
| comparator | 22 to 29 s |
| flip_flop | 37 to 44 s |
| delay_line | 181 to 270 s |
| front_end | 200 to 244 s a sample, 203 to 210 s a nominal run |
| receiver | 3,188 to 3,280 s of analysis (see the cost table under Results) |
| receiver_fast | 1,813 s of analysis |

Earlier CI runs, from commit 360e733 to commit 6716af0, ended with the receiver stopped by "Timestep too small" at every corner (14.4 to 45.8 us at typical, 2.2 to 25.0 us at slow_cold, 9.8 to 22.4 us at fast_hot) and took 18 to 112 minutes; the runs and the settings tried since are in the design-failure notes.

## Departures from the plan

The sequencer counts falling PWM edges. ACQ falls on the 4th and DLL_EN rises on the 8th, just after a falling edge, so no runt enters the line and no retiming flip-flop is needed.

The sequencer stops counting once DLL_EN is high, and the swallower stops once PASS is high (R16): a NOR in place of each clock inverter holds the clock low. The two NORs add 4 MOS, so the receiver has 653 MOS against the plan's budget of 650, counted from the netlist; at about 0.6% more cost a point, this was taken over a decoder gate other than the XNOR that the specification names. Counted from the netlist, once the loop runs the flip-flops see 5 rising clock edges a bit (the detector's two, on REF and FB, and the decoder's three, on taps 16, 20 and 36) instead of 8 (also the swallower's on every REF edge, the counter's first flip-flop on every bit and its second every other bit, and the ACQ and DLL_EN flip-flops every fourth bit).

The low-pass OTAs are drawn as two 2 um units a device with a dummy at each row end, and the receiver simulates the low-pass from its extracted layout, so the receiver's netlist holds 671 MOS, 18 more than the 653 counted before the drawing (10 units and 8 dummies) and 21 over the plan's 650. They change no function and cost about 3% more a time point.

The ten flip-flops are hand-written static transmission-gate master-slave cells (`spice/flip_flop.sp`, 18 MOS, and `spice/flip_flop_reset.sp`, 22 MOS, with clocked feedback and one local clock inverter) in place of the kit's 32-MOS cells, reviewed before the swap (design review, "Review of the flip-flop change"). With them and the averager's new follower the receiver's netlist holds 568 MOS (572 with the bench's two load inverters), under the plan's 650. Their project rows hold clock-to-Q, setup, reset-to-Q and a 20 us droop with the clock stopped at every corner and both supply ends.

The receiver benches carry step guards (R17): a Verilog-A device of no current that bounds the time step while a node ahead of a flip-flop clock crosses a window. They are a simulation aid in the benches only; no product subcircuit holds one.

The swallower does not gate REF. It drives the data input of the phase detector's reference flip-flop, which therefore clocks in a zero on the first REF edge after DLL_EN. REF and FB clock identical flip-flops directly, so no gate delay in the feedback path needs matching, and the receiver came to 649 transistors.

The V-to-I of the line reaches its current cap only near VDD, and the pump current is 4 uA. With a steep V-to-I, VCTRL first had to fall through about 0.75 V in which the delay did not change, which cost 11 bits of lock time.

The comparator has a preamplifier ahead of its hysteresis stage, which the plan named as one of two ways to its offset budget. It draws 16.2 uA at typical against the plan's 10 uA for the comparator (comparator bench, extracted), because its 10 uA tail keeps the preamplifier's output pole near 30 ns; the receiver's supply current stays far below the 200 uA limit. Its input pair adds about 1.4 pF to the low-pass output, so C2 is drawn as one 38 um cap_cmim unit in place of one 48 um unit, and C1 is no longer two units of C2.
