// Step guard
`include "disciplines.vams"

// A simulation aid for benches, never a circuit part. It draws no current and, while its
// node lies between vlo and vhi, bounds the transient step to hmax, so that a flip-flop
// clocked from that node's ramp is not entered by one long step.
module step_guard(p);
    inout p;
    electrical p;
    parameter real vlo = 0.4;
    parameter real vhi = 0.8;
    parameter real hmax = 0.2e-9 from (0:inf);

    analog begin
        I(p) <+ 0.0;
        if (V(p) > vlo && V(p) < vhi)
            $bound_step(hmax);
    end
endmodule
