* KILAR receiver step guards

* Bound the step at every flip-flop edge
* The kit's PSP stops the run with "Timestep too small" when one long step enters a
* flip-flop's edge, so each ramp ahead of a flip-flop clock bounds the step while it
* crosses its window: the timing nodes of the entry stage that makes REF and of the
* tap stages, the taps themselves, and the comparator's second stage ahead of PWM and
* the sequencer. Once PASS is high no flip-flop takes PWM or DLL_EN as its clock or
* reset, so the comparator's guard is off.
* The comparator's window reaches 0.1 and 0.9 of VDD, because DLL_EN rises two flip-flop
* delays after the 8th falling PWM edge and takes the counter's gated clock down with it:
* at slow_cold the stage node is at 0.79 of VDD then (reduced deck, 0.25 to 0.75 missed it).
.param line_low = 0.4 line_high = 0.6 edge_low = 0.2 edge_high = 0.8 stage_low = 0.1 stage_high = 0.9
.csparam line_low = {line_low}
.csparam line_high = {line_high}
.csparam edge_low = {edge_low}
.csparam edge_high = {edge_high}
.csparam stage_low = {stage_low}
.csparam stage_high = {stage_high}
NREF xrx.xline.xe2.slow vdd line_guard
NT16 xrx.xline.xs16.slow vdd line_guard
NT20 xrx.xline.xs20.slow vdd line_guard
NT36 xrx.xline.xs36.slow vdd line_guard
NEREF xrx.ref vdd edge_guard
NET16 xrx.t16 vdd edge_guard
NET20 xrx.t20 vdd edge_guard
NET36 xrx.fb vdd edge_guard
NPWM xrx.xfe.xcmp.stage xrx.xsw.passb stage_guard
* The taps' own edges carry the fine bound of 0.1 ns, where the flip-flops regenerate,
* and the timing nodes ahead of them 0.5 ns, so that no step jumps over a tap's edge. With
* 0.1 ns on the timing nodes alone a run cost 930,000 to 970,000 Newton iterations, and
* with 0.2 ns there fast_hot stopped at a REF edge (25.4 us) and, with a 1.5 ns maximum
* step, at a T20 edge (85.9 us). The comparator's guard keeps 0.2 ns, with which no run
* stopped.
.model line_guard step_guard vlo={line_low * vdd} vhi={line_high * vdd} von={0.5 * vdd}
+ hmax=0.5n
.model edge_guard step_guard vlo={edge_low * vdd} vhi={edge_high * vdd} von={0.5 * vdd}
+ hmax=0.1n
.model stage_guard step_guard vlo={stage_low * vdd} vhi={stage_high * vdd} von={0.5 * vdd}
+ hmax=0.2n

* Keep the guarded nodes and the flip-flop clocks
.save v(xrx.xline.xe2.slow) v(xrx.xline.xs16.slow) v(xrx.xline.xs20.slow)
+ v(xrx.xline.xs36.slow) v(xrx.xfe.xcmp.stage) v(xrx.xseq.pwmb) v(xrx.xseq.qb0)
+ v(xrx.xseq.qb1) v(xrx.xsw.refb) v(xrx.xpd.resetb) v(xrx.xsw.passb)
