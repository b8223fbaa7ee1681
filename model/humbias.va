// Behavioural model of humbias, whose four sourcing outputs scale from the ACM core current.

`include "disciplines.vams"

module humbias(VDD, VSS, EN, RANGE, IOUT0, IOUT1, IOUT2, IOUT3);
    inout VDD, VSS, EN, RANGE, IOUT0, IOUT1, IOUT2, IOUT3;
    electrical VDD, VSS, EN, RANGE, IOUT0, IOUT1, IOUT2, IOUT3;
    electrical settle;  // lagged run state, 0 to 1 V

    // CORE
    parameter real i_sq = 136.0e-9 from (0:inf);    // A, n beta phit^2/2 of one NMOS unit in triode; tt here, the bench sets each corner's
    parameter real r_core = 1.6376 from (0:inf);    // I_SQ of the core over the single unit's, sizing tool's figure at tt
    parameter real s2 = 180.0 from (0:inf);         // W/L of M2, 70 units
    parameter real if2 = 5.988e-3 from (0:inf);     // root of G for the drawn K, M and D
    parameter real ref_units = 12 from (0:inf);     // mirror units that carry I_REF
    parameter real k1 = 2 from [0:inf);
    parameter real k2 = 1 from [0:inf);

    // SUPPLY AND LOAD
    parameter real ls = 5.24e-5;                    // 1/V, relative output change per volt of VDD; tt fit of the model bench
    parameter real g_out = -7.70e-5;                // 1/V, relative output change per volt of IOUT; tt fit of the model bench
    parameter real v_supply_nom = 1.8;
    parameter real v_nom = 0.9;                     // output voltage at which g_out adds nothing
    parameter real v_headroom = 0.05 from (0:inf);  // VDD - IOUT where an output starts to fall off
    parameter real v_run = 1.2;                     // VDD above which the core runs
    parameter real v_run_width = 0.05 from (0:inf);
    parameter real v_logic_width = 0.05 from (0:inf);
    parameter real tau0 = 16.4e-6 from (0:inf);     // s, start-up time constant of VBP

    // MISMATCH, SIGMAS IN PERCENT OR MV
    parameter real s_dvth12 = 3.072;                // %/mV
    parameter real sigma_dvth12 = 0.2197 from [0:inf);
    parameter real s_dvth34 = -3.072;               // %/mV
    parameter real sigma_dvth34 = 0.2647 from [0:inf);
    parameter real sigma_k1 = 0.087 from [0:inf);
    parameter real sigma_k2 = 0.371 from [0:inf);
    parameter real sigma_unit = 0.809 from [0:inf);
    parameter real group_a = 1 from (0:inf);        // units of an output at low range
    parameter real group_b = 9 from [0:inf);        // units added at high range

    // DRAWS, ONE SET PER INSTANCE
    (*type="instance"*) parameter real z_core = 0.0;
    (*type="instance"*) parameter real z0 = 0.0;
    (*type="instance"*) parameter real z1 = 0.0;
    (*type="instance"*) parameter real z2 = 0.0;
    (*type="instance"*) parameter real z3 = 0.0;

    real vdd, running, enabled, high, unit_count, state, i_ref, unit_current;
    real line, e_core, sigma_output;

    analog begin
        vdd = V(VDD, VSS);
        running = 0.5 * (1.0 + tanh((vdd - v_run) / v_run_width));
        enabled = 0.5 * (1.0 + tanh((V(EN, VSS) - 0.5 * vdd) / v_logic_width));
        high = 0.5 * (1.0 + tanh((V(RANGE, VSS) - 0.5 * vdd) / v_logic_width));

        // first-order lag, 1 S against tau0 F
        I(settle) <+ V(settle) - running * enabled;
        I(settle) <+ tau0 * ddt(V(settle));
        state = V(settle);

        i_ref = r_core * i_sq * s2 * if2;
        unit_count = group_a + group_b * high;
        line = 1.0 + ls * (vdd - v_supply_nom);
        e_core = 0.01 * z_core * sqrt(pow(s_dvth12 * sigma_dvth12, 2) + pow(s_dvth34 * sigma_dvth34, 2)
                                      + pow(sigma_k1, 2) + pow(sigma_k2, 2));
        sigma_output = 0.01 * sigma_unit / sqrt(unit_count);
        unit_current = i_ref / ref_units * unit_count * line * state;

        I(VDD, IOUT0) <+ unit_current * (1.0 + g_out * (V(IOUT0, VSS) - v_nom))
                         * (1.0 + e_core + sigma_output * z0) * tanh(V(VDD, IOUT0) / v_headroom);
        I(VDD, IOUT1) <+ unit_current * (1.0 + g_out * (V(IOUT1, VSS) - v_nom))
                         * (1.0 + e_core + sigma_output * z1) * tanh(V(VDD, IOUT1) / v_headroom);
        I(VDD, IOUT2) <+ unit_current * (1.0 + g_out * (V(IOUT2, VSS) - v_nom))
                         * (1.0 + e_core + sigma_output * z2) * tanh(V(VDD, IOUT2) / v_headroom);
        I(VDD, IOUT3) <+ unit_current * (1.0 + g_out * (V(IOUT3, VSS) - v_nom))
                         * (1.0 + e_core + sigma_output * z3) * tanh(V(VDD, IOUT3) / v_headroom);

        // core branches, (1 + k1 + k2) I_REF from the supply
        I(VDD, VSS) <+ (1.0 + k1 + k2) * i_ref * line * state * tanh(vdd / v_headroom);
    end
endmodule
