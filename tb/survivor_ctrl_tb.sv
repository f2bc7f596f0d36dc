// Survivor selection logic testbench

`timescale 1ns / 1ps

module survivor_ctrl_tb;

    localparam int SETTLE_CYCLES       = 60;   // the product's count
    localparam int RESET_CYCLES        = 2;
    localparam int INTEGRATE_CYCLES    = 8;
    localparam int CMP_WARMUP_CYCLES   = 4;
    localparam int CLOSE_CYCLES        = 2;
    localparam int FINAL_SETTLE_CYCLES = 50;

    localparam int PHASE_CYCLES   = RESET_CYCLES + INTEGRATE_CYCLES + 2;
    localparam int STROBE_CYCLE   = RESET_CYCLES + INTEGRATE_CYCLES;
    localparam int CONTESTS       = 7;
    localparam int SELECT_CYCLES  = 2 * CONTESTS * PHASE_CYCLES;
    localparam int SYNC_CYCLES    = 2;
    localparam int RUN_CYCLES     = SETTLE_CYCLES + SELECT_CYCLES + CLOSE_CYCLES + FINAL_SETTLE_CYCLES + 30;
    localparam int TRACE_LENGTH   = 4096;
    localparam real CLOCK_PERIOD  = 1000.0;
    localparam real CMP_DELAY     = 50.0;
    localparam int MESSAGE_LIMIT  = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic       core_ok = 1'b0;
    logic [7:0] straight, crossed;
    logic       contest, int_reset, strobe, cmp_on, ready;
    logic [2:0] survivor;

    survivor_ctrl #(
        .SETTLE_CYCLES      (SETTLE_CYCLES),
        .RESET_CYCLES       (RESET_CYCLES),
        .INTEGRATE_CYCLES   (INTEGRATE_CYCLES),
        .CMP_WARMUP_CYCLES  (CMP_WARMUP_CYCLES),
        .CLOSE_CYCLES       (CLOSE_CYCLES),
        .FINAL_SETTLE_CYCLES(FINAL_SETTLE_CYCLES)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .core_ok  (core_ok),
        .straight (straight),
        .crossed  (crossed),
        .contest  (contest),
        .int_reset(int_reset),
        .strobe   (strobe),
        .cmp_on   (cmp_on),
        .ready    (ready),
        .survivor (survivor)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // Offsets in mV
    real vos [8];
    real vr;

    int    failures = 0;
    int    cases = 0;
    int    case_messages = 0;
    string case_name;

    logic [23:0] outputs;
    logic [23:0] unknown_seen = '0;
    logic        reset_applied = 1'b0;

    assign outputs = {survivor, ready, cmp_on, strobe, int_reset, contest, crossed, straight};

    function automatic logic [7:0] pairs_straight(logic [7:0] lines);
        return {lines[7:1], ~lines[0]};
    endfunction

    task automatic fail(input string message);
        failures++;
        case_messages++;
        if (case_messages <= MESSAGE_LIMIT)
            $display("  FAIL %s: %s", case_name, message);
        else if (case_messages == MESSAGE_LIMIT + 1)
            $display("  FAIL %s: further failures of this case not shown", case_name);
    endtask

    // Model the contest at each strobe
    // cmp changes a short time after the strobe edge, so it is stable at the sampling edge.
    always @(posedge strobe) begin
        real sum;
        logic [7:0] pairs;
        sum = vr;
        pairs = pairs_straight(straight);
        for (int i = 0; i < 8; i++) begin
            if (pairs[i])
                sum += vos[i];
            if (crossed[i])
                sum -= vos[i];
        end
        if (!contest || !cmp_on)
            fail($sformatf("strobe at %0d ns outside a contest or with the comparator off", $time));
        #(CMP_DELAY) cmp = (sum > 0.0);
    end

    // Check cmp at every clock edge
    always @(posedge clk)
        if (rst_n && cmp !== 1'b0 && cmp !== 1'b1)
            fail($sformatf("cmp unknown at the clock edge at %0d ns%s", $time, strobe ? ", where it is sampled" : ""));

    // Record unknown outputs
    task automatic note_unknown(input string when);
        for (int i = 0; i < 24; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown_seen[i])
                    $display("  output bit %0d unknown %s", i, when);
                unknown_seen[i] = 1'b1;
            end
        end
    endtask

    always @(negedge clk)
        if (reset_applied)
            note_unknown($sformatf("at %0d ns", $time));

    // Record a trace of the outputs
    logic [7:0] trace_pairs    [TRACE_LENGTH];
    logic [7:0] trace_crossed  [TRACE_LENGTH];
    logic       trace_contest  [TRACE_LENGTH];
    logic       trace_reset    [TRACE_LENGTH];
    logic       trace_strobe   [TRACE_LENGTH];
    logic       trace_cmp_on   [TRACE_LENGTH];
    logic       trace_ready    [TRACE_LENGTH];
    logic [2:0] trace_survivor [TRACE_LENGTH];
    int         cycle = 0;

    always @(negedge clk) begin
        if (cycle < TRACE_LENGTH) begin
            trace_pairs[cycle]    = pairs_straight(straight);
            trace_crossed[cycle]  = crossed;
            trace_contest[cycle]  = contest;
            trace_reset[cycle]    = int_reset;
            trace_strobe[cycle]   = strobe;
            trace_cmp_on[cycle]   = cmp_on;
            trace_ready[cycle]    = ready;
            trace_survivor[cycle] = survivor;
        end
        cycle++;
    end

    // Tournament by the rule on offsets
    int expected_a [CONTESTS];
    int expected_b [CONTESTS];
    int expected_survivor;

    task automatic predict();
        int a, b;
        a = 0;
        b = 1;
        for (int k = 0; k < CONTESTS; k++) begin
            expected_a[k] = a;
            expected_b[k] = b;
            if ((vos[a] + vr < 0.0 ? -(vos[a] + vr) : vos[a] + vr) > (vos[b] < 0.0 ? -vos[b] : vos[b])) begin
                expected_survivor = b;
                a = k + 2;
            end else begin
                expected_survivor = a;
                b = k + 2;
            end
        end
    endtask

    task automatic set_offsets(input real v0, v1, v2, v3, v4, v5, v6, v7, input real rest);
        vos = '{v0, v1, v2, v3, v4, v5, v6, v7};
        vr = rest;
        predict();
    endtask

    // Check the safe state
    task automatic check_safe(input string when);
        note_unknown(when);
        if ($isunknown(outputs))
            fail($sformatf("unknown output %s", when));
        else if (outputs !== '0)
            fail($sformatf("outputs %h not in the safe state %s", outputs, when));
    endtask

    // Start a case in reset
    task automatic begin_case(input string name, input logic core_ok_in_reset);
        case_name = name;
        case_messages = 0;
        cases++;
        $display("case %s", name);
        @(negedge clk);
        #(CLOCK_PERIOD / 5.0);
        rst_n = 1'b0;
        core_ok = core_ok_in_reset;
        cmp = 1'b0;
        #1;
        check_safe("just after rst_n fell");
        repeat (4) @(negedge clk);
        check_safe("during reset");
        cycle = 0;
    endtask

    // Release rst_n between clock edges
    task automatic release_reset(input int after_cycles);
        repeat (after_cycles) @(negedge clk);
        #(CLOCK_PERIOD / 5.0);
        rst_n = 1'b1;
    endtask

    // Change core_ok between clock edges
    task automatic drive_core_ok(input logic value, input int after_cycles, output int at_cycle);
        repeat (after_cycles) @(negedge clk);
        #(CLOCK_PERIOD / 3.0);
        core_ok = value;
        at_cycle = cycle;
    endtask

    // Check one recorded selection
    // The sequence begins at start, the first cycle with core_ok seen high, and every cycle from idle_from must be safe until the contests begin.
    task automatic check_selection(input int idle_from, input int start);
        int first, close_from, final_from, ready_from, c, phase_index, k, last;
        logic [7:0] want_pairs, want_crossed, one_hot;

        last = (cycle < TRACE_LENGTH ? cycle : TRACE_LENGTH) - 1;

        // Find the first contest
        first = -1;
        for (c = idle_from; c <= last && first < 0; c++)
            if (trace_contest[c] === 1'b1)
                first = c;
        if (first < 0) begin
            fail("no contest started");
            return;
        end
        // Check the settle time
        // core_ok changes between clock edges and takes SYNC_CYCLES recorded cycles through the two flops.
        if (first < start + SETTLE_CYCLES)
            fail($sformatf("first contest %0d cycles after core_ok, before the settle time", first - start));
        else if (first != start + SETTLE_CYCLES + SYNC_CYCLES)
            fail($sformatf("first contest %0d cycles after core_ok, expected %0d", first - start, SETTLE_CYCLES + SYNC_CYCLES));

        // Check the wait and the warm-up
        for (c = idle_from; c < first; c++) begin
            if (trace_pairs[c] !== 8'd1 || trace_crossed[c] !== 8'd0 || trace_contest[c] !== 1'b0 ||
                trace_reset[c] !== 1'b0 || trace_strobe[c] !== 1'b0 || trace_ready[c] !== 1'b0 ||
                trace_survivor[c] !== 3'd0)
                fail($sformatf("cycle %0d before the contests is not the safe state", c));
            if (trace_cmp_on[c] !== (c >= first - CMP_WARMUP_CYCLES))
                fail($sformatf("cycle %0d cmp_on %b, warm-up must be the last %0d cycles", c, trace_cmp_on[c], CMP_WARMUP_CYCLES));
        end

        // Check every phase
        for (phase_index = 0; phase_index < 2 * CONTESTS; phase_index++) begin
            want_pairs = 8'd1 << expected_a[phase_index / 2];
            want_crossed = 8'd0;
            if (phase_index % 2 == 0)
                want_pairs |= 8'd1 << expected_b[phase_index / 2];
            else
                want_crossed = 8'd1 << expected_b[phase_index / 2];
            for (k = 0; k < PHASE_CYCLES; k++) begin
                c = first + phase_index * PHASE_CYCLES + k;
                if (trace_contest[c] !== 1'b1 || trace_cmp_on[c] !== 1'b1 || trace_ready[c] !== 1'b0)
                    fail($sformatf("contest %0d phase %0d cycle %0d: contest or cmp_on low", phase_index / 2 + 1, phase_index % 2 + 1, k));
                if (trace_reset[c] !== (k < RESET_CYCLES))
                    fail($sformatf("contest %0d phase %0d cycle %0d: int_reset %b", phase_index / 2 + 1, phase_index % 2 + 1, k, trace_reset[c]));
                if (trace_strobe[c] !== (k == STROBE_CYCLE))
                    fail($sformatf("contest %0d phase %0d cycle %0d: strobe %b", phase_index / 2 + 1, phase_index % 2 + 1, k, trace_strobe[c]));
                if (trace_pairs[c] !== want_pairs || trace_crossed[c] !== want_crossed)
                    fail($sformatf("contest %0d phase %0d cycle %0d: pairs %b crossed %b, expected %b and %b",
                                   phase_index / 2 + 1, phase_index % 2 + 1, k, trace_pairs[c], trace_crossed[c], want_pairs, want_crossed));
            end
        end

        // Check the closing
        close_from = first + SELECT_CYCLES;
        final_from = close_from + CLOSE_CYCLES;
        ready_from = final_from + FINAL_SETTLE_CYCLES;
        one_hot = 8'd1 << expected_survivor;
        if (ready_from + 5 > last) begin
            fail("trace ends before ready");
            return;
        end
        for (c = close_from; c < final_from; c++)
            if (trace_contest[c] !== 1'b1 || trace_reset[c] !== 1'b1 || trace_cmp_on[c] !== 1'b0 ||
                trace_strobe[c] !== 1'b0 || trace_pairs[c] !== one_hot || trace_crossed[c] !== 8'd0 ||
                trace_ready[c] !== 1'b0 || trace_survivor[c] !== 3'd0)
                fail($sformatf("closing cycle %0d: survivor alone straight with contest and int_reset high expected", c - close_from));
        if (trace_contest[final_from] !== 1'b0 || trace_reset[final_from] !== 1'b0)
            fail("contest and int_reset do not fall on the same edge");

        // Check the final settle and ready
        for (c = final_from; c <= last; c++) begin
            if (trace_contest[c] !== 1'b0 || trace_reset[c] !== 1'b0 || trace_cmp_on[c] !== 1'b0 ||
                trace_strobe[c] !== 1'b0 || trace_pairs[c] !== one_hot || trace_crossed[c] !== 8'd0)
                fail($sformatf("cycle %0d after closing: survivor alone straight with the loop closed expected", c - final_from));
            if (trace_survivor[c] !== expected_survivor[2:0])
                fail($sformatf("cycle %0d after closing: survivor %0d, expected %0d", c - final_from, trace_survivor[c], expected_survivor));
            if (trace_ready[c] !== (c >= ready_from))
                fail($sformatf("cycle %0d after closing: ready %b, expected high from cycle %0d", c - final_from, trace_ready[c], FINAL_SETTLE_CYCLES));
        end

        $display("  survivor %0d (expected %0d), first contest %0d cycles after core_ok, ready %0d cycles after it",
                 trace_survivor[last], expected_survivor, first - start, ready_from - start);
    endtask

    // Run one selection from reset
    task automatic run_selection(input string name, input int reset_cycles, input int core_ok_cycles);
        int core_ok_at;
        begin_case(name, 1'b0);
        release_reset(reset_cycles);
        drive_core_ok(1'b1, core_ok_cycles, core_ok_at);
        repeat (RUN_CYCLES) @(negedge clk);
        check_selection(0, core_ok_at);
    endtask

    int drop_at, rise_at;
    int before_failures;

    initial begin
        $display("logic bench of survivor_ctrl");
        set_offsets(0.05, 0.80, -0.60, 1.10, -0.40, 0.90, -1.20, 0.70, 0.02);

        // Reset from power-on
        case_name = "power_on_reset";
        cases++;
        $display("case %s", case_name);
        #10 rst_n = 1'b0;
        reset_applied = 1'b1;
        #10 check_safe("after rst_n fell with the clock still low");
        repeat (3) @(negedge clk);
        check_safe("after three clock cycles in reset");

        // Selections with known offsets
        set_offsets(0.05, 0.80, -0.60, 1.10, -0.40, 0.90, -1.20, 0.70, 0.02);
        run_selection("best_pair_0", 20, 25);

        set_offsets(0.50, -0.70, 0.90, -0.30, 0.60, -1.00, 0.40, 0.02, -0.03);
        run_selection("best_pair_7", 20, 25);

        set_offsets(-0.45, 0.62, -0.28, 0.51, -0.07, 0.33, -0.19, 0.74, 0.04);
        run_selection("best_pair_4", 20, 25);

        // Drop A in R2's example
        // Pair 0 alone has the smaller offset, but |0.30 + 0.10| exceeds 0.35, so pair 1 must survive.
        set_offsets(0.30, 0.35, 0.90, -1.10, 0.80, -0.95, 1.30, -0.75, 0.10);
        if (expected_survivor != 1)
            fail("rule does not drop A in the R2 example");
        run_selection("r2_example", 20, 25);

        // Let the rest offset decide
        // Pair 4 has the smallest offset, but at position A it carries Vr and loses to pair 1.
        set_offsets(0.60, 0.15, -0.80, 0.90, 0.10, -0.70, 1.00, -0.85, 0.12);
        if (expected_survivor != 1)
            fail("rule does not pick pair 1 with the rest offset");
        run_selection("rest_offset_decides", 20, 25);

        // Wait for a late core_ok
        set_offsets(0.50, -0.70, 0.90, -0.30, 0.60, -1.00, 0.40, 0.02, -0.03);
        run_selection("late_core_ok", 20, 900);

        // Release rst_n with core_ok already high
        begin
            int core_ok_at;
            begin_case("core_ok_before_reset_release", 1'b1);
            release_reset(20);
            core_ok_at = cycle;
            repeat (RUN_CYCLES) @(negedge clk);
            check_selection(0, core_ok_at);
        end

        // Restart after a brown-out in the third contest
        set_offsets(-0.45, 0.62, -0.28, 0.51, -0.07, 0.33, -0.19, 0.74, 0.04);
        begin_case("brownout_during_contests", 1'b0);
        release_reset(20);
        drive_core_ok(1'b1, 25, rise_at);
        drive_core_ok(1'b0, SETTLE_CYCLES + SYNC_CYCLES + 2 * 2 * PHASE_CYCLES + 5, drop_at);
        if (contest !== 1'b1)
            fail("not in a contest when core_ok fell");
        repeat (SYNC_CYCLES + 1) @(negedge clk);
        check_safe("three cycles after core_ok fell");
        drive_core_ok(1'b1, 30, rise_at);
        repeat (RUN_CYCLES) @(negedge clk);
        check_selection(drop_at + SYNC_CYCLES, rise_at);

        // Restart after a brown-out before ready
        set_offsets(0.30, 0.35, 0.90, -1.10, 0.80, -0.95, 1.30, -0.75, 0.10);
        begin_case("brownout_before_ready", 1'b0);
        release_reset(20);
        drive_core_ok(1'b1, 25, rise_at);
        drive_core_ok(1'b0, SETTLE_CYCLES + SYNC_CYCLES + SELECT_CYCLES + CLOSE_CYCLES + 20, drop_at);
        if (contest !== 1'b0 || ready !== 1'b0 || survivor !== expected_survivor[2:0])
            fail("not in the final settle when core_ok fell");
        repeat (SYNC_CYCLES + 1) @(negedge clk);
        check_safe("three cycles after core_ok fell");
        drive_core_ok(1'b1, 10, rise_at);
        repeat (RUN_CYCLES) @(negedge clk);
        check_selection(drop_at + SYNC_CYCLES, rise_at);

        // Hold the survivor when core_ok falls after ready
        set_offsets(0.50, -0.70, 0.90, -0.30, 0.60, -1.00, 0.40, 0.02, -0.03);
        run_selection("core_ok_lost_after_ready", 20, 25);
        drive_core_ok(1'b0, 0, drop_at);
        repeat (20) @(negedge clk);
        if (ready !== 1'b1 || survivor !== expected_survivor[2:0] || pairs_straight(straight) !== 8'd1 << expected_survivor ||
            crossed !== 8'd0 || contest !== 1'b0 || cmp_on !== 1'b0)
            fail("outputs changed when core_ok fell after ready");
        else
            $display("  survivor %0d held with core_ok low", survivor);

        // Assert rst_n in the middle of a contest
        set_offsets(0.05, 0.80, -0.60, 1.10, -0.40, 0.90, -1.20, 0.70, 0.02);
        begin_case("reset_during_contests", 1'b0);
        release_reset(20);
        drive_core_ok(1'b1, 25, rise_at);
        repeat (SETTLE_CYCLES + SYNC_CYCLES + 3 * PHASE_CYCLES + 5) @(negedge clk);
        #(CLOCK_PERIOD / 4.0);
        if (contest !== 1'b1)
            fail("not in a contest when rst_n was asserted");
        rst_n = 1'b0;
        #1;
        check_safe("1 ns after rst_n fell in a contest");
        repeat (3) @(negedge clk);
        check_safe("three cycles into reset");
        cycle = 0;
        release_reset(5);
        rise_at = cycle;
        repeat (RUN_CYCLES) @(negedge clk);
        check_selection(0, rise_at);

        // Report the figures
        $display("logic bench finished, %0d cases", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish(0);
    end

endmodule
