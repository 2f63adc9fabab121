// -----------------------------------------------------------------------------
// pocna_channel.va: behavioural model of one Pocna channel
// -----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// EKV interpolation ln^2(1 + e^(x/2)), written so that it cannot overflow
`define SOFT(x) ((x) > 0 ? (x) / 2 + ln(1 + exp(-(x) / 2)) : ln(1 + exp((x) / 2)))
`define EKV(x) (`SOFT(x) * `SOFT(x))
`define EKV_SLOPE(x) (`SOFT(x) / (1 + exp(-(x) / 2)))

module pocna_channel(inp, inn, outp, outn, en, fs, vdd, vss);
    inout inp, inn, outp, outn, en, fs, vdd, vss;
    electrical inp, inn, outp, outn, en, fs, vdd, vss;
    electrical xp, xn, tp, tn, cm, awake;

    // ---- Capacitance of the core's signal nets ------------------------------
    // Per side, from the core's netlist. "cross" joins a net of one side to a
    // net of the other; "gnd" is every other net, taken as AC ground at VCM.
    parameter real c_in_x         = 2.3e-12 from [0:inf);   // C1
    parameter real c_x_t          = 0.2e-12 from [0:inf);   // C2
    parameter real c_t_out_cross  = 0.2e-12 from [0:inf);   // C3
    parameter real c_t_gnd        = 1.6e-12 from [0:inf);   // C4
    parameter real c_in_t         = 0 from [0:inf);
    parameter real c_in_out       = 0 from [0:inf);
    parameter real c_x_out        = 0 from [0:inf);
    parameter real c_t_out        = 0 from [0:inf);
    parameter real c_in_x_cross   = 0 from [0:inf);
    parameter real c_in_t_cross   = 0 from [0:inf);
    parameter real c_in_out_cross = 0 from [0:inf);
    parameter real c_x_t_cross    = 0 from [0:inf);
    parameter real c_x_out_cross  = 0 from [0:inf);
    parameter real c_in_in        = 0 from [0:inf);
    parameter real c_x_x          = 0 from [0:inf);
    parameter real c_t_t          = 0 from [0:inf);
    parameter real c_out_out      = 0 from [0:inf);
    parameter real c_in_gnd       = 0 from [0:inf);
    parameter real c_x_gnd        = 0 from [0:inf);
    parameter real c_out_gnd      = 0 from [0:inf);

    // ---- OTA and CMFB -------------------------------------------------------
    // Each output sources gm*vid/2, limited to isat, into ro and c_ota_out.
    parameter real gm        = 100e-6 from (0:inf);
    parameter real isat      = 4e-6   from (0:inf);
    parameter real ro        = 30e6   from (0:inf);
    parameter real c_ota_in  = 0.5e-12 from [0:inf);
    parameter real c_ota_out = 0.2e-12 from [0:inf);
    parameter real g_cmfb    = 100e-6 from (0:inf);
    parameter real vcm       = 0.9;
    parameter real v_low     = 0.2;
    parameter real v_high    = 1.6;
    parameter real g_clamp   = 1e-3   from (0:inf);
    parameter real v_clamp   = 0.01   from (0:inf);

    // Input-referred differential noise density: sv_white + sv_flicker/f^sv_exponent
    parameter real sv_white    = 1e-15 from [0:inf);
    parameter real sv_flicker  = 1e-12 from [0:inf);
    parameter real sv_exponent = 1     from [0.2:2];

    // ---- Pseudo-resistors and their gate bias -------------------------------
    // G0 at VCM follows the DAC code. The large-signal law is the EKV form of
    // the series pair with its well at VCM, from a DC sweep of one pair.
    parameter integer trim    = 4 from [0:15];
    parameter real g_pr_zero  = 20e-15 from (0:inf);
    parameter real g_pr_step  = 17e-15 from [0:inf);
    parameter real v_slope    = 0.03  from (0:inf);
    parameter real v_pinch    = 0.3;
    parameter real g_pr_texp  = 0;
    parameter real g_junction = 2e-15 from [0:inf);
    parameter real e_junction = 0.6   from [0:inf);
    parameter real g_switch   = 1e-6  from (0:inf);
    parameter real t_ref      = 27;
    parameter integer pr_noise = 1 from [0:1];

    // ---- Supply and power-down ----------------------------------------------
    parameter real idd_on    = 20e-6 from [0:inf);
    parameter real idd_off   = 5e-9  from [0:inf);
    parameter real tau_wake  = 10e-6 from (0:inf);
    parameter real v_logic   = 0.02  from (0:inf);

    real kelvin, kelvin_ref, ratio_t, slope, g0, g_j, u0, i0;
    real s_fs, gm_on, isat_on, vid, iout, vocm;
    real ub, ua, ipr, gnoise;

    analog function real pair_current;
        input va, vb, i0, u0, slope, pinch;
        real va, vb, i0, u0, slope, pinch, xa, xb;
        begin
            xa = (va - pinch) / slope;
            xb = (vb - pinch) / slope;
            pair_current = i0 * (`EKV(xb) - `EKV(xa)) / `EKV(u0);
        end
    endfunction

    analog function real pair_noise_conductance;
        input va, vb, g0, u0, slope, pinch;
        real va, vb, g0, u0, slope, pinch, xa, xb;
        begin
            xa = (va - pinch) / slope;
            xb = (vb - pinch) / slope;
            pair_noise_conductance = g0 * (`EKV(xa) + `EKV(xb)) / (2 * `EKV(u0));
        end
    endfunction

    analog begin
        // ---- Temperature laws ----
        kelvin     = $temperature;
        kelvin_ref = t_ref + `P_CELSIUS0;
        ratio_t    = kelvin / kelvin_ref;
        slope      = v_slope * ratio_t;
        g0         = (g_pr_zero + g_pr_step * trim) * pow(ratio_t, g_pr_texp);
        g_j        = g_junction * exp(e_junction / `P_K * `P_Q * (1 / kelvin_ref - 1 / kelvin));
        u0         = -v_pinch / slope;
        i0         = g0 * slope * `EKV(u0) / `EKV_SLOPE(u0);

        // ---- Power-down state and fast-settle ----
        V(cm, vss) <+ vcm;
        I(awake, vss) <+ V(awake, vss) - 1 / (1 + exp(-(V(en, vss) - V(vdd, vss) / 2) / v_logic));
        I(awake, vss) <+ ddt(tau_wake * V(awake, vss));
        s_fs = 1 / (1 + exp(-(V(fs, vss) - V(vdd, vss) / 2) / v_logic));
        I(vdd, vss) <+ idd_off + (idd_on - idd_off) * V(awake, vss);

        // ---- Capacitance ----
        I(inp, xp) <+ ddt(c_in_x * V(inp, xp));
        I(inn, xn) <+ ddt(c_in_x * V(inn, xn));
        I(xp, tp) <+ ddt(c_x_t * V(xp, tp));
        I(xn, tn) <+ ddt(c_x_t * V(xn, tn));
        I(tp, outn) <+ ddt(c_t_out_cross * V(tp, outn));
        I(tn, outp) <+ ddt(c_t_out_cross * V(tn, outp));
        I(tp, cm) <+ ddt(c_t_gnd * V(tp, cm));
        I(tn, cm) <+ ddt(c_t_gnd * V(tn, cm));

        I(inp, tp) <+ ddt(c_in_t * V(inp, tp));
        I(inn, tn) <+ ddt(c_in_t * V(inn, tn));
        I(inp, outp) <+ ddt(c_in_out * V(inp, outp));
        I(inn, outn) <+ ddt(c_in_out * V(inn, outn));
        I(xp, outp) <+ ddt(c_x_out * V(xp, outp));
        I(xn, outn) <+ ddt(c_x_out * V(xn, outn));
        I(tp, outp) <+ ddt(c_t_out * V(tp, outp));
        I(tn, outn) <+ ddt(c_t_out * V(tn, outn));
        I(inp, xn) <+ ddt(c_in_x_cross * V(inp, xn));
        I(inn, xp) <+ ddt(c_in_x_cross * V(inn, xp));
        I(inp, tn) <+ ddt(c_in_t_cross * V(inp, tn));
        I(inn, tp) <+ ddt(c_in_t_cross * V(inn, tp));
        I(inp, outn) <+ ddt(c_in_out_cross * V(inp, outn));
        I(inn, outp) <+ ddt(c_in_out_cross * V(inn, outp));
        I(xp, tn) <+ ddt(c_x_t_cross * V(xp, tn));
        I(xn, tp) <+ ddt(c_x_t_cross * V(xn, tp));
        I(xp, outn) <+ ddt(c_x_out_cross * V(xp, outn));
        I(xn, outp) <+ ddt(c_x_out_cross * V(xn, outp));
        I(inp, inn) <+ ddt(c_in_in * V(inp, inn));
        I(xp, xn) <+ ddt(c_x_x * V(xp, xn));
        I(tp, tn) <+ ddt(c_t_t * V(tp, tn));
        I(outp, outn) <+ ddt(c_out_out * V(outp, outn));
        I(inp, cm) <+ ddt(c_in_gnd * V(inp, cm));
        I(inn, cm) <+ ddt(c_in_gnd * V(inn, cm));
        I(xp, cm) <+ ddt((c_x_gnd + c_ota_in) * V(xp, cm));
        I(xn, cm) <+ ddt((c_x_gnd + c_ota_in) * V(xn, cm));
        I(outp, cm) <+ ddt((c_out_gnd + c_ota_out) * V(outp, cm));
        I(outn, cm) <+ ddt((c_out_gnd + c_ota_out) * V(outn, cm));

        // ---- OTA ----
        gm_on   = gm * V(awake, vss);
        isat_on = isat * V(awake, vss) + 1e-15;
        vid     = V(xp, xn);
        iout    = isat_on * tanh(gm_on * vid / (2 * isat_on));
        I(cm, outp) <+ iout;
        I(outn, cm) <+ iout;
        I(outp, cm) <+ V(outp, cm) / ro;
        I(outn, cm) <+ V(outn, cm) / ro;
        I(outn, outp) <+ white_noise(pow(gm_on / 2, 2) * sv_white * ratio_t, "ota_white");
        I(outn, outp) <+ flicker_noise(pow(gm_on / 2, 2) * sv_flicker, sv_exponent, "ota_flicker");

        // CMFB, and the output stage's swing limits
        vocm = (V(outp, cm) + V(outn, cm)) / 2;
        I(outp, cm) <+ g_cmfb * V(awake, vss) * vocm;
        I(outn, cm) <+ g_cmfb * V(awake, vss) * vocm;
        I(outp, vss) <+ g_clamp * v_clamp * (`SOFT((V(outp, vss) - v_high) / v_clamp * 2)
                                           - `SOFT((v_low - V(outp, vss)) / v_clamp * 2));
        I(outn, vss) <+ g_clamp * v_clamp * (`SOFT((V(outn, vss) - v_high) / v_clamp * 2)
                                           - `SOFT((v_low - V(outn, vss)) / v_clamp * 2));

        // ---- Pseudo-resistors, junctions and fast-settle switches ----
        // Feedback pairs from each output to the opposite X, tee pairs from T to VCM
        ua  = V(xp, cm);
        ub  = V(outn, cm);
        ipr = pair_current(ua, ub, i0, u0, slope, v_pinch);
        I(outn, xp) <+ ipr + g_switch * s_fs * V(outn, xp);
        gnoise = pair_noise_conductance(ua, ub, g0, u0, slope, v_pinch);
        I(outn, xp) <+ white_noise(4 * `P_K * kelvin * gnoise * pr_noise, "pr_feedback");

        ua  = V(xn, cm);
        ub  = V(outp, cm);
        ipr = pair_current(ua, ub, i0, u0, slope, v_pinch);
        I(outp, xn) <+ ipr + g_switch * s_fs * V(outp, xn);
        gnoise = pair_noise_conductance(ua, ub, g0, u0, slope, v_pinch);
        I(outp, xn) <+ white_noise(4 * `P_K * kelvin * gnoise * pr_noise, "pr_feedback");

        ua  = V(tp, cm);
        ipr = pair_current(ua, 0, i0, u0, slope, v_pinch);
        I(cm, tp) <+ ipr + g_switch * s_fs * V(cm, tp);
        gnoise = pair_noise_conductance(ua, 0, g0, u0, slope, v_pinch);
        I(cm, tp) <+ white_noise(4 * `P_K * kelvin * gnoise * pr_noise, "pr_tee");

        ua  = V(tn, cm);
        ipr = pair_current(ua, 0, i0, u0, slope, v_pinch);
        I(cm, tn) <+ ipr + g_switch * s_fs * V(cm, tn);
        gnoise = pair_noise_conductance(ua, 0, g0, u0, slope, v_pinch);
        I(cm, tn) <+ white_noise(4 * `P_K * kelvin * gnoise * pr_noise, "pr_tee");

        // Zero-bias junctions of X and T to the VCM well
        I(xp, cm) <+ g_j * V(xp, cm) + white_noise(4 * `P_K * kelvin * g_j * pr_noise, "junction");
        I(xn, cm) <+ g_j * V(xn, cm) + white_noise(4 * `P_K * kelvin * g_j * pr_noise, "junction");
        I(tp, cm) <+ g_j * V(tp, cm) + white_noise(4 * `P_K * kelvin * g_j * pr_noise, "junction");
        I(tn, cm) <+ g_j * V(tn, cm) + white_noise(4 * `P_K * kelvin * g_j * pr_noise, "junction");
    end
endmodule
