// Behavioural model of the Sahwo oscillator, fitted per corner from transistor runs.
`include "constants.vams"
`include "disciplines.vams"

module sahwo_vco(p, n, vtune, rng, band4, band3, band2, band1, band0);
    inout p, n;
    input vtune, rng, band4, band3, band2, band1, band0;
    electrical p, n, vtune, rng, band4, band3, band2, band1, band0;
    electrical inductor_current;    // 1 V stands for 1 A
    electrical coarse;              // coarse bus after its filter

    // TANK
    parameter real inductance = 148e-12 from (0:inf);     // differential
    parameter real c0 = 250e-15 from [0:inf);
    parameter real r_tank = 335 from (0:inf);
    parameter real g_neg = 6e-3 from [0:inf);
    parameter real v_sat = 0.3 from (0:inf);

    // FINE CURVE, C_FINE AGAINST VTUNE
    parameter real fine_v0 = 0.1;
    parameter real fine_v1 = 0.4;
    parameter real fine_v2 = 0.8;
    parameter real fine_v3 = 1.1;
    parameter real fine_c0 = 0;
    parameter real fine_c1 = 0;
    parameter real fine_c2 = 0;
    parameter real fine_c3 = 0;

    // COARSE CURVE, C_COARSE AGAINST THE COARSE BUS
    parameter real coarse_v0 = 0.1;
    parameter real coarse_v1 = 0.27;
    parameter real coarse_v2 = 0.45;
    parameter real coarse_v3 = 0.67;
    parameter real coarse_v4 = 1.1;
    parameter real coarse_c0 = 0;
    parameter real coarse_c1 = 0;
    parameter real coarse_c2 = 0;
    parameter real coarse_c3 = 0;
    parameter real coarse_c4 = 0;

    // BAND TAPS, CODE 0 TO 31
    parameter real tap0 = 0.340;
    parameter real tap1 = 0.354;
    parameter real tap2 = 0.367;
    parameter real tap3 = 0.381;
    parameter real tap4 = 0.395;
    parameter real tap5 = 0.409;
    parameter real tap6 = 0.422;
    parameter real tap7 = 0.436;
    parameter real tap8 = 0.450;
    parameter real tap9 = 0.464;
    parameter real tap10 = 0.477;
    parameter real tap11 = 0.491;
    parameter real tap12 = 0.505;
    parameter real tap13 = 0.519;
    parameter real tap14 = 0.532;
    parameter real tap15 = 0.546;
    parameter real tap16 = 0.560;
    parameter real tap17 = 0.574;
    parameter real tap18 = 0.587;
    parameter real tap19 = 0.601;
    parameter real tap20 = 0.615;
    parameter real tap21 = 0.629;
    parameter real tap22 = 0.642;
    parameter real tap23 = 0.656;
    parameter real tap24 = 0.670;
    parameter real tap25 = 0.684;
    parameter real tap26 = 0.697;
    parameter real tap27 = 0.711;
    parameter real tap28 = 0.725;
    parameter real tap29 = 0.738;
    parameter real tap30 = 0.752;
    parameter real tap31 = 0.766;

    // CONTROLS AND COARSE BUS
    parameter real bus_tau = 30e-6 from (0:inf);    // filter, fine range
    parameter real wide_tau = 100e-12 from (0:inf); // transmission gate, wide range
    parameter real v_threshold = 0.6;

    // Share of the segment from x0 to x1 that x has passed, 0 to 1. A table is its first value plus
    // each segment's rise times this share, which is linear between the points and flat beyond the ends.
    analog function real passed;
        input x, x0, x1;
        real x, x0, x1;
        passed = min(max((x - x0) / (x1 - x0), 0), 1);
    endfunction

    integer code;
    real tap, target, tau, c_fine, c_coarse, c_total;

    analog begin
        // BAND CODE TO TAP
        code = 0;
        if (V(band4) > v_threshold) code = code + 16;
        if (V(band3) > v_threshold) code = code + 8;
        if (V(band2) > v_threshold) code = code + 4;
        if (V(band1) > v_threshold) code = code + 2;
        if (V(band0) > v_threshold) code = code + 1;
        case (code)
            0: tap = tap0;     1: tap = tap1;     2: tap = tap2;     3: tap = tap3;
            4: tap = tap4;     5: tap = tap5;     6: tap = tap6;     7: tap = tap7;
            8: tap = tap8;     9: tap = tap9;     10: tap = tap10;   11: tap = tap11;
            12: tap = tap12;   13: tap = tap13;   14: tap = tap14;   15: tap = tap15;
            16: tap = tap16;   17: tap = tap17;   18: tap = tap18;   19: tap = tap19;
            20: tap = tap20;   21: tap = tap21;   22: tap = tap22;   23: tap = tap23;
            24: tap = tap24;   25: tap = tap25;   26: tap = tap26;   27: tap = tap27;
            28: tap = tap28;   29: tap = tap29;   30: tap = tap30;   default: tap = tap31;
        endcase

        // COARSE BUS
        // VTUNE in the wide range, the band tap through the filter in the fine range
        if (V(rng) > v_threshold) begin
            target = V(vtune);
            tau = wide_tau;
        end else begin
            target = tap;
            tau = bus_tau;
        end
        I(coarse) <+ V(coarse) - target;
        I(coarse) <+ tau * ddt(V(coarse));

        // C = C_0 + C_FINE(VTUNE) + C_COARSE(V_COARSE)
        c_fine = fine_c0
            + (fine_c1 - fine_c0) * passed(V(vtune), fine_v0, fine_v1)
            + (fine_c2 - fine_c1) * passed(V(vtune), fine_v1, fine_v2)
            + (fine_c3 - fine_c2) * passed(V(vtune), fine_v2, fine_v3);
        c_coarse = coarse_c0
            + (coarse_c1 - coarse_c0) * passed(V(coarse), coarse_v0, coarse_v1)
            + (coarse_c2 - coarse_c1) * passed(V(coarse), coarse_v1, coarse_v2)
            + (coarse_c3 - coarse_c2) * passed(V(coarse), coarse_v2, coarse_v3)
            + (coarse_c4 - coarse_c3) * passed(V(coarse), coarse_v3, coarse_v4);
        c_total = c0 + c_fine + c_coarse;
        I(p, n) <+ ddt(c_total * V(p, n));

        // INDUCTOR
        I(p, n) <+ V(inductor_current);
        I(inductor_current) <+ V(p, n) - inductance * ddt(V(inductor_current));

        // LOSS AND NEGATIVE CONDUCTANCE
        I(p, n) <+ V(p, n) / r_tank - g_neg * v_sat * tanh(V(p, n) / v_sat);
    end
endmodule
