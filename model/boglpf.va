// ============================================================================
// boglpf.va  gm-C ladder and tuning loop of boglpf
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module boglpf(inp, inn, outp, outn, vcm, vrail, vss);
    inout inp, inn, outp, outn, vcm, vrail, vss;
    electrical inp, inn, outp, outn, vcm, vrail, vss;
    electrical n1p, n1n, n2p, n2n;

    // ------------------------------------------------------------------------
    // Code, banks and trim
    // ------------------------------------------------------------------------
    parameter integer code = 0 from [0:7];
    parameter integer trim = 15 from [0:31];

    // ------------------------------------------------------------------------
    // Sub-unit inverter against VRAIL, fitted about vfit
    // ------------------------------------------------------------------------
    parameter real vfit   = 1.0;
    parameter real vlow   = 0.7;
    parameter real vhigh  = 1.3;
    parameter real gm0    = 180e-6;
    parameter real gm1    = 0.0;
    parameter real gm2    = 0.0;
    parameter real gm3    = 0.0;
    parameter real go0    = 5e-6;
    parameter real go1    = 0.0;
    parameter real go2    = 0.0;
    parameter real go3    = 0.0;
    parameter real gi0    = 200e-6;
    parameter real gi1    = 0.0;
    parameter real gi2    = 0.0;
    parameter real gi3    = 0.0;
    parameter real gj0    = 5.5e-6;
    parameter real gj1    = 0.0;
    parameter real gj2    = 0.0;
    parameter real gj3    = 0.0;
    parameter real cm0    = 0.0;
    parameter real cm1    = 0.5;

    // ------------------------------------------------------------------------
    // Rings, widths against a sub-unit inverter
    // ------------------------------------------------------------------------
    parameter real kd1    = 1.9;
    parameter real kc1    = 1.0;
    parameter real kd2    = 0.5;
    parameter real kc2    = 0.612;
    parameter real kd3    = 1.972;
    parameter real kc3    = 1.0;

    // ------------------------------------------------------------------------
    // Node conductance per side that the widths leave out, at the lock
    // ------------------------------------------------------------------------
    parameter real gres1  = 0.0;
    parameter real gres2  = 0.0;
    parameter real gres3  = 0.0;

    // ------------------------------------------------------------------------
    // Capacitance matrix per side at this code's bank state
    // ------------------------------------------------------------------------
    // cij takes current from node i for a rising node j, 0 being the input
    // and 3 the output. The couplings of the units between nodes act one way
    // and the wiring's both ways, so cij need not equal cji.
    parameter real c00     = 0.2e-12;
    parameter real c01     = 0.0;
    parameter real c02     = 0.0;
    parameter real c03     = 0.0;
    parameter real c10     = 0.0;
    parameter real c11     = 1.14e-12;
    parameter real c12     = 0.0;
    parameter real c13     = 0.0;
    parameter real c20     = 0.0;
    parameter real c21     = 0.0;
    parameter real c22     = 0.54e-12;
    parameter real c23     = 0.0;
    parameter real c30     = 0.0;
    parameter real c31     = 0.0;
    parameter real c32     = 0.0;
    parameter real c33     = 0.95e-12;

    // ------------------------------------------------------------------------
    // Tuning loop
    // ------------------------------------------------------------------------
    parameter real gtap    = 23e-3 from (0:inf);
    parameter real aloop   = 1e-6 from (0:inf);
    parameter real cloop   = 1e-9 from (0:inf);

    real active, replica, rail, x, xc, g, go, gi, gj, dg, dgo, dgi, dgj, mid;
    real vip, vin, v1p, v1n, v2p, v2n, v3p, v3n;

    analog begin
        active  = 5 + 2 * floor(code / 2);
        replica = 158 - 2 * trim;

        // fitted functions of the rail, extended linearly beyond the fit
        rail = V(vrail, vss);
        x    = rail - vfit;
        xc   = min(max(x, vlow - vfit), vhigh - vfit);
        g    = gm0 + xc * (gm1 + xc * (gm2 + xc * gm3));
        dg   = gm1 + xc * (2 * gm2 + xc * 3 * gm3);
        go   = go0 + xc * (go1 + xc * (go2 + xc * go3));
        dgo  = go1 + xc * (2 * go2 + xc * 3 * go3);
        gi   = gi0 + xc * (gi1 + xc * (gi2 + xc * gi3));
        dgi  = gi1 + xc * (2 * gi2 + xc * 3 * gi3);
        gj   = gj0 + xc * (gj1 + xc * (gj2 + xc * gj3));
        dgj  = gj1 + xc * (2 * gj2 + xc * 3 * gj3);
        g    = g  + dg  * (x - xc);
        go   = go + dgo * (x - xc);
        gi   = gi + dgi * (x - xc);
        gj   = gj + dgj * (x - xc);
        mid  = cm0 + cm1 * rail;

        // tuning loop
        // The error is taken linear in g, so that it stays finite at a rail
        // of zero, where the fitted g is not defined.
        I(vrail, vss) <+ cloop * ddt(V(vrail, vss));
        I(vrail, vss) <+ -aloop * (gtap - replica * g) / (gtap * gtap);

        // common mode
        V(vcm, vss) <+ mid;

        // small signal about the trip point
        vip = V(inp, vss)  - mid;
        vin = V(inn, vss)  - mid;
        v1p = V(n1p, vss)  - mid;
        v1n = V(n1n, vss)  - mid;
        v2p = V(n2p, vss)  - mid;
        v2n = V(n2n, vss)  - mid;
        v3p = V(outp, vss) - mid;
        v3n = V(outn, vss) - mid;

        // input cell, two units
        I(n1n, vss) <+ 2 * active * (gi * vip + gj * v1n);
        I(n1p, vss) <+ 2 * active * (gi * vin + gj * v1p);

        // gyrator, node 1 to node 2 and back
        I(n2n, vss) <+ active * (g * v1p + go * v2n);
        I(n2p, vss) <+ active * (g * v1n + go * v2p);
        I(n1p, vss) <+ active * (g * v2p + go * v1p);
        I(n1n, vss) <+ active * (g * v2n + go * v1n);

        // gyrator, node 2 to node 3 and back
        I(outn, vss) <+ active * (g * v2p + go * v3n);
        I(outp, vss) <+ active * (g * v2n + go * v3p);
        I(n2p, vss)  <+ active * (g * v3p + go * v2p);
        I(n2n, vss)  <+ active * (g * v3n + go * v2n);

        // rings, self-loaded and cross-coupled
        I(n1p, vss)  <+ active * (kd1 * (g + go) * v1p + kc1 * (g * v1n + go * v1p));
        I(n1n, vss)  <+ active * (kd1 * (g + go) * v1n + kc1 * (g * v1p + go * v1n));
        I(n2p, vss)  <+ active * (kd2 * (g + go) * v2p + kc2 * (g * v2n + go * v2p));
        I(n2n, vss)  <+ active * (kd2 * (g + go) * v2n + kc2 * (g * v2p + go * v2n));
        I(outp, vss) <+ active * (kd3 * (g + go) * v3p + kc3 * (g * v3n + go * v3p));
        I(outn, vss) <+ active * (kd3 * (g + go) * v3n + kc3 * (g * v3p + go * v3n));

        // residual node conductance
        I(n1p, vss)  <+ gres1 * v1p;
        I(n1n, vss)  <+ gres1 * v1n;
        I(n2p, vss)  <+ gres2 * v2p;
        I(n2n, vss)  <+ gres2 * v2n;
        I(outp, vss) <+ gres3 * v3p;
        I(outn, vss) <+ gres3 * v3n;

        // capacitance matrix, each side alike
        I(inp, vss) <+ c00 * ddt(V(inp, vss));
        I(inp, vss) <+ c01 * ddt(V(n1p, vss));
        I(inp, vss) <+ c02 * ddt(V(n2p, vss));
        I(inp, vss) <+ c03 * ddt(V(outp, vss));
        I(inn, vss) <+ c00 * ddt(V(inn, vss));
        I(inn, vss) <+ c01 * ddt(V(n1n, vss));
        I(inn, vss) <+ c02 * ddt(V(n2n, vss));
        I(inn, vss) <+ c03 * ddt(V(outn, vss));

        I(n1p, vss) <+ c10 * ddt(V(inp, vss));
        I(n1p, vss) <+ c11 * ddt(V(n1p, vss));
        I(n1p, vss) <+ c12 * ddt(V(n2p, vss));
        I(n1p, vss) <+ c13 * ddt(V(outp, vss));
        I(n1n, vss) <+ c10 * ddt(V(inn, vss));
        I(n1n, vss) <+ c11 * ddt(V(n1n, vss));
        I(n1n, vss) <+ c12 * ddt(V(n2n, vss));
        I(n1n, vss) <+ c13 * ddt(V(outn, vss));

        I(n2p, vss) <+ c20 * ddt(V(inp, vss));
        I(n2p, vss) <+ c21 * ddt(V(n1p, vss));
        I(n2p, vss) <+ c22 * ddt(V(n2p, vss));
        I(n2p, vss) <+ c23 * ddt(V(outp, vss));
        I(n2n, vss) <+ c20 * ddt(V(inn, vss));
        I(n2n, vss) <+ c21 * ddt(V(n1n, vss));
        I(n2n, vss) <+ c22 * ddt(V(n2n, vss));
        I(n2n, vss) <+ c23 * ddt(V(outn, vss));

        I(outp, vss) <+ c30 * ddt(V(inp, vss));
        I(outp, vss) <+ c31 * ddt(V(n1p, vss));
        I(outp, vss) <+ c32 * ddt(V(n2p, vss));
        I(outp, vss) <+ c33 * ddt(V(outp, vss));
        I(outn, vss) <+ c30 * ddt(V(inn, vss));
        I(outn, vss) <+ c31 * ddt(V(n1n, vss));
        I(outn, vss) <+ c32 * ddt(V(n2n, vss));
        I(outn, vss) <+ c33 * ddt(V(outn, vss));
    end
endmodule
