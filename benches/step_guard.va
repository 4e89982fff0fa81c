// Step guard
`include "disciplines.vams"

// A simulation aid for benches, never a circuit part. It draws no current and, while its
// node lies between vlo and vhi and its enable lies above von, bounds the transient step to
// hmax, so that a flip-flop clocked from that node's ramp is not entered by one long step.
module step_guard(p, enable);
    inout p, enable;
    electrical p, enable;
    parameter real vlo = 0.4;
    parameter real vhi = 0.8;
    parameter real von = 0.6;
    parameter real hmax = 0.2e-9 from (0:inf);

    analog begin
        I(p) <+ 0.0;
        I(enable) <+ 0.0;
        if (V(p) > vlo && V(p) < vhi && V(enable) > von)
            $bound_step(hmax);
    end
endmodule
