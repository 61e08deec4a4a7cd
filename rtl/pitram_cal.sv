// Calibration engine that margin-tests each partition on VDDL and sets its rail.
module pitram_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] q,
    output logic        cal_act,
    output logic        cal_ce,
    output logic        cal_we,
    output logic [3:0]  cal_a,
    output logic        cal_all,
    output logic [15:0] cal_d,
    output logic        guard,
    output logic [3:0]  selh,
    output logic        cal_done
);

    typedef enum logic [2:0] {
        WAIT,       // synchroniser still releasing
        PREWRITE,   // inverse pattern into all partitions on VDDH
        SETTLE,     // idle while the last pre-write finishes
        TEST,       // 16 accesses per partition on VDDL
        DRAIN,      // idle until the last read is compared
        REWRITE,    // inverse pattern into failing partitions on VDDH
        HANDOFF,    // idle with cal_act still high
        DONE
    } phase_t;

    // CLOCK GATE AND RESET SYNCHRONISER
    logic       clk_gated;
    logic [1:0] rst_sync;
    logic       rst_sync_n;

    pitram_cal_clock_gate clock_gate (
        .clk      (clk),
        .enable   (~cal_done),
        .clk_gated(clk_gated)
    );

    always_ff @(posedge clk_gated or negedge rst_n)
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};

    assign rst_sync_n = rst_sync[1];

    // PATTERNS
    function automatic logic [15:0] checkerboard(input logic [1:0] row);
        return row[0] ? 16'haaaa : 16'h5555;
    endfunction

    function automatic logic [1:0] lowest(input logic [3:0] mask);
        casez (mask)
            4'b???1: return 2'd0;
            4'b??10: return 2'd1;
            4'b?100: return 2'd2;
            default: return 2'd3;
        endcase
    endfunction

    // STATE
    phase_t      phase, phase_next;
    logic [5:0]  step, step_next;            // partition [5:4], inverse [3], read [2], row [1:0]
    logic        last_row;
    logic [3:0]  fail, fail_next;
    logic [3:0]  rewrite_left, rewrite_left_next;

    // Read pipeline, loaded from the issued outputs. The core registers a read one edge after we issue
    // it, so its Q is compared at the second edge after issue.
    logic        pipe_read;
    logic [15:0] pipe_expected;
    logic [1:0]  pipe_partition;

    logic        mismatch;
    logic [3:0]  mismatch_mask;

    assign last_row      = step[1:0] == 2'd3;
    assign mismatch      = pipe_read && (q != pipe_expected);
    assign mismatch_mask = mismatch ? (4'b0001 << pipe_partition) : 4'b0000;

    // NEXT STATE
    always_comb begin
        phase_next        = phase;
        step_next         = step;
        fail_next         = fail | mismatch_mask;
        rewrite_left_next = rewrite_left;

        case (phase)
            WAIT: begin
                phase_next = PREWRITE;
                step_next  = '0;
            end

            PREWRITE:
                if (last_row)
                    phase_next = SETTLE;
                else
                    step_next = step + 6'd1;

            SETTLE: begin
                phase_next = TEST;
                step_next  = '0;
            end

            TEST:
                if (step == 6'd63)
                    phase_next = DRAIN;
                else
                    step_next = step + 6'd1;

            DRAIN:
                if (fail_next != 4'b0000) begin
                    phase_next        = REWRITE;
                    step_next         = '0;
                    rewrite_left_next = fail_next;
                end else begin
                    phase_next = DONE;
                end

            REWRITE:
                if (last_row) begin
                    rewrite_left_next = rewrite_left & ~(4'b0001 << lowest(rewrite_left));
                    step_next         = '0;
                    if (rewrite_left_next == 4'b0000)
                        phase_next = HANDOFF;
                end else begin
                    step_next = step + 6'd1;
                end

            HANDOFF:
                phase_next = DONE;

            default: ;
        endcase
    end

    // REGISTERS
    always_ff @(posedge clk_gated or negedge rst_sync_n)
        if (!rst_sync_n) begin
            phase          <= WAIT;
            step           <= '0;
            fail           <= '0;
            rewrite_left   <= '0;
            pipe_read      <= 1'b0;
            pipe_expected  <= '0;
            pipe_partition <= '0;
        end else begin
            phase          <= phase_next;
            step           <= step_next;
            fail           <= fail_next;
            rewrite_left   <= rewrite_left_next;
            pipe_read      <= cal_ce && !cal_we && guard;
            pipe_expected  <= cal_d;
            pipe_partition <= cal_a[3:2];
        end

    // OUTPUTS
    // Every output is a flop loaded from the next state, so the core sees clean levels 0.5 ns after
    // the edge and registers them at the following one.
    always_ff @(posedge clk_gated or negedge rst_sync_n)
        if (!rst_sync_n) begin
            cal_act  <= 1'b1;
            cal_ce   <= 1'b0;
            cal_we   <= 1'b0;
            cal_a    <= '0;
            cal_all  <= 1'b0;
            cal_d    <= '0;
            guard    <= 1'b0;
            selh     <= 4'b1111;
            cal_done <= 1'b0;
        end else begin
            cal_ce  <= 1'b0;
            cal_we  <= 1'b0;
            cal_all <= 1'b0;
            guard   <= 1'b0;
            selh    <= selh | mismatch_mask;

            case (phase_next)
                PREWRITE: begin
                    cal_ce  <= 1'b1;
                    cal_we  <= 1'b1;
                    cal_all <= 1'b1;
                    cal_a   <= {2'b00, step_next[1:0]};
                    cal_d   <= ~checkerboard(step_next[1:0]);
                end

                TEST: begin
                    cal_ce <= 1'b1;
                    cal_we <= !step_next[2];
                    guard  <= step_next[2];
                    cal_a  <= {step_next[5:4], step_next[1:0]};
                    cal_d  <= step_next[3] ? ~checkerboard(step_next[1:0])
                                           : checkerboard(step_next[1:0]);

                    // Switch the rails with the first test write. The core executes that write one
                    // edge later, so the headers settle during the core's idle cycle.
                    if (phase == SETTLE)
                        selh <= 4'b0000;
                end

                REWRITE: begin
                    cal_ce <= 1'b1;
                    cal_we <= 1'b1;
                    cal_a  <= {lowest(rewrite_left_next), step_next[1:0]};
                    cal_d  <= ~checkerboard(step_next[1:0]);
                end

                DONE: begin
                    cal_act  <= 1'b0;
                    cal_done <= 1'b1;
                end

                default: ;
            endcase
        end

endmodule

// Latch-based clock gate, mapped to sg13g2_lgcp_1 by the flow.
module pitram_cal_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched <= enable;

    assign clk_gated = clk & enable_latched;

endmodule
