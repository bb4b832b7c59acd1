// lab1_ota, behavioural: a fully differential OTA with the ports of
// specs/lab1_ota.toml (vdd vss ibias inp inn outp outn cmsp cmsn vcmref).
// A model for benches that hold several OTAs (labs 2 to 5), not the
// reference: its figures are fitted per corner (tt, ss, ff) to the
// transistor-level lab1_ota's pre-layout figures by `um fit-va lab1_ota`,
// which writes labs/lab1/lab1_ota_va.toml; crates/flow/tests/lab1_va.rs
// grades it with the lab 1 benches and holds each figure to the reference's.
//
// Differential path: vin = v(inp,inn) + vos + input noise, a slew-limited
// transconductance (gm, limited to islew_rise / islew_fall) into cint with
// a0/gm across it (dominant pole, A0, gbwp = gm / (2 pi cint)), a double
// pole fp2 and a zero fz (fz < 0: right half plane; 0: none).
// Common-mode path: the sense ports' mean against vcmref + vcm_off through
// acm0 with poles fcm1, fcm2 sets the outputs' mean (a CM loop closed only
// through cmsp/cmsn, as in the reference).
// Outputs: each clamped smoothly to vsat_lo above vss and vsat_hi below
// vdd, through rout; the current an output sources comes from vdd, the
// current it sinks goes to vss. Supply: idd from vdd to vss; the ibias pin
// is a resistor rbias to vss (the bench's 20 uA flows there).
// Build: openvaf lab1_ota.va -o lab1_ota.osdi; load in ngspice with
// `pre_osdi lab1_ota.osdi` (labs/lab1/README.md).

`include "constants.vams"
`include "disciplines.vams"

// the larger of a and b, rounded over a width w (smooth for the solver)
`define SMAX(a, b, w) (max((a), (b)) + (w)*ln(1 + exp(-abs((a) - (b))/(w))))

module lab1_ota_va(vdd, vss, ibias, inp, inn, outp, outn, cmsp, cmsn, vcmref);
    inout vdd, vss, ibias, outp, outn;
    input inp, inn, cmsp, cmsn, vcmref;
    electrical vdd, vss, ibias, inp, inn, outp, outn, cmsp, cmsn, vcmref;
    // a1: first stage; b2, b3: the second pole, twice; c2: with the zero;
    // m1, m2: the CM loop's two poles; nn: input noise (V)
    electrical a1, b2, b3, c2, m1, m2, nn;

    // differential gain, V/V, and its poles and zero, Hz
    parameter real a0 = 3000 from (1:inf);
    parameter real gbwp = 100e6 from (0:inf);
    parameter real fp2 = 300e6 from (0:inf);   // a double pole
    parameter real fz = 0;
    // slew: the first stage's current limits into cint, A and F
    parameter real cint = 1e-12 from (0:inf);
    parameter real islew_rise = 100e-6 from (0:inf);
    parameter real islew_fall = 100e-6 from (0:inf);
    // input offset, V (v(outp,outn) = vos in unity feedback)
    parameter real vos = 0;
    // common-mode loop: DC gain, poles (Hz), offset of the outputs' mean, V
    parameter real acm0 = 1000 from (1:inf);
    parameter real fcm1 = 100e3 from (0:inf);
    parameter real fcm2 = 100e6 from (0:inf);
    parameter real vcm_off = 0;
    // output swing: headroom to each rail, V; output resistance, ohm
    parameter real vsat_hi = 0.2 from (0:inf);
    parameter real vsat_lo = 0.2 from (0:inf);
    parameter real rout = 10 from (0:inf);
    // capacitance of each input and sense port to vss, F (the pair's and
    // the sense's gates; it keeps a loop-gain probe's current finite)
    parameter real cin = 100e-15 from [0:inf);
    parameter real vsmooth = 0.01 from (0:inf);
    // input-referred noise: white (V^2/Hz) and flicker (kf/f^af, V^2/Hz)
    parameter real en2 = 1e-17 from [0:inf);
    parameter real kf = 0 from [0:inf);
    parameter real af = 1 from (0:inf);
    // supply current from vdd to vss (bias pin's current aside), A
    parameter real idd = 500e-6 from [0:inf);
    parameter real rbias = 30e3 from (0:inf);

    // internal nodes' scale: 1 mS conductances
    localparam real gi = 1e-3;

    real gm, vin, x, i1, vod, vocm, hi, lo, vpt, vnt, vp, vn, ip, ineg;
    real verr, sp, sn, eps;

    analog begin
        gm = `M_TWO_PI*cint*gbwp;
        // input noise as a voltage on nn (1 ohm, noise currents)
        I(nn) <+ V(nn);
        I(nn) <+ white_noise(en2, "white");
        I(nn) <+ flicker_noise(kf, af, "flicker");
        vin = V(inp, inn) + vos + V(nn);
        x = gm*vin;
        if (x >= 0)
            i1 = islew_rise*tanh(x/islew_rise);
        else
            i1 = islew_fall*tanh(x/islew_fall);
        I(a1) <+ -i1 + V(a1)*gm/a0 + ddt(cint*V(a1));
        I(b2) <+ gi*(V(b2) - V(a1)) + ddt(gi/(`M_TWO_PI*fp2)*V(b2));
        I(b3) <+ gi*(V(b3) - V(b2)) + ddt(gi/(`M_TWO_PI*fp2)*V(b3));
        if (fz != 0)
            I(c2) <+ gi*(V(c2) - V(b3)) - ddt(gi/(`M_TWO_PI*fz)*V(b3));
        else
            I(c2) <+ gi*(V(c2) - V(b3));
        vod = V(c2);

        // CM loop: error of the sensed mean against the reference
        verr = V(vcmref) + vcm_off - (V(cmsp) + V(cmsn))/2;
        I(m1) <+ -gi*acm0*verr + gi*V(m1) + ddt(gi/(`M_TWO_PI*fcm1)*V(m1));
        I(m2) <+ gi*(V(m2) - V(m1)) + ddt(gi/(`M_TWO_PI*fcm2)*V(m2));
        vocm = V(vcmref) + V(m2);

        hi = V(vdd) - vsat_hi;
        lo = V(vss) + vsat_lo;
        vpt = vocm + vod/2;
        vnt = vocm - vod/2;
        vp = -`SMAX(-hi, -`SMAX(lo, vpt, vsmooth), vsmooth);
        vn = -`SMAX(-hi, -`SMAX(lo, vnt, vsmooth), vsmooth);

        // output currents: sourced from vdd, sunk to vss (split smoothly)
        ip = (vp - V(outp))/rout;
        ineg = (vn - V(outn))/rout;
        eps = 1e-9;
        sp = (ip + sqrt(ip*ip + eps*eps))/2;
        sn = (ineg + sqrt(ineg*ineg + eps*eps))/2;
        I(vdd, outp) <+ sp;
        I(outp, vss) <+ sp - ip;
        I(vdd, outn) <+ sn;
        I(outn, vss) <+ sn - ineg;

        I(inp, vss) <+ ddt(cin*V(inp, vss));
        I(inn, vss) <+ ddt(cin*V(inn, vss));
        I(cmsp, vss) <+ ddt(cin*V(cmsp, vss));
        I(cmsn, vss) <+ ddt(cin*V(cmsn, vss));
        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ V(ibias, vss)/rbias;
    end
endmodule
