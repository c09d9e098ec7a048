// Towlo tank and core model

`include "constants.vams"
`include "disciplines.vams"

// Tank and core
// The defaults are the model bench's fit at tt (r_coil at code 3). The coil is L and R in series with its own capacitance across them. The
// bank adds one equal unit per code step. The active part (core, bias,
// buffers, detector and routes) is a tanh current with a linear loss and a
// capacitance that grows with the square and fourth power of the voltage.
module towlo_osc(tp, tn, code0, code1, code2, vss);
    inout tp, tn;
    input code0, code1, code2, vss;
    electrical tp, tn, code0, code1, code2, vss;
    electrical coil;

    parameter real l_coil = 1.818e-09 from (0:inf);
    parameter real r_coil = 2.443 from [0:inf);
    parameter real c_coil = 2.393e-13 from [0:inf);
    parameter real c_bank = 9.812e-13 from [0:inf);
    parameter real c_unit = 1.357e-13 from [0:inf);
    parameter real g_bank = 0.0001217 from [0:inf);
    parameter real g_unit = 4.452e-05 from [0:inf);
    parameter real c_active = 4.933e-13 from [0:inf);
    parameter real c_active2 = 7.946e-13;
    parameter real c_active4 = -1.73e-13;
    parameter real g_active = 0.005276;
    parameter real g_core = 0.01699 from (0:inf);
    parameter real i_lim = 0.008721 from (0:inf);
    parameter real v_logic = 0.9;
    parameter real v_soft = 0.02 from (0:inf);

    real code, vd, il;

    analog begin
        code = 0.5 * (1 + tanh((V(code0, vss) - v_logic) / v_soft))
             + 1.0 * (1 + tanh((V(code1, vss) - v_logic) / v_soft))
             + 2.0 * (1 + tanh((V(code2, vss) - v_logic) / v_soft));
        vd = V(tp, tn);

        // coil
        // The coil current is the voltage of an internal node (1 A per volt),
        // so that every contribution is a current.
        il = V(coil);
        I(tp, tn) <+ il;
        I(coil) <+ l_coil * ddt(il) + r_coil * il - vd;
        I(tp, tn) <+ c_coil * ddt(vd);

        // bank
        I(tp, tn) <+ ddt((c_bank + code * c_unit) * vd);
        I(tp, tn) <+ (g_bank + code * g_unit) * vd;

        // active part
        I(tp, tn) <+ ddt(c_active * vd + c_active2 * pow(vd, 3) / 3 + c_active4 * pow(vd, 5) / 5);
        I(tp, tn) <+ g_active * vd - i_lim * tanh(g_core * vd / i_lim);
    end
endmodule

// Divided clock from the same tank
// The phase is integrated at the tank's frequency over 16, so that a long
// self-test window steps at the divided clock, not at the tank's. The
// amplitude is where the tanh's describing function, on 16 points, cancels
// the tank's loss, and it sets the active capacitance. The phase node has no
// DC path, so a deck that uses this module skips the operating point (uic).
module towlo_divclk(divclk, en, code0, code1, code2, vdd, vss);
    output divclk;
    input en, code0, code1, code2, vdd, vss;
    electrical divclk, en, code0, code1, code2, vdd, vss;
    electrical phase;

    parameter real l_coil = 1.818e-09 from (0:inf);
    parameter real r_coil = 2.443 from [0:inf);
    parameter real c_coil = 2.393e-13 from [0:inf);
    parameter real c_bank = 9.812e-13 from [0:inf);
    parameter real c_unit = 1.357e-13 from [0:inf);
    parameter real g_bank = 0.0001217 from [0:inf);
    parameter real g_unit = 4.452e-05 from [0:inf);
    parameter real c_active = 4.933e-13 from [0:inf);
    parameter real c_active2 = 7.946e-13;
    parameter real c_active4 = -1.73e-13;
    parameter real g_active = 0.005276;
    parameter real g_core = 0.01699 from (0:inf);
    parameter real i_lim = 0.008721 from (0:inf);
    parameter real v_logic = 0.9;
    parameter real v_soft = 0.02 from (0:inf);
    parameter real sharpness = 8 from (0:inf);
    parameter real r_out = 100 from (0:inf);

    real code, enabled, omega, g_tank, low, high, amplitude, drive, capacitance, omega_sq, f_div, level;
    integer step, point;

    analog begin
        code = 0.5 * (1 + tanh((V(code0, vss) - v_logic) / v_soft))
             + 1.0 * (1 + tanh((V(code1, vss) - v_logic) / v_soft))
             + 2.0 * (1 + tanh((V(code2, vss) - v_logic) / v_soft));
        enabled = 0.5 * (1 + tanh((V(en, vss) - v_logic) / v_soft));

        // tank loss at the small-signal frequency
        omega = 1 / sqrt(l_coil * (c_coil + c_active + c_bank + code * c_unit));
        g_tank = r_coil / (r_coil * r_coil + pow(omega * l_coil, 2))
               + g_bank + code * g_unit + g_active;

        // bisect for the amplitude
        low = 1e-4;
        high = 10;
        for (step = 0; step < 50; step = step + 1) begin
            amplitude = 0.5 * (low + high);
            drive = 0;
            for (point = 0; point < 16; point = point + 1)
                drive = drive + sin(`M_PI * (point + 0.5) / 16)
                      * tanh(g_core * amplitude * sin(`M_PI * (point + 0.5) / 16) / i_lim);
            if (2 * i_lim * drive / (16 * amplitude) > g_tank)
                low = amplitude;
            else
                high = amplitude;
        end

        // zero-phase frequency with the active capacitance at that amplitude
        capacitance = c_coil + c_bank + code * c_unit + c_active
                    + c_active2 * pow(amplitude, 2) / 4 + c_active4 * pow(amplitude, 4) / 8;
        omega_sq = 1 / (l_coil * capacitance) - pow(r_coil / l_coil, 2);
        f_div = sqrt(max(omega_sq, 0)) / (2 * `M_PI * 16);

        // phase in divided cycles
        I(phase) <+ 1e-9 * (ddt(V(phase)) - enabled * f_div);

        // square output through r_out
        level = 0.5 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
        I(divclk, vss) <+ (V(divclk, vss) - enabled * level * V(vdd, vss)) / r_out;
    end
endmodule
