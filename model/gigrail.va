// Gigrail large-signal model, fitted per corner by model/fit.py

`include "constants.vams"
`include "disciplines.vams"

module gigrail_va(ref, sense, out, ib, pd, t4, t3, t2, t1, t0, vdd, vss);
    inout ref, sense, out, ib, pd, t4, t3, t2, t1, t0, vdd, vss;
    electrical ref, sense, out, ib, pd, t4, t3, t2, t1, t0, vdd, vss;
    electrical gate, zc;

    // error amplifier
    parameter real g_m1 = 116e-6 from (0:inf);
    parameter real i_tail = 20e-6 from (0:inf);
    parameter real r_ea = 5e6 from (0:inf);
    parameter real g_dd = 0.0;
    parameter real v_dd0 = 1.2 from (0:inf);
    parameter real v_os = -20e-3;
    parameter real w_0 = 1.25e-3;
    parameter real w_1 = 2.5e-3;
    parameter real w_2 = 5e-3;
    parameter real w_3 = 10e-3;
    parameter real w_4 = 20e-3;

    // gate node and compensation
    parameter real c_g = 5e-12 from (0:inf);
    parameter real c_gd = 0.9e-12 from [0:inf);
    parameter real c_c = 15e-12 from (0:inf);
    parameter real r_z = 3e3 from (0:inf);

    // pass device, EKV form with DIBL and channel-length modulation
    parameter real i_s = 20e-3 from (0:inf);
    parameter real v_t = 0.4;
    parameter real n = 1.3 from (0:inf);
    parameter real sigma = 0.0;
    parameter real lambda = 0.1 from [0:inf);

    // output
    parameter real c_o = 50e-12 from (0:inf);
    parameter real r_b = 12e3 from (0:inf);

    // bias pin load, only so that ib has a defined level
    parameter real r_ib = 40e3 from (0:inf);

    // power-down: the start clamp, a 2 um/0.13 um PMOS fully on, is 0.8 to 1.2 kOhm over the corners
    parameter real r_clamp = 1e3 from (0:inf);

    // keeps channel-length modulation positive in reverse, without a kink at V_SD = 0
    localparam real v_small = 1e-3;

    // pd switches smoothly over about 40 mV, which helps convergence on its edges. Beyond 0.4 V
    // from the threshold the tanh rounds to exactly 1, so with pd low the fitted model is unchanged.
    localparam real v_pd_edge = 20e-3;

    real v_half, v_trim, active, v_d, u_t, v_sg, v_sd, v_p, f_source, f_drain, i_d;

    analog begin
        u_t = $vt;

        // trim code: static pins, read against half of vdd
        v_half = 0.5 * V(vdd, vss);
        v_trim = w_0 * (V(t0, vss) > v_half ? 1.0 : 0.0)
               + w_1 * (V(t1, vss) > v_half ? 1.0 : 0.0)
               + w_2 * (V(t2, vss) > v_half ? 1.0 : 0.0)
               + w_3 * (V(t3, vss) > v_half ? 1.0 : 0.0)
               + w_4 * (V(t4, vss) > v_half ? 1.0 : 0.0);

        // 1 with pd low, 0 in power-down
        active = 0.5 * (1 - tanh((V(pd, vss) - v_half) / v_pd_edge));

        // EA: transconductor limited to the tail current, output resistance to vdd
        v_d = V(sense, ref) - v_os - v_trim;
        I(vdd, gate) <+ active * i_tail * tanh(g_m1 * v_d / i_tail);
        I(vdd, gate) <+ active * V(vdd, gate) / r_ea;

        // The output does not follow vdd exactly; v_os holds at the fit's supply level v_dd0.
        I(vdd, gate) <+ active * g_dd * (V(vdd, vss) - v_dd0);

        // start clamp, with no tail to pull against in power-down
        I(vdd, gate) <+ (1 - active) * V(vdd, gate) / r_clamp;

        // gate capacitance, its gate-drain part to out
        I(vdd, gate) <+ (c_g - c_gd) * ddt(V(vdd, gate));
        I(gate, out) <+ c_gd * ddt(V(gate, out));

        // Miller capacitor with nulling resistor
        I(gate, zc) <+ V(gate, zc) / r_z;
        I(zc, out) <+ c_c * ddt(V(zc, out));

        // pass device
        v_sg = V(vdd, gate);
        v_sd = V(vdd, out);
        v_p = v_sg - v_t + sigma * v_sd;
        f_source = pow(ln(1 + exp(v_p / (2 * n * u_t))), 2);
        f_drain = pow(ln(1 + exp((v_p - n * v_sd) / (2 * n * u_t))), 2);
        i_d = i_s * (f_source - f_drain) * (1 + lambda * sqrt(v_sd * v_sd + v_small * v_small));
        I(vdd, out) <+ i_d;

        // output capacitor and bleed
        I(out, vss) <+ V(out, vss) / r_b;
        I(out, vss) <+ c_o * ddt(V(out, vss));

        I(ib, vss) <+ V(ib, vss) / r_ib;
    end
endmodule
