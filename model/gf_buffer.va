// gf_buffer averaged model

`include "constants.vams"
`include "disciplines.vams"

module gf_buffer_avg(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical xp, xn, cmp, lag;

    // summing network and node capacitances
    parameter real r_network = 2.74e6 from (0:inf);
    parameter real c_node = 140e-15 from [0:inf);
    parameter real c_cmp = 2e-12 from (0:inf);
    parameter real c_out = 29e-12 from [0:inf);

    // CM loop
    parameter real v_trip = 0.57 from (0:inf);
    parameter real cm_unit_ratio = 0.5 from (0:inf);

    // output stage duty: V_eff of each branch, the dead zone and the offset, both in vD
    parameter real v_eff_up = 60e-3 from (0:inf);
    parameter real v_eff_down = 60e-3 from (0:inf);
    parameter real dead_zone = 0 from (-inf:inf);
    parameter real offset = 0 from (-inf:inf);
    parameter real duty_corner = 2e-3 from (0:0.1);

    // t_eff less the node lag, T/4 + t_d
    parameter real t_allpass = 0.3e-6 from [0:inf);

    // drive currents at five out levels, evenly spaced
    parameter real out_low = 0.3 from (0:inf);
    parameter real out_high = 0.9 from (0:inf);
    parameter real i_up_1 = 1e-6, i_up_2 = 1e-6, i_up_3 = 1e-6, i_up_4 = 1e-6, i_up_5 = 1e-6;
    parameter real i_dn_1 = 1e-6, i_dn_2 = 1e-6, i_dn_3 = 1e-6, i_dn_4 = 1e-6, i_dn_5 = 1e-6;

    // scale of the all-pass node, near the network's impedance for conditioning
    parameter real r_lag = 1e6 from (0:inf);

    real vd_node, vd_delayed, v_cm, u, i_up, i_dn, i_cm_up, i_cm_dn;
    real d_up, d_dn, d_cm_up, d_cm_dn, step, s;

    // softplus of x with corner width w
    analog function real softplus;
        input x, w;
        real x, w;
        begin
            softplus = max(x, 0) + w * ln(1 + exp(-abs(x) / w));
        end
    endfunction

    // x clipped smoothly to [0, 1]
    analog function real duty;
        input x, w;
        real x, w;
        begin
            duty = softplus(x, w) - softplus(x - 1, w);
        end
    endfunction

    // Lagrange polynomial through five evenly spaced points, s in [0, 4]
    analog function real drive;
        input s, y1, y2, y3, y4, y5;
        real s, y1, y2, y3, y4, y5;
        begin
            drive = y1 * (s - 1) * (s - 2) * (s - 3) * (s - 4) / 24
                  - y2 * s * (s - 2) * (s - 3) * (s - 4) / 6
                  + y3 * s * (s - 1) * (s - 3) * (s - 4) / 4
                  - y4 * s * (s - 1) * (s - 2) * (s - 4) / 6
                  + y5 * s * (s - 1) * (s - 2) * (s - 3) / 24;
        end
    endfunction

    analog begin
        // summing network
        I(inp, xp) <+ V(inp, xp) / r_network;
        I(cmp, xp) <+ V(cmp, xp) / r_network;
        I(inn, xn) <+ V(inn, xn) / r_network;
        I(cmp, xn) <+ V(cmp, xn) / r_network;
        I(xp, vss) <+ ddt(c_node * V(xp, vss));
        I(xn, vss) <+ ddt(c_node * V(xn, vss));
        I(cmp, vss) <+ ddt(c_cmp * V(cmp, vss));
        I(out, vss) <+ ddt(c_out * V(out, vss));

        // all-pass on v'D = xp - xn: lag follows v'D through t_allpass / 2
        vd_node = V(xp, xn);
        I(lag, vss) <+ (V(lag, vss) - vd_node) / r_lag;
        I(lag, vss) <+ ddt(0.5 * t_allpass * V(lag, vss) / r_lag);
        vd_delayed = 2 * V(lag, vss) - vd_node;

        // drive currents, held at the end values outside the measured range
        step = (out_high - out_low) / 4;
        u = out_low + softplus(V(out, vss) - out_low, 0.1 * step) - softplus(V(out, vss) - out_high, 0.1 * step);
        s = (u - out_low) / step;
        i_up = softplus(drive(s, i_up_1, i_up_2, i_up_3, i_up_4, i_up_5), 1e-9);
        i_dn = softplus(drive(s, i_dn_1, i_dn_2, i_dn_3, i_dn_4, i_dn_5), 1e-9);

        // output stage: duty from the delayed v'D, less half the dead zone on each side
        d_up = duty((vd_delayed - 0.5 * offset - 0.25 * dead_zone) / v_eff_up, duty_corner);
        d_dn = duty((-vd_delayed + 0.5 * offset - 0.25 * dead_zone) / v_eff_down, duty_corner);
        I(vdd, out) <+ i_up * d_up;
        I(out, vss) <+ i_dn * d_dn;

        // CM extractor: the same units at cmp, on the common mode of xp and xn against V_T
        u = out_low + softplus(V(cmp, vss) - out_low, 0.1 * step) - softplus(V(cmp, vss) - out_high, 0.1 * step);
        s = (u - out_low) / step;
        i_cm_up = cm_unit_ratio * softplus(drive(s, i_up_1, i_up_2, i_up_3, i_up_4, i_up_5), 1e-9);
        i_cm_dn = cm_unit_ratio * softplus(drive(s, i_dn_1, i_dn_2, i_dn_3, i_dn_4, i_dn_5), 1e-9);
        v_cm = 0.5 * (V(xp, vss) + V(xn, vss));
        d_cm_up = duty((v_trip - v_cm) / v_eff_up, duty_corner);
        d_cm_dn = duty((v_cm - v_trip) / v_eff_down, duty_corner);
        I(vdd, cmp) <+ i_cm_up * d_cm_up;
        I(cmp, vss) <+ i_cm_dn * d_cm_dn;
    end
endmodule
