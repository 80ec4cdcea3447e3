// ============================================================================
// gigrx_seq.sv    built-in test sequencer of the receiver
// ============================================================================

`timescale 1ns / 1ps

// LATENCY comes from the channel latency that seq_channel prints at the five
// corners, and puts the sample near the middle of their common eye.
module gigrx_seq #(
    parameter int LATENCY = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       ready,
    input  logic       rx,
    output logic       inj,
    output logic       pass,
    output logic       done,
    output logic [5:0] err
);

    localparam int          CLOCKS_PER_BIT = 8;
    localparam int          HOLD_BITS      = 70;
    localparam int          HOLD_CLOCKS    = HOLD_BITS * CLOCKS_PER_BIT;
    localparam int          PATTERN_BITS   = 32;
    localparam logic [31:0] PATTERN        = 32'hAF82_6CBA;

    typedef enum logic [2:0] {
        IDLE,
        HOLD,
        SEND,
        DRAIN
    } state_t;

    state_t             state;
    logic [9:0]         count;
    logic [5:0]         checked;
    logic [LATENCY:0]   sent;
    logic [LATENCY:0]   strobe;
    logic [1:0]         test_sync;
    logic [1:0]         ready_sync;
    logic [1:0]         rx_sync;

    logic               running;
    logic               bit_first;
    logic               bit_last;
    logic [4:0]         bit_index;
    logic               compare;
    logic               mismatch;
    logic [5:0]         err_next;

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sync  <= '0;
            ready_sync <= '0;
            rx_sync    <= '0;
        end else begin
            test_sync  <= {test_sync[0], test};
            ready_sync <= {ready_sync[0], ready};
            rx_sync    <= {rx_sync[0], rx};
        end
    end

    // The hold starts once both test and ready are high, because rx is held
    // low until the receiver's power-up blanking ends. A fall of ready clears
    // the run like a fall of test.
    assign running = test_sync[1] & ready_sync[1];

    // ------------------------------------------------------------------------
    // Hold and send
    // ------------------------------------------------------------------------

    assign bit_index = count[7:3];
    assign bit_first = (state == SEND) && (count[2:0] == 3'd0);
    assign bit_last  = (count[2:0] == 3'(CLOCKS_PER_BIT - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            inj   <= 1'b0;
        end else if (!running) begin
            state <= IDLE;
            count <= '0;
            inj   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= HOLD;
                    count <= '0;
                end
                HOLD: begin
                    if (count == 10'(HOLD_CLOCKS - 1)) begin
                        state <= SEND;
                        count <= '0;
                        inj   <= PATTERN[PATTERN_BITS - 1];
                    end else begin
                        count <= count + 10'd1;
                    end
                end
                SEND: begin
                    count <= count + 10'd1;
                    if (bit_last && bit_index == 5'(PATTERN_BITS - 1)) begin
                        state <= DRAIN;
                        inj   <= 1'b0;
                    end else if (bit_last) begin
                        inj   <= PATTERN[5'(PATTERN_BITS - 2) - bit_index];
                    end
                end
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Delayed copy of the sent bits
    // ------------------------------------------------------------------------

    // LATENCY runs from the clock that launches a bit to the clock that
    // samples the rx pin. The two synchroniser stages come on top, so each
    // comparison is made two clocks after that sample.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sent   <= '0;
            strobe <= '0;
        end else if (!running) begin
            sent   <= '0;
            strobe <= '0;
        end else begin
            sent   <= {sent[LATENCY-1:0], inj};
            strobe <= {strobe[LATENCY-1:0], bit_first};
        end
    end

    // ------------------------------------------------------------------------
    // Compare and count
    // ------------------------------------------------------------------------

    assign compare  = strobe[LATENCY];
    assign mismatch = rx_sync[1] ^ sent[LATENCY];
    assign err_next = (mismatch && err != 6'h3F) ? err + 6'd1 : err;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            checked <= '0;
            err     <= '0;
            done    <= 1'b0;
            pass    <= 1'b0;
        end else if (!running) begin
            checked <= '0;
            err     <= '0;
            done    <= 1'b0;
            pass    <= 1'b0;
        end else if (compare && !done) begin
            checked <= checked + 6'd1;
            err     <= err_next;
            if (checked == 6'(PATTERN_BITS - 1)) begin
                done <= 1'b1;
                pass <= (err_next == 6'd0);
            end
        end
    end

endmodule
