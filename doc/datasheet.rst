KILAR data receiver
===================

KILAR recovers 1 Mb/s NRZ data and its clock from the secondary tank of an inductive link on
IHP SG13G2, built on the sg13_lv core devices. The carrier runs at 10 MHz and is keyed by 30% in
alternate-mark-inversion PWM: a zero is a 500 ns pulse, and ones alternate between 400 and
600 ns. An envelope detector, a gm-C biquad low-pass, an averaging threshold and a comparator
with hysteresis slice the envelope into PWM. A delay-locked loop locks a 36-stage
current-starved line to one bit period on the PWM's rising edges, and taps 16 and 20, 444 and
556 ns after each rising edge, sample the PWM. The XNOR of the two samples is the bit.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - RFIN
     - analog in
     - tank voltage, 0.6 V peak at full carrier
   * - IBIAS
     - analog in
     - 10 uA reference current into a diode-connected NMOS
   * - RSTN
     - in
     - active-low reset from the implant's power-on reset
   * - TM
     - in
     - test mode; low holds the test checker clear
   * - DOUT
     - out
     - NRZ data, changes on tap 36 rising, one bit of latency
   * - RCLK
     - out
     - recovered clock, buffered tap 18, rising in the middle of each DOUT bit
   * - LOCK
     - out
     - test checker seeded from seven decoded bits that are not all zero (static)
   * - ERRCNT[7:0]
     - out
     - bits that differ from the checker's PRBS7 prediction, saturating at 255 (static)
   * - VDD, VSS
     - supply
     - sg13_lv core supply

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - data rate
     - 1 Mb/s (1.25 Mb/s decoded at typical as a stretch figure)
   * - carrier
     - 10 MHz, 0.6 V peak, 30% modulation index, envelope time constant 64 ns
   * - supply current
     - 88.8 uA at typical after lock, IBIAS included (receiver bench, schematic with the front
       end extracted, CI run of commit c7560f8)

The corners are typical (tt, 1.2 V, 37 C), slow_cold (ss, 1.08 V, 0 C, worst-case passives)
and fast_hot (ff, 1.32 V, 70 C, best-case passives). The crossings of process, temperature,
supply and passives are run outside CI by ``make crossings`` and are listed in the README.

Start-up
--------

You hold RSTN low while the supply ramps. The loop capacitor is precharged to VDD, so the line
starts at its minimum delay, and the averager starts in its fast acquisition mode.

.. list-table::
   :header-rows: 1

   * - time from the supply ramp
     - event
   * - 0 to 2 us
     - VDD ramps in 1 us, RSTN low, VCTRL precharged, line gate closed, averager acquiring
   * - bits 3 to 6
     - the sequencer counts 4 PWM rising edges, ACQ falls and the threshold settles
   * - bit 10
     - after the 8th edge DLL_EN rises on the next falling PWM edge, releasing the precharge and the line gate
   * - bit 11
     - the first edge enters the line and the pulse swallower drops it at the phase detector
   * - bits 12 to 29
     - the loop locks from minimum delay

DOUT and RCLK are valid once the loop has locked, at bit 20 to 29 over the corners (lock_time
in the table below). Lock is the first rising edge entering the line (REF) from which the
line's delay, from each edge at REF to the same edge at tap 36 (FB), stays within 5 ns of one
bit period. The transmitter must send the AMI pattern from the start, because the sequencer
counts its edges.

Test mode
---------

The test checker lets a production tester check the whole receiver with a PRBS7 pattern
(x^7 + x^6 + 1) and two static outputs. You raise TM, release RSTN and key the carrier with the
pattern. The checker ignores the first 32 RCLK rising edges, the bits decoded while the loop
locks, then loads seven decoded bits, raises LOCK and free-runs, so each flipped bit is counted
once. A good part reads LOCK high and ERRCNT at 0 when the pattern ends. With DOUT stuck at 0,
LOCK stays low. Lowering TM clears both outputs, and raising it again starts a new wait.

Characteristics
---------------

Every row of the sign-off, with its value at each corner from the run named below. Where a row
runs at both supply ends, a corner's cell gives the range over the two. The margin is the
worst distance inside the limits, in the row's unit, and is negative where a row is missed.
The test-mode and flow rows, which no corner bears on, and the rows that the specification
holds at typical alone stand in the typical column.
Pending rows stand in the README with their reasons.

The source says which netlist made the figure. The receiver rows simulate the whole receiver
from its schematics with the envelope detector, low-pass, averager and comparator extracted
from their drawn layout. The rows marked extracted run on the drawn cells alone or on the front
end made of them. The test-mode rows come from RTL simulation in Icarus, and the flow rows from
the checker's routed layout. The model rows compare the Python model, with parameters measured
at the same corner, against the extracted front end.

.. rows begin, written by python3 -m kilar.datasheet

The figures come from the clean-clone CI run of commit c7560f8.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow_cold
     - fast_hot
     - margin
     - source
     - state
   * - decode_typical: bit errors in the 60 bits after lock, 1 Mb/s PRBS7, 30% modulation index
     - at most 0
     - 0
     - 
     - 
     - 0
     - schematic, front end extracted
     - met
   * - decode_fast_rate: bit errors at 1.25 Mb/s on transistors
     - at most 0
     - 0
     - 
     - 
     - 0
     - schematic, front end extracted
     - stretch, met
   * - decode: bit errors in the 60 bits after lock, front end extracted once drawn
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - schematic, front end extracted
     - met
   * - bits_checked: decoded bits compared after lock
     - at least 60
     - 60
     - 60
     - 60
     - 0
     - schematic, front end extracted
     - met
   * - lock_time: lock from the start of the supply ramp
     - at most 40 bit periods
     - 23
     - 29
     - 20
     - 11
     - schematic, front end extracted
     - met
   * - no_harmonic_lock: delay line delay after lock
     - 0.9 to 1.1 bit periods
     - 0.9995
     - 0.9994
     - 0.999
     - 0.099
     - schematic, front end extracted
     - met
   * - phase_error: DLL static phase error after lock
     - -5 to 5 ns
     - -0.4767
     - -0.622
     - -0.9947
     - 4.005
     - schematic, front end extracted
     - met
   * - min_delay: line delay with the loop capacitor full
     - at most 1000 ns
     - 631
     - 733
     - 608
     - 267
     - schematic
     - met
   * - max_delay: line delay with the loop capacitor empty
     - at most 2000 ns
     - 1458
     - 1508
     - 1386
     - 492
     - schematic
     - met
   * - duty_cycle_distortion: sliced PWM width error, mean and 3 sigma of the mismatch run, untrimmed
     - -18 to 18 ns
     - -21.9 to 20.8
     - 
     - 
     - -3.86
     - extracted
     - pending
   * - filter_rejection: low-pass rejection at 10 MHz
     - at least 20 dB
     - 31.1
     - 31.8
     - 30.2
     - 10.2
     - extracted
     - met
   * - supply_current: average supply current after lock, bias reference included
     - at most 200 uA
     - 88.8
     - 
     - 
     - 111
     - schematic, front end extracted
     - met
   * - buffer_phase_margin: charge-pump unity-gain buffer
     - at least 60 deg
     - 90.8
     - 88.0
     - 91.7
     - 28.0
     - schematic
     - met
   * - lowpass_phase_margin: worst OTA loop of the low-pass
     - at least 60 deg
     - 67.0
     - 67.3
     - 66.6
     - 6.595
     - extracted
     - met
   * - averager_phase_margin: averager OTA loop
     - at least 60 deg
     - 84.0
     - 85.0
     - 83.0
     - 23.0
     - extracted
     - met
   * - model_agreement: model duty-cycle distortion minus the extracted front end's
     - -2 to 2 ns
     - 2.534
     - 
     - 
     - -0.5343
     - model, front end extracted
     - pending
   * - model_errors_15pct: model bit errors in 10^6 bits at a 15% modulation index
     - at most 10
     - 0
     - 0
     - 0
     - 10
     - model, front end extracted
     - stretch, met
   * - test_mode_failures
     - at most 0
     - 0
     - 
     - 
     - 0
     - RTL simulation
     - met
   * - test_mode_three_flips: ERRCNT after exactly three flipped bits
     - 3
     - 3
     - 
     - 
     - 0
     - RTL simulation
     - met
   * - test_mode_tests
     - at least 3
     - 7
     - 
     - 
     - 4
     - RTL simulation
     - met
   * - flow_setup_slow
     - at least 0 ns
     - 197
     - 
     - 
     - 197
     - routed checker
     - met
   * - flow_hold_slow
     - at least 0 ns
     - 0.2895
     - 
     - 
     - 0.2895
     - routed checker
     - met
   * - flow_setup_fast
     - at least 0 ns
     - 197
     - 
     - 
     - 197
     - routed checker
     - met
   * - flow_hold_fast
     - at least 0 ns
     - 0.1224
     - 
     - 
     - 0.1224
     - routed checker
     - met
   * - flow_route_violations
     - at most 0
     - 0
     - 
     - 
     - 0
     - routed checker
     - met
   * - flow_derate
     - at least 5 %
     - 5
     - 
     - 
     - 0
     - routed checker
     - met
   * - max_delay_supply: line delay with the loop capacitor empty, one period reachable and two not, at both supply ends
     - 1000 to 2000 ns
     - 1393 to 1524
     - 1508 to 1611
     - 1250 to 1386
     - 250
     - schematic
     - met
   * - max_delay_window: line delay with the loop capacitor empty, within the floor's design window, at both supply ends
     - 1200 to 1800 ns
     - 1393 to 1524
     - 1508 to 1611
     - 1250 to 1386
     - 49.7
     - schematic
     - met
   * - min_delay_supply: line delay with the loop capacitor full, at both supply ends
     - at most 1000 ns
     - 609 to 658
     - 700 to 733
     - 549 to 608
     - 267
     - schematic
     - met
   * - comparator_hysteresis: comparator hysteresis, from a slow sweep of its input
     - 3 to 15 mV
     - 8.175
     - 6.962
     - 8.903
     - 3.962
     - extracted
     - met
   * - comparator_offset: comparator systematic offset, the centre of its trip points less the other input
     - -2 to 2 mV
     - -0.0332
     - -0.0322
     - -0.0937
     - 1.906
     - extracted
     - met
   * - comparator_offset_sigma: comparator offset over 30 mismatch samples, sigma
     - at most 0.3 mV
     - 0.2479
     - 
     - 
     - 0.05214
     - extracted
     - met
   * - comparator_delay_difference: comparator rising less falling output delay at the front end's crossing slope
     - -3 to 3 ns
     - -0.62
     - -1.36
     - -2.25
     - 0.75
     - extracted
     - met
   * - averager_offset: normal-mode follower offset, threshold less its DC input, at both supply ends
     - -1 to 1 mV
     - 0.00939 to 0.01756
     - 0.05022 to 0.05271
     - -0.0355 to -0.007152
     - 0.9473
     - extracted
     - met
   * - averager_offset_sigma: normal-mode follower offset over 30 mismatch samples, sigma
     - at most 0.4 mV
     - 0.3602
     - 
     - 
     - 0.03982
     - extracted
     - met
   * - averager_tau: normal-mode time constant of the threshold
     - 5 to 12 us
     - 7.837
     - 9.872
     - 6.402
     - 1.402
     - extracted
     - met
   * - width_error_nominal: sliced PWM width error at the worst of four carrier phases, no mismatch
     - -5 to 5 ns
     - 5.981
     - -20.0
     - 8.683
     - -15.0
     - extracted
     - pending
   * - carrier_phase_spread: spread of the mean width error over four carrier phases, no mismatch
     - at most 6 ns
     - 1.535
     - 3.094
     - 2.297
     - 2.906
     - extracted
     - met
   * - flip_flop_clock_to_q: clock to Q of the plain flip-flop, worst edge
     - at most 1 ns
     - 0.1782 to 0.2747
     - 0.2171 to 0.352
     - 0.1466 to 0.2103
     - 0.648
     - schematic
     - met
   * - flip_flop_reset_clock_to_q: clock to Q of the flip-flop with reset, worst edge
     - at most 1 ns
     - 0.1789 to 0.2758
     - 0.2179 to 0.3535
     - 0.1471 to 0.211
     - 0.6465
     - schematic
     - met
   * - flip_flop_setup: setup of the plain flip-flop, worst data polarity
     - at most 1 ns
     - 0.1058 to 0.1629
     - 0.1332 to 0.2107
     - 0.08608 to 0.1209
     - 0.7893
     - schematic
     - met
   * - flip_flop_reset_setup: setup of the flip-flop with reset, worst data polarity
     - at most 1 ns
     - 0.1099 to 0.1667
     - 0.1373 to 0.2171
     - 0.09287 to 0.1274
     - 0.7829
     - schematic
     - met
   * - flip_flop_reset_to_q: reset to Q, which sets the phase detector's reset pulse
     - at most 0.5 ns
     - 0.2052 to 0.3132
     - 0.249 to 0.4156
     - 0.1659 to 0.2359
     - 0.08439
     - schematic
     - met
   * - flip_flop_droop: Q's distance from its rail after 20 us with the clock stopped
     - at most 10 mV
     - 0.0001431 to 0.000163
     - 1.217e-05 to 1.834e-05
     - 0.003322 to 0.003369
     - 9.997
     - schematic
     - met
   * - flip_flop_reset_droop: Q's distance from its rail after 20 us with the clock stopped, reset cell
     - at most 10 mV
     - 0.0001433 to 0.0001634
     - 1.221e-05 to 1.841e-05
     - 0.003323 to 0.00337
     - 9.997
     - schematic
     - met
   * - filter_rejection (drawn cell alone): low-pass rejection at 10 MHz, extracted
     - at least 20 dB
     - 31.1
     - 31.8
     - 30.2
     - 10.2
     - extracted
     - met
   * - comparator_hysteresis (drawn cell alone): comparator hysteresis, from a slow sweep of its input, extracted
     - 3 to 15 mV
     - 8.175
     - 6.962
     - 8.903
     - 3.962
     - extracted
     - met
   * - detector_hold_min (drawn cell alone): lowest hold level over full and keyed-down carrier, extracted
     - at least 0.3 V
     - 0.3211
     - 0.4203
     - 0.2149
     - -0.08511
     - extracted
     - pending
   * - detector_hold_max (drawn cell alone): highest hold level over full and keyed-down carrier, extracted
     - at most 0.8 V
     - 0.823
     - 0.8878
     - 0.7473
     - -0.08783
     - extracted
     - pending
   * - averager_phase_margin (drawn cell alone): averager OTA loop, worse of normal and acquisition, extracted
     - at least 60 deg
     - 84.0
     - 85.0
     - 83.0
     - 23.0
     - extracted
     - met

.. rows end

Jitter
------

ngspice has no periodic noise analysis, so the jitter is an estimate from .noise: the noise
at the comparator input over the crossing slope, and the line's noise at tap 20 over its
slope. The model bench gives 0.19, 0.10 and 0.20 ns rms for the front end and 0.17 ns rms for
the line at typical, slow_cold and fast_hot (``signoff sim`` of commit 59603a1, front end
extracted, line on its schematic), small against the 44 ns between every PWM edge and its
sampling instant.

Curves
------

The curves are drawn by ``make datasheet`` (``python3 -m kilar.plots`` from the run folders
of a sign-off run, and ``python3 -m model`` from the model's typical parameters), and the
layout by ``layout/plot_layout.py``.

.. figure:: lowpass_response.png

   Low-pass response from the envelope to the filter output, extracted, at the three corners
   (low-pass bench, CI run of commit c7560f8).

.. figure:: lock_transient.png

   Lock from power-up at the three corners: VCTRL, and the line's delay at each PWM rising
   edge, in bit periods (receiver bench, front end extracted, CI run of commit c7560f8).

.. figure:: dcd_histogram.png

   Worst pulse-width error of each of the 30 mismatch samples at typical (front-end bench,
   extracted, untrimmed, CI run of commit c7560f8).

.. figure:: model_edge_margin.png

   Margin of every falling PWM edge to the nearer sampling instant over 10^6 bits at typical
   and a 30% index (model, ``make model`` on the clean clone of commit f55896f).

.. figure:: model_ber_index.png

   Bit-error rate and smallest edge margin against the modulation index, 10^5 bits at each
   index (model, typical parameters, ``make datasheet`` on the clean clone of commit f55896f).

.. figure:: front_end_layout.png

   The drawn front end: envelope detector, low-pass, averager and comparator.
