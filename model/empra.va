// EMPRA channel behavioural model

`include "constants.vams"
`include "disciplines.vams"

module empra(in_c, in_nc, tp, ten_c, ten_nc, vth, shape, trig, gnd);
    inout in_c, in_nc, tp, ten_c, ten_nc, vth, shape, trig, gnd;
    electrical in_c, in_nc, tp, ten_c, ten_nc, vth, shape, trig, gnd;
    electrical vo_c, vo_nc, diff_c, diff_nc, rate_c, rate_nc, diff, lag1, stage2, stage3, lagged, sense, decision;

    // setting and supply
    parameter real g = 1 from [0:1];
    parameter real vdd = 1.8 from (0:inf);

    // charge amplifiers
    parameter real cf_c = 500e-15 from (0:inf);
    parameter real cf_nc = 500e-15 from (0:inf);
    parameter real cx_c = 0, cx_nc = 0;
    parameter real vx_c = 0.05 from (0:inf);
    parameter real vx_nc = 0.05 from (0:inf);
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

    // difference at the eight codes ga gb gc, each path a second-order lag of its own
    parameter real a_c_000 = 1, a_c_010 = 1, a_c_001 = 1, a_c_011 = 1, a_c_100 = 1, a_c_110 = 1, a_c_101 = 1, a_c_111 = 1;
    parameter real a_nc_000 = 0, a_nc_010 = 0.109, a_nc_001 = 0.382, a_nc_011 = 0.491;
    parameter real a_nc_100 = 0.509, a_nc_110 = 0.618, a_nc_101 = 0.891, a_nc_111 = 1;
    parameter real tau_diff_c = 20e-9 from (0:inf);
    parameter real tau_diff_nc = 20e-9 from (0:inf);
    parameter real damping_diff = 1 from (0:inf);

    // shaper
    parameter real k_shaper = 16;
    parameter real tau1 = 1e-6 from (0:inf);
    parameter real tau2 = 1e-6 from (0:inf);
    parameter real tau3 = 1e-6 from (0:inf);
    parameter real v_bl = 0.45;

    // trigger: a lag, an integrator that limits at v_clamp (input-referred), and the decision
    parameter real v_os = 0;
    parameter real v_s = 1e-3 from (0:inf);
    parameter real tau_stage = 1e-12 from (0:inf);
    parameter real tau_integrate = 1e-12 from (0:inf);
    parameter real v_clamp = 1e-3 from (0:inf);
    parameter real tau_trig = 20e-9 from (0:inf);

    real n_c, n_nc, enable_c, enable_nc, follower_c, follower_nc, a_c, a_nc, crrc;

    analog begin
        // reset slope factor from the small-step decay, over the small-signal feedback capacitance
        n_c = tau_r_c * i0_c / (2 * $vt * (cf_c + cx_c));
        n_nc = tau_r_nc * i0_nc / (2 * $vt * (cf_nc + cx_nc));

        // gains at G, linear between the codes in the order of their nominal G
        if (g <= 0.109) begin
            a_c = a_c_000 + (a_c_010 - a_c_000) * g / 0.109;
            a_nc = a_nc_000 + (a_nc_010 - a_nc_000) * g / 0.109;
        end else if (g <= 0.382) begin
            a_c = a_c_010 + (a_c_001 - a_c_010) * (g - 0.109) / 0.273;
            a_nc = a_nc_010 + (a_nc_001 - a_nc_010) * (g - 0.109) / 0.273;
        end else if (g <= 0.491) begin
            a_c = a_c_001 + (a_c_011 - a_c_001) * (g - 0.382) / 0.109;
            a_nc = a_nc_001 + (a_nc_011 - a_nc_001) * (g - 0.382) / 0.109;
        end else if (g <= 0.509) begin
            a_c = a_c_011 + (a_c_100 - a_c_011) * (g - 0.491) / 0.018;
            a_nc = a_nc_011 + (a_nc_100 - a_nc_011) * (g - 0.491) / 0.018;
        end else if (g <= 0.618) begin
            a_c = a_c_100 + (a_c_110 - a_c_100) * (g - 0.509) / 0.109;
            a_nc = a_nc_100 + (a_nc_110 - a_nc_100) * (g - 0.509) / 0.109;
        end else if (g <= 0.891) begin
            a_c = a_c_110 + (a_c_101 - a_c_110) * (g - 0.618) / 0.273;
            a_nc = a_nc_110 + (a_nc_101 - a_nc_110) * (g - 0.618) / 0.273;
        end else begin
            a_c = a_c_101 + (a_c_111 - a_c_101) * (g - 0.891) / 0.109;
            a_nc = a_nc_101 + (a_nc_111 - a_nc_101) * (g - 0.891) / 0.109;
        end

        // charge amplifier, collecting chain, with a feedback charge that departs from Cf v by
        // cx vx tanh(v / vx), because the transistors' gain moves by about 1% over 2 to 100 fC
        I(in_c, gnd) <+ c_in_c * ddt(V(in_c, gnd));
        I(in_c, vo_c) <+ ddt(cf_c * V(in_c, vo_c) + cx_c * vx_c * tanh(V(in_c, vo_c) / vx_c));
        I(vo_c, in_c) <+ i0_c * tanh(V(vo_c, in_c) / (2 * n_c * $vt));
        I(vo_c, gnd) <+ V(vo_c, gnd) - v_in_c + a_csa_c * (V(in_c, gnd) - v_in_c) + tau_a_c * ddt(V(vo_c, gnd));

        // charge amplifier, non-collecting chain
        I(in_nc, gnd) <+ c_in_nc * ddt(V(in_nc, gnd));
        I(in_nc, vo_nc) <+ ddt(cf_nc * V(in_nc, vo_nc) + cx_nc * vx_nc * tanh(V(in_nc, vo_nc) / vx_nc));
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
        I(rate_c, gnd) <+ V(rate_c, gnd) - tau_diff_c * ddt(V(diff_c, gnd));
        I(diff_c, gnd) <+ V(diff_c, gnd) - a_c * follower_c + 2 * damping_diff * V(rate_c, gnd) + tau_diff_c * ddt(V(rate_c, gnd));
        I(rate_nc, gnd) <+ V(rate_nc, gnd) - tau_diff_nc * ddt(V(diff_nc, gnd));
        I(diff_nc, gnd) <+ V(diff_nc, gnd) - a_nc * follower_nc + 2 * damping_diff * V(rate_nc, gnd) + tau_diff_nc * ddt(V(rate_nc, gnd));
        I(diff, gnd) <+ V(diff, gnd) - V(diff_c, gnd) + V(diff_nc, gnd);

        // shaper: one differentiator and two integrators
        I(lag1, gnd) <+ V(lag1, gnd) - V(diff, gnd) + tau1 * ddt(V(lag1, gnd));
        crrc = V(diff, gnd) - V(lag1, gnd);
        I(stage2, gnd) <+ V(stage2, gnd) - k_shaper * crrc + tau2 * ddt(V(stage2, gnd));
        I(stage3, gnd) <+ V(stage3, gnd) - V(stage2, gnd) + tau3 * ddt(V(stage3, gnd));
        I(shape, gnd) <+ V(shape, gnd) - v_bl - V(stage3, gnd);

        // trigger
        // The integrator's drive fades as it nears v_clamp on the side it is pushed to, so
        // it recovers from its limit at the rate of the overdrive (the delay of a slow crossing).
        I(lagged, gnd) <+ V(lagged, gnd) - (V(shape, gnd) - V(vth, gnd) - v_os) + tau_stage * ddt(V(lagged, gnd));
        I(sense, gnd) <+ tau_integrate * ddt(V(sense, gnd)) - V(lagged, gnd) + sqrt(V(lagged, gnd) * V(lagged, gnd) + 1e-12) * V(sense, gnd) / v_clamp;
        I(decision, gnd) <+ V(decision, gnd) - vdd * (1 + tanh(V(sense, gnd) / v_s)) / 2 + tau_trig * ddt(V(decision, gnd));
        I(trig, gnd) <+ V(trig, gnd) - V(decision, gnd);
    end
endmodule
