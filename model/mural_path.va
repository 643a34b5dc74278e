// ----------------------------------------------------------------------
// mural_path.va   behavioural model of the buffered path
// ----------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// ----------------------------------------------------------------------
// T-switch channel
// ----------------------------------------------------------------------
module mural_channel_model(in, mux, sel, link, vdd, vss);
    inout in, mux, sel, link, vdd, vss;
    electrical in, mux, sel, link, vdd, vss;

    // table levels, V
    parameter real level_low  = 0.1;
    parameter real level_high = 1.7;

    // on-resistance, ohm
    parameter real r_0 = 5e3 from (0:inf);
    parameter real r_1 = 5e3 from (0:inf);
    parameter real r_2 = 5e3 from (0:inf);
    parameter real r_3 = 5e3 from (0:inf);
    parameter real r_4 = 5e3 from (0:inf);
    parameter real r_5 = 5e3 from (0:inf);
    parameter real r_6 = 5e3 from (0:inf);
    parameter real r_7 = 5e3 from (0:inf);
    parameter real r_8 = 5e3 from (0:inf);

    // select transition width, V
    parameter real sel_width = 0.1 from (0:inf);

    // select input capacitance, F
    parameter real c_sel = 30e-15 from [0:inf);

    // Keeps an open channel from leaving its node without a DC path. The
    // real off-leakage is picoamperes and is not modelled.
    parameter real g_off = 1e-12 from [0:inf);

    real level, on, resistance, threshold;

`include "mural_table.vams"

    analog begin
        // level of the channel
        level = 0.5 * (V(in, vss) + V(mux, vss));

        // R(level)
        resistance = table9(level, level_low, level_high,
                            r_0, r_1, r_2, r_3, r_4, r_5, r_6, r_7, r_8);

        // on = 1 when sel and link are high, each smooth about VDD/2
        threshold = 0.5 * V(vdd, vss);
        on = 0.25 * (1.0 + tanh((V(sel, vss) - threshold) / sel_width))
                  * (1.0 + tanh((V(link, vss) - threshold) / sel_width));

        // i = v (on / R + g_off)
        I(in, mux) <+ V(in, mux) * (on / resistance + g_off);

        // select line load
        I(sel, vss) <+ c_sel * ddt(V(sel, vss));
    end
endmodule

// ----------------------------------------------------------------------
// Unity-gain buffer and mux node
// ----------------------------------------------------------------------
module mural_buffer_model(inp, inn, out, en, force_on, mute, vdd, vss);
    inout inp, inn, out, en, force_on, mute, vdd, vss;
    electrical inp, inn, out, en, force_on, mute, vdd, vss;
    electrical dominant, second, lag;

    // table levels, V
    parameter real level_low  = 0.1;
    parameter real level_high = 1.7;

    // mux node capacitance, F
    parameter real c_0 = 1e-12 from (0:inf);
    parameter real c_1 = 1e-12 from (0:inf);
    parameter real c_2 = 1e-12 from (0:inf);
    parameter real c_3 = 1e-12 from (0:inf);
    parameter real c_4 = 1e-12 from (0:inf);
    parameter real c_5 = 1e-12 from (0:inf);
    parameter real c_6 = 1e-12 from (0:inf);
    parameter real c_7 = 1e-12 from (0:inf);
    parameter real c_8 = 1e-12 from (0:inf);

    // input offset, V
    parameter real offset_0 = 0;
    parameter real offset_1 = 0;
    parameter real offset_2 = 0;
    parameter real offset_3 = 0;
    parameter real offset_4 = 0;
    parameter real offset_5 = 0;
    parameter real offset_6 = 0;
    parameter real offset_7 = 0;
    parameter real offset_8 = 0;

    // open-loop DC gain, V/V
    parameter real gain_0 = 1e4 from (1:inf);
    parameter real gain_1 = 1e4 from (1:inf);
    parameter real gain_2 = 1e4 from (1:inf);
    parameter real gain_3 = 1e4 from (1:inf);
    parameter real gain_4 = 1e4 from (1:inf);
    parameter real gain_5 = 1e4 from (1:inf);
    parameter real gain_6 = 1e4 from (1:inf);
    parameter real gain_7 = 1e4 from (1:inf);
    parameter real gain_8 = 1e4 from (1:inf);

    // gain-bandwidth product, Hz
    parameter real gbw_0 = 4e6 from (0:inf);
    parameter real gbw_1 = 4e6 from (0:inf);
    parameter real gbw_2 = 4e6 from (0:inf);
    parameter real gbw_3 = 4e6 from (0:inf);
    parameter real gbw_4 = 4e6 from (0:inf);
    parameter real gbw_5 = 4e6 from (0:inf);
    parameter real gbw_6 = 4e6 from (0:inf);
    parameter real gbw_7 = 4e6 from (0:inf);
    parameter real gbw_8 = 4e6 from (0:inf);

    // second pole, Hz
    parameter real second_0 = 20e6 from (0:inf);
    parameter real second_1 = 20e6 from (0:inf);
    parameter real second_2 = 20e6 from (0:inf);
    parameter real second_3 = 20e6 from (0:inf);
    parameter real second_4 = 20e6 from (0:inf);
    parameter real second_5 = 20e6 from (0:inf);
    parameter real second_6 = 20e6 from (0:inf);
    parameter real second_7 = 20e6 from (0:inf);
    parameter real second_8 = 20e6 from (0:inf);

    // slew rate, V/s
    parameter real slew_up   = 3e6 from (0:inf);
    parameter real slew_down = 3e6 from (0:inf);

    // differential input capacitance, F
    parameter real c_diff = 0.5e-12 from [0:inf);

    // input recovery after a large step, F and s
    parameter real c_slow   = 0.3e-12 from [0:inf);
    parameter real tau_slow = 150e-9 from (0:inf);

    // enable input capacitance, F
    parameter real c_en = 30e-15 from [0:inf);

    // output resistance while the output stage drives, ohm
    parameter real r_out = 1 from (0:inf);

    // force switch on-resistance, ohm, and control transition width, V
    parameter real r_force     = 10e3 from (0:inf);
    parameter real force_width = 0.1 from (0:inf);

    // Internal nodes only, so any value gives the same response.
    parameter real c_stage = 1e-12 from (0:inf);

    real level, charge, offset, gain, gbw, f_second;
    real gm, differential, limit, current;
    real threshold, drive, forced;

`include "mural_table.vams"

    analog begin
        // tables at the input level
        level    = V(inp, vss);
        charge   = integral9(level, level_low, level_high, c_0, c_1, c_2, c_3, c_4, c_5, c_6, c_7, c_8);
        offset   = table9(level, level_low, level_high,
                          offset_0, offset_1, offset_2, offset_3, offset_4,
                          offset_5, offset_6, offset_7, offset_8);
        gain     = table9(level, level_low, level_high,
                          gain_0, gain_1, gain_2, gain_3, gain_4, gain_5, gain_6, gain_7, gain_8);
        gbw      = table9(level, level_low, level_high,
                          gbw_0, gbw_1, gbw_2, gbw_3, gbw_4, gbw_5, gbw_6, gbw_7, gbw_8);
        f_second = table9(level, level_low, level_high,
                          second_0, second_1, second_2, second_3, second_4,
                          second_5, second_6, second_7, second_8);

        // Mux node, i = dq/dt with q the integral of C(v). The form C(v) dv/dt
        // made ngspice reject steps without end under the register's edges.
        I(inp, vss) <+ ddt(charge);

        // pair capacitance, bootstrapped while the loop holds inn to inp
        I(inp, inn) <+ c_diff * ddt(V(inp, inn));

        // After the output moves, the input draws c_slow dV/tau while a node
        // inside the input stage (the handover divider) relaxes with tau_slow.
        I(lag, vss) <+ c_stage * ddt(V(lag, vss)) + V(lag, out) * c_stage / tau_slow;
        I(inp, vss) <+ c_slow * V(out, lag) / tau_slow;

        // The enable only loads its line. The model is always on.
        I(en, vss) <+ c_en * ddt(V(en, vss));

        // input stage, gm = 2 pi GBW C
        gm = `M_TWO_PI * gbw * c_stage;
        differential = V(inp, inn) + offset;

        // i = I_max tanh(gm vd / I_max), I_max = SR C for each direction
        limit   = differential >= 0 ? slew_up * c_stage : slew_down * c_stage;
        current = limit * tanh(gm * differential / limit);

        // dominant pole, R = A / gm, so the pole sits at GBW / A
        I(dominant, vss) <+ -current;
        I(dominant, vss) <+ V(dominant, vss) * gm / gain;
        I(dominant, vss) <+ c_stage * ddt(V(dominant, vss));

        // second pole, unity gain
        I(second, vss) <+ V(second, dominant) * `M_TWO_PI * f_second * c_stage;
        I(second, vss) <+ c_stage * ddt(V(second, vss));

        // mute turns the output stage off, force_on closes the force switch
        threshold = 0.5 * V(vdd, vss);
        drive  = 0.5 * (1.0 - tanh((V(mute, vss) - threshold) / force_width));
        forced = 0.5 * (1.0 + tanh((V(force_on, vss) - threshold) / force_width));

        // The driving output is stiff. The load of the pad and tester is inside
        // the measured second pole, so it is not seen a second time here.
        I(out, vss) <+ V(out, second) * drive / r_out;
        I(inp, out) <+ V(inp, out) * forced / r_force;
    end
endmodule

// ----------------------------------------------------------------------
// Pad network
// ----------------------------------------------------------------------
module mural_pad_model(core, pad, vss);
    inout core, pad, vss;
    electrical core, pad, vss;

    // series resistance, ohm
    parameter real r_series = 250 from (0:inf);

    // capacitance at each side, F
    parameter real c_core = 50e-15 from [0:inf);
    parameter real c_pad  = 350e-15 from [0:inf);

    analog begin
        I(core, pad) <+ V(core, pad) / r_series;
        I(core, vss) <+ c_core * ddt(V(core, vss));
        I(pad, vss)  <+ c_pad * ddt(V(pad, vss));
    end
endmodule
