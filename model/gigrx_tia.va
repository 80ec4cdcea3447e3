// ============================================================================
// gigrx_tia.va    forward amplifier of the delayed-feedback TIA
// ============================================================================

`include "disciplines.vams"

// The loop pole p1 is not a pole of this amplifier. In the testbench RF runs
// from out to in and the photodiode loads in, so the pole forms there, and
// c_in is the input capacitance that puts it at p1:
//     RF (C_PD + c_in) = 1 / p1
// rf and c_pd must therefore be the testbench's own RF and photodiode. c_in
// comes out near 3 pF, well above the core's own input, because the output
// here is ideal and c_in also carries the delay stage's output resistance,
// which sits in series with RF in the core.
//
// The delay stage's lag stands for the Miller pole of C_D at the first-stage
// output, and its all-pass part for the stage's right-half-plane zero.
//
// The delay device's current rises with the output level, so the loop's
// parameters are fitted in the dark and at a lit point and follow the level
// between them as
//     P(x) = P_dark (P_lit / P_dark)^x,   x = (level - level_dark) / (level_lit - level_dark)
// where level is V(out, vref) through a first-order lag of tau_level. x is
// bounded softly at +-4.08 by a tanh, so that an overload cannot drive the
// gain to extremes. The lag keeps the small-signal gain of each fitted point its own,
// since the gain's slope with the level then acts only below 1 / tau_level.

module gigrx_tia(in, vref, out);
    inout in, vref, out;
    electrical in, vref, out;
    electrical intrinsic, allpass, lag, level;

    // loop
    parameter real g     = 20      from (0:inf);   // loop gain G at DC
    parameter real p1    = 1e6     from (0:inf);   // open-loop pole, rad/s
    parameter real rf    = 160e3   from (0:inf);   // feedback resistor of the testbench, ohm
    parameter real c_pd  = 5e-12   from [0:inf);   // photodiode capacitance, F
    parameter real v_os  = 0;                      // input offset, V, for the dark output level

    // delays
    parameter real tau_i = 6e-9    from (0:inf);   // intrinsic delay, s
    parameter real tau_a = 1e-9    from (0:inf);   // all-pass delay of the stage, s
    parameter real tau_s = 16e-9   from (0:inf);   // lag of the stage, 1 / p_s, s

    // lit point
    parameter real g_lit      = 20      from (0:inf);
    parameter real p1_lit     = 1e6     from (0:inf);
    parameter real tau_i_lit  = 6e-9    from (0:inf);
    parameter real tau_a_lit  = 1e-9    from (0:inf);
    parameter real tau_s_lit  = 16e-9   from (0:inf);
    parameter real level_dark = 0;                      // V(out, vref) in the dark, V
    parameter real level_lit  = 0.15;                   // V(out, vref) at the lit point, V
    parameter real tau_level  = 200e-9  from (0:inf);   // lag of the level, s

    real x, c_in, c_in_lit, gain, delay_i, delay_a, delay_s;
    real error, intrinsic_out, allpass_out;

    analog begin
        c_in = 1 / (p1 * rf) - c_pd;
        c_in_lit = 1 / (p1_lit * rf) - c_pd;
        if (c_in <= 0 || c_in_lit <= 0) begin
            $strobe("gigrx_tia: rf and c_pd put the loop pole below p1 (c_in = %g F, lit %g F)", c_in, c_in_lit);
            $finish(0);
        end
        if (level_lit == level_dark) begin
            $strobe("gigrx_tia: level_lit equals level_dark (%g V)", level_dark);
            $finish(0);
        end

        // output level and the parameters at it
        I(level) <+ V(level) - V(out, vref);
        I(level) <+ tau_level * ddt(V(level));
        x = tanh((V(level) - level_dark) / (level_lit - level_dark) / 4.0) / tanh(0.25);
        gain    = g * pow(g_lit / g, x);
        c_in    = c_in * pow(c_in_lit / c_in, x);
        delay_i = tau_i * pow(tau_i_lit / tau_i, x);
        delay_a = tau_a * pow(tau_a_lit / tau_a, x);
        delay_s = tau_s * pow(tau_s_lit / tau_s, x);

        // input
        I(in) <+ c_in * ddt(V(in));
        error = V(in, vref) - v_os;

        // intrinsic delay, (1 - s tau_i/2) / (1 + s tau_i/2)
        I(intrinsic) <+ V(intrinsic) - error;
        I(intrinsic) <+ 0.5 * delay_i * ddt(V(intrinsic));
        intrinsic_out = 2 * V(intrinsic) - error;

        // all-pass part of the stage, (1 - s tau_a/2) / (1 + s tau_a/2)
        I(allpass) <+ V(allpass) - intrinsic_out;
        I(allpass) <+ 0.5 * delay_a * ddt(V(allpass));
        allpass_out = 2 * V(allpass) - intrinsic_out;

        // lag of the stage, 1 / (1 + s tau_s)
        I(lag) <+ V(lag) - allpass_out;
        I(lag) <+ delay_s * ddt(V(lag));

        // inverting output
        V(out) <+ V(vref) - gain * V(lag);
    end
endmodule
