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

module gigrx_tia(in, vref, out);
    inout in, vref, out;
    electrical in, vref, out;
    electrical intrinsic, allpass, lag;

    // loop
    parameter real g     = 20      from (0:inf);   // loop gain G at DC
    parameter real p1    = 1e6     from (0:inf);   // open-loop pole, rad/s
    parameter real rf    = 160e3   from (0:inf);   // feedback resistor of the testbench, ohm
    parameter real c_pd  = 5e-12   from [0:inf);   // photodiode capacitance, F
    parameter real v_os  = 0;                      // input offset, V, for the dark output level

    // delays
    parameter real tau_i = 6e-9    from [0:inf);   // intrinsic delay, s
    parameter real tau_a = 1e-9    from [0:inf);   // all-pass delay of the stage, s
    parameter real tau_s = 16e-9   from [0:inf);   // lag of the stage, 1 / p_s, s

    real c_in, error, intrinsic_out, allpass_out;

    analog begin
        c_in = 1 / (p1 * rf) - c_pd;
        if (c_in < 0) begin
            $strobe("gigrx_tia: rf and c_pd put the loop pole below p1 (c_in = %g F)", c_in);
            $finish(0);
        end

        // input
        I(in) <+ c_in * ddt(V(in));
        error = V(in, vref) - v_os;

        // intrinsic delay, (1 - s tau_i/2) / (1 + s tau_i/2)
        I(intrinsic) <+ V(intrinsic) - error;
        I(intrinsic) <+ 0.5 * tau_i * ddt(V(intrinsic));
        intrinsic_out = 2 * V(intrinsic) - error;

        // all-pass part of the stage, (1 - s tau_a/2) / (1 + s tau_a/2)
        I(allpass) <+ V(allpass) - intrinsic_out;
        I(allpass) <+ 0.5 * tau_a * ddt(V(allpass));
        allpass_out = 2 * V(allpass) - intrinsic_out;

        // lag of the stage, 1 / (1 + s tau_s)
        I(lag) <+ V(lag) - allpass_out;
        I(lag) <+ tau_s * ddt(V(lag));

        // inverting output
        V(out) <+ V(vref) - g * V(lag);
    end
endmodule
