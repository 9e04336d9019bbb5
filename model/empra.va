// EMPRA channel behavioural model

`include "constants.vams"
`include "disciplines.vams"

module empra(in_c, in_nc, tp, ten_c, ten_nc, vth, shape, trig, gnd);
    inout in_c, in_nc, tp, ten_c, ten_nc, vth, shape, trig, gnd;
    electrical in_c, in_nc, tp, ten_c, ten_nc, vth, shape, trig, gnd;
    electrical vo_c, vo_nc, diff, lag1, stage2, stage3, decision;

    // setting and supply
    parameter real g = 1 from [0:1];
    parameter real vdd = 1.8 from (0:inf);

    // charge amplifiers
    parameter real cf_c = 500e-15 from (0:inf);
    parameter real cf_nc = 500e-15 from (0:inf);
    parameter real a_csa_c = 14e3 from (0:inf);
    parameter real a_csa_nc = 14e3 from (0:inf);
    parameter real c_in_c = 20e-12 from [0:inf);
    parameter real c_in_nc = 20e-12 from [0:inf);
    parameter real tau_a_c = 20e-6 from (0:inf);
    parameter real tau_a_nc = 20e-6 from (0:inf);
    parameter real v_in_c = 0.55;
    parameter real v_in_nc = 0.55;
    parameter real i0_c = 100e-12 from (0:inf);
    parameter real i0_nc = 100e-12 from (0:inf);
    parameter real tau_r_c = 130e-6 from (0:inf);
    parameter real tau_r_nc = 130e-6 from (0:inf);

    // test capacitors and their enables
    parameter real ct_c = 500e-15 from [0:inf);
    parameter real ct_nc = 500e-15 from [0:inf);
    parameter real v_enable = 0.05 from (0:inf);

    // followers
    parameter real a_follower_c = 1 from (0:inf);
    parameter real a_follower_nc = 1 from (0:inf);

    // difference at G = 0, 0.51, 0.62 and 1
    parameter real a_c_g0 = 1, a_c_g051 = 1, a_c_g062 = 1, a_c_g1 = 1;
    parameter real a_nc_g0 = 0, a_nc_g051 = 0.51, a_nc_g062 = 0.62, a_nc_g1 = 1;
    parameter real tau_diff = 20e-9 from (0:inf);

    // shaper
    parameter real k_shaper = 16;
    parameter real tau1 = 1e-6 from (0:inf);
    parameter real tau2 = 1e-6 from (0:inf);
    parameter real tau3 = 1e-6 from (0:inf);
    parameter real v_bl = 0.45;

    // trigger
    parameter real v_os = 0;
    parameter real v_s = 1e-3 from (0:inf);
    parameter real tau_trig = 20e-9 from (0:inf);

    real n_c, n_nc, enable_c, enable_nc, follower_c, follower_nc, a_c, a_nc, crrc;

    analog begin
        // reset slope factor from the small-step decay
        n_c = tau_r_c * i0_c / (2 * $vt * cf_c);
        n_nc = tau_r_nc * i0_nc / (2 * $vt * cf_nc);

        // gains at G, linear between the settings
        if (g <= 0.51) begin
            a_c = a_c_g0 + (a_c_g051 - a_c_g0) * g / 0.51;
            a_nc = a_nc_g0 + (a_nc_g051 - a_nc_g0) * g / 0.51;
        end else if (g <= 0.62) begin
            a_c = a_c_g051 + (a_c_g062 - a_c_g051) * (g - 0.51) / 0.11;
            a_nc = a_nc_g051 + (a_nc_g062 - a_nc_g051) * (g - 0.51) / 0.11;
        end else begin
            a_c = a_c_g062 + (a_c_g1 - a_c_g062) * (g - 0.62) / 0.38;
            a_nc = a_nc_g062 + (a_nc_g1 - a_nc_g062) * (g - 0.62) / 0.38;
        end

        // charge amplifier, collecting chain
        I(in_c, gnd) <+ c_in_c * ddt(V(in_c, gnd));
        I(in_c, vo_c) <+ cf_c * ddt(V(in_c, vo_c));
        I(vo_c, in_c) <+ i0_c * tanh(V(vo_c, in_c) / (2 * n_c * $vt));
        I(vo_c, gnd) <+ V(vo_c, gnd) - v_in_c + a_csa_c * (V(in_c, gnd) - v_in_c) + tau_a_c * ddt(V(vo_c, gnd));

        // charge amplifier, non-collecting chain
        I(in_nc, gnd) <+ c_in_nc * ddt(V(in_nc, gnd));
        I(in_nc, vo_nc) <+ cf_nc * ddt(V(in_nc, vo_nc));
        I(vo_nc, in_nc) <+ i0_nc * tanh(V(vo_nc, in_nc) / (2 * n_nc * $vt));
        I(vo_nc, gnd) <+ V(vo_nc, gnd) - v_in_nc + a_csa_nc * (V(in_nc, gnd) - v_in_nc) + tau_a_nc * ddt(V(vo_nc, gnd));

        // test capacitors, plate on tp when enabled and grounded otherwise
        enable_c = (1 + tanh((V(ten_c, gnd) - vdd / 2) / v_enable)) / 2;
        enable_nc = (1 + tanh((V(ten_nc, gnd) - vdd / 2) / v_enable)) / 2;
        I(in_c, gnd) <+ ct_c * ddt(V(in_c, gnd) - enable_c * V(tp, gnd));
        I(in_nc, gnd) <+ ct_nc * ddt(V(in_nc, gnd) - enable_nc * V(tp, gnd));

        // followers and difference, as excursions from the reference
        follower_c = a_follower_c * (V(vo_c, gnd) - v_in_c);
        follower_nc = a_follower_nc * (V(vo_nc, gnd) - v_in_nc);
        I(diff, gnd) <+ V(diff, gnd) - (a_c * follower_c - a_nc * follower_nc) + tau_diff * ddt(V(diff, gnd));

        // shaper: one differentiator and two integrators
        I(lag1, gnd) <+ V(lag1, gnd) - V(diff, gnd) + tau1 * ddt(V(lag1, gnd));
        crrc = V(diff, gnd) - V(lag1, gnd);
        I(stage2, gnd) <+ V(stage2, gnd) - k_shaper * crrc + tau2 * ddt(V(stage2, gnd));
        I(stage3, gnd) <+ V(stage3, gnd) - V(stage2, gnd) + tau3 * ddt(V(stage3, gnd));
        I(shape, gnd) <+ V(shape, gnd) - v_bl - V(stage3, gnd);

        // trigger
        I(decision, gnd) <+ V(decision, gnd) - vdd * (1 + tanh((V(shape, gnd) - V(vth, gnd) - v_os) / v_s)) / 2 + tau_trig * ddt(V(decision, gnd));
        I(trig, gnd) <+ V(trig, gnd) - V(decision, gnd);
    end
endmodule
