// Survivor selection logic

`timescale 1ns / 1ps

// SETTLE_CYCLES counts from the synchronised core_ok to the first contest. core_ok needs the supply
// check, which passes near 2.6 V; 60 cycles at 1 MHz add 0.2 V on a 1 ms ramp, so the first contest
// sees the specification's 2.7 V minimum with about 0.1 V to spare.
module survivor_ctrl #(
    parameter int SETTLE_CYCLES       = 60,
    parameter int RESET_CYCLES        = 2,
    parameter int INTEGRATE_CYCLES    = 8,
    parameter int CMP_WARMUP_CYCLES   = 4,
    parameter int CLOSE_CYCLES        = 2,
    parameter int FINAL_SETTLE_CYCLES = 50
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       core_ok,
    output logic [7:0] straight,
    output logic [7:0] crossed,
    output logic       contest,
    output logic       int_reset,
    output logic       strobe,
    output logic       cmp_on,
    output logic       ready,
    output logic [2:0] survivor
);

    // Size the phase and the counter
    // The strobe takes one cycle and the decision is sampled on the edge that ends it.
    localparam int PHASE_CYCLES = RESET_CYCLES + INTEGRATE_CYCLES + 2;
    localparam int STROBE_CYCLE = RESET_CYCLES + INTEGRATE_CYCLES;
    localparam int CANDIDATES   = 8;

    localparam int LONGEST = (SETTLE_CYCLES > FINAL_SETTLE_CYCLES) ? SETTLE_CYCLES : FINAL_SETTLE_CYCLES;
    localparam int COUNT_WIDTH = $clog2(LONGEST + PHASE_CYCLES + CLOSE_CYCLES + 1);

    // Reject counts that the sequence cannot meet
    if (SETTLE_CYCLES < 1 || RESET_CYCLES < 1 || INTEGRATE_CYCLES < 1 || CLOSE_CYCLES < 1 ||
        FINAL_SETTLE_CYCLES < 1 || CMP_WARMUP_CYCLES < 1 || CMP_WARMUP_CYCLES > SETTLE_CYCLES) begin : bad_counts
        $error("survivor_ctrl: every count must be at least 1 and the warm-up must fit in the settle time");
    end

    typedef enum logic [2:0] {
        WAIT_CORE,
        SETTLE,
        CONTEST,
        CLOSE,
        FINAL_SETTLE,
        READY
    } state_t;

    // Synchronise core_ok
    logic core_ok_meta, core_ok_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            core_ok_meta <= 1'b0;
            core_ok_sync <= 1'b0;
        end else begin
            core_ok_meta <= core_ok;
            core_ok_sync <= core_ok_meta;
        end
    end

    // Hold the sequence
    state_t                 state_q, state_d;
    logic [COUNT_WIDTH-1:0] count_q, count_d;
    logic                   phase_q, phase_d;
    logic [2:0]             position_a_q, position_a_d;
    logic [2:0]             position_b_q, position_b_d;
    logic [3:0]             candidate_q, candidate_d;
    logic [2:0]             entrant;
    logic                   decision1_q, decision1_d;
    logic                   decision2_q, decision2_d;
    logic [2:0]             winner_q, winner_d;

    assign entrant = candidate_q[2:0];

    // Compute the next state
    always_comb begin
        state_d      = state_q;
        count_d      = count_q + 1'b1;
        phase_d      = phase_q;
        position_a_d = position_a_q;
        position_b_d = position_b_q;
        candidate_d  = candidate_q;
        decision1_d  = decision1_q;
        decision2_d  = decision2_q;
        winner_d     = winner_q;

        case (state_q)
            WAIT_CORE: begin
                count_d = '0;
                if (core_ok_sync)
                    state_d = SETTLE;
            end

            SETTLE: begin
                if (count_q == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                    state_d = CONTEST;
                    count_d = '0;
                    phase_d = 1'b0;
                end
            end

            CONTEST: begin
                if (count_q == COUNT_WIDTH'(STROBE_CYCLE)) begin
                    if (phase_q)
                        decision2_d = cmp;
                    else
                        decision1_d = cmp;
                end

                if (count_q == COUNT_WIDTH'(PHASE_CYCLES - 1)) begin
                    count_d = '0;
                    phase_d = ~phase_q;

                    // Replace the loser
                    if (phase_q) begin
                        if (decision1_q == decision2_q) begin
                            position_a_d = entrant;
                            winner_d     = position_b_q;
                        end else begin
                            position_b_d = entrant;
                            winner_d     = position_a_q;
                        end
                        candidate_d = candidate_q + 1'b1;
                        if (candidate_q == 4'(CANDIDATES))
                            state_d = CLOSE;
                    end
                end
            end

            CLOSE: begin
                if (count_q == COUNT_WIDTH'(CLOSE_CYCLES - 1)) begin
                    state_d = FINAL_SETTLE;
                    count_d = '0;
                end
            end

            FINAL_SETTLE: begin
                if (count_q == COUNT_WIDTH'(FINAL_SETTLE_CYCLES - 1)) begin
                    state_d = READY;
                    count_d = '0;
                end
            end

            READY: begin
                count_d = '0;
            end

            default: begin
                state_d = WAIT_CORE;
            end
        endcase

        // Restart on a brown-out
        // A loss of core_ok before ready sends the sequence back to its reset state, because the contests ran on a failing core.
        if (!core_ok_sync && state_q != READY) begin
            state_d      = WAIT_CORE;
            count_d      = '0;
            phase_d      = 1'b0;
            position_a_d = 3'd0;
            position_b_d = 3'd1;
            candidate_d  = 4'd2;
            decision1_d  = 1'b0;
            decision2_d  = 1'b0;
            winner_d     = 3'd0;
        end
    end

    // Decode the outputs from the next state
    logic [7:0] straight_d, crossed_d, pair_on;
    logic       contest_d, int_reset_d, strobe_d, cmp_on_d, ready_d;
    logic [2:0] survivor_d;

    always_comb begin
        pair_on     = 8'd1;
        crossed_d   = '0;
        contest_d   = 1'b0;
        int_reset_d = 1'b0;
        strobe_d    = 1'b0;
        cmp_on_d    = 1'b0;
        ready_d     = 1'b0;
        survivor_d  = 3'd0;

        case (state_d)
            SETTLE: begin
                cmp_on_d = (count_d >= COUNT_WIDTH'(SETTLE_CYCLES - CMP_WARMUP_CYCLES));
            end

            CONTEST: begin
                contest_d   = 1'b1;
                cmp_on_d    = 1'b1;
                int_reset_d = (count_d < COUNT_WIDTH'(RESET_CYCLES));
                strobe_d    = (count_d == COUNT_WIDTH'(STROBE_CYCLE));
                pair_on     = 8'd1 << position_a_d;
                if (phase_d)
                    crossed_d = 8'd1 << position_b_d;
                else
                    pair_on = pair_on | (8'd1 << position_b_d);
            end

            CLOSE: begin
                contest_d   = 1'b1;
                int_reset_d = 1'b1;
                pair_on     = 8'd1 << winner_d;
            end

            FINAL_SETTLE, READY: begin
                pair_on    = 8'd1 << winner_d;
                survivor_d = winner_d;
                ready_d    = (state_d == READY);
            end

            default: ;
        endcase

        // Invert pair 0's straight line
        // The bank inverts this line, so that a low output keeps pair 0 in the loop.
        straight_d = pair_on ^ 8'd1;
    end

    // Register the state and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q      <= WAIT_CORE;
            count_q      <= '0;
            phase_q      <= 1'b0;
            position_a_q <= 3'd0;
            position_b_q <= 3'd1;
            candidate_q  <= 4'd2;
            decision1_q  <= 1'b0;
            decision2_q  <= 1'b0;
            winner_q     <= 3'd0;
            straight     <= '0;
            crossed      <= '0;
            contest      <= 1'b0;
            int_reset    <= 1'b0;
            strobe       <= 1'b0;
            cmp_on       <= 1'b0;
            ready        <= 1'b0;
            survivor     <= 3'd0;
        end else begin
            state_q      <= state_d;
            count_q      <= count_d;
            phase_q      <= phase_d;
            position_a_q <= position_a_d;
            position_b_q <= position_b_d;
            candidate_q  <= candidate_d;
            decision1_q  <= decision1_d;
            decision2_q  <= decision2_d;
            winner_q     <= winner_d;
            straight     <= straight_d;
            crossed      <= crossed_d;
            contest      <= contest_d;
            int_reset    <= int_reset_d;
            strobe       <= strobe_d;
            cmp_on       <= cmp_on_d;
            ready        <= ready_d;
            survivor     <= survivor_d;
        end
    end

endmodule
