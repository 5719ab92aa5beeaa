// Latched comparator of the ILMA loop: decides v = sign(V(inp,inn) + vos + tie) at the
// falling edge of clk (phi1) and holds the bit until the next falling edge; q is the
// bit as a logic level (vdd for +1), qb its complement.
//
// Master-slave with regeneration on internal nodes (OpenVAF keeps no state between steps
// and has no events here): while clk is high the master m tracks tanh((x + vos + tie)/vs),
// full scale for |x + vos + tie| above a few vs; when clk falls the master regenerates,
// dm/dt = (tanh(kr m) - m)/tau, which drives any non-zero m to +-0.995 within a few tau
// (1 uV to full scale in under 1 ns), and the slave s follows it; while clk is high again
// the slave regenerates on its own and so holds the bit through the next phi1. The DAC,
// used in phi2 only, sees one clean bit a cycle. tie (1 uV) sends an exact zero to +1,
// as the reference loop's x2 + vos >= 0 does.
`include "disciplines.vams"

module dsm_cmp(inp, inn, clk, q, qb, vdd, vss);
    input inp, inn, clk; output q, qb; inout vdd, vss;
    electrical inp, inn, clk, q, qb, vdd, vss;
    electrical m, s;
    parameter real vos = 0;
    parameter real tie = 1e-6;
    parameter real vs = 1e-7 from (0:inf);
    parameter real vwr = 0.03 from (0:inf);
    // tracking and regeneration time constant
    parameter real tau = 0.1e-9 from (0:inf);
    parameter real gout = 1.0 from (0:inf);
    localparam real kr = 3.0;
    localparam real cn = 1e-12;
    real ph, g, x, vt, vw, b;
    analog begin
        vt = (V(vdd) + V(vss)) / 2.0;
        // never zero, not even at the first Newton iteration, where every node is 0 V
        vw = vwr * sqrt(V(vdd, vss) * V(vdd, vss) + 0.01);
        ph = 0.5 * (1.0 + tanh((V(clk) - vt) / vw));
        g = cn / tau;
        x = tanh((V(inp, inn) + vos + tie) / vs);
        I(m) <+ ddt(cn * V(m)) + g * (ph * (V(m) - x) + (1.0 - ph) * (V(m) - tanh(kr * V(m))));
        I(s) <+ ddt(cn * V(s)) + g * ((1.0 - ph) * (V(s) - V(m)) + ph * (V(s) - tanh(kr * V(s))));
        b = 0.5 * (1.0 + tanh(10.0 * V(s)));
        I(q, vss) <+ gout * (V(q, vss) - V(vdd, vss) * b);
        I(qb, vss) <+ gout * (V(qb, vss) - V(vdd, vss) * (1.0 - b));
    end
endmodule
