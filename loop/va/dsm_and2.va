// Two-input AND between the supply pins: gates the comparator's bit with phi2 for the
// DAC switches. A product of smooth steps keeps the output differentiable.
`include "disciplines.vams"

module dsm_and2(a, b, y, vdd, vss);
    input a, b; output y; inout vdd, vss;
    electrical a, b, y, vdd, vss;
    // input threshold width as a fraction of the supply
    parameter real vwr = 0.03 from (0:inf);
    // the load is switch control pins only: any output conductance holds the level
    parameter real gout = 1.0 from (0:inf);
    real vt, vw, sa, sb;
    analog begin
        vt = (V(vdd) + V(vss)) / 2.0;
        // never zero, not even at the first Newton iteration, where every node is 0 V
        vw = vwr * sqrt(V(vdd, vss) * V(vdd, vss) + 0.01);
        sa = 0.5 * (1.0 + tanh((V(a) - vt) / vw));
        sb = 0.5 * (1.0 + tanh((V(b) - vt) / vw));
        I(y, vss) <+ gout * (V(y, vss) - V(vdd, vss) * sa * sb);
    end
endmodule
