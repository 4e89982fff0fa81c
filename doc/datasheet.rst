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
     - 78.5 uA at typical after lock, IBIAS included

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
   * - bits 12 to 27
     - the loop locks from minimum delay

DOUT and RCLK are valid once the loop has locked, at bit 20 to 27 over the corners (table
below). The transmitter must send the AMI pattern from the start, because the sequencer counts
its edges.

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
Pending rows stand in the README with their reasons.

The source says which netlist made the figure. The receiver rows simulate the whole receiver
from its schematics with the envelope detector, low-pass, averager and comparator extracted
from their drawn layout. The rows marked extracted run on the drawn cells alone or on the front
end made of them. The test-mode rows come from RTL simulation in Icarus, and the flow rows from
the checker's routed layout. The model rows compare the Python model, with parameters measured
at the same corner, against the extracted front end.

.. rows begin, written by python3 -m kilar.datasheet
.. rows end

Curves
------

The curves are drawn by ``make datasheet`` (``python3 -m kilar.plots`` from the run folders
of a sign-off run, and ``python3 -m model`` from the model's typical parameters), and the
layout by ``layout/plot_layout.py``.

.. figure:: lowpass_response.png

   Low-pass response from the envelope to the filter output, extracted, at the three corners.

.. figure:: lock_transient.png

   Lock from power-up at the three corners: VCTRL, and the line's delay at each PWM rising
   edge, in bit periods (receiver bench, front end extracted).

.. figure:: dcd_histogram.png

   Worst pulse-width error of each of the 30 mismatch samples at typical (front-end bench,
   extracted, untrimmed).

.. figure:: model_edge_margin.png

   Margin of every falling PWM edge to the nearer sampling instant over 10^6 bits at typical
   and a 30% index (model, ``make model``).

.. figure:: model_ber_index.png

   Bit-error rate and smallest edge margin against the modulation index, 10^5 bits at each
   index (model, typical parameters).

.. figure:: front_end_layout.png

   The drawn front end: envelope detector, low-pass, averager and comparator.
