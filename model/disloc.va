// Under-voltage lockout and brown-out flag with ratio-set levels and continuous hysteresis.
`include "disciplines.vams"
`include "constants.vams"

module disloc(vdd, vss, trim4, trim3, trim2, trim1, trim0, vok, bod);
    inout vdd, vss, trim4, trim3, trim2, trim1, trim0, vok, bod;
    electrical vdd, vss, trim4, trim3, trim2, trim1, trim0, vok, bod;
    electrical state, stateb;

    // Every default that the model bench fits is its card at tt, written by scripts/model_defaults.py.

    // COMPOSITE DIODE AT THE CROSSING
    parameter real vf = 1.34444 from (0:2);           // V at tnom
    parameter real dvf_dt = -0.00347197 from (-1e-2:0); // V/K
    parameter real nf = 1.01527 from (0.5:2);         // I_c R2 / (V_T ln 8)
    parameter real mf = 3.12037 from [0:10);          // dV_F/d(ln I) over V_T
    parameter real tnom = 27;                         // C

    // DIVIDER, OHM
    parameter real r_h = 276448 from (0:inf);         // hysteresis segment
    parameter real r_s4 = 935599 from (0:inf);        // 16 steps, in while trim4 = 0
    parameter real r_s3 = 467811 from (0:inf);
    parameter real r_s2 = 233918 from (0:inf);
    parameter real r_s1 = 116962 from (0:inf);
    parameter real r_s0 = 58475.9 from (0:inf);
    parameter real r_t = 595316 from (0:inf);         // fixed part of the top
    parameter real r_a = 661923 from (0:inf);         // tap to tap2
    parameter real r_b = 5.80635e+06 from (0:inf);    // tap2 to vss

    // SUPPLY BRANCHES, OHM
    parameter real r_th = 333873 from (0:inf);        // twins, each in when its top segment is out
    parameter real r_t4 = 1.12982e+06 from (0:inf);
    parameter real r_t3 = 564912 from (0:inf);
    parameter real r_t2 = 282443 from (0:inf);
    parameter real r_t1 = 141223 from (0:inf);
    parameter real r_t0 = 70606 from (0:inf);
    parameter real r_1 = 6.73636e+06 from (0:inf);
    parameter real r_fh = 505378 from (0:inf);        // flag hysteresis, in while bod is high
    parameter real r_u4 = 1.49281e+06 from (0:inf);
    parameter real r_u3 = 746407 from (0:inf);
    parameter real r_u2 = 373181 from (0:inf);
    parameter real r_u1 = 186591 from (0:inf);
    parameter real r_u0 = 93297.2 from (0:inf);
    parameter real r_1b = 6.2616e+06 from (0:inf);
    parameter real r_2 = 552974 from (0:inf);
    parameter real r_2b = 552990 from (0:inf);

    // DECISIONS AND OUTPUTS
    parameter real v_off_rise = 0.00701752;           // V at vdd, vok's decision beyond the balance, in lockout
    parameter real v_off_fall = -0.00362669;          // released
    parameter real v_off_bo_fall = -0.0073135;        // V at vdd, the flag's decision, flag released
    parameter real v_off_bo_rise = 0.00429196;        // flag asserted
    parameter real v_hold = 2 from (0:inf);           // V, both outputs held in lockout below this
    parameter real width = 1e-4 from (0:inf);         // V, width of each decision
    parameter real tau_rise = 4.54781e-05 from (0:inf); // s, vok's release
    parameter real tau_fall = 4.78253e-05 from (0:inf); // s, vok's lockout
    parameter real tau_bo_rise = 5.16341e-05 from (0:inf); // s, the flag's release
    parameter real tau_bo_fall = 4.93387e-05 from (0:inf); // s, the flag's assertion
    parameter real tau_hold = 1e-6 from (0:inf);      // s, both outputs into lockout once held

    // TRIM PINS
    parameter real pin_trip = 0.468773 from (0:1);    // of vdd, the pin inverter's trip
    parameter real pin_width = 0.0787475 from (0:inf); // V
    parameter real k_keep = 3.2147e-06 from [0:inf);  // A/V2, keeper in triode
    parameter real v_keep = 1.84318;                  // V, keeper gate at which it stops conducting
    parameter real g_pin = 2.06909e-12 from [0:inf);  // S, leakage once the keeper is off

    // SUPPLY CURRENT
    parameter real iq_main = 3.25242;                 // per A of I1
    parameter real iq_main_lock = 1.02783;            // per A of I1 in lockout
    parameter real iq_flag = 0.447909;                // per A of I1'
    parameter real iq_flag_lock = 1.49112;            // per A of I1' while the flag path is in lockout
    parameter real g_iq = -7.43463e-09;               // S
    parameter real iq_stage = 2.17377e-08;            // A, first stage of vok's buffer close to the release
    parameter real iq_stage_b = -6.47875e-09;         // A, the flag's
    parameter real iq_lead = 0.12 from (0:inf);       // V below the rising threshold where that current is half
    parameter real iq_spread = 0.06 from (0:inf);     // V
    parameter real iq_lead_b = 0.12 from (0:inf);
    parameter real iq_spread_b = 0.06 from (0:inf);

    localparam real floor_share = 0.01;               // of I_c, where the log of V_F stops following a branch current
    localparam real positive_amps = 1e-9;             // A
    localparam real state_farads = 1e-6;              // F on each state node

    real supply, b4, b3, b2, b1, b0, released, released_b, flag_in;
    real top, bottom, total, supply_branch, flag_branch, thevenin, thevenin_b, mutual;
    real vf_now, log_slope, crossing, crossing_b, load, vth, vbo, hold, target, target_b;
    real main, flag, divider, stage, stage_b;

    analog function real level;
        input pin, rail, share, spread;
        real pin, rail, share, spread;
        level = 0.5 * (1 + tanh((pin - share * rail) / spread));
    endfunction

    analog function real positive;
        input value, scale;
        real value, scale;
        positive = max(value, 0.0) + scale * ln(1 + exp(-abs(value) / scale));
    endfunction

    // Current of a branch into a composite diode, V_F + log_slope ln(I/I_c), from its drive,
    // the source less V_F at the crossing. Three substitutions, because the log moves I by a few %.
    analog function real diode_branch;
        input drive, resistance, crossing, log_slope, floor_share;
        real drive, resistance, crossing, log_slope, floor_share, current;
        begin
            current = drive / resistance;
            current = (drive - log_slope * ln(sqrt(current * current + pow(floor_share * crossing, 2)) / crossing)) / resistance;
            current = (drive - log_slope * ln(sqrt(current * current + pow(floor_share * crossing, 2)) / crossing)) / resistance;
            diode_branch = (drive - log_slope * ln(sqrt(current * current + pow(floor_share * crossing, 2)) / crossing)) / resistance;
        end
    endfunction

    // Current into one trim pin: the keeper, whose gate is the pin inverter's output, and the leakage
    analog function real pin_current;
        input pin, rail, k_keep, v_keep, g_pin, pin_trip, pin_width;
        real pin, rail, k_keep, v_keep, g_pin, pin_trip, pin_width, overdrive, drain;
        begin
            overdrive = positive(rail * (1 - level(pin, rail, pin_trip, pin_width)) - v_keep, 0.05);
            drain = pin - positive(pin - overdrive, 0.05);
            pin_current = k_keep * (overdrive * drain - 0.5 * drain * drain) + g_pin * pin;
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        b4 = level(V(trim4, vss), supply, pin_trip, pin_width);
        b3 = level(V(trim3, vss), supply, pin_trip, pin_width);
        b2 = level(V(trim2, vss), supply, pin_trip, pin_width);
        b1 = level(V(trim1, vss), supply, pin_trip, pin_width);
        b0 = level(V(trim0, vss), supply, pin_trip, pin_width);

        // Each output state switches its own hysteresis segment, rh and th for vok and fh for bod,
        // so it holds itself: the positive feedback of the macro. fh follows bod = NAND(vok, vokb).
        released = V(state, vss);
        released_b = V(stateb, vss);
        flag_in = 1 - released * released_b;

        // DIVIDER AND BRANCHES
        top = r_h * (1 - released) + r_s4 * (1 - b4) + r_s3 * b3 + r_s2 * b2 + r_s1 * b1 + r_s0 * b0 + r_t;
        bottom = r_a + r_b;
        total = top + bottom;
        supply_branch = r_1 + r_th * released + r_t4 * b4 + r_t3 * (1 - b3) + r_t2 * (1 - b2) + r_t1 * (1 - b1) + r_t0 * (1 - b0);
        flag_branch = r_1b + r_fh * flag_in + r_u4 * b4 + r_u3 * (1 - b3) + r_u2 * (1 - b2) + r_u1 * (1 - b1) + r_u0 * (1 - b0);
        thevenin = top * bottom / total;
        thevenin_b = (top + r_a) * r_b / total;
        mutual = top * r_b / total;

        vf_now = vf + dvf_dt * ($temperature - `P_CELSIUS0 - tnom);
        log_slope = mf * $vt;
        crossing = nf * $vt * ln(8.0) / r_2;
        crossing_b = nf * $vt * ln(8.0) / r_2b;

        // RISING THRESHOLD
        // VDD_TH = N [V_F + ((R1 + R_th)/R2) n_F V_T ln 8] + I1' R_top R_b2/R_bot
        load = diode_branch(supply * r_b / total - mutual * crossing - vf_now, flag_branch + thevenin_b, crossing_b, log_slope, floor_share);
        vth = total / bottom * (vf_now + crossing * (supply_branch + thevenin)) + load * top * r_b / bottom;
        // d reaches the buffer's trip level a little beyond the current balance.
        vth = vth + v_off_rise * (1 - released) + v_off_fall * released;

        // FLAG LEVEL
        // V_BO = N2 [V_F + ((R1' + R_th2)/R2') n_F V_T ln 8] + I1 R_top
        load = diode_branch(supply * bottom / total - mutual * crossing_b - vf_now, supply_branch + thevenin, crossing, log_slope, floor_share);
        vbo = total / r_b * (vf_now + crossing_b * (flag_branch + thevenin_b)) + load * top;
        vbo = vbo + v_off_bo_rise * (1 - released_b) + v_off_bo_fall * released_b;

        // STATES
        hold = 0.5 * (1 + tanh((supply - v_hold) / 0.02));
        target = hold * 0.5 * (1 + tanh((supply - vth) / width));
        target_b = hold * 0.5 * (1 + tanh((supply - vbo) / width));
        // Below v_hold the clamps take both paths into lockout within a few us, far faster than a decision.
        I(state, vss) <+ state_farads * (V(state, vss) - target) / (hold * (tau_fall + (tau_rise - tau_fall) * target) + (1 - hold) * tau_hold);
        I(state, vss) <+ state_farads * ddt(V(state, vss));
        I(stateb, vss) <+ state_farads * (V(stateb, vss) - target_b) / (hold * (tau_bo_fall + (tau_bo_rise - tau_bo_fall) * target_b) + (1 - hold) * tau_hold);
        I(stateb, vss) <+ state_farads * ddt(V(stateb, vss));

        V(vok, vss) <+ supply * released;
        V(bod, vss) <+ supply * flag_in;

        // SUPPLY CURRENT
        // Both branch currents at this supply, each with the other's load on the divider
        flag = 0;
        main = positive(diode_branch(supply * bottom / total - mutual * flag - vf_now, supply_branch + thevenin, crossing, log_slope, floor_share), positive_amps);
        flag = positive(diode_branch(supply * r_b / total - mutual * main - vf_now, flag_branch + thevenin_b, crossing_b, log_slope, floor_share), positive_amps);
        main = positive(diode_branch(supply * bottom / total - mutual * flag - vf_now, supply_branch + thevenin, crossing, log_slope, floor_share), positive_amps);
        flag = positive(diode_branch(supply * r_b / total - mutual * main - vf_now, flag_branch + thevenin_b, crossing_b, log_slope, floor_share), positive_amps);
        main = positive(diode_branch(supply * bottom / total - mutual * flag - vf_now, supply_branch + thevenin, crossing, log_slope, floor_share), positive_amps);
        flag = positive(diode_branch(supply * r_b / total - mutual * main - vf_now, flag_branch + thevenin_b, crossing_b, log_slope, floor_share), positive_amps);
        divider = supply / total + main * bottom / total + flag * r_b / total;
        stage = (1 - released) * 0.5 * (1 + tanh((supply - vth + iq_lead) / iq_spread));
        stage_b = (1 - released_b) * 0.5 * (1 + tanh((supply - vbo + iq_lead_b) / iq_spread_b));
        I(vdd, vss) <+ divider + (iq_main + iq_main_lock * (1 - released)) * main + (iq_flag + iq_flag_lock * (1 - released_b)) * flag
            + g_iq * supply + iq_stage * stage + iq_stage_b * stage_b;

        // TRIM PINS
        I(trim4, vss) <+ pin_current(V(trim4, vss), supply, k_keep, v_keep, g_pin, pin_trip, pin_width);
        I(trim3, vss) <+ pin_current(V(trim3, vss), supply, k_keep, v_keep, g_pin, pin_trip, pin_width);
        I(trim2, vss) <+ pin_current(V(trim2, vss), supply, k_keep, v_keep, g_pin, pin_trip, pin_width);
        I(trim1, vss) <+ pin_current(V(trim1, vss), supply, k_keep, v_keep, g_pin, pin_trip, pin_width);
        I(trim0, vss) <+ pin_current(V(trim0, vss), supply, k_keep, v_keep, g_pin, pin_trip, pin_width);
    end
endmodule
