// Nouqad: two Van der Pol tanks with second-harmonic coupling
`include "disciplines.vams"

module nouqad_vdp(i_p, i_n, q_p, q_n, vcont, vss);
    inout i_p, i_n, q_p, q_n, vcont, vss;
    electrical i_p, i_n, q_p, q_n, vcont, vss;

    // inductor currents, 1 V per A
    electrical current_i, current_q;

    // tank, differential
    parameter real l = 3n from (0:inf);
    parameter real r_series = 3.77 from [0:inf);
    parameter real r_parallel = 1k from (0:inf);

    // C(vcont) = c_min + c_slope vcont + sum over n of c_n s((vcont - v_n) / w_n)
    // with s the logistic step, one step for each varactor group. The bench fits as many steps
    // as the bank has groups and leaves the rest at c_n = 0.
    parameter real c_min = 1.6p from (0:inf);
    parameter real c_slope = 0;
    parameter real c_1 = 0.3p from [0:inf);
    parameter real v_1 = 1.2;
    parameter real w_1 = 0.1 from (0:inf);
    parameter real c_2 = 0.3p from [0:inf);
    parameter real v_2 = 1.5;
    parameter real w_2 = 0.1 from (0:inf);
    parameter real c_3 = 0 from [0:inf);
    parameter real v_3 = 0.9;
    parameter real w_3 = 0.1 from (0:inf);
    parameter real c_4 = 0 from [0:inf);
    parameter real v_4 = 0.9;
    parameter real w_4 = 0.1 from (0:inf);

    // core conductance f(v) = a v^2 - b
    parameter real a = 4m from [0:inf);
    parameter real b = 8m from [0:inf);

    // coupling: each tank sees k (v_other^2 - (dv_other/dt / w)^2) v_own, the other tank's second
    // harmonic without its mean, which favours the quadrature mode for k > 0 and leaves each
    // tank's amplitude to its own conductance. w is the tank's own resonance.
    parameter real k = 1m;

    // keeps the tank nodes' common mode defined
    parameter real g_common = 1n from (0:inf);

    real control, c_tank, w_tank, v_i, v_q, s_i, s_q;

    analog begin
        control = V(vcont, vss);
        c_tank = c_min + c_slope * control
                 + c_1 / (1 + exp(-(control - v_1) / w_1)) + c_2 / (1 + exp(-(control - v_2) / w_2))
                 + c_3 / (1 + exp(-(control - v_3) / w_3)) + c_4 / (1 + exp(-(control - v_4) / w_4));
        v_i = V(i_p, i_n);
        v_q = V(q_p, q_n);
        // each tank a quarter cycle on: v^2 - s^2 is A^2 cos(2 w t) for v = A cos(w t)
        w_tank = 1 / sqrt(l * c_tank);
        s_i = ddt(v_i) / w_tank;
        s_q = ddt(v_q) / w_tank;

        // I tank
        I(i_p, i_n) <+ ddt(c_tank * v_i) + v_i / r_parallel + (a * v_i * v_i - b) * v_i
                       + k * (v_q * v_q - s_q * s_q) * v_i + V(current_i, vss);
        I(current_i, vss) <+ ddt(l * V(current_i, vss)) + r_series * V(current_i, vss) - v_i;

        // Q tank
        I(q_p, q_n) <+ ddt(c_tank * v_q) + v_q / r_parallel + (a * v_q * v_q - b) * v_q
                       + k * (v_i * v_i - s_i * s_i) * v_q + V(current_q, vss);
        I(current_q, vss) <+ ddt(l * V(current_q, vss)) + r_series * V(current_q, vss) - v_q;

        I(i_p, vss) <+ g_common * V(i_p, vss);
        I(i_n, vss) <+ g_common * V(i_n, vss);
        I(q_p, vss) <+ g_common * V(q_p, vss);
        I(q_n, vss) <+ g_common * V(q_n, vss);
    end
endmodule
