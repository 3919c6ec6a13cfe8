// lorikeet-rx small-signal model

`include "constants.vams"
`include "disciplines.vams"

module lorikeet_rx(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical padg, g1, gx, s1, d1, s2, g2, d2, vddrf;
    electrical lgm, lsm, l1m, ldm, bondm;
    electrical vnode, inode;

    // input network
    parameter real c0 = 5e-12 from (0:inf);
    parameter real c1 = 40e-15 from [0:inf);
    parameter real c2 = 75e-15 from [0:inf);
    parameter real lg = 4.05e-9 from (0:inf);
    parameter real rlg = 6.2 from (0:inf);
    parameter real ls = 3.0e-9 from (0:inf);
    parameter real rls = 4.6 from (0:inf);
    parameter real rb1 = 33e3 from (0:inf);

    // interstage network
    parameter real l1 = 7.1e-9 from (0:inf);
    parameter real rl1 = 10.9 from (0:inf);
    parameter real c3 = 20e-12 from (0:inf);
    parameter real c4 = 1.4e-12 from (0:inf);
    parameter real rb2 = 20e3 from (0:inf);

    // output network and supply
    parameter real ld = 4.55e-9 from (0:inf);
    parameter real rld = 7.0 from (0:inf);
    parameter real c5 = 1.1e-12 from (0:inf);
    parameter real c6 = 1.1e-12 from (0:inf);
    parameter real cdec = 40e-12 from (0:inf);
    parameter real lbond = 1e-9 from (0:inf);
    parameter real rbond = 0.5 from (0:inf);

    // M1, all units together
    parameter real gm1 = 19e-3 from [0:inf);
    parameter real gmb1 = 0;
    parameter real gm3_1 = 0;
    parameter real gds1 = 1e-3 from [0:inf);
    parameter real cgs1 = 0.38e-12 from [0:inf);
    parameter real cgd1 = 0.125e-12 from [0:inf);
    parameter real cgb1 = 0;
    parameter real cdb1 = 0;
    parameter real cds1 = 0;
    parameter real ggs1 = 0;
    parameter real cm1 = 0;
    parameter real csd1 = 0;
    parameter real csg1 = 0;
    parameter real gsd1 = 0;
    parameter real gsb1 = 0;
    parameter real csb1 = 0;

    // replica units on S1, gate at VB1
    parameter real gsr = 0 from [0:inf);
    parameter real csr = 0 from [0:inf);

    // M2, all units together
    parameter real gm2 = 30e-3 from [0:inf);
    parameter real gmb2 = 0;
    parameter real gm3_2 = 0;
    parameter real gds2 = 1e-3 from [0:inf);
    parameter real cgs2 = 0.3e-12 from [0:inf);
    parameter real cgd2 = 0.1e-12 from [0:inf);
    parameter real cgb2 = 0;
    parameter real cdb2 = 0;
    parameter real cds2 = 0;
    parameter real ggs2 = 0;
    parameter real cm2 = 0;
    parameter real csd2 = 0;
    parameter real sid2 = 0 from [0:inf);
    parameter real csg2 = 0;
    parameter real gsd2 = 0;
    parameter real gsb2 = 0;
    parameter real csb2 = 0;

    // wiring to ground, extracted
    parameter real cp_rfin = 0 from [0:inf);
    parameter real cp_padg = 0 from [0:inf);
    parameter real cp_g1 = 0 from [0:inf);
    parameter real cp_s1 = 0 from [0:inf);
    parameter real cp_d1 = 0 from [0:inf);
    parameter real cp_s2 = 0 from [0:inf);
    parameter real cp_g2 = 0 from [0:inf);
    parameter real cp_d2 = 0 from [0:inf);
    parameter real cp_rfout = 0 from [0:inf);
    parameter real cp_vddrf = 0 from [0:inf);

    // wiring between nets, extracted
    parameter real cx_rfin_padg = 0 from [0:inf);
    parameter real cx_rfin_s2 = 0 from [0:inf);
    parameter real cx_rfin_vddrf = 0 from [0:inf);
    parameter real cx_padg_g1 = 0 from [0:inf);
    parameter real cx_g1_s1 = 0 from [0:inf);
    parameter real cx_g1_d1 = 0 from [0:inf);
    parameter real cx_s1_d1 = 0 from [0:inf);
    parameter real cx_d1_s2 = 0 from [0:inf);
    parameter real cx_d1_g2 = 0 from [0:inf);
    parameter real cx_s2_g2 = 0 from [0:inf);
    parameter real cx_s2_d2 = 0 from [0:inf);
    parameter real cx_s2_vddrf = 0 from [0:inf);
    parameter real cx_g2_d2 = 0 from [0:inf);
    parameter real cx_d2_rfout = 0 from [0:inf);
    parameter real cx_rfout_vddrf = 0 from [0:inf);
    parameter real cx_padg_vddrf = 0 from [0:inf);
    parameter real cx_g1_vddrf = 0 from [0:inf);
    parameter real cx_s1_g2 = 0 from [0:inf);
    parameter real cx_d1_vddrf = 0 from [0:inf);
    parameter real cx_s2_rfout = 0 from [0:inf);

    // first stage noise at G1, referred to 290 K
    parameter real rn = 0 from [0:inf);
    parameter real gu = 0 from [0:inf);
    parameter real gcor = 0;
    parameter real bcor = 0;
    parameter real fnoise = 2.44e9 from (0:inf);

    real vgs1, vgs2, kv, ki, ccor;

    analog begin
        vgs1 = V(gx, s1);
        vgs2 = V(g2, s2);
        kv = sqrt(4 * `P_K * 290 * rn);
        ki = sqrt(4 * `P_K * 290 * gu);
        ccor = bcor / (2 * `M_PI * fnoise);

        // input network
        I(rfin, padg) <+ c0 * ddt(V(rfin, padg));
        I(padg, gnd) <+ (c1 + cp_padg) * ddt(V(padg, gnd));
        V(padg, lgm) <+ lg * ddt(I(padg, lgm));
        I(lgm, g1) <+ V(lgm, g1) / rlg + white_noise(4 * `P_K * $temperature / rlg, "rlg");
        I(g1, gnd) <+ (c2 + cp_g1) * ddt(V(g1, gnd));
        V(s1, lsm) <+ ls * ddt(I(s1, lsm));
        I(lsm, gnd) <+ V(lsm, gnd) / rls;

        // noise pair, vn in series and in across M1's input
        I(vnode, gnd) <+ V(vnode, gnd);
        I(vnode, gnd) <+ white_noise(1, "vn");
        I(inode, gnd) <+ V(inode, gnd);
        I(inode, gnd) <+ white_noise(1, "in");
        V(gx, g1) <+ kv * V(vnode, gnd);
        I(gnd, gx) <+ ki * V(inode, gnd) + kv * (gcor * V(vnode, gnd) + ccor * ddt(V(vnode, gnd)));

        // M1 with RB1
        I(gx, gnd) <+ V(gx, gnd) / rb1;
        I(gx, s1) <+ ggs1 * vgs1 + cgs1 * ddt(vgs1);
        I(gx, d1) <+ cgd1 * ddt(V(gx, d1));
        I(gx, gnd) <+ cgb1 * ddt(V(gx, gnd));
        I(d1, s1) <+ gm1 * vgs1 + gm3_1 * vgs1 * vgs1 * vgs1 - gmb1 * V(s1, gnd) + gds1 * V(d1, s1);
        I(d1, s1) <+ cds1 * ddt(V(d1, s1)) + cm1 * ddt(vgs1);
        I(d1, gnd) <+ (cdb1 + cp_d1) * ddt(V(d1, gnd));
        I(s1, gnd) <+ (csb1 + csr + cp_s1) * ddt(V(s1, gnd)) + gsr * V(s1, gnd);
        I(s1, gnd) <+ gsd1 * V(d1, gnd) + csd1 * ddt(V(d1, gnd)) + gsb1 * V(s1, gnd);
        I(s1, gnd) <+ csg1 * ddt(V(gx, gnd));

        // interstage network
        V(s2, l1m) <+ l1 * ddt(I(s2, l1m));
        I(l1m, d1) <+ V(l1m, d1) / rl1 + white_noise(4 * `P_K * $temperature / rl1, "rl1");
        I(d1, g2) <+ c4 * ddt(V(d1, g2));
        I(s2, gnd) <+ (c3 + csb2 + cp_s2) * ddt(V(s2, gnd));
        I(g2, gnd) <+ V(g2, gnd) / rb2 + cp_g2 * ddt(V(g2, gnd));
        I(g2, gnd) <+ white_noise(4 * `P_K * $temperature / rb2, "rb2");

        // M2
        I(g2, s2) <+ ggs2 * vgs2 + cgs2 * ddt(vgs2);
        I(g2, d2) <+ cgd2 * ddt(V(g2, d2));
        I(g2, gnd) <+ cgb2 * ddt(V(g2, gnd));
        I(d2, s2) <+ gm2 * vgs2 + gm3_2 * vgs2 * vgs2 * vgs2 - gmb2 * V(s2, gnd) + gds2 * V(d2, s2);
        I(d2, s2) <+ cds2 * ddt(V(d2, s2)) + cm2 * ddt(vgs2);
        I(d2, s2) <+ white_noise(sid2, "m2");
        I(d2, gnd) <+ (cdb2 + cp_d2) * ddt(V(d2, gnd));
        I(s2, gnd) <+ gsd2 * V(d2, gnd) + csd2 * ddt(V(d2, gnd)) + gsb2 * V(s2, gnd);
        I(s2, gnd) <+ csg2 * ddt(V(g2, gnd));

        // output network, decoupling and bond wire
        V(vddrf, ldm) <+ ld * ddt(I(vddrf, ldm));
        I(ldm, d2) <+ V(ldm, d2) / rld + white_noise(4 * `P_K * $temperature / rld, "rld");
        I(d2, rfout) <+ c5 * ddt(V(d2, rfout));
        I(rfout, gnd) <+ (c6 + cp_rfout) * ddt(V(rfout, gnd));
        I(vddrf, gnd) <+ (cdec + cp_vddrf) * ddt(V(vddrf, gnd));
        V(vddrf, bondm) <+ lbond * ddt(I(vddrf, bondm));
        I(bondm, gnd) <+ V(bondm, gnd) / rbond;

        // wiring
        I(rfin, gnd) <+ cp_rfin * ddt(V(rfin, gnd));
        I(rfin, padg) <+ cx_rfin_padg * ddt(V(rfin, padg));
        I(rfin, s2) <+ cx_rfin_s2 * ddt(V(rfin, s2));
        I(rfin, vddrf) <+ cx_rfin_vddrf * ddt(V(rfin, vddrf));
        I(padg, g1) <+ cx_padg_g1 * ddt(V(padg, g1));
        I(gx, s1) <+ cx_g1_s1 * ddt(V(gx, s1));
        I(gx, d1) <+ cx_g1_d1 * ddt(V(gx, d1));
        I(s1, d1) <+ cx_s1_d1 * ddt(V(s1, d1));
        I(d1, s2) <+ cx_d1_s2 * ddt(V(d1, s2));
        I(d1, g2) <+ cx_d1_g2 * ddt(V(d1, g2));
        I(s2, g2) <+ cx_s2_g2 * ddt(V(s2, g2));
        I(s2, d2) <+ cx_s2_d2 * ddt(V(s2, d2));
        I(s2, vddrf) <+ cx_s2_vddrf * ddt(V(s2, vddrf));
        I(g2, d2) <+ cx_g2_d2 * ddt(V(g2, d2));
        I(d2, rfout) <+ cx_d2_rfout * ddt(V(d2, rfout));
        I(rfout, vddrf) <+ cx_rfout_vddrf * ddt(V(rfout, vddrf));
        I(padg, vddrf) <+ cx_padg_vddrf * ddt(V(padg, vddrf));
        I(g1, vddrf) <+ cx_g1_vddrf * ddt(V(g1, vddrf));
        I(s1, g2) <+ cx_s1_g2 * ddt(V(s1, g2));
        I(d1, vddrf) <+ cx_d1_vddrf * ddt(V(d1, vddrf));
        I(s2, rfout) <+ cx_s2_rfout * ddt(V(s2, rfout));
    end
endmodule
