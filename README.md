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
| VDD, VSS | supply | 1.08 to 1.32 V |

The test-mode pins TM, LOCK and ERRCNT[7:0] belong to the test checker, which is not built yet.

## Results

The row figures below come from the clean-clone CI run of commit 55de382 and the other figures from `signoff sim` runs of its circuits, with the schematic netlists and their estimated wire loads, except the low-pass, which is drawn and simulated from its extracted layout everywhere (signoff's table still labels its rows as met on the schematic). The comparator rows were added after that run and met at every corner in the CI run of commit a09de3b (1,083 s, OPEN and PASS), with the figures below. The receiver figures come from the CI run of commit 6716af0, because the receiver run still stops. No Python model exists yet.

| row | limit | typical | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| decode_typical, decode: bit errors in 60 bits after lock | 0 | not measured, run stops at 45.8 us | not measured, run stops at 8.4 us | not measured, run stops at 22.4 us | pending |
| lock_time: lock from power-up | at most 40 bits | bit 25 (partial run of commit 263baa1) | not measured | not measured | pending |
| no_harmonic_lock, phase_error, bits_checked, supply_current | 0.9 to 1.1 periods, 5 ns, 60, 200 uA | not measured | not measured | not measured | pending |
| min_delay: line delay, loop capacitor full | at most 1000 ns | 631 ns | 733 ns | 608 ns | met |
| comparator_hysteresis, comparator_offset (project rows) | 3 to 15 mV; within 2 mV | 6.8 mV; -0.03 mV | 5.8 mV; -0.04 mV | 7.7 mV; -0.02 mV | met |
| max_delay: line delay, loop capacitor empty | at most 2000 ns | 1459 ns | 1509 ns | 1386 ns | met |
| min_delay_supply, max_delay_supply: the same at 1.08 and 1.32 V (project rows) | at most 1000 ns; 1000 to 2000 ns | | 700 and 1611 ns at 1.32 V | 549 and 1250 ns at 1.08 V | met |
| duty_cycle_distortion: mean and 3 sigma of 30 mismatch samples | within 18 ns | 44.1 ns mean, 4.3 ns sigma (31.1 to 57.1 ns) | | | pending |
| filter_rejection at 10 MHz, extracted | at least 20 dB | 31.3 dB | 32.4 dB | 30.0 dB | met |
| lowpass_phase_margin, extracted | at least 60 deg | 68.7 deg | 68.7 deg | 68.8 deg | met |
| averager_phase_margin | at least 60 deg | 82.5 deg | 83.3 deg | 81.7 deg | met |
| buffer_phase_margin | at least 60 deg | 90.8 deg | 88.0 deg | 91.7 deg | met |
| decode_fast_rate (stretch): bit errors at 1.25 Mb/s | 0 | 0 in 40 bits (CI run of commit 6716af0) | | | stretch |
| model_agreement, model_errors_15pct | | | | | not built |
| test_mode rows, flow rows | | | | | not built |

The comparator, front-end, averager-tau and loop figures in the second table come from `signoff sim` runs, the others from the same CI run.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| comparator trip points, rising and falling | 563.4 and 556.7 mV | 562.9 and 557.1 mV | 563.9 and 556.2 mV |
| comparator hysteresis | 6.8 mV | 5.8 mV | 7.7 mV |
| comparator systematic offset | -0.03 mV | -0.04 mV | -0.02 mV |
| comparator delay from the input balance at 0.75 mV/ns, rising and falling output | 46.0 and 48.0 ns | 44.2 and 45.8 ns | 47.1 and 49.6 ns |
| front-end worst distortion, no mismatch, equal averager pair | 44.7 ns | 19.6 ns | not measured: VTH moved 3.02 mV over the measured bits, above the 3 mV that the measurement allows |
| loop gain at lock (4 uA pump, 10 pF) | 0.56 | 0.44 | 0.66 |
| VCTRL at lock | 0.37 V | 0.54 V | 0.24 V |
| averager tau, normal and acquisition | 5.2 us, 0.61 us | 6.9 us, 1.09 us | 1.5 us, 0.38 us |
| averager wander after a 40% one | 1.99 mV | 2.16 mV | 2.17 mV |
| line jitter at tap 20, 6 sigma, estimated from .noise | 1.02 ns (commit 263baa1) | 1.03 ns | 1.02 ns |
| front-end jitter, 6 sigma, estimated from .noise | 1.23 ns | | |

The comparator's hysteresis comes from cross-coupled loads at 1.2 of the diode loads, chosen to clear the 2.5 mV peak-to-peak carrier ripple left at its input while keeping the edge shift from unequal slopes under 1 ns. The front end's distortion is now set by the averager, whose follower has +4 to +23 mV of offset from slow_cold to fast_hot because its pair's drains sit at unequal voltages. A 1.2 width ratio in the pair cancelled it at typical but put the acquisition offset at -30 mV at slow_cold, where the averager bench then failed in the CI run of commit 384dd15, so the pair is equal again and the fix is open (pending row `averager_offset_corners`).

Outside CI, whole receiver runs with chgtol 1e-15 on the netlist of commit 6716af0 (before the comparator and averager changes, schematic) ran their whole 103 us at all three corners and met every receiver row: 0 errors in 60 bits at each, lock at bits 25, 33 and 21, 0.9998, 0.9998 and 0.9989 periods, phase errors of -0.21, -0.18 and -1.11 ns, and 78.4 uA at typical. Each took about 1.45 million Newton iterations and two and a half hours with the machine shared (design-failure notes).

The receiver run stops with "Timestep too small" at a flip-flop edge at all three corners. At the stop, the Newton solution holds NaN, and ngspice starts every retry from it, so the step falls to 2.5e-21 s. The stop needs a long step into a flip-flop's regeneration. chgtol 1e-15 or a truncation-error tolerance of 1 removes it in the small decks but costs 1.6 to 2 times the landed Newton iterations, and a flip-flop with no latch, which does not stop, loses its state at fast_hot. The runs are in the design-failure notes. The receiver rows therefore stay pending.

### Edge budget

Every PWM edge lies 44 ns from the nearer sampling instant. The terms below use the measured slope of 0.65 mV/ns at the comparator input (front-end bench, typical).

| term | plan | measured or carried | source |
|---|---|---|---|
| front-end distortion, mean plus 3 sigma | 18 ns (12 ns target) | 57.1 ns | 30-sample `front_end` run in the CI run of commit 55de382, typical |
| DLL static phase error at tap 20 | 3 ns | 0.1 ns (20/36 of -0.17 ns) | whole receiver at 0.5 ns maximum step, typical (plan review, R10 in detail) |
| tap placement, stage mismatch and systematic | 6 ns | 0.7 ns systematic, mismatch not measured | taps at 444.3 and 556.3 ns in the abstol 1e-10 run (plan review, R10) |
| threshold wander, 1.99 mV after a one at 0.65 mV/ns | 5 ns | 3.1 ns | `averager` bench, typical |
| VTH residue at the first checked bit | 1 ns | not measured, plan figure kept | |
| jitter of front end and line, 6 sigma | 4 ns | 2.3 ns (1.23 plus 1.02) | .noise estimates of the `front_end` and `delay_line` benches |
| sampler aperture | 1 ns | not measured, plan figure kept | |
| total against 44 ns | 38 ns | 70.6 ns with the stage mismatch at its plan figure | |

The budget does not close. The averager's follower offset puts the distortion's mean at 44.1 ns, so it is the first term to remove. With the averager pair ratio of commit 384dd15, which broke acquisition at slow_cold, the same 30 samples gave 27.6 ns and the total was about 41 ns.

### Layout

The low-pass is drawn by `layout/front_end.py` with the kit's PCells (`make layout` writes `build/gds/lowpass.gds`, which is not committed). Each OTA has one NMOS row (dummy, tail, A, B, B, A, tail, dummy) and one PMOS mirror row (dummy, A, B, B, A, dummy), both common-centroid, and the three 48 by 48 um cap_cmim units sit above them, C1 being two units of C2. The cell is 150.1 by 72.6 um (10,902 um2), set by the capacitors, and its extracted wiring adds 112 fF. `signoff/front_end.toml`, a configuration of kind analog, runs DRC (0 errors), LVS (match), extraction and the low-pass rejection row on it, and `signoff/kilar.toml` simulates the low-pass from the same layout. The envelope detector, averager and comparator are not drawn yet.

![Layout of the low-pass](doc/lowpass_layout.png)

The plot is generated: `python3 layout/plot_layout.py` writes it from the GDS of `make layout`.

### Supply crossings

`make crossings` runs the delay line, buffer, low-pass, averager and comparator benches and one front-end sample at the crossings of the specification's ranges, from `crossings/kilar.toml`, which CI does not run. The line's delays (ns, `signoff sim` of the line of this commit, schematic):

| corner | process, temperature, supply, passives | minimum delay | maximum delay |
|---|---|---|---|
| slow_cold_high | ss, 0 C, 1.32 V, wcs | 700 | 1611 |
| slow_cold_high_crossed | ss, 0 C, 1.32 V, bcs | 581 | 1371 |
| fast_hot_low | ff, 70 C, 1.08 V, bcs | 549 | 1250 |
| fast_hot_low_crossed | ff, 70 C, 1.08 V, wcs | 656 | 1465 |
| slow_cold_crossed | ss, 0 C, 1.08 V, bcs | 553 | 1281 |
| fast_hot_crossed | ff, 70 C, 1.32 V, wcs | 720 | 1621 |

The window (minimum below 1,000 ns, maximum between 1,000 and 2,000 ns) holds at every crossing, with at least 250 ns of margin. The buffer's phase margin is 87.6 to 92.0 deg at all nine corners, and the low-pass and averager rows hold at every crossing. The front-end figures at the crossings were taken before the comparator and averager changes of this commit and must be run again, and the receiver's start-up at the crossings is not run yet.

## Using it

You need `ngspice` (45), OpenVAF, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is `SIGNOFF PASS` signs the design off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make sim` | runs the receiver bench at typical and prints the decoded bits against the sent ones |
| `make test` | runs the measurement tests with pytest, draws the layout, then runs `signoff run signoff/kilar.toml` over every bench and corner and `signoff run signoff/front_end.toml` on the drawn core; this is the test command of CI |
| `make layout` | draws the front-end core into `build/gds/` with `layout/front_end.py` |
| `make guards` | compiles the benches' step guard `benches/step_guard.va` with OpenVAF into `build/osdi/`; `make sim`, `make test` and `make crossings` run it first |
| `make crossings` | runs every block's shortest bench at the supply crossings into `build/crossings/` (outside CI; `make -k -j2 crossings` runs two at a time) |
| `make corners` | runs every bench at every corner, with the mismatch run of the front end |
| `make stimuli` | writes the stimuli in `tests/cases/` again from `kilar/stimulus.py` |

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
| `doc/` | the design review, the notes on design failures and the layout plot |

## Run times

Times are wall-clock on the 8-core machine of this project, with other runs sharing it, so they are upper bounds.

The parts of `.ci/run`, from the CI log of commit 6716af0 unless a row names another run:

| part | time |
|---|---|
| package installs and the stimulus check | 11 s |
| pytest | 2.6 s |
| `make layout` | under 1 s (this commit, alone) |
| spec check of `signoff/kilar.toml`: every bench at every corner, run eight at a time | 5,591 s, set by receiver_fast, which starts after the 30 front-end samples |
| fault run of `signoff/kilar.toml` | 3 s |
| lock check | 0 s |
| `signoff run signoff/front_end.toml`: DRC, LVS, extraction, the low-pass row and its fault | 8.5 s (this commit, alone) |

In the spec check, the receiver is capped at 80 minutes a corner and receiver_fast at 65 minutes, so that the whole run stays within 100 minutes. Neither bench reaches its end within the plan's 40 minutes a corner (pending row `receiver_cost`). The delay line now also runs at 1.08 and 1.32 V at every corner for the supply rows, six more runs of 3 to 4 minutes, and the comparator bench takes under a minute a corner.

| bench | one corner |
|---|---|
| lowpass | 2 s |
| averager | 7 s |
| buffer | 3 s |
| delay_line | 4 to 8 min |
| front_end | 3 to 4 min a mismatch sample, 30 samples |
| receiver, first 10 us at typical (661 MOS, 1 ns step, alone) | 185 s |
| receiver, first 24 us at typical (649 MOS, 2 ns step, 8 runs sharing the machine) | 15 min |
| receiver, to its stop at 41.9 us at typical (13 runs sharing the machine) | 42 min |
| receiver_fast, before the freeze | over 35 min, not finished |
| receiver, first 20 us at typical, landed options (netlist of commit d69d9be, ngspice rusage, 8 to 12 runs sharing the machine) | 975 s: 20,731 points accepted, 6,084 rejected |
| receiver, first 20 us at typical, trtol 1 (the same sharing) | 1,771 s: 38,421 points accepted, 18,568 rejected |
| receiver with the start-up logic frozen (commit 6716af0), first 20 us at typical, landed options (ngspice rusage, 3 to 10 runs sharing) | 900 s: 20,530 points accepted, 6,016 rejected, 104,287 iterations |
| the same, trtol 1 | 1,677 s: 37,840 accepted, 18,245 rejected, 186,321 iterations |
| the same, chgtol 1e-15 | 1,386 s: 33,620 accepted, 14,380 rejected, 164,719 iterations |
| receiver with the start-up logic frozen, `signoff sim` at typical, landed options, to its stop at 45.8 us (4 to 10 runs sharing) | 2,961 s: 61,050 accepted, 23,210 rejected |
| delay_line at typical, landed options / chgtol 1e-15 (6 to 9 runs sharing) | 407 s / 677 s |
| receiver_fast at typical, landed options, in the clean-clone `.ci/run` of commit 6716af0: whole 51.2 us run | 4,021 s: 98,186 accepted, 42,419 rejected, 592,284 iterations |
| front_end at typical, two mismatch samples, landed options / chgtol 1e-15 (the same sharing) | 327 s / 340 s |
| receiver, whole 103 us with chgtol 1e-15 (netlist of commit 6716af0, 6 to 11 runs sharing, niced for part), typical / slow_cold / fast_hot | 9,223 / 9,196 / 9,014 s of analysis, 1.47, 1.46 and 1.40 million iterations |

Before the line starts, the receiver takes about 600 time points a microsecond, set by the carrier in the envelope detector; once the loop runs, about 1,700. At 20 to 30 ms a point, a whole 95 us run will take 60 to 90 minutes a corner, above the 30 minutes of the plan, so the receiver bench was given 110 minutes. In the clean-clone run of `.ci/run` on commit 360e733 (10:31 to 12:23, with no other load for most of it), the spec check took 6,600 s. The typical and slow_cold receivers stopped at 41.9 and 8.4 us, receiver_fast stopped at 35.8 us, and the fast_hot receiver ran until its 110-minute limit without stopping or ending. The receiver bench is now limited to 85 minutes; in the run described next no receiver reached that limit, and `.ci/run` took 93 minutes, most of it receiver_fast's 67 minutes after the front-end samples.

The clean-clone run of `.ci/run` on commit 15dfc7d (00:22 to 00:57, the same set-up) took 2,107 s and ended with exit 0, `signoff/kilar.toml` SIGNOFF OPEN and `signoff/front_end.toml` SIGNOFF PASS. The spec check took 2,090 s. The receiver stopped at the same instants as before, and receiver_fast, with its comparator latch preset, found its operating point, started 13 minutes in and stopped with "Timestep too small" at 33.6 us.

The clean-clone run of `.ci/run` on commit 55de382 (23:41 to 23:59, shared/ copied beside the clone, empty HOME, three niced simulations of this session sharing the machine) took 1,075 s and ended with exit 0: 57 pytest cases passed, `signoff/kilar.toml` ended SIGNOFF OPEN with every failed row on the pending list, and `signoff/front_end.toml` ended SIGNOFF PASS. By the CI log, the spec check took 1,057 s, the fault run 3 s, the lock check 0 s, and the analog configuration about 10 s. The run was short because every receiver run stopped early: at 14.4 us at typical, 25.0 us at slow_cold and 21.3 us at fast_hot, and receiver_fast at its initial operating point, which the bistable comparator left unfound until its latch was preset in the bench. With receivers that run to their ends, the caps of 80 and 65 minutes bound the spec check.

The clean-clone run of `.ci/run` on commit 384dd15 ended with SIGNOFF FAIL after 22 minutes. Its averager pair had a 1.2 width ratio, which put the acquisition offset at -30 mV at slow_cold, so the averager bench's acquisition step gave no time constant and the averager phase-margin row no value. The receiver stopped at 14.4 us at typical, 2.2 us at slow_cold and 9.8 us at fast_hot, and receiver_fast did not get past its initial operating point (design-failure notes). The pair is equal again in the next commit.

The clean-clone run of `.ci/run` on commit 6716af0 (16:25 to 17:59, shared/ copied beside the clone, empty HOME, nothing else running after its first 20 minutes) took 5,608 s: 57 pytest cases passed, and signoff ended SIGNOFF OPEN with exit 0, every failed row on the pending list. By the CI log, its parts were: the spec check 5,591 s, the fault run 3 s, the lock check 0 s, pytest 2.6 s, and the package installs and the stimulus check the remaining 11 s. The receiver stopped with "Timestep too small" at 45.8 us at typical, 8.4 us at slow_cold and 22.4 us at fast_hot. receiver_fast waited for the 30 front-end samples, started 26 minutes in, and ran its whole 51.2 us at typical for the first time: 0 errors in 40 bits at 1.25 Mb/s (the stretch row decode_fast_rate, schematic), in 67 minutes. The block figures equal those of commit 263baa1.

From the rates above, a whole 103 us receiver run at the landed options takes about 200,000 time points, 12 us at about 610 a microsecond and 91 us at about 1,600, and at about 4 Newton iterations a point and 7 to 9 ms an iteration that is 90 to 120 minutes a corner. The 40 minutes a corner of the plan allow about 300,000 iterations, about 40% of that; the settings that remove the stop (trtol 1, chgtol 1e-15) need about twice the landed points after the line starts (R11, still open).


## Departures from the plan

The sequencer counts falling PWM edges. ACQ falls on the 4th and DLL_EN rises on the 8th, just after a falling edge, so no runt enters the line and no retiming flip-flop is needed.

The sequencer stops counting once DLL_EN is high, and the swallower stops once PASS is high (R16): a NOR in place of each clock inverter holds the clock low. The two NORs add 4 MOS, so the receiver has 653 MOS against the plan's budget of 650, counted from the netlist; at about 0.6% more cost a point, this was taken over a decoder gate other than the XNOR that the specification names. Counted from the netlist, once the loop runs the flip-flops see 5 rising clock edges a bit (the detector's two, on REF and FB, and the decoder's three, on taps 16, 20 and 36) instead of 8 (also the swallower's on every REF edge, the counter's first flip-flop on every bit and its second every other bit, and the ACQ and DLL_EN flip-flops every fourth bit).

The low-pass OTAs are drawn as two 2 um units a device with a dummy at each row end, and the receiver simulates the low-pass from its extracted layout, so the receiver's netlist holds 671 MOS, 18 more than the 653 counted before the drawing (10 units and 8 dummies) and 21 over the plan's 650. They change no function and cost about 3% more a time point.

The ten flip-flops are hand-written static transmission-gate master-slave cells (`spice/flip_flop.sp`, 18 MOS, and `spice/flip_flop_reset.sp`, 22 MOS, with clocked feedback and one local clock inverter) in place of the kit's 32-MOS cells, reviewed before the swap (design review, "Review of the flip-flop change"). With them and the averager's new follower the receiver's netlist holds 568 MOS (572 with the bench's two load inverters), under the plan's 650. Their project rows hold clock-to-Q, setup, reset-to-Q and a 20 us droop with the clock stopped at every corner and both supply ends.

The receiver benches carry step guards (R17): a Verilog-A device of no current that bounds the time step while a node ahead of a flip-flop clock crosses a window. They are a simulation aid in the benches only; no product subcircuit holds one.

The swallower does not gate REF. It drives the data input of the phase detector's reference flip-flop, which therefore clocks in a zero on the first REF edge after DLL_EN. REF and FB clock identical flip-flops directly, so no gate delay in the feedback path needs matching, and the receiver came to 649 transistors.

The V-to-I of the line reaches its current cap only near VDD, and the pump current is 4 uA. With a steep V-to-I, VCTRL first had to fall through about 0.75 V in which the delay did not change, which cost 11 bits of lock time.
