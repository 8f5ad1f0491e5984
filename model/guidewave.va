// ============================================================================
// guidewave.va    Behavioural model of the guidewave front end
// ============================================================================
// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod
// and absdelay but gives wrong results with them. Every stage below is a
// gain with its poles, each pole a node x with tau dx/dt + x = u. Signal
// nodes hold volts, except sink, which holds the sinks' current in amperes.

`include "disciplines.vams"

module guidewave_model(ina, inb, outp, outn);
    inout ina, inb, outp, outn;
    electrical ina, inb, outp, outn;
    electrical yd, yc, front1, front2, mid, gain, loadp, loadn;
    electrical sena, senb, fltp, fltn, sink;

    // ------------------------------------------------------------------------
    // Input stages, as their admittance: differential and common mode
    // ------------------------------------------------------------------------
    parameter real g0_d   = 0.063     from (0:inf);   // S at DC
    parameter real ginf_d = 0.074     from (0:inf);   // S above the drain pole
    parameter real tau_d  = 20e-12    from (0:inf);
    parameter real c_d    = 1.0e-12   from [0:inf);
    parameter real g0_c   = 0.039     from (0:inf);
    parameter real ginf_c = 0.053     from (0:inf);
    parameter real tau_c  = 18e-12    from (0:inf);
    parameter real c_c    = 0.9e-12   from [0:inf);

    // ------------------------------------------------------------------------
    // Gain chain, differential
    // ------------------------------------------------------------------------
    // Input stages and first pair to midp - midn, over ina - inb:
    // a_1 (1 + s tz_1) / (1 + s t0_1 / q_1 + (s t0_1)^2). Then the second pair.
    parameter real a_1    = 11.9;
    parameter real t0_1   = 35e-12    from (0:inf);
    parameter real q_1    = 0.6       from (0:inf);
    parameter real tz_1   = 2e-12;
    parameter real a_2    = 1.8;
    parameter real tp_2   = 36e-12    from (0:inf);

    // ------------------------------------------------------------------------
    // Open-drain buffer and the other loads on each output
    // ------------------------------------------------------------------------
    parameter real gm_b   = 0.056     from [0:inf);   // differential S
    parameter real go_b   = 3.5e-3    from [0:inf);
    parameter real co_b   = 0.17e-12  from [0:inf);
    parameter real idle   = 7.9e-3    from [0:inf);   // A a side
    parameter real out_q  = 0.79;                     // V at the idle current
    parameter real cx     = 0.15e-12  from [0:inf);   // shunt
    parameter real gx     = 0.5e-3    from [0:inf);   // series branch
    parameter real tau_x  = 1e-9      from (0:inf);

    // ------------------------------------------------------------------------
    // Offset loop and trim DAC
    // ------------------------------------------------------------------------
    parameter real r_t    = 430       from (0:inf);   // trim resistor
    parameter real r_f    = 400e3     from (0:inf);
    parameter real c_f    = 11e-12    from (0:inf);
    parameter real r_byp  = 10e3      from (0:inf);
    parameter real c_sen  = 60e-15    from [0:inf);   // on each sensing node
    parameter real gm_l   = 0.0154;                   // sink current over gate voltage
    parameter real tau_l  = 1e-9      from (0:inf);
    parameter real i_unit = 1.2e-6    from [0:inf);
    parameter integer code   = 32     from [0:63];
    parameter integer bypass = 0      from [0:1];

    // ------------------------------------------------------------------------
    // Offsets before trim
    // ------------------------------------------------------------------------
    parameter real ios_sink = 0;                      // A, INA less INB
    parameter real vos_mid  = 0;                      // V at midp - midn
    parameter real vos_gain = 0;                      // V at the second pair's output
    parameter real vos_b    = 0;                      // V at the buffer's input
    parameter real vos_s    = 0;                      // V at the sensing pair
    parameter real e0 = 0, e1 = 0, e2 = 0, e3 = 0, e4 = 0, e5 = 0;   // bit errors
    parameter real e_dac    = 0;                      // every unit and the trim resistors

    real v_d, v_s, dac_a, dac_b, w0, w1, w2, w3, w4, w5, g_filter;

    analog begin
        v_d = V(ina) - V(inb);
        v_s = V(ina) + V(inb);

        // Input admittance
        I(yd) <+ V(yd) - v_d;
        I(yd) <+ tau_d * ddt(V(yd));
        I(yc) <+ V(yc) - v_s;
        I(yc) <+ tau_c * ddt(V(yc));
        I(ina) <+ 0.5 * (ginf_d * v_d + (g0_d - ginf_d) * V(yd) + c_d * ddt(v_d));
        I(inb) <+ -0.5 * (ginf_d * v_d + (g0_d - ginf_d) * V(yd) + c_d * ddt(v_d));
        I(ina) <+ 0.5 * (ginf_c * v_s + (g0_c - ginf_c) * V(yc) + c_c * ddt(v_s));
        I(inb) <+ 0.5 * (ginf_c * v_s + (g0_c - ginf_c) * V(yc) + c_c * ddt(v_s));

        // Input stages and first pair, as w + (t0/q) dw/dt + t0^2 d2w/dt2 = u
        // with node front1 holding w and front2 holding t0 dw/dt
        I(front2) <+ V(front2) - t0_1 * ddt(V(front1));
        I(front1) <+ V(front1) + V(front2) / q_1 + t0_1 * ddt(V(front2)) - a_1 * v_d;
        I(mid) <+ V(mid) - V(front1) - (tz_1 / t0_1) * V(front2) - vos_mid;

        // Second pair
        I(gain) <+ V(gain) - a_2 * V(mid) - vos_gain;
        I(gain) <+ tp_2 * ddt(V(gain));

        // Buffer into the board's loads
        I(outp) <+ idle - 0.5 * gm_b * (V(gain) + vos_b) + go_b * (V(outp) - out_q)
                   + co_b * ddt(V(outp));
        I(outn) <+ idle + 0.5 * gm_b * (V(gain) + vos_b) + go_b * (V(outn) - out_q)
                   + co_b * ddt(V(outn));
        I(outp) <+ cx * ddt(V(outp));
        I(outn) <+ cx * ddt(V(outn));
        I(outp, loadp) <+ gx * V(outp, loadp);
        I(outn, loadn) <+ gx * V(outn, loadn);
        I(loadp) <+ gx * tau_x * ddt(V(loadp));
        I(loadn) <+ gx * tau_x * ddt(V(loadn));

        // Trim DAC, each bit's units to side B when set
        w0 = 1 * (1 + e0);
        w1 = 2 * (1 + e1);
        w2 = 4 * (1 + e2);
        w3 = 8 * (1 + e3);
        w4 = 16 * (1 + e4);
        w5 = 32 * (1 + e5);
        dac_b = i_unit * (1 + e_dac) * ((code % 2) * w0 + ((code / 2) % 2) * w1 + ((code / 4) % 2) * w2
                          + ((code / 8) % 2) * w3 + ((code / 16) % 2) * w4
                          + ((code / 32) % 2) * w5);
        dac_a = i_unit * (1 + e_dac) * (w0 + w1 + w2 + w3 + w4 + w5) - dac_b;

        // Loop filter, bypass in parallel with R_F
        g_filter = 1 / r_f + bypass / r_byp;
        I(outp, sena) <+ V(outp, sena) / r_t;
        I(outn, senb) <+ V(outn, senb) / r_t;
        I(sena) <+ dac_a + c_sen * ddt(V(sena));
        I(senb) <+ dac_b + c_sen * ddt(V(senb));
        I(sena, fltp) <+ g_filter * V(sena, fltp);
        I(senb, fltn) <+ g_filter * V(senb, fltn);
        I(fltp) <+ c_f * ddt(V(fltp));
        I(fltn) <+ c_f * ddt(V(fltn));

        // Sensing pair and sinks at the inputs
        I(sink) <+ V(sink) - gm_l * (V(fltp) - V(fltn) + vos_s);
        I(sink) <+ tau_l * ddt(V(sink));
        I(ina) <+ 0.5 * (V(sink) + ios_sink);
        I(inb) <+ -0.5 * (V(sink) + ios_sink);
    end

endmodule
