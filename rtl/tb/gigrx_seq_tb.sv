// ============================================================================
// gigrx_seq_tb.sv    self-checking sequencer bench on the channel model
// ============================================================================

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Lane
// ----------------------------------------------------------------------------

module gigrx_seq_lane #(
    parameter int      LATENCY = 5,
    parameter realtime RISE_NS = 83.8,
    parameter realtime FALL_NS = 81.7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       ready,
    input  logic       flip,
    output logic       inj,
    output logic       rx,
    output logic       pass,
    output logic       done,
    output logic [5:0] err,
    output logic [5:0] bits
);

    gigrx_seq #(.LATENCY(LATENCY)) sequencer (
        .clk(clk), .rst_n(rst_n), .test(test), .ready(ready), .rx(rx),
        .inj(inj), .pass(pass), .done(done), .err(err)
    );

    gigrx_channel #(.RISE_NS(RISE_NS), .FALL_NS(FALL_NS)) channel (
        .test(test), .ready(ready), .inj(inj), .flip(flip), .rx(rx)
    );

    // compare count, seen from the bench only
    assign bits = sequencer.checked;

endmodule

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

module gigrx_seq_tb;

    localparam int          LANES        = 6;
    localparam realtime     CLOCK_NS     = 62.5;
    localparam int          BIT_CLOCKS   = 8;
    localparam int          HOLD_CLOCKS  = 70 * BIT_CLOCKS;
    localparam int          SYNC_CLOCKS  = 3;
    localparam int          PATTERN_BITS = 32;
    localparam logic [31:0] PATTERN      = 32'hAF82_6CBA;
    localparam int          SLOTS        = 72;
    localparam int          EDGES        = 18;
    localparam realtime     TOLERANCE_NS = 0.001;

    // ------------------------------------------------------------------------
    // Lanes
    // ------------------------------------------------------------------------

    // The first four lanes run LATENCY 5, the value built in. ff_cold and ss_hot
    // take the rise and fall means of those corners. short_wide and
    // long_narrow sit at the ends of the measured latency with the worst
    // pulse-width error (8 ns) in either sense. The late lanes sample past
    // one bit (LATENCY 9, 562.5 ns), which is still inside the bit at both
    // ends of the latency range.
    function automatic string lane_name(int k);
        case (k)
            0:       return "ff_cold";
            1:       return "ss_hot";
            2:       return "short_wide";
            3:       return "long_narrow";
            4:       return "late_short";
            default: return "late_long";
        endcase
    endfunction

    function automatic int lane_latency(int k);
        return k < 4 ? 5 : 9;
    endfunction

    function automatic realtime lane_rise(int k);
        case (k)
            0:       return 69.9;
            1:       return 96.8;
            2:       return 67.5;
            3:       return 96.8;
            4:       return 67.5;
            default: return 96.8;
        endcase
    endfunction

    function automatic realtime lane_fall(int k);
        case (k)
            0:       return 67.6;
            1:       return 94.3;
            2:       return 75.5;
            3:       return 88.8;
            4:       return 67.5;
            default: return 96.8;
        endcase
    endfunction

    logic             clk = 1'b0;
    logic             rst_n;
    logic             test;
    logic             ready;
    logic             flip;
    logic [LANES-1:0] inj;
    logic [LANES-1:0] rx;
    logic [LANES-1:0] pass;
    logic [LANES-1:0] done;
    logic [5:0]       err  [LANES];
    logic [5:0]       bits [LANES];

    always #(CLOCK_NS / 2) clk = ~clk;

    // channel timing, checked against each lane's own rise and fall
    bit      timing;
    realtime inj_rose     [LANES];
    realtime inj_fell     [LANES];
    int      edges_seen   [LANES];
    int      edges_wrong  [LANES];

    function automatic void time_edge(int k, realtime launched, realtime latency);
        edges_seen[k]++;
        if ($realtime - launched - latency > TOLERANCE_NS || $realtime - launched - latency < -TOLERANCE_NS)
            edges_wrong[k]++;
    endfunction

    for (genvar k = 0; k < LANES; k++) begin : lane
        gigrx_seq_lane #(
            .LATENCY(lane_latency(k)), .RISE_NS(lane_rise(k)), .FALL_NS(lane_fall(k))
        ) dut (
            .clk(clk), .rst_n(rst_n), .test(test), .ready(ready), .flip(flip),
            .inj(inj[k]), .rx(rx[k]), .pass(pass[k]), .done(done[k]),
            .err(err[k]), .bits(bits[k])
        );

        always @(posedge inj[k]) inj_rose[k] = $realtime;
        always @(negedge inj[k]) inj_fell[k] = $realtime;

        always @(posedge rx[k]) if (timing) time_edge(k, inj_rose[k], lane_rise(k));
        always @(negedge rx[k]) if (timing) time_edge(k, inj_fell[k], lane_fall(k));
    end

    // ------------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------------

    int    cases;
    int    failures;
    int    case_errors;
    string case_note;

    function automatic void fail(string message);
        if (case_errors == 0) case_note = message;
        case_errors++;
    endfunction

    function automatic void begin_case();
        case_errors = 0;
        case_note   = "";
    endfunction

    function automatic void end_case(string name);
        cases++;
        if (case_errors == 0) begin
            $display("case %-28s pass", name);
        end else begin
            failures++;
            if (case_errors > 1)
                $display("case %-28s FAIL %s (%0d more)", name, case_note, case_errors - 1);
            else
                $display("case %-28s FAIL %s", name, case_note);
        end
    endfunction

    function automatic logic [SLOTS-1:0] slot(int n);
        return {{(SLOTS - 1){1'b0}}, 1'b1} << n;
    endfunction

    // ------------------------------------------------------------------------
    // PASS monitor
    // ------------------------------------------------------------------------

    // Each state of the sequencer has its own tally, checked once a clock
    // in every lane over the whole bench.
    typedef enum int {IN_RESET, DURING_RUN, AFTER_FAILED_RUN, AFTER_TEST_FALLS, AFTER_CLEAN_RUN} pass_state_t;

    localparam int PASS_STATES = 5;

    bit    powered;
    bit    expect_clean;
    int    test_low_clocks;
    int    state_checks [PASS_STATES];
    int    state_errors [PASS_STATES];
    string state_note   [PASS_STATES];

    function automatic void pass_check(pass_state_t state, int k, logic wanted);
        state_checks[state]++;
        if (pass[k] !== wanted) begin
            if (state_errors[state] == 0)
                state_note[state] = $sformatf("%s: pass %b at %0.1f ns, expected %b", lane_name(k), pass[k], $realtime, wanted);
            state_errors[state]++;
        end
    endfunction

    always @(posedge clk) test_low_clocks <= test === 1'b0 ? test_low_clocks + 1 : 0;

    // sampled a quarter clock after the falling edge, clear of the stimulus
    always @(negedge clk) begin
        #(CLOCK_NS / 4);
        if (powered) begin
            for (int k = 0; k < LANES; k++) begin
                if (rst_n === 1'b0)
                    pass_check(IN_RESET, k, 1'b0);
                else if (test === 1'b0 && test_low_clocks >= SYNC_CLOCKS)
                    pass_check(AFTER_TEST_FALLS, k, 1'b0);
                else if (test === 1'b1 && done[k] !== 1'b1)
                    pass_check(DURING_RUN, k, 1'b0);
                else if (test === 1'b1 && expect_clean)
                    pass_check(AFTER_CLEAN_RUN, k, 1'b1);
                else if (test === 1'b1)
                    pass_check(AFTER_FAILED_RUN, k, 1'b0);
            end
        end
    end

    function automatic void report_state(pass_state_t state, string name);
        begin_case();
        if (state_checks[state] == 0)
            fail("never reached");
        else if (state_errors[state] > 0)
            fail($sformatf("%s (%0d of %0d checks)", state_note[state], state_errors[state], state_checks[state]));
        end_case(name);
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus and checks
    // ------------------------------------------------------------------------

    task automatic clocks(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic expect_cleared(string when);
        for (int k = 0; k < LANES; k++)
            if ({inj[k], pass[k], done[k], err[k]} !== 9'b0)
                fail($sformatf("%s: %s inj %b pass %b done %b err %0d, expected all low",
                               lane_name(k), when, inj[k], pass[k], done[k], err[k]));
    endtask

    task automatic expect_result(int errors);
        for (int k = 0; k < LANES; k++) begin
            if (done[k] !== 1'b1)
                fail($sformatf("%s: done %b after the pattern", lane_name(k), done[k]));
            else if (err[k] !== 6'(errors))
                fail($sformatf("%s: err %0d, expected %0d", lane_name(k), err[k], errors));
            else if (pass[k] !== (errors == 0))
                fail($sformatf("%s: pass %b with err %0d", lane_name(k), pass[k], errors));
            else if (bits[k] !== 6'(PATTERN_BITS))
                fail($sformatf("%s: %0d bits compared, expected %0d", lane_name(k), bits[k], PATTERN_BITS));
        end
    endtask

    // Waits from a TEST or READY rise, or from reset release with both high,
    // for the first pattern bit, which is a one, at most the hold and a few clocks.
    bit pattern_found;
    int hold_waited;

    task automatic await_pattern();
        pattern_found = 1'b0;
        hold_waited   = 0;
        fork
            begin
                @(posedge inj[0]);
                pattern_found = 1'b1;
            end
            begin
                repeat (HOLD_CLOCKS + 4 * BIT_CLOCKS) begin
                    @(posedge clk);
                    hold_waited++;
                end
            end
        join_any
        disable fork;
    endtask

    // Runs the pattern with the bits of mask inverted in the channel, slot
    // by slot from the first bit, and hands back after stop_slot slots, or
    // after every slot when stop_slot is negative. Each flip is set on the
    // clock edge that launches its bit. The pattern and the hold are
    // checked on the way.
    task automatic pattern_slots(logic [SLOTS-1:0] mask, int stop_slot, output bit started);
        await_pattern();
        started = pattern_found;
        if (!pattern_found) begin
            fail($sformatf("no pattern within %0d clocks", hold_waited));
            flip <= 1'b0;
            return;
        end
        if (hold_waited < HOLD_CLOCKS || hold_waited > HOLD_CLOCKS + SYNC_CLOCKS)
            fail($sformatf("hold of %0d clocks, expected %0d to %0d", hold_waited, HOLD_CLOCKS, HOLD_CLOCKS + SYNC_CLOCKS));

        for (int n = 0; n < SLOTS && n != stop_slot; n++) begin
            flip <= mask[n];
            for (int c = 0; c < BIT_CLOCKS; c++) begin
                @(negedge clk);
                if (c == BIT_CLOCKS / 2)
                    for (int k = 0; k < LANES; k++)
                        if (inj[k] !== (n < PATTERN_BITS ? PATTERN[PATTERN_BITS - 1 - n] : 1'b0))
                            fail($sformatf("%s: inj %b in slot %0d", lane_name(k), inj[k], n));
            end
            @(posedge clk);
        end
        flip <= 1'b0;
    endtask

    task automatic raise_test(bit flip_in_hold = 1'b0);
        @(negedge clk);
        test = 1'b1;
        flip = flip_in_hold;
    endtask

    task automatic lower_test();
        @(negedge clk);
        test = 1'b0;
        flip = 1'b0;
        clocks(SYNC_CLOCKS);
        expect_cleared("after TEST falls");
    endtask

    // A whole run from the TEST rise: the pattern, then 40 more slots with
    // TEST still high, in which nothing may change.
    task automatic full_run(logic [SLOTS-1:0] mask, bit flip_in_hold = 1'b0);
        bit started;
        expect_clean = $countones(mask[PATTERN_BITS-1:0]) == 0;
        raise_test(flip_in_hold);
        pattern_slots(mask, -1, started);
        if (started) expect_result($countones(mask[PATTERN_BITS-1:0]));
    endtask

    // The rest of a run that must end clean, then TEST falls.
    task automatic clean_run_to_end();
        bit started;
        expect_clean = 1'b1;
        pattern_slots('0, -1, started);
        if (started) expect_result(0);
        lower_test();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic flip_case(string name, logic [SLOTS-1:0] mask);
        begin_case();
        full_run(mask);
        lower_test();
        end_case(name);
    endtask

    initial begin : cases_run
        logic [SLOTS-1:0] mask;
        bit               started;

        for (int k = 0; k < LANES; k++)
            $display("lane %-12s latency %0d  rise_ns %0.1f  fall_ns %0.1f",
                     lane_name(k), lane_latency(k), lane_rise(k), lane_fall(k));

        // power-up, with the receiver's blanking already over
        rst_n = 1'b0;
        test  = 1'b0;
        ready = 1'b1;
        flip  = 1'b0;
        clocks(2);
        powered = 1'b1;
        clocks(4);
        rst_n = 1'b1;
        clocks(4);

        // clean channel at every lane, with the model's own edges timed
        begin_case();
        timing = 1'b1;
        full_run('0);
        timing = 1'b0;
        lower_test();
        end_case("clean_run");

        begin_case();
        for (int k = 0; k < LANES; k++)
            if (edges_seen[k] != EDGES || edges_wrong[k] != 0)
                fail($sformatf("%s: %0d rx edges, %0d off their latency, expected %0d on it",
                               lane_name(k), edges_seen[k], edges_wrong[k], EDGES));
        end_case("channel_latency");

        // the injector is off with TEST low, whatever flip does
        begin_case();
        flip = 1'b1;
        for (int c = 0; c < 2 * BIT_CLOCKS; c++) begin
            @(negedge clk);
            for (int k = 0; k < LANES; k++)
                if (rx[k] !== 1'b0 || inj[k] !== 1'b0)
                    fail($sformatf("%s: rx %b inj %b with TEST low", lane_name(k), rx[k], inj[k]));
        end
        flip = 1'b0;
        end_case("channel_dark");

        // exact error counts
        flip_case("flip_1_first", slot(0));
        flip_case("flip_1_last", slot(31));
        flip_case("flip_2_adjacent", slot(5) | slot(6));
        flip_case("flip_7", slot(1) | slot(4) | slot(9) | slot(13) | slot(20) | slot(26) | slot(30));
        flip_case("flip_31", ~slot(16) & {{(SLOTS - PATTERN_BITS){1'b0}}, {PATTERN_BITS{1'b1}}});
        flip_case("flip_32", {{(SLOTS - PATTERN_BITS){1'b0}}, {PATTERN_BITS{1'b1}}});

        // One run compares 32 bits and stops, and the count clears when TEST
        // falls, so 32 is the most that a run can count and the saturation
        // at 63 cannot be reached. Inverting every slot up to 40 bits past
        // the pattern must still give 32.
        flip_case("flip_32_and_40_after", '1);

        // light during the hold is not compared
        begin_case();
        full_run('0, 1'b1);
        lower_test();
        end_case("flip_in_hold");

        // TEST falls in the hold, then a clean run
        begin_case();
        raise_test();
        clocks(HOLD_CLOCKS / 2);
        lower_test();
        clocks(20);
        full_run('0);
        lower_test();
        end_case("test_falls_in_hold");

        // TEST falls with three errors counted, then a clean run
        begin_case();
        expect_clean = 1'b0;
        raise_test();
        pattern_slots(slot(2) | slot(3) | slot(8), 16, started);
        clocks(BIT_CLOCKS / 2);
        for (int k = 0; k < LANES; k++)
            if (err[k] !== 6'd3 || done[k] !== 1'b0)
                fail($sformatf("%s: err %0d done %b at bit 16, expected 3 and 0", lane_name(k), err[k], done[k]));
        lower_test();
        clocks(40);
        full_run('0);
        lower_test();
        end_case("test_falls_mid_run");

        // READY rises long after TEST, as with a late bias: nothing is sent
        // while it is low, and the hold starts from its rise
        begin_case();
        @(negedge clk);
        ready = 1'b0;
        clocks(SYNC_CLOCKS);
        raise_test();
        clocks(2 * HOLD_CLOCKS);
        expect_cleared("with READY low");
        @(negedge clk);
        ready = 1'b1;
        clean_run_to_end();
        end_case("ready_rises_late");

        // READY falls with two errors counted, which clears the run, then a
        // clean run from its next rise
        begin_case();
        expect_clean = 1'b0;
        raise_test();
        pattern_slots(slot(2) | slot(7), 16, started);
        clocks(BIT_CLOCKS / 2);
        for (int k = 0; k < LANES; k++)
            if (err[k] !== 6'd2 || done[k] !== 1'b0)
                fail($sformatf("%s: err %0d done %b at bit 16, expected 2 and 0", lane_name(k), err[k], done[k]));
        @(negedge clk);
        ready = 1'b0;
        clocks(SYNC_CLOCKS);
        expect_cleared("after READY falls");
        clocks(40);
        expect_cleared("with READY low");
        @(negedge clk);
        ready = 1'b1;
        clean_run_to_end();
        end_case("ready_falls_mid_run");

        // reset with two errors counted and TEST high, then the run restarts
        begin_case();
        expect_clean = 1'b0;
        raise_test();
        pattern_slots(slot(1) | slot(2), 12, started);
        clocks(BIT_CLOCKS / 2);
        #10;
        rst_n = 1'b0;
        #1;
        expect_cleared("in reset");
        clocks(5);
        expect_cleared("in reset");
        rst_n = 1'b1;
        clean_run_to_end();
        end_case("reset_mid_run");

        // reset after a clean run
        begin_case();
        full_run('0);
        @(negedge clk);
        #10;
        rst_n = 1'b0;
        #1;
        expect_cleared("in reset after a clean run");
        clocks(3);
        test = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(4);
        expect_cleared("after reset");
        end_case("reset_after_clean_run");

        // PASS over every state that the bench went through
        report_state(IN_RESET,         "pass_low_in_reset");
        report_state(DURING_RUN,       "pass_low_during_run");
        report_state(AFTER_FAILED_RUN, "pass_low_after_failed_run");
        report_state(AFTER_TEST_FALLS, "pass_low_after_test_falls");
        report_state(AFTER_CLEAN_RUN,  "pass_high_after_clean_run");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
