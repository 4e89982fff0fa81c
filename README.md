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

RESULTS_TABLE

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

RUN_TIMES

## Departures from the plan

The sequencer counts falling PWM edges. ACQ falls on the 4th and DLL_EN rises on the 8th, just after a falling edge, so no runt enters the line and no retiming flip-flop is needed.

The swallower does not gate REF. It drives the data input of the phase detector's reference flip-flop, which therefore clocks in a zero on the first REF edge after DLL_EN. REF and FB clock identical flip-flops directly, so no gate delay in the feedback path needs matching, and the receiver stays under 650 transistors.

The V-to-I of the line reaches its current cap only near VDD, and the pump current is 4 uA. With a steep V-to-I, VCTRL first had to fall through about 0.75 V in which the delay did not change, which cost 11 bits of lock time.
