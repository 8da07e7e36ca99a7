// Pad clamp SCR

`include "constants.vams"
`include "disciplines.vams"

module scr(anode, g2, g1, cathode);
    inout anode, g2, g1, cathode;
    electrical anode, g2, g1, cathode;
    electrical ai, ki, nw, pw;

    // Drawn geometry
    (*type="instance"*) parameter real w = 60e-6 from (0:inf);
    (*type="instance"*) parameter real la = 1.2e-6 from (0:inf);
    (*type="instance"*) parameter real lk = 1.2e-6 from (0:inf);
    (*type="instance"*) parameter real lnw = 3.0e-6 from (0:inf);
    parameter real tnom = 27;

    // Vertical PNP, anode P+ / N-well / P-substrate
    parameter real is_p = 1.66e-19 from (0:inf);
    parameter real nf_p = 1.015 from (0:inf);
    parameter real bf_p = 1.10 from (0:inf);
    parameter real ikf_p = 3e-4 from (0:inf);
    parameter real xti_p = 2.54;
    parameter real eg_p = 1.17 from (0:inf);
    parameter real xtb = 2.44;

    // Lateral NPN, cathode N+ / P-well / N-well
    parameter real is_n = 2.315e-19 from (0:inf);
    parameter real n_n = 1.009 from (0:inf);
    parameter real bf_n = 3.1 from (0:inf);
    parameter real ikf_n = 3e-4 from (0:inf);
    parameter real xti_n = 5.039;
    parameter real eg_d = 1.11 from (0:inf);

    // N-well to substrate junction
    parameter real is_w = 4.052e-18 from [0:inf);
    parameter real jsw_w = 17.26e-18 from [0:inf);
    parameter real n_w = 1.01 from (0:inf);
    parameter real xti_w = 2.112;

    // Depletion capacitance, per um2 and per um
    parameter real cja = 8.252e-16 from [0:inf);
    parameter real mja = 0.3171 from [0:1);
    parameter real vja = 0.6628 from (0:inf);
    parameter real cjswa = 3.657e-17 from [0:inf);
    parameter real mjswa = 0.1512 from [0:1);
    parameter real vjswa = 0.5241 from (0:inf);
    parameter real cjk = 9.371e-16 from [0:inf);
    parameter real mjk = 0.3036 from [0:1);
    parameter real vjk = 0.696 from (0:inf);
    parameter real cjswk = 1.821e-17 from [0:inf);
    parameter real mjswk = 0.01923 from [0:1);
    parameter real vjswk = 0.598 from (0:inf);
    parameter real cjw = 7.013e-17 from [0:inf);
    parameter real mjw = 0.3874 from [0:1);
    parameter real vjw = 0.3357 from (0:inf);
    parameter real cjsww = 4.713e-16 from [0:inf);
    parameter real mjsww = 0.2843 from [0:1);
    parameter real vjsww = 0.6372 from (0:inf);
    parameter real fc = 0.5 from [0:0.95];

    // Well and substrate resistance
    parameter real rb_pnp = 700 from (0:inf);
    parameter real p_pnp = 6e-6 from (0:inf);
    parameter real tc1_nw = 1e-3;
    parameter real rho_sub = 0.5 from (0:inf);
    parameter real tc1_sub = -0.01121;
    parameter real tc2_sub = 3.02e-5;

    // Contacts and emitter resistance
    parameter real re_area = 20 from [0:inf);
    parameter real rcont = 17 from [0:inf);
    parameter real cpitch = 0.34e-6 from (0:inf);
    parameter real crows = 2 from [1:inf);

    real tk, t0, ratio, dt, vt, gmin;
    real area_a, perim_a, area_k, perim_k, area_w, perim_w;
    real isp, isn, isw, bfp, bfn, ikp, ikn;
    real rnw, rsub, ra, rk, ncont;
    real v1, v2, v3, vcrit1, vcrit2, vcrit3;
    real e1, e2p, e2n, e3, qbp, qbn, itp, itn, ibp, ibn, iw;
    real qa, qk, qw;

    // Operating-point outputs
    (*desc="clamp current from anode and g2", units="A"*) real iclamp;
    (*desc="current into the anode", units="A"*) real ianode;

    analog function real expl;
        input x;
        real x;
        begin
            if (x < 80)
                expl = exp(x);
            else
                expl = exp(80) * (1 + x - 80);
        end
    endfunction

    // Depletion charge for unit zero-bias capacitance
    analog function real qdep;
        input v, vj, m, f;
        real v, vj, m, f;
        real f1, f2, f3;
        begin
            if (v < f * vj)
                qdep = vj / (1 - m) * (1 - pow(1 - v / vj, 1 - m));
            else begin
                f1 = vj / (1 - m) * (1 - pow(1 - f, 1 - m));
                f2 = pow(1 - f, 1 + m);
                f3 = 1 - f * (1 + m);
                qdep = f1 + (f3 * (v - f * vj) + m / (2 * vj) * (v * v - f * f * vj * vj)) / f2;
            end
        end
    endfunction

    analog begin
        // Scale to temperature
        tk = $temperature;
        t0 = tnom + `P_CELSIUS0;
        ratio = tk / t0;
        dt = tk - t0;
        vt = $vt;
        gmin = $simparam("gmin", 1e-12);

        // Scale to geometry, areas in um2 and perimeters in um
        area_a = w * la * 1e12;
        perim_a = 2 * (w + la) * 1e6;
        area_k = w * lk * 1e12;
        perim_k = 2 * (w + lk) * 1e6;
        area_w = w * lnw * 1e12;
        perim_w = 2 * (w + lnw) * 1e6;

        isp = is_p * area_a * pow(ratio, xti_p / nf_p) * exp(eg_p / (nf_p * vt) * (ratio - 1));
        isn = is_n * area_k * pow(ratio, xti_n / n_n) * exp(eg_d / (n_n * vt) * (ratio - 1));
        isw = (is_w * area_w + jsw_w * perim_w) * pow(ratio, xti_w / n_w) * exp(eg_d / (n_w * vt) * (ratio - 1));
        bfp = bf_p * pow(ratio, xtb);
        bfn = bf_n * pow(ratio, xtb);
        ikp = ikf_p * area_a;
        ikn = ikf_n * area_k;

        rnw = rb_pnp * p_pnp / w * (1 + tc1_nw * dt);
        rsub = rho_sub / w * (1 + tc1_sub * dt + tc2_sub * dt * dt);
        ncont = crows * floor(w / cpitch);
        ra = re_area / area_a + rcont / ncont;
        rk = re_area / area_k + rcont / ncont;

        // Limit the junction steps
        vcrit1 = nf_p * vt * ln(nf_p * vt / (`M_SQRT2 * isp));
        vcrit2 = n_w * vt * ln(n_w * vt / (`M_SQRT2 * isw));
        vcrit3 = n_n * vt * ln(n_n * vt / (`M_SQRT2 * isn));
        v1 = $limit(V(ai, nw), "pnjlim", nf_p * vt, vcrit1);
        v2 = $limit(V(pw, nw), "pnjlim", n_w * vt, vcrit2);
        v3 = $limit(V(pw, ki), "pnjlim", n_n * vt, vcrit3);

        // PNP transport with high injection
        // q_b divides the base current too. In the latched SCR each base is
        // flooded from the other transistor's collector, so the gain does not
        // roll off as in a stand-alone transistor and the pair conducts as a
        // P-i-N diode, exp(V / 2 N Vt), above the knee.
        e1 = expl(v1 / (nf_p * vt));
        e2p = expl(v2 / (nf_p * vt));
        qbp = 0.5 + sqrt(0.25 + isp * e1 / ikp);
        itp = isp * (e1 - e2p) / qbp;
        ibp = isp / bfp * (e1 - 1) / qbp;

        // NPN transport with high injection
        e3 = expl(v3 / (n_n * vt));
        e2n = expl(v2 / (n_n * vt));
        qbn = 0.5 + sqrt(0.25 + isn * e3 / ikn);
        itn = isn * (e3 - e2n) / qbn;
        ibn = isn / bfn * (e3 - 1) / qbn;

        iw = isw * (expl(v2 / (n_w * vt)) - 1);

        // Depletion charge
        qa = cja * area_a * qdep(V(ai, nw), vja, mja, fc)
           + cjswa * perim_a * qdep(V(ai, nw), vjswa, mjswa, fc);
        qk = cjk * area_k * qdep(V(pw, ki), vjk, mjk, fc)
           + cjswk * perim_k * qdep(V(pw, ki), vjswk, mjswk, fc);
        qw = cjw * area_w * qdep(V(pw, nw), vjw, mjw, fc)
           + cjsww * perim_w * qdep(V(pw, nw), vjsww, mjsww, fc);

        ianode = V(anode, ai) / ra;
        iclamp = ianode + V(g2, nw) / rnw;

        I(anode, ai) <+ V(anode, ai) / ra;
        I(ki, cathode) <+ V(ki, cathode) / rk;
        I(nw, g2) <+ V(nw, g2) / rnw;
        I(pw, g1) <+ V(pw, g1) / rsub;

        I(ai, pw) <+ itp;
        I(ai, nw) <+ ibp + gmin * V(ai, nw) + ddt(qa);
        I(nw, ki) <+ itn;
        I(pw, ki) <+ ibn + gmin * V(pw, ki) + ddt(qk);
        I(pw, nw) <+ iw + gmin * V(pw, nw) + ddt(qw);
    end
endmodule
