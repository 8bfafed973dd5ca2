// Under-voltage lockout with a ratio-set threshold and continuous hysteresis.
`include "disciplines.vams"
`include "constants.vams"

module disloc(vdd, vss, trim4, trim3, trim2, trim1, trim0, vok);
    inout vdd, vss, trim4, trim3, trim2, trim1, trim0, vok;
    electrical vdd, vss, trim4, trim3, trim2, trim1, trim0, vok;
    electrical state;

    // COMPOSITE DIODE AT THE CROSSING
    parameter real vf = 1.344 from (0:2);             // V at tnom
    parameter real dvf_dt = -3.47e-3 from (-1e-2:0);  // V/K
    parameter real nf = 1.0 from (0.5:2);            // I_c R2 / (V_T ln 8)
    parameter real tnom = 27.0;                       // C

    // RESISTORS, OHM
    parameter real r_h = 246e3 from (0:inf);          // hysteresis segment
    parameter real r_s4 = 788e3 from (0:inf);         // 16 steps, in while trim4 = 0
    parameter real r_s3 = 394e3 from (0:inf);
    parameter real r_s2 = 197e3 from (0:inf);
    parameter real r_s1 = 98.5e3 from (0:inf);
    parameter real r_s0 = 49.3e3 from (0:inf);
    parameter real r_t = 602e3 from (0:inf);          // fixed part of the top
    parameter real r_bot = 6.28e6 from (0:inf);
    parameter real r_th = 157e3 from (0:inf);         // twins, each in when its segment is out
    parameter real r_t4 = 502e3 from (0:inf);
    parameter real r_t3 = 251e3 from (0:inf);
    parameter real r_t2 = 125e3 from (0:inf);
    parameter real r_t1 = 62.7e3 from (0:inf);
    parameter real r_t0 = 31.3e3 from (0:inf);
    parameter real r_1 = 8.57e6 from (0:inf);
    parameter real r_2 = 553e3 from (0:inf);

    // DECISION AND OUTPUT
    parameter real v_off_rise = 0.0;                  // V at vdd, decision beyond the balance, in lockout
    parameter real v_off_fall = 0.0;                  // V at vdd, released
    parameter real v_hold = 2.0 from (0:inf);         // V, vok held low below this
    parameter real width = 1e-4 from (0:inf);         // V, width of the decision
    parameter real tau = 1e-6 from (0:inf);           // s, output time constant
    parameter real r_pin = 1e6 from (0:inf);          // trim pin pull-down

    real supply, b4, b3, b2, b1, b0, released, top, supply_branch, thevenin;
    real n, k, bracket, vth, hold, target;

    analog function real level;
        input pin, rail;
        real pin, rail;
        level = 0.5 * (1 + tanh((pin - 0.5 * rail) / 0.05));
    endfunction

    analog begin
        supply = V(vdd, vss);
        b4 = level(V(trim4, vss), supply);
        b3 = level(V(trim3, vss), supply);
        b2 = level(V(trim2, vss), supply);
        b1 = level(V(trim1, vss), supply);
        b0 = level(V(trim0, vss), supply);

        // The output state shorts the hysteresis segment and brings in its twin, so it
        // lowers N and holds itself: the positive feedback of the macro.
        released = V(state, vss);

        // DIVIDER AND SUPPLY BRANCH
        top = r_h * (1 - released) + r_s4 * (1 - b4) + r_s3 * b3 + r_s2 * b2 + r_s1 * b1 + r_s0 * b0 + r_t;
        supply_branch = r_1 + r_th * released + r_t4 * b4 + r_t3 * (1 - b3) + r_t2 * (1 - b2) + r_t1 * (1 - b1) + r_t0 * (1 - b0);
        thevenin = top * r_bot / (top + r_bot);
        n = (top + r_bot) / r_bot;
        k = (supply_branch + thevenin) / r_2;

        // THRESHOLD
        // VDD_TH = N [V_F + ((R1 + R_th)/R2) n_F V_T ln 8]
        bracket = vf + dvf_dt * ($temperature - `P_CELSIUS0 - tnom) + k * nf * $vt * ln(8.0);
        // d reaches the buffer's trip level a little beyond the current balance.
        vth = n * bracket + v_off_rise * (1 - released) + v_off_fall * released;

        hold = 0.5 * (1 + tanh((supply - v_hold) / 0.02));
        target = hold * 0.5 * (1 + tanh((supply - vth) / width));
        I(state, vss) <+ V(state, vss) - target;
        I(state, vss) <+ tau * ddt(V(state, vss));

        V(vok, vss) <+ supply * V(state, vss);
        I(vdd, vss) <+ supply / (top + r_bot);
        I(trim4, vss) <+ V(trim4, vss) / r_pin;
        I(trim3, vss) <+ V(trim3, vss) / r_pin;
        I(trim2, vss) <+ V(trim2, vss) / r_pin;
        I(trim1, vss) <+ V(trim1, vss) / r_pin;
        I(trim0, vss) <+ V(trim0, vss) / r_pin;
    end
endmodule
