// Behavioural model of humbias, whose four sourcing outputs scale from the ACM core current.

`include "disciplines.vams"

module humbias(VDD, VSS, EN, RANGE, TCOMP, IOUT0, IOUT1, IOUT2, IOUT3);
    inout VDD, VSS, EN, RANGE, TCOMP, IOUT0, IOUT1, IOUT2, IOUT3;
    electrical VDD, VSS, EN, RANGE, TCOMP, IOUT0, IOUT1, IOUT2, IOUT3;
    electrical settle;  // lagged run state, 0 to 1 V

    // CORE
    parameter real i_sq = 136.0e-9 from (0:inf);    // A, n beta phit^2/2 of one NMOS unit in triode; tt here, the bench sets each corner's
    parameter real r_core = 1.6376 from (0:inf);    // I_SQ of the core over the single unit's, sizing tool's figure at tt
    parameter real s2 = 180.0 from (0:inf);         // W/L of M2, 70 units
    parameter real if2 = 5.988e-3 from (0:inf);     // root of G for the drawn K, M and D
    parameter real ref_units = 12 from (0:inf);     // mirror units that carry I_REF
    parameter real k1 = 2 from [0:inf);
    parameter real k2 = 1 from [0:inf);

    // COMPENSATED BRANCH, TCOMP = 1
    parameter real rp_units = 7 from (0:inf);       // mirror units that feed the G1 replica
    parameter real rn_units = 3 from (0:inf);       // core NMOS units of the replica diode
    parameter real x_units = 6 from (0:inf);
    parameter real x_ratio = 0.55125 from (0:inf);  // W/L of one X unit over that of the core unit
    parameter real blend_units = 4 from [0:inf);    // mirror units on VBP subtracted at VBPT
    parameter real vbpt_units = 6 from (0:inf);     // mirror units of the VBPT diode
    parameter real dvt = 9.98e-3;                   // V, VT of the core unit less that of X; tt fit of the model bench
    parameter real n_x = 1.574 from (0:inf);        // slope factor of the core unit at the replica's current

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
    parameter real sigma_rp = 0.37 from [0:inf);         // replica feed against the diode branch
    parameter real sigma_vt_rn = 0.274 from [0:inf);     // mV, the replica's NMOS units
    parameter real sigma_vt_x = 0.1438 from [0:inf);     // mV, the X units
    parameter real sigma_blend = 0.449 from [0:inf);     // blend against the diode branch
    parameter real sigma_unit_tc = 0.839 from [0:inf);   // output unit against the VBPT diode
    parameter real group_a = 1 from (0:inf);        // units of an output at low range
    parameter real group_b = 9 from [0:inf);        // units added at high range

    // DRAWS, ONE SET PER INSTANCE
    (*type="instance"*) parameter real z_core = 0.0;
    (*type="instance"*) parameter real z0 = 0.0;
    (*type="instance"*) parameter real z1 = 0.0;
    (*type="instance"*) parameter real z2 = 0.0;
    (*type="instance"*) parameter real z3 = 0.0;
    (*type="instance"*) parameter real z_tc = 0.0;

    real vdd, running, enabled, high, compensated, unit_count, state, i_ref, i_unit, line;
    real i_replica, i_x, i_blend, i_t, weight_x, weight_blend, e_core, e_tc;
    real sigma_output, sigma_output_tc, plain_current, compensated_current;

    analog begin
        vdd = V(VDD, VSS);
        running = 0.5 * (1.0 + tanh((vdd - v_run) / v_run_width));
        enabled = 0.5 * (1.0 + tanh((V(EN, VSS) - 0.5 * vdd) / v_logic_width));
        high = 0.5 * (1.0 + tanh((V(RANGE, VSS) - 0.5 * vdd) / v_logic_width));
        compensated = 0.5 * (1.0 + tanh((V(TCOMP, VSS) - 0.5 * vdd) / v_logic_width));

        // first-order lag, 1 S against tau0 F
        I(settle) <+ V(settle) - running * enabled;
        I(settle) <+ tau0 * ddt(V(settle));
        state = V(settle);

        i_ref = r_core * i_sq * s2 * if2;
        i_unit = i_ref / ref_units;
        unit_count = group_a + group_b * high;
        line = 1.0 + ls * (vdd - v_supply_nom);
        e_core = 0.01 * z_core * sqrt(pow(s_dvth12 * sigma_dvth12, 2) + pow(s_dvth34 * sigma_dvth34, 2)
                                      + pow(sigma_k1, 2) + pow(sigma_k2, 2));
        sigma_output = 0.01 * sigma_unit / sqrt(unit_count);

        // VBPT DIODE
        i_replica = rp_units * i_unit / rn_units;
        i_x = i_replica * x_ratio * exp(dvt / (n_x * $vt));
        i_blend = blend_units * i_unit;
        i_t = x_units * i_x - i_blend;

        // The blend subtracts, so the branch's errors grow by I_X / I_T. A blend at or above
        // I_X leaves the VBPT diode without current, and the mode's outputs at zero.
        if (i_t > 0.0) begin
            weight_x = x_units * i_x / i_t;
            weight_blend = i_blend / i_t;
            e_tc = z_tc * sqrt(pow(0.01 * weight_x * sigma_rp, 2)
                               + pow(1.0e-3 * weight_x * sqrt(pow(sigma_vt_rn, 2) + pow(sigma_vt_x, 2)) / (n_x * $vt), 2)
                               + pow(0.01 * weight_blend * sigma_blend, 2));
        end else begin
            i_t = 0.0;
            e_tc = 0.0;
        end
        sigma_output_tc = 0.01 * sigma_unit_tc / sqrt(unit_count);

        // OUTPUT BANK
        plain_current = (1.0 - compensated) * i_unit * unit_count * line * state;
        compensated_current = compensated * i_t / vbpt_units * unit_count * line * state;

        I(VDD, IOUT0) <+ (1.0 + g_out * (V(IOUT0, VSS) - v_nom)) * tanh(V(VDD, IOUT0) / v_headroom)
                         * (plain_current * (1.0 + e_core + sigma_output * z0)
                            + compensated_current * (1.0 + e_core + e_tc + sigma_output_tc * z0));
        I(VDD, IOUT1) <+ (1.0 + g_out * (V(IOUT1, VSS) - v_nom)) * tanh(V(VDD, IOUT1) / v_headroom)
                         * (plain_current * (1.0 + e_core + sigma_output * z1)
                            + compensated_current * (1.0 + e_core + e_tc + sigma_output_tc * z1));
        I(VDD, IOUT2) <+ (1.0 + g_out * (V(IOUT2, VSS) - v_nom)) * tanh(V(VDD, IOUT2) / v_headroom)
                         * (plain_current * (1.0 + e_core + sigma_output * z2)
                            + compensated_current * (1.0 + e_core + e_tc + sigma_output_tc * z2));
        I(VDD, IOUT3) <+ (1.0 + g_out * (V(IOUT3, VSS) - v_nom)) * tanh(V(VDD, IOUT3) / v_headroom)
                         * (plain_current * (1.0 + e_core + sigma_output * z3)
                            + compensated_current * (1.0 + e_core + e_tc + sigma_output_tc * z3));

        // core branches, (1 + k1 + k2) I_REF, and with TCOMP = 1 the replica and X
        I(VDD, VSS) <+ ((1.0 + k1 + k2) * i_ref + compensated * (rp_units * i_unit + x_units * i_x))
                       * line * state * tanh(vdd / v_headroom);
    end
endmodule
