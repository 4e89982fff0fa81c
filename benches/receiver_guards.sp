* KILAR receiver step guards

* Bound the step at every flip-flop edge
* The kit's PSP stops the run with "Timestep too small" when one long step enters a
* flip-flop's edge, so each ramp ahead of a flip-flop clock bounds the step while it
* crosses its window: the timing nodes of the entry stage that makes REF and of the
* tap stages, and the comparator's second stage ahead of PWM and the sequencer. Once
* PASS is high no flip-flop takes PWM or DLL_EN as its clock or reset, so the comparator's
* guard is off.
* The comparator's window reaches 0.1 and 0.9 of VDD, because DLL_EN rises two flip-flop
* delays after the 8th falling PWM edge and takes the counter's gated clock down with it:
* at slow_cold the stage node is at 0.79 of VDD then (reduced deck, 0.25 to 0.75 missed it).
.param line_low = 0.4 line_high = 0.6 stage_low = 0.1 stage_high = 0.9
.csparam line_low = {line_low}
.csparam line_high = {line_high}
.csparam stage_low = {stage_low}
.csparam stage_high = {stage_high}
NREF xrx.xline.xe2.slow vdd line_guard
NT16 xrx.xline.xs16.slow vdd line_guard
NT20 xrx.xline.xs20.slow vdd line_guard
NT36 xrx.xline.xs36.slow vdd line_guard
NPWM xrx.xfe.xcmp.stage xrx.xsw.passb stage_guard
* The line's bound is 0.1 ns: at fast_hot a bound of 0.2 ns stopped the run at a REF edge
* (25.4 us) and, with a 1.5 ns maximum step, at a T20 edge (85.9 us), each with its steps
* already at the bound; 0.1 ns finished. The comparator's guard keeps 0.2 ns, with which no
* run stopped.
.model line_guard step_guard vlo={line_low * vdd} vhi={line_high * vdd} von={0.5 * vdd}
+ hmax=0.1n
.model stage_guard step_guard vlo={stage_low * vdd} vhi={stage_high * vdd} von={0.5 * vdd}
+ hmax=0.2n

* Keep the guarded nodes and the flip-flop clocks
.save v(xrx.xline.xe2.slow) v(xrx.xline.xs16.slow) v(xrx.xline.xs20.slow)
+ v(xrx.xline.xs36.slow) v(xrx.xfe.xcmp.stage) v(xrx.xseq.pwmb) v(xrx.xseq.qb0)
+ v(xrx.xseq.qb1) v(xrx.xsw.refb) v(xrx.xpd.resetb) v(xrx.xsw.passb)
