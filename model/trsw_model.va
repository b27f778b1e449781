`include "constants.vams"
`include "disciplines.vams"

module trsw_model(ant, tx, rx, mode, speed, rst_n, vdd, vddl, vss);
    inout ant, tx, rx, vss;
    input mode, speed, rst_n, vdd, vddl;
    electrical ant, tx, rx, mode, speed, rst_n, vdd, vddl, vss;

    // arm nodes between the blocks
    electrical tx_a, tx_b, rx_a, rx_b, sh_a, sh_b;

    // filtered control, 0 off and 1 on
    electrical tx_state, rx_state;

    // blocks
    parameter real c_block_tx = 12.0e-12 from (0:inf);
    parameter real c_block_rx = 12.0e-12 from (0:inf);
    parameter real c_block_sh = 10.0e-12 from (0:inf);

    // series element between the blocks: conductance g and capacitance c, on and off
    parameter real g_tx_on = 0.075 from [0:inf);
    parameter real c_tx_on = 60e-15;
    parameter real g_tx_off = 1.5e-5 from [0:inf);
    parameter real c_tx_off = 41e-15;
    parameter real g_rx_on = 0.08 from [0:inf);
    parameter real c_rx_on = 66e-15;
    parameter real g_rx_off = 1.4e-5 from [0:inf);
    parameter real c_rx_off = 44e-15;
    parameter real g_sh_on = 3.6e-3 from [0:inf);
    parameter real c_sh_on = 0;
    parameter real g_sh_off = 3e-6 from [0:inf);
    parameter real c_sh_off = 1.1e-15;

    // each arm end to vss, on and off: a is the end at tx, ant and rx for the three arms
    parameter real ga_tx_on = 1e-4, ca_tx_on = 950e-15, gb_tx_on = 1.3e-3, cb_tx_on = 950e-15;
    parameter real ga_tx_off = 3e-4, ca_tx_off = 835e-15, gb_tx_off = 2.4e-4, cb_tx_off = 430e-15;
    parameter real ga_rx_on = 1e-4, ca_rx_on = 1005e-15, gb_rx_on = 1.4e-3, cb_rx_on = 1008e-15;
    parameter real ga_rx_off = 3e-4, ca_rx_off = 882e-15, gb_rx_off = 2.5e-4, cb_rx_off = 450e-15;
    parameter real ga_sh_on = 2e-4, ca_sh_on = 184e-15, gb_sh_on = 2.4e-4, cb_sh_on = 190e-15;
    parameter real ga_sh_off = 1.3e-4, ca_sh_off = 130e-15, gb_sh_off = 1.3e-4, cb_sh_off = 136e-15;

    // fall of the on tx channel's conductance with its own voltage and with its potential against the substrate
    parameter real k_ds3 = 0 from [0:inf);
    parameter real k_sb3 = 0 from [0:inf);
    parameter real k_sb5 = 0;

    // control response time constants and the filter capacitor
    parameter real tau_normal = 100e-9 from (0:inf);
    parameter real tau_fast = 10e-9 from (0:inf);
    parameter real c_control = 1e-12 from (0:inf);

    real v_ref, mode_high, speed_high, reset_high, tx_target, rx_target, r_control;
    real s_tx, s_rx, s_sh, v_ds, v_sb, sb_width, sb_share, fall, g_channel, x;
    real g_tx, c_tx, ga_tx, ca_tx, gb_tx, cb_tx;
    real g_rx, c_rx, ga_rx, ca_rx, gb_rx, cb_rx;
    real g_sh, c_sh, ga_sh, ca_sh, gb_sh, cb_sh;

    analog begin
        // logic inputs against half of vddl, 5% of vddl wide
        v_ref = max(V(vddl, vss), 0.1);
        mode_high = 0.5 * (1 + tanh((V(mode, vss) - 0.5 * v_ref) / (0.05 * v_ref)));
        speed_high = 0.5 * (1 + tanh((V(speed, vss) - 0.5 * v_ref) / (0.05 * v_ref)));
        reset_high = 0.5 * (1 + tanh((V(rst_n, vss) - 0.5 * v_ref) / (0.05 * v_ref)));
        tx_target = reset_high * mode_high;
        rx_target = reset_high * (1 - mode_high);

        // rc control filter
        r_control = (tau_normal + speed_high * (tau_fast - tau_normal)) / c_control;
        I(tx_state, vss) <+ (V(tx_state, vss) - tx_target) / r_control + ddt(c_control * V(tx_state, vss));
        I(rx_state, vss) <+ (V(rx_state, vss) - rx_target) / r_control + ddt(c_control * V(rx_state, vss));
        s_tx = min(max(V(tx_state, vss), 0), 1);
        s_rx = min(max(V(rx_state, vss), 0), 1);
        s_sh = 1 - s_rx;

        // each element moves from its off to its on value with the state
        g_tx = g_tx_off + s_tx * (g_tx_on - g_tx_off);
        c_tx = c_tx_off + s_tx * (c_tx_on - c_tx_off);
        ga_tx = ga_tx_off + s_tx * (ga_tx_on - ga_tx_off);
        ca_tx = ca_tx_off + s_tx * (ca_tx_on - ca_tx_off);
        gb_tx = gb_tx_off + s_tx * (gb_tx_on - gb_tx_off);
        cb_tx = cb_tx_off + s_tx * (cb_tx_on - cb_tx_off);
        g_rx = g_rx_off + s_rx * (g_rx_on - g_rx_off);
        c_rx = c_rx_off + s_rx * (c_rx_on - c_rx_off);
        ga_rx = ga_rx_off + s_rx * (ga_rx_on - ga_rx_off);
        ca_rx = ca_rx_off + s_rx * (ca_rx_on - ca_rx_off);
        gb_rx = gb_rx_off + s_rx * (gb_rx_on - gb_rx_off);
        cb_rx = cb_rx_off + s_rx * (cb_rx_on - cb_rx_off);
        g_sh = g_sh_off + s_sh * (g_sh_on - g_sh_off);
        c_sh = c_sh_off + s_sh * (c_sh_on - c_sh_off);
        ga_sh = ga_sh_off + s_sh * (ga_sh_on - ga_sh_off);
        ca_sh = ca_sh_off + s_sh * (ca_sh_on - ca_sh_off);
        gb_sh = gb_sh_off + s_sh * (gb_sh_on - gb_sh_off);
        cb_sh = cb_sh_off + s_sh * (cb_sh_on - cb_sh_off);

        // tx channel compression
        // Two softplus floors, each 2% of its own scale wide, bound the fall far beyond the fitted range and
        // leave that range untouched: the substrate share never turns negative with a negative k_sb5, and the
        // channel never turns active.
        v_ds = V(tx_a, tx_b);
        v_sb = 0.5 * (V(tx_a, vss) + V(tx_b, vss));
        sb_width = 0.02 * max(k_sb3, 1e-15);
        x = (k_sb3 + k_sb5 * v_sb * v_sb) / sb_width;
        sb_share = sb_width * (max(x, 0) + ln(1 + exp(-abs(x))));
        fall = s_tx * (k_ds3 * v_ds * v_ds + sb_share * v_sb * v_sb);
        x = (1 - fall / max(g_tx, 1e-12)) / 0.02;
        g_channel = 0.02 * g_tx * (max(x, 0) + ln(1 + exp(-abs(x))));

        // tx arm, tx to ant
        I(tx, tx_a) <+ ddt(c_block_tx * V(tx, tx_a));
        I(tx_a, tx_b) <+ g_channel * V(tx_a, tx_b) + ddt(c_tx * V(tx_a, tx_b));
        I(tx_a, tx_b) <+ white_noise(4 * `P_K * $temperature * g_tx, "tx series");
        I(tx_a, vss) <+ ga_tx * V(tx_a, vss) + ddt(ca_tx * V(tx_a, vss));
        I(tx_a, vss) <+ white_noise(4 * `P_K * $temperature * max(ga_tx, 0), "tx end a");
        I(tx_b, vss) <+ gb_tx * V(tx_b, vss) + ddt(cb_tx * V(tx_b, vss));
        I(tx_b, vss) <+ white_noise(4 * `P_K * $temperature * max(gb_tx, 0), "tx end b");
        I(tx_b, ant) <+ ddt(c_block_tx * V(tx_b, ant));

        // rx arm, ant to rx
        I(ant, rx_a) <+ ddt(c_block_rx * V(ant, rx_a));
        I(rx_a, rx_b) <+ g_rx * V(rx_a, rx_b) + ddt(c_rx * V(rx_a, rx_b));
        I(rx_a, rx_b) <+ white_noise(4 * `P_K * $temperature * g_rx, "rx series");
        I(rx_a, vss) <+ ga_rx * V(rx_a, vss) + ddt(ca_rx * V(rx_a, vss));
        I(rx_a, vss) <+ white_noise(4 * `P_K * $temperature * max(ga_rx, 0), "rx end a");
        I(rx_b, vss) <+ gb_rx * V(rx_b, vss) + ddt(cb_rx * V(rx_b, vss));
        I(rx_b, vss) <+ white_noise(4 * `P_K * $temperature * max(gb_rx, 0), "rx end b");
        I(rx_b, rx) <+ ddt(c_block_rx * V(rx_b, rx));

        // shunt arm, rx to vss
        I(rx, sh_a) <+ ddt(c_block_sh * V(rx, sh_a));
        I(sh_a, sh_b) <+ g_sh * V(sh_a, sh_b) + ddt(c_sh * V(sh_a, sh_b));
        I(sh_a, sh_b) <+ white_noise(4 * `P_K * $temperature * g_sh, "shunt series");
        I(sh_a, vss) <+ ga_sh * V(sh_a, vss) + ddt(ca_sh * V(sh_a, vss));
        I(sh_a, vss) <+ white_noise(4 * `P_K * $temperature * max(ga_sh, 0), "shunt end a");
        I(sh_b, vss) <+ gb_sh * V(sh_b, vss) + ddt(cb_sh * V(sh_b, vss));
        I(sh_b, vss) <+ white_noise(4 * `P_K * $temperature * max(gb_sh, 0), "shunt end b");
        I(sh_b, vss) <+ ddt(c_block_sh * V(sh_b, vss));
    end
endmodule
