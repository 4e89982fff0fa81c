* KILAR one toggling flip-flop on a smooth clock

.param maxstep = 2n
.param phase = 0.3
.param guarded = 1
.csparam maxstep = {maxstep}

VDD vdd 0 {vdd}

* Smooth clock, so no source corner becomes a breakpoint
BCLK clock 0 V = v(vdd) * 0.5 * (1 + tanh(sin(2 * pi * 1e6 * time + {phase}) / 0.1))

* Flip-flop under test, wired as a toggle behind an inverter
XINV clockb clock vdd 0 sg13g2_inv_1
XFF q qb clockb qb vdd vdd 0 flip_flop_reset
XLOAD qload q vdd 0 sg13g2_inv_1

* Step guard on the clock ramp
NGUARD clock vdd guard
.model guard step_guard vlo={0.25 * vdd} vhi={0.75 * vdd} von={0.5 * vdd} hmax={guarded > 0 ? 0.2n : 1}

.save v(q) v(clock) v(vdd)

.control
tran 1n 60u 0 $&maxstep
rusage all > rusage.txt
let half = v(vdd)[0] / 2
meas tran q_rise_29 when v(q)=$&half rise=29
let when_us = q_rise_29 * 1e6
echo "q_rise_29_us = $&when_us"
.endc
.end
