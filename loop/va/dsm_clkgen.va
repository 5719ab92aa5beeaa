// Non-overlapping two-phase clock generator of the ILMA loop, from one clock.
//
// The clock plan (loop_sizes.csv) wants each phase to fall t_early after its early twin,
// and the other phase to rise t_nov later. A causal generator gets that from the clock
// edges alone: clk falling starts the sequence phi1e falls, t_early later phi1 falls,
// t_nov later phi2 and phi2e rise; clk rising does the same for phi2e, phi2, phi1, phi1e.
// The bench therefore puts clk's edges t_nov + t_early before each cycle's start
// (rising at t0 - t_nov - t_early, falling half a period later).
//
// OpenVAF has no events, transition() or absdelay here, so the delays are measured by two
// ramps on internal nodes: rr counts the time since clk rose (reset while clk is low), rf
// the time since it fell. A ramp's slope is set by a capacitor and a constant current,
// so a delay is threshold / slope, independent of the clock's edge shape; each phase is
// a smooth step (width tw) of a ramp, gated by the clock level. The 50 % crossing of
// each phase lies at the plan's instant; tests/test_beh.tcl measures it.
`include "disciplines.vams"

module dsm_clkgen(clk, phi1, phi1e, phi2, phi2e, vdd, vss);
    input clk; output phi1, phi1e, phi2, phi2e; inout vdd, vss;
    electrical clk, phi1, phi1e, phi2, phi2e, vdd, vss;
    electrical rr, rf;
    parameter real tnov = 10e-9 from (0:inf);
    parameter real tearly = 5e-9 from (0:inf);
    // clk's input threshold width as a fraction of the supply
    parameter real vwr = 0.015 from (0:inf);
    // width of a phase edge (tanh scale, s): 10-90 % in about 2.2 tw
    parameter real tw = 0.5e-9 from (0:inf);
    parameter real gout = 1.0 from (0:inf);
    // ramp unit: 1 V on rr/rf is tu seconds, so the thresholds sit near 0.1 V where the
    // simulator's tolerances (reltol of the value, vntol 1 uV) mean well under 1 ps
    localparam real tu = 100e-9;
    localparam real cn = 1e-12;
    // reset of a ramp while its clock level is off: fast against half a period
    localparam real tres = 1e-9;
    real sc, a, b, w, init, p1, p1e, p2, p2e, rrv, rfv, hs, vt, vw, vh;
    analog function real st;
        input x, w;
        real x, w;
        st = 0.5 * (1.0 + tanh(x / w));
    endfunction
    // the step allowed on a ramp at r (ramp units) with thresholds a > b: straight to
    // the start of the next edge (4 widths before its threshold), then steps of one
    // width across it
    analog function real Nextstep;
        input r, a, b, w;
        real r, a, b, w, d;
        begin
            if (abs(r - a) < 4.0 * w || abs(r - b) < 4.0 * w) begin
                Nextstep = w;
            end else begin
                d = (r < b) ? b - 4.0 * w - r : ((r < a) ? a - 4.0 * w - r : 1e3);
                Nextstep = max(d, w);
            end
        end
    endfunction
    analog begin
        a = (tearly + tnov) / tu;
        b = tearly / tu;
        w = tw / tu;
        vt = (V(vdd) + V(vss)) / 2.0;
        // never zero, not even at the first Newton iteration, where every node is 0 V
        vw = vwr * sqrt(V(vdd, vss) * V(vdd, vss) + 0.01);
        vh = V(vdd, vss);
        sc = 0.5 * (1.0 + tanh((V(clk) - vt) / vw));
        // the operating point: clk is high and rose just over t_nov + t_early ago, so
        // the first cycle starts with phi1 (and phi1e) rising at t = 0
        init = (analysis("static") || $abstime <= 0) ? 1.0 : 0.0;
        rrv = V(rr); rfv = V(rf);
        I(rr) <+ ddt(cn * V(rr));
        I(rf) <+ ddt(cn * V(rf));
        if (init > 0.5) begin
            I(rr) <+ (cn / tres) * (V(rr) - (a + 4.0 * w));
            I(rf) <+ (cn / tres) * V(rf);
        end else begin
            I(rr) <+ -cn / tu * sc + (cn / tres) * (1.0 - sc) * V(rr);
            I(rf) <+ -cn / tu * (1.0 - sc) + (cn / tres) * sc * V(rf);
        end
        // the phases are algebraic in the ramps, which are straight lines: the
        // simulator's truncation error sees no edge coming, so the module bounds the
        // step itself, stepping to the start of each edge and across it in steps of tw
        if (init < 0.5) begin
            hs = (sc > 0.5) ? Nextstep(rrv, a, b, w) : Nextstep(rfv, a, b, w);
            $bound_step(hs * tu);
        end
        p1e = sc * st(rrv - a, w);
        p1 = p1e + (1.0 - sc) * st(b - rfv, w);
        p2e = (1.0 - sc) * st(rfv - a, w);
        p2 = p2e + sc * st(b - rrv, w);
        I(phi1, vss) <+ gout * (V(phi1, vss) - vh * p1);
        I(phi1e, vss) <+ gout * (V(phi1e, vss) - vh * p1e);
        I(phi2, vss) <+ gout * (V(phi2, vss) - vh * p2);
        I(phi2e, vss) <+ gout * (V(phi2e, vss) - vh * p2e);
    end
endmodule
