// ============================================================================
// nevrflx.va    behavioural model of the reflex front end
// ============================================================================
// Signals are differential voltages. The bench fits every parameter from
// block runs of the transistor netlist at the same corner. Each path is a
// gain k times second-order sections (c0 + c1 p + c2 p^2)/(r0 + r1 p + p^2)
// in p = s/(2 pi f0), built from integrator states, because OpenVAF has no
// Laplace operator.

`include "constants.vams"
`include "disciplines.vams"

module nevrflx_model(rf_p, rf_n, lo_p, lo_n, if_p, if_n, vdd, vss);
    inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, vdd, vss;
    electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, vdd, vss;

    // section states and noise nodes
    electrical hp_a, hp_b, rf_a, rf_b, rf2_a, rf2_b, if_a, if_b, rg1_a, rg1_b, rg2_a, rg2_b, ret_a, ret_b;
    electrical noise_rf, noise_mix, noise_if;

    // ports
    parameter real r_in   = 100    from (0:inf);   // antenna, differential
    parameter real r_cm   = 10k    from (0:inf);   // antenna common mode to vss
    parameter real r_lo   = 3k     from (0:inf);   // each LO pin to vlo_cm
    parameter real vlo_cm = 0.6;
    parameter real r_out  = 1      from (0:inf);   // each IF pin
    parameter real vif_cm = 0.5;
    parameter real idd    = 9m     from [0:inf);

    // band centres
    parameter real f_rf   = 900M   from (0:inf);
    parameter real f_if   = 100M   from (0:inf);

    // antenna to gate, 900 MHz
    parameter real a_rf   = 3      from (0:inf);   // gate per available antenna voltage

    // gate to mixer input: a second-order high-pass (Q 0.7071, unit gain at
    // f_rf) that holds the returned IF off the mixer, then two sections, the
    // second unity by default
    parameter real rf_hp  = 1M     from (0:inf);
    parameter real rf_k   = 3;
    parameter real rf1_c0 = 1, rf1_c1 = 0, rf1_c2 = 0;
    parameter real rf1_r0 = 1      from (0:inf);
    parameter real rf1_r1 = 0.3    from (0:inf);
    parameter real rf2_c0 = 1, rf2_c1 = 0.3, rf2_c2 = 1;
    parameter real rf2_r0 = 1      from (0:inf);
    parameter real rf2_r1 = 0.3    from (0:inf);

    // shared lna device
    parameter real k3     = 0;                     // 1/V^2 on the gate, positive compresses
    parameter real kx     = 0;                     // 1/V^2, RF gain lost to the IF output swing
    parameter real ko     = 0;                     // 1/V^2 on the IF output, positive compresses

    // mixer
    parameter real k_mix  = 1      from (0:inf);   // output per input with the switch fully over
    parameter real k3_mix = 0;                     // 1/V^2 on the mixer input, positive compresses
    parameter real v_sw   = 50m    from (0:inf);   // differential LO voltage that switches the quad

    // mixer output to return output, low-pass scaled to g_ret at f_if
    parameter real g_ret  = 0.5    from (0:inf);
    parameter real f_ret  = 300M   from (0:inf);
    parameter real q_ret  = 0.7071 from (0:inf);

    // return output to gate, two sections
    parameter real rg_k   = 1;
    parameter real rg1_c0 = 1, rg1_c1 = 0, rg1_c2 = 0;
    parameter real rg1_r0 = 1      from (0:inf);
    parameter real rg1_r1 = 0.3    from (0:inf);
    parameter real rg2_c0 = 1, rg2_c1 = 0, rg2_c2 = 0;
    parameter real rg2_r0 = 1      from (0:inf);
    parameter real rg2_r1 = 0.3    from (0:inf);

    // gate to lna IF output, and the buffer into the IF load
    parameter real if_k   = 10;
    parameter real if_c0  = 1, if_c1 = 0, if_c2 = 0;
    parameter real if_r0  = 1      from (0:inf);
    parameter real if_r1  = 0.4    from (0:inf);
    parameter real g_buf  = 0.7;

    // white noise, V^2/Hz referred to each pass input
    parameter real sn_rf  = 0      from [0:inf);   // RF pass, at the gate
    parameter real sn_mix = 0      from [0:inf);   // mixer, at its input
    parameter real sn_if  = 0      from [0:inf);   // IF pass, at its output

    real w_rf, w_hp, u_hp, g_hp, w_if, w_ret, x_ret, h_ret, gain_ret;
    real v_ant, v_ret, v_rg1, v_rf1, v_rf_hp, v_gate, v_lna, v_if, v_rf_in, v_if_in, v_mix_in, v_mix_lin, v_mix_out, v_out;

    analog begin
        w_rf  = `M_TWO_PI * f_rf;
        w_hp  = `M_TWO_PI * rf_hp;
        u_hp  = f_rf / rf_hp;
        g_hp  = sqrt(pow(1 - u_hp * u_hp, 2) + pow(u_hp / 0.7071, 2)) / (u_hp * u_hp);
        w_if  = `M_TWO_PI * f_if;
        w_ret = `M_TWO_PI * f_ret;
        x_ret    = f_if / f_ret;
        h_ret    = 1 / sqrt(pow(1 - x_ret * x_ret, 2) + pow(x_ret / q_ret, 2));
        gain_ret = g_ret / h_ret;

        // ports
        I(rf_p, rf_n) <+ V(rf_p, rf_n) / r_in;
        I(rf_p, vss)  <+ V(rf_p, vss) / r_cm;
        I(rf_n, vss)  <+ V(rf_n, vss) / r_cm;
        I(lo_p, vss)  <+ (V(lo_p, vss) - vlo_cm) / r_lo;
        I(lo_n, vss)  <+ (V(lo_n, vss) - vlo_cm) / r_lo;
        I(vdd, vss)   <+ idd;

        // noise nodes, 1 S each
        I(noise_rf)  <+ V(noise_rf);
        I(noise_rf)  <+ white_noise(sn_rf, "rf_pass");
        I(noise_mix) <+ V(noise_mix);
        I(noise_mix) <+ white_noise(sn_mix, "mixer");
        I(noise_if)  <+ V(noise_if);
        I(noise_if)  <+ white_noise(sn_if, "if_pass");

        // return to gate
        v_ret = gain_ret * V(ret_a);
        I(rg1_a) <+ ddt(V(rg1_a)) / w_if - V(rg1_b);
        I(rg1_b) <+ ddt(V(rg1_b)) / w_if - (v_ret - rg1_r0 * V(rg1_a) - rg1_r1 * V(rg1_b));
        v_rg1 = rg1_c0 * V(rg1_a) + rg1_c1 * V(rg1_b)
              + rg1_c2 * (v_ret - rg1_r0 * V(rg1_a) - rg1_r1 * V(rg1_b));
        I(rg2_a) <+ ddt(V(rg2_a)) / w_if - V(rg2_b);
        I(rg2_b) <+ ddt(V(rg2_b)) / w_if - (v_rg1 - rg2_r0 * V(rg2_a) - rg2_r1 * V(rg2_b));

        // shared lna, one cubic on the summed gate voltage
        v_ant  = V(rf_p, rf_n);
        v_gate = a_rf * v_ant
               + rg_k * (rg2_c0 * V(rg2_a) + rg2_c1 * V(rg2_b)
                         + rg2_c2 * (v_rg1 - rg2_r0 * V(rg2_a) - rg2_r1 * V(rg2_b)));
        v_lna  = v_gate - k3 * v_gate * v_gate * v_gate;

        // IF pass, whose output swing at the shared drain moves the
        // device's Vds, so the RF gain falls with its square. Its noise is
        // added at the buffer, because OpenVAF fails on a noise node that
        // reaches kx.
        v_if_in = v_lna;
        I(if_a) <+ ddt(V(if_a)) / w_if - V(if_b);
        I(if_b) <+ ddt(V(if_b)) / w_if - (v_if_in - if_r0 * V(if_a) - if_r1 * V(if_b));
        v_if = if_k * (if_c0 * V(if_a) + if_c1 * V(if_b)
                       + if_c2 * (v_if_in - if_r0 * V(if_a) - if_r1 * V(if_b)));
        v_rf_in = v_lna * (1 - kx * v_if * v_if) + V(noise_rf);

        // RF pass
        I(hp_a) <+ ddt(V(hp_a)) / w_hp - V(hp_b);
        I(hp_b) <+ ddt(V(hp_b)) / w_hp - (v_rf_in - V(hp_a) - V(hp_b) / 0.7071);
        v_rf_hp = g_hp * (v_rf_in - V(hp_a) - V(hp_b) / 0.7071);
        I(rf_a) <+ ddt(V(rf_a)) / w_rf - V(rf_b);
        I(rf_b) <+ ddt(V(rf_b)) / w_rf - (v_rf_hp - rf1_r0 * V(rf_a) - rf1_r1 * V(rf_b));
        v_rf1 = rf1_c0 * V(rf_a) + rf1_c1 * V(rf_b)
              + rf1_c2 * (v_rf_hp - rf1_r0 * V(rf_a) - rf1_r1 * V(rf_b));
        I(rf2_a) <+ ddt(V(rf2_a)) / w_rf - V(rf2_b);
        I(rf2_b) <+ ddt(V(rf2_b)) / w_rf - (v_rf1 - rf2_r0 * V(rf2_a) - rf2_r1 * V(rf2_b));

        // mixer, its own cubic and a tanh switch
        v_mix_in  = rf_k * (rf2_c0 * V(rf2_a) + rf2_c1 * V(rf2_b)
                            + rf2_c2 * (v_rf1 - rf2_r0 * V(rf2_a) - rf2_r1 * V(rf2_b)))
                  + V(noise_mix);
        v_mix_lin = v_mix_in - k3_mix * v_mix_in * v_mix_in * v_mix_in;
        v_mix_out = k_mix * tanh(V(lo_p, lo_n) / v_sw) * v_mix_lin;

        // return low-pass
        I(ret_a) <+ ddt(V(ret_a)) / w_ret - V(ret_b);
        I(ret_b) <+ ddt(V(ret_b)) / w_ret + V(ret_a) + V(ret_b) / q_ret - v_mix_out;

        // buffer
        v_out = g_buf * (v_if - ko * v_if * v_if * v_if + V(noise_if));
        I(if_p, vss) <+ (V(if_p, vss) - vif_cm - v_out / 2) / r_out;
        I(if_n, vss) <+ (V(if_n, vss) - vif_cm + v_out / 2) / r_out;
    end
endmodule
