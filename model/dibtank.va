`include "constants.vams"
`include "disciplines.vams"

module dibtank_model(vaon, vss, vtune, en, code0, code1, code2, code3, fdiv);
    inout vaon, vss, vtune, en, code0, code1, code2, code3, fdiv;
    electrical vaon, vss, vtune, en, code0, code1, code2, code3, fdiv;
    electrical phase, woken;        // internal states, cycles and units of t_start

    // TANK, PER SIDE
    parameter real l_tank = 1e-9 from (0:inf);
    parameter real c_fixed = 1.30e-12 from (0:inf);
    parameter real c_bit0 = 47e-15 from [0:inf);
    parameter real c_bit1 = 94e-15 from [0:inf);
    parameter real c_bit2 = 188e-15 from [0:inf);
    parameter real c_bit3 = 376e-15 from [0:inf);
    parameter real var_low0 = 5e-15;
    parameter real var_low15 = 15e-15;
    parameter real var_high0 = 150e-15;
    parameter real var_high15 = 200e-15;
    parameter real t_start = 15e-9 from (0:inf);

    localparam real vtune_low = 0.5;
    localparam real vtune_mid = 0.9;
    localparam real vtune_high = 1.3;
    localparam real bit_width = 0.02;       // V, logic input threshold spread
    localparam real edge_gain = 4.0;        // sharpness of fdiv
    localparam real r_out = 10.0;
    localparam real sleep_rate = 1e3;       // woken falls this many times faster than it rises
    localparam real phase_scale = 1e-9;     // s, keeps the phase current near 1 A

    real level, code_bit0, code_bit1, code_bit2, code_bit3, enabled;
    real bank, share, var_low, var_high, reach_high, reach_low, c_tank, f_tank;
    real climb, gate, wave;

    analog begin
        // INPUTS AS BITS
        level = V(vaon, vss) / 2;
        code_bit0 = 0.5 * (1 + tanh((V(code0, vss) - level) / bit_width));
        code_bit1 = 0.5 * (1 + tanh((V(code1, vss) - level) / bit_width));
        code_bit2 = 0.5 * (1 + tanh((V(code2, vss) - level) / bit_width));
        code_bit3 = 0.5 * (1 + tanh((V(code3, vss) - level) / bit_width));
        enabled = 0.5 * (1 + tanh((V(en, vss) - level) / bit_width));

        // BANK
        bank = code_bit0 * c_bit0 + code_bit1 * c_bit1 + code_bit2 * c_bit2 + code_bit3 * c_bit3;
        share = bank / (c_bit0 + c_bit1 + c_bit2 + c_bit3);

        // VARACTOR
        var_low = var_low0 + (var_low15 - var_low0) * share;
        var_high = var_high0 + (var_high15 - var_high0) * share;
        reach_high = min(max((V(vtune, vss) - vtune_mid) / (vtune_high - vtune_mid), 0.0), 1.0);
        reach_low = min(max((vtune_mid - V(vtune, vss)) / (vtune_mid - vtune_low), 0.0), 1.0);

        // FREQUENCY
        c_tank = c_fixed + bank + var_high * reach_high - var_low * reach_low;
        f_tank = 1 / (2 * `M_PI * sqrt(l_tank * c_tank));

        // START-UP
        // woken climbs one unit per t_start while en is high, levels off near 2 and falls fast
        // while en is low. The operating point is asleep with zero phase, so every run starts
        // with a full t_start. ngspice's transient operating point is not "static" to OSDI,
        // so time zero is tested as well.
        climb = 0.5 * (1 - tanh((V(woken) - 2) / 0.1));
        gate = 0.5 * (1 + tanh((V(woken) - 1) / 0.02));
        if (analysis("static") || $abstime <= 0) begin
            I(woken) <+ V(woken);
            I(phase) <+ V(phase);
        end else begin
            I(woken) <+ ddt(V(woken)) * t_start;
            I(woken) <+ -enabled * climb + (1 - enabled) * sleep_rate * V(woken);
            I(phase) <+ ddt(V(phase)) * phase_scale;
            I(phase) <+ -gate * f_tank * phase_scale;
        end

        // OUTPUT
        wave = 0.5 * (1 + tanh(edge_gain * sin(2 * `M_PI * V(phase) / 16)));
        I(fdiv, vss) <+ (V(fdiv, vss) - gate * V(vaon, vss) * wave) / r_out;
    end
endmodule
