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

Every figure below comes from the schematic netlists with estimated wire loads, in the CI run of commit 263baa1 (`signoff run signoff/kilar.toml`, from a clean clone), unless a row says otherwise. The clean-clone run of `.ci/run` on commit 360e733, with the same circuits, gave the same block figures. No block is drawn yet, so no figure comes from an extracted layout, and no Python model exists yet.

| row | limit | typical | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| decode_typical, decode: bit errors in 60 bits after lock | 0 | not measured, run stops at 41.9 us | not measured, run stops at 8.4 us | not measured, run of 103 us not ended after 110 min (commit 360e733) | pending |
| lock_time: lock from power-up | at most 40 bits | bit 25 (partial run, below) | not measured | not measured | pending |
| no_harmonic_lock, phase_error, bits_checked, supply_current | 0.9 to 1.1 periods, 5 ns, 60, 200 uA | not measured | not measured | not measured | pending |
| min_delay: line delay, loop capacitor full | at most 1000 ns | 679 ns | 879 ns | 558 ns | met |
| max_delay: line delay, loop capacitor empty | at most 2000 ns | 1473 ns | 1913 ns | 1186 ns | met |
| duty_cycle_distortion: mean and 3 sigma of 30 mismatch samples | within 18 ns | -11.0 ns mean, 12.2 ns sigma (-47.5 to 25.5 ns) | | | pending |
| filter_rejection at 10 MHz | at least 20 dB | 29.3 dB | 29.8 dB | 28.6 dB | met on the schematic |
| lowpass_phase_margin | at least 60 deg | 68.9 deg | 68.9 deg | 69.0 deg | met |
| averager_phase_margin | at least 60 deg | 89.8 deg | 89.9 deg | 89.7 deg | met |
| buffer_phase_margin | at least 60 deg | 90.8 deg | 88.0 deg | 91.7 deg | met |
| decode_fast_rate (stretch): bit errors at 1.25 Mb/s | 0 | not measured, run stops at 35.8 us (commit 360e733) | | | stretch |
| model_agreement, model_errors_15pct | | | | | not built |
| test_mode rows, flow rows | | | | | not built |

Block figures that no row holds, from the same run:

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| loop gain at lock (4 uA pump, 10 pF) | 0.53 | 0.37 | 0.57 |
| VCTRL at lock | 0.38 V | 0.69 V | 0.16 V |
| line jitter at tap 20, 6 sigma, estimated from .noise | 1.02 ns | 1.03 ns | 1.02 ns |
| averager tau, normal and acquisition | 6.9 us, 0.99 us | 10.8 us, 1.9 us | 1.7 us, 0.51 us |
| averager wander after a 40% one | 1.41 mV | 1.38 mV | 1.63 mV |
| front-end jitter, 6 sigma, estimated from .noise | 1.14 ns | | |

A partial receiver run at typical (`signoff sim signoff/kilar.toml receiver --corner typical` on the circuits of commit 263baa1 with a 103 us stop, schematic; the run stopped at 41.9 us) locked at bit 25 from the start of the supply ramp, decoded the 15 bits after lock without error, and drew 78.7 uA after lock.

The receiver run stops with "Timestep too small" at a flip-flop edge at all three corners (45.8 us at typical, 8.4 us at slow_cold and 22.4 us at fast_hot in the CI run of commit 6716af0). The stop was traced to the gate-to-channel tunnelling current of the kit's PSP model as ngspice runs it, and to flip-flop charges under ngspice's 10 fC charge floor; the runs that show it are in the design-failure notes. A truncation-error tolerance of 1, or chgtol 1e-15, removes the stop in the reduced runs, but either nearly doubles the receiver's time points once the line runs, and a whole run would then take two hours or more a corner. The receiver rows therefore stay pending until the receiver's cost falls.


## Using it

You need `ngspice` (45), the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is `SIGNOFF PASS` signs the design off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make sim` | runs the receiver bench at typical and prints the decoded bits against the sent ones |
| `make test` | runs the measurement tests with pytest, then `signoff run signoff/kilar.toml` over every bench and corner; this is the test command of CI |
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
| `signoff/` | the copy of the locked limits, the project's configuration and the pending list |
| `doc/` | the design review and the notes on design failures |

## Run times

Times are wall-clock on the 8-core machine of this project, with other runs sharing it, so they are upper bounds.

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

Before the line starts, the receiver takes about 600 time points a microsecond, set by the carrier in the envelope detector; once the loop runs, about 1,700. At 20 to 30 ms a point, a whole 95 us run will take 60 to 90 minutes a corner, above the 30 minutes of the plan, so the receiver bench was given 110 minutes. In the clean-clone run of `.ci/run` on commit 360e733 (10:31 to 12:23, with no other load for most of it), the spec check took 6,600 s. The typical and slow_cold receivers stopped at 41.9 and 8.4 us, receiver_fast stopped at 35.8 us, and the fast_hot receiver ran until its 110-minute limit without stopping or ending. The receiver bench is now limited to 85 minutes; in the run described next no receiver reached that limit, and `.ci/run` took 93 minutes, most of it receiver_fast's 67 minutes after the front-end samples.

The clean-clone run of `.ci/run` on commit 6716af0 (16:25 to 17:59, shared/ copied beside the clone, empty HOME, nothing else running after its first 20 minutes) took 5,608 s: 57 pytest cases passed, and signoff ended SIGNOFF OPEN with exit 0, every failed row on the pending list. By the CI log, its parts were: the spec check 5,591 s, the fault run 3 s, the lock check 0 s, pytest 2.6 s, and the package installs and the stimulus check the remaining 11 s. The receiver stopped with "Timestep too small" at 45.8 us at typical, 8.4 us at slow_cold and 22.4 us at fast_hot. receiver_fast waited for the 30 front-end samples, started 26 minutes in, and ran its whole 51.2 us at typical for the first time: 0 errors in 40 bits at 1.25 Mb/s (the stretch row decode_fast_rate, schematic), in 67 minutes. The block figures equal those of commit 263baa1.

From the rates above, a whole 103 us receiver run at the landed options takes about 200,000 time points, 12 us at about 610 a microsecond and 91 us at about 1,600, and at about 4 Newton iterations a point and 7 to 9 ms an iteration that is 90 to 120 minutes a corner. The 40 minutes a corner of the plan allow about 300,000 iterations, about 40% of that; the settings that remove the stop (trtol 1, chgtol 1e-15) need about twice the landed points after the line starts (R11, still open).


## Departures from the plan

The sequencer counts falling PWM edges. ACQ falls on the 4th and DLL_EN rises on the 8th, just after a falling edge, so no runt enters the line and no retiming flip-flop is needed.

The sequencer stops counting once DLL_EN is high, and the swallower stops once PASS is high (R16): a NOR in place of each clock inverter holds the clock low. The two NORs add 4 MOS, so the receiver has 653 MOS against the plan's budget of 650, counted from the netlist; at about 0.6% more cost a point, this was taken over a decoder gate other than the XNOR that the specification names. Counted from the netlist, once the loop runs the flip-flops see 5 rising clock edges a bit (the detector's two, on REF and FB, and the decoder's three, on taps 16, 20 and 36) instead of 8 (also the swallower's on every REF edge, the counter's first flip-flop on every bit and its second every other bit, and the ACQ and DLL_EN flip-flops every fourth bit).

The swallower does not gate REF. It drives the data input of the phase detector's reference flip-flop, which therefore clocks in a zero on the first REF edge after DLL_EN. REF and FB clock identical flip-flops directly, so no gate delay in the feedback path needs matching, and the receiver came to 649 transistors.

The V-to-I of the line reaches its current cap only near VDD, and the pump current is 4 uA. With a steep V-to-I, VCTRL first had to fall through about 0.75 V in which the delay did not change, which cost 11 bits of lock time.
