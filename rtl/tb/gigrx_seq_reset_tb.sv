// ============================================================================
// gigrx_seq_reset_tb.sv    sequencer outputs known from reset on
// ============================================================================

`timescale 1ns / 1ps

module gigrx_seq_reset_tb;

    localparam realtime CLOCK_NS   = 62.5;
    localparam int      BIT_CLOCKS = 8;
    localparam int      RUN_CLOCKS = 1000;
    localparam int      REPORTED   = 10;

    // Nothing is driven, the clock included, until reset is asserted, as at
    // power-up. The sequencer's registers start unknown.
    logic       clk;
    logic       rst_n;
    logic       test;
    logic       ready;
    logic       flip;
    logic       inj;
    logic       rx;
    logic       pass;
    logic       done;
    logic [5:0] err;

    gigrx_seq sequencer (
        .clk(clk), .rst_n(rst_n), .test(test), .ready(ready), .rx(rx),
        .inj(inj), .pass(pass), .done(done), .err(err)
    );

    gigrx_channel channel (.test(test), .ready(ready), .inj(inj), .flip(flip), .rx(rx));

    // ------------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------------

    bit checking;
    int edges_checked;
    int changes_checked;
    int unknown_outputs;
    int runs_completed;

    function automatic void check_outputs(string moment);
        int unknown;
        unknown = int'($isunknown(inj)) + int'($isunknown(pass)) + int'($isunknown(done)) + int'($isunknown(err));
        if (unknown > 0 && unknown_outputs < REPORTED)
            $display("unknown at %0.3f ns after %s: inj %b pass %b done %b err %b",
                     $realtime, moment, inj, pass, done, err);
        unknown_outputs += unknown;
    endfunction

    // just after each edge, and at every change between edges
    always @(clk) if (checking) begin
        #1;
        edges_checked++;
        check_outputs("a clock edge");
    end

    always @(inj or pass or done or err) if (checking) begin
        changes_checked++;
        check_outputs("an output change");
    end

    always @(posedge done) if (checking) runs_completed++;

    // ------------------------------------------------------------------------
    // Power-up, a late READY and a run with TEST toggled
    // ------------------------------------------------------------------------

    task automatic clocks(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic await_done();
        int waited = 0;
        while (done !== 1'b1 && waited < RUN_CLOCKS) begin
            @(negedge clk);
            waited++;
        end
    endtask

    initial begin
        #100;
        rst_n    = 1'b0;
        test     = 1'b0;
        ready    = 1'b0;
        flip     = 1'b0;
        checking = 1'b1;

        #50;
        clk = 1'b0;
        forever #(CLOCK_NS / 2) clk = ~clk;
    end

    initial begin
        @(negedge rst_n);
        #60;
        clocks(8);
        #10;
        rst_n = 1'b1;
        clocks(20);

        // READY rises 30 bits after TEST, and TEST falls 20 bits into the
        // pattern
        test = 1'b1;
        clocks(30 * BIT_CLOCKS);
        ready = 1'b1;
        clocks(70 * BIT_CLOCKS + 20 * BIT_CLOCKS);
        test = 1'b0;
        clocks(20);

        test = 1'b1;
        await_done();
        clocks(20);
        test = 1'b0;
        clocks(10);
        checking = 1'b0;

        $display("edges_checked = %0d", edges_checked);
        $display("changes_checked = %0d", changes_checked);
        $display("runs_completed = %0d", runs_completed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
