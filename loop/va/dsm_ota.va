// Fully differential OTA of the ILMA loop, behavioural: one pole set by a
// transconductance into whatever the loop connects, finite DC gain, a slew current
// limit, output common mode held at vcm, and an output swing limit.
//
//   differential current  i = imax tanh(gm vid / (2 imax)), into outp, out of outn
//   so a load C per side (cout included) sees d(vod)/dt = gm vid / C for small vid:
//   the unity-gain frequency into a bench load cl is gm / (2 pi (cl + cout)), hence
//   gm = 2 pi ota_ugf (ota_cl + cout); and at most 2 imax / C for large vid: the
//   differential slew rate is 2 imax / (cl + cout), hence imax = ota_sr (ota_cl + cout)/2
//   (loop::beh_values).
//   output resistance ro = a0 / gm per side: vod / vid = gm ro = a0 at DC, exactly
//   constant over the swing (the reference loop's a1/a2 without a1sw/xsw1).
//   common mode: a conductance gcm = gm pulls (voutp + voutn)/2 to vcm.
//   cout: each output's own capacitance to vcm. An output whose only capacitance is the
//   integrating capacitor to a floating summing node (the non-overlap time) is a
//   singular loop for the simulator; a transistor OTA always has some.
//   swing: each output is clamped at vcm +- vsw (vsw = ota_swing / 2, so the
//   differential swing is +-ota_swing) by a softplus conductance of width vsw/1000:
//   the clamp conducts less than 1/ro until about 1 % of vsw from the limit, so the
//   gain is a0 over the swing and falls only at its very edge.
// At the operating point (and at t = 0) the transconductance is off (startoff), so the
// outputs start at vcm with no charge on the integrating capacitors, as the reference
// loop's y = 0 does, whatever the noise sources hold at t = 0.
// Noise enters from outside (files of per-cycle samples): transient noise functions
// are zero in ngspice.
`include "disciplines.vams"

module dsm_ota(inp, inn, outp, outn, vcm);
    input inp, inn; output outp, outn; inout vcm;
    electrical inp, inn, outp, outn, vcm;
    // defaults only: the loop's deck passes every value from beh_params.csv
    parameter real a0 = 1e3 from (1:inf);
    parameter real gm = 1e-4 from (0:inf);
    parameter real imax = 1e-5 from (0:inf);
    parameter real vsw = 1.0 from (0:inf);
    parameter real cout = 1e-14 from (0:inf);
    // 1: the transconductance is off at the operating point and t = 0 (the loop's
    // start); 0: always on (a bench that measures the OTA alone, .op and .ac)
    parameter integer startoff = 1 from [0:1];
    real ro, gcm, i, vp, vn, on, gcl, w;
    analog function real softplus;
        input x;
        real x;
        softplus = (x > 0) ? x + ln(1.0 + exp(-x)) : ln(1.0 + exp(x));
    endfunction
    analog begin
        ro = a0 / gm;
        gcm = gm;
        w = vsw / 1000.0;
        // strong enough to hold imax within 1 % of vsw past the limit
        gcl = 100.0 * imax / vsw;
        on = (startoff == 1 && (analysis("static") || $abstime <= 0)) ? 0.0 : 1.0;
        i = on * imax * tanh(gm * V(inp, inn) / (2.0 * imax));
        vp = V(outp, vcm); vn = V(outn, vcm);
        I(vcm, outp) <+ i - vp / ro - gcm * (vp + vn) / 2.0
                        - gcl * w * (softplus((vp - vsw) / w) - softplus((-vsw - vp) / w));
        I(vcm, outn) <+ -i - vn / ro - gcm * (vp + vn) / 2.0
                        - gcl * w * (softplus((vn - vsw) / w) - softplus((-vsw - vn) / w));
        I(outp, vcm) <+ ddt(cout * vp);
        I(outn, vcm) <+ ddt(cout * vn);
    end
endmodule
