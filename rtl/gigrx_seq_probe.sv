// ============================================================================
// gigrx_seq_probe.sv    sequencer with its compare count for co-simulation
// ============================================================================

`timescale 1ns / 1ps

module gigrx_seq_probe (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       ready,
    input  logic       rx,
    output logic       inj,
    output logic       pass,
    output logic       done,
    output logic [5:0] err,
    output logic [5:0] checked
);

    // every port of the sequencer joins the wrapper's port of the same name
    gigrx_seq sequencer (.*);

    // bench-side view of the comparisons made, not a pin of the block
    assign checked = sequencer.checked;

endmodule
