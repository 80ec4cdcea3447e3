// ============================================================================
// gigrx_channel.sv    behavioural receiver channel from inj to rx
// ============================================================================

`timescale 1ns / 1ps

// The defaults are the tt means of the channel latency on the extracted core.
module gigrx_channel #(
    parameter realtime RISE_NS = 83.8,
    parameter realtime FALL_NS = 81.7
) (
    input  logic test,
    input  logic ready,
    input  logic inj,
    input  logic flip,
    output logic rx
);

    // ------------------------------------------------------------------------
    // Range measured on the transistors
    // ------------------------------------------------------------------------

    localparam realtime SHORTEST_NS    = 67.5;
    localparam realtime LONGEST_NS     = 96.8;
    localparam realtime WIDTH_ERROR_NS = 8.0;

    if (RISE_NS < SHORTEST_NS || RISE_NS > LONGEST_NS ||
        FALL_NS < SHORTEST_NS || FALL_NS > LONGEST_NS) begin : latency_range
        $fatal(1, "channel latency %0.1f/%0.1f ns lies outside %0.1f to %0.1f ns",
               RISE_NS, FALL_NS, SHORTEST_NS, LONGEST_NS);
    end

    if (FALL_NS - RISE_NS > WIDTH_ERROR_NS || RISE_NS - FALL_NS > WIDTH_ERROR_NS) begin : width_range
        $fatal(1, "rise and fall latencies differ by more than %0.1f ns", WIDTH_ERROR_NS);
    end

    // ------------------------------------------------------------------------
    // Light and slicer
    // ------------------------------------------------------------------------

    // flip inverts the injected bit ahead of the delay, so a flipped bit
    // reaches rx with the channel's own latency. It is for testbenches and
    // is tied low in use. With test low the injector is off and rx is low,
    // and with ready low the power-up blanking holds rx low.
    logic light;

    assign light = test & ready & (inj ^ flip);

    // Each edge takes its own latency from one of two delayed copies. A one
    // then lasts FALL_NS - RISE_NS longer than it was sent, as on the
    // transistors. The delays are inertial in Icarus, which drops the
    // zero-width glitch when inj and flip switch on the same clock edge.
    logic rise_copy;
    logic fall_copy;

    assign #(RISE_NS) rise_copy = light;
    assign #(FALL_NS) fall_copy = light;

    if (RISE_NS <= FALL_NS) begin : wider
        assign rx = rise_copy | fall_copy;
    end else begin : narrower
        assign rx = rise_copy & fall_copy;
    end

endmodule
