// Behavioural switch of the ILMA loop: a conductance between goff and gon, set by the
// control voltage c (a logic level between 0 and vhi).
//
// The log of the conductance follows a smooth step of the control,
//   g = goff (gon/goff)^s,  s = (1 + tanh((V(c) - vhi/2)/(vwr vhi))) / 2,
// the way a MOS switch goes from subthreshold (exponential) to strong inversion: the
// off conductance is goff itself, however soft the step (a linear blend would leak
// gon times the tanh's tail), and the turn-on is smooth enough for the step control.
// goff stays far below gon: an off switch across a held plate leaks goff V T/2 of charge
// a cycle, which the loop integrates. gon sets the tracking lag of the sampling, the R C
// of two switches and Cs1: at 0.1 S a few ps. That lag moves the sampling instant
// early, and the input's slope turns it into an error the resonant loop filter piles
// up (10 mS: 35 ps, 0.23 mV on x2 after 256 cycles at -6 dBFS; 0.1 S: 0.06 mV).
`include "disciplines.vams"

module dsm_sw(a, b, c);
    inout a, b; input c;
    electrical a, b, c;
    parameter real gon = 1e-1 from (0:inf);
    parameter real goff = 1e-15 from (0:inf);
    // the control's logic high level (vdd): the threshold is vhi/2
    parameter real vhi = 3.3 from (0:inf);
    // control voltage over which the conductance turns, as a fraction of vhi
    parameter real vwr = 0.1 from (0:inf);
    real s;
    analog begin
        s = 0.5 * (1.0 + tanh((V(c) - vhi / 2.0) / (vwr * vhi)));
        I(a, b) <+ goff * exp(s * ln(gon / goff)) * V(a, b);
    end
endmodule
