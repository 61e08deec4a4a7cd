`timescale 1ns/1ps
// Behavioural 16 x 16 array that registers its inputs like pitram_ctrl and answers 2 to 5 ns later.
module pitram_array_model (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic        all,
    input  logic [15:0] d,
    input  logic        guard,
    input  logic [3:0]  selh,
    output logic [15:0] q
);

    logic [15:0] mem [16];

    // Weak cells, per word and bit, on VDDL only
    logic [15:0] flip_one [16];     // a read flips the cell while it holds 1
    logic [15:0] flip_zero [16];    // a read flips the cell while it holds 0
    logic [15:0] stuck_set [16];    // a write cannot take the cell from 0 to 1
    logic [15:0] stuck_clear [16];  // a write cannot take the cell from 1 to 0
    logic [15:0] margin [16];       // a margin read (guard = 1) answers wrong, a normal read is right

    int seed = 7;
    int switched [4] = '{0, 0, 0, 0};    // accesses that ran while their rail switched

    // REGISTERED ACCESS
    logic        access_write, access_read, access_all;
    logic [3:0]  access_address;
    logic [3:0]  access_rails;      // selh as the access starts

    task automatic clear_weak();
        for (int w = 0; w < 16; w++) begin
            flip_one[w]    = '0;
            flip_zero[w]   = '0;
            stuck_set[w]   = '0;
            stuck_clear[w] = '0;
            margin[w]      = '0;
        end
    endtask

    function automatic logic [15:0] written(input int w, input logic [15:0] data, input logic on_vddl);
        logic [15:0] keep;
        keep = on_vddl ? ((stuck_set[w] & ~mem[w] & data) | (stuck_clear[w] & mem[w] & ~data)) : '0;
        return (data & ~keep) | (mem[w] & keep);
    endfunction

    initial begin
        clear_weak();
        q              = '0;
        access_write   = 1'b0;
        access_read    = 1'b0;
        access_all     = 1'b0;
        access_address = '0;
        access_rails   = 4'b1111;
    end

    always @(posedge clk) begin
        logic [15:0] value, flips;
        real         delay;
        int          w;

        // A rail that changed during the previous access corrupts that access's words.
        for (int p = 0; p < 4; p++)
            if ((access_write || access_read) && selh[p] != access_rails[p]
                    && (access_all || access_address[3:2] == p)) begin
                w = access_all ? 4 * p + access_address[1:0] : access_address;
                mem[w] = ~mem[w];
                switched[p]++;
            end

        access_write   = ce && we;
        access_read    = ce && !we;
        access_all     = all;
        access_address = a;
        access_rails   = selh;

        if (access_write) begin
            for (int p = 0; p < 4; p++)
                if (all || a[3:2] == p) begin
                    w = 4 * p + a[1:0];
                    mem[w] = written(w, d, !selh[p]);
                end
        end

        if (access_read) begin
            w     = a;
            value = mem[w];
            if (!selh[a[3:2]]) begin
                flips  = (flip_one[w] & value) | (flip_zero[w] & ~value);
                mem[w] = value ^ flips;
                value  = value ^ flips ^ (guard ? margin[w] : 16'h0000);
            end
            delay = 2.0 + ({$random(seed)} % 3001) / 1000.0;
            q <= #(delay) value;
        end
    end

endmodule

// Self-checking bench of the calibration engine through its cosimulation wrapper.
module pitram_cal_tb;

    localparam int CYCLE_LIMIT = 200;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] q;
    logic [29:0] outputs;

    logic        cal_act, cal_ce, cal_we, cal_all, guard, cal_done;
    logic [3:0]  cal_a, selh;
    logic [15:0] cal_d;

    // Pin side after calibration
    logic        pin_ce = 1'b0;
    logic        pin_we = 1'b0;
    logic [3:0]  pin_a = '0;
    logic [15:0] pin_d = '0;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;

    always #5 clk = ~clk;

    pitram_cal_cosim dut (
        .inputs ({clk, rst_n, q}),
        .outputs(outputs)
    );

    assign {cal_act, cal_ce, cal_we, cal_a, cal_all, cal_d, guard, selh, cal_done} = outputs;

    pitram_array_model array (
        .clk  (clk),
        .ce   (cal_act ? cal_ce : pin_ce),
        .we   (cal_act ? cal_we : pin_we),
        .a    (cal_act ? cal_a : pin_a),
        .all  (cal_all),
        .d    (cal_act ? cal_d : pin_d),
        .guard(guard),
        .selh (selh),
        .q    (q)
    );

    // UNKNOWN OUTPUTS
    always @(negedge clk) begin
        if (!rst_n)
            reset_seen = 1'b1;
        if (reset_seen && $isunknown(outputs)) begin
            unknown_outputs++;
            $display("  x or z on the outputs at %0t ns: %b", $time, outputs);
        end
    end

    int gated_edges = 0;
    always @(posedge dut.engine.clk_gated)
        gated_edges++;

    // HELPERS
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL %s", what);
        end
    endtask

    function automatic logic [15:0] last_pattern(input int w);
        return w[0] ? 16'h5555 : 16'haaaa;
    endfunction

    task automatic fill_memory(input int fill_seed, input bit as_checkerboard);
        for (int w = 0; w < 16; w++)
            array.mem[w] = as_checkerboard ? (w[0] ? 16'haaaa : 16'h5555) : 16'($random(fill_seed));
    endtask

    task automatic check_reset_values(input string label);
        check(selh == 4'b1111 && !cal_done && cal_act && !cal_ce && !guard && !cal_all,
              $sformatf("%s: reset values (selh %b done %b act %b ce %b guard %b all %b)",
                        label, selh, cal_done, cal_act, cal_ce, guard, cal_all));
    endtask

    // Releases reset 3 ns after an edge and counts rising edges until cal_done rises.
    task automatic calibrate(output int cycles);
        @(posedge clk);
        #3 rst_n = 1'b1;
        cycles = 0;
        while (cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
            #1;
            if (cal_done)
                break;
        end
    endtask

    task automatic read_back(input string label);
        int errors = 0;
        for (int w = 0; w < 16; w++) begin
            @(posedge clk);
            #0.5 pin_ce = 1'b1;
            pin_we = 1'b0;
            pin_a  = w[3:0];
            @(posedge clk);
            #0.5 pin_ce = 1'b0;
            @(posedge clk);
            #0.1;
            if (q !== last_pattern(w)) begin
                errors++;
                $display("  word %0d reads %h, last pattern %h", w, q, last_pattern(w));
            end
        end
        check(errors == 0, $sformatf("%s: 16 pin reads return the last pattern (%0d wrong)", label, errors));
    endtask

    task automatic check_finish(input string label, input int cycles, input int expected_cycles,
                                input logic [3:0] expected_rails);
        int words_wrong = 0;
        int switched_passing = 0;
        int edges_before;

        $display("%s: %0d cycles, selh %b", label, cycles, selh);
        check(cycles == expected_cycles,
              $sformatf("%s: %0d cycles to cal_done, expected %0d", label, cycles, expected_cycles));
        check(selh == expected_rails,
              $sformatf("%s: selh %b, expected %b", label, selh, expected_rails));
        check(!cal_act && !cal_ce && !guard && !cal_all,
              $sformatf("%s: engine idle after cal_done", label));

        for (int w = 0; w < 16; w++)
            if (array.mem[w] !== last_pattern(w))
                words_wrong++;
        check(words_wrong == 0, $sformatf("%s: last pattern stands in every word (%0d wrong)", label, words_wrong));
        // A failing partition switches while its own test runs, which the rewrite covers.
        for (int p = 0; p < 4; p++)
            if (!expected_rails[p])
                switched_passing += array.switched[p];
        check(switched_passing == 0,
              $sformatf("%s: %0d accesses to passing partitions ran while their rail switched",
                        label, switched_passing));

        edges_before = gated_edges;
        repeat (20) @(posedge clk);
        check(gated_edges == edges_before,
              $sformatf("%s: engine clock gated after cal_done (%0d edges)", label, gated_edges - edges_before));

        read_back(label);
    endtask

    task automatic start_case(input int unsigned fill_seed, input bit as_checkerboard);
        rst_n = 1'b0;
        array.clear_weak();
        array.switched = '{0, 0, 0, 0};
        fill_memory(fill_seed, as_checkerboard);
        repeat (3) @(posedge clk);
    endtask

    // CASES
    initial begin
        int cycles;
        int length [5];     // calibration length by count of failing partitions

        // No weak cell
        start_case(1, 1'b0);
        check_reset_values("no weak cell");
        calibrate(cycles);
        check_finish("no weak cell", cycles, 73, 4'b0000);
        length[0] = cycles;

        // One cell in partition 2 that flips on a VDDL read
        start_case(2, 1'b0);
        array.flip_zero[9][3] = 1'b1;
        calibrate(cycles);
        check_finish("partition 2 flips", cycles, 78, 4'b0100);
        length[1] = cycles;

        // Found only by the very last read
        start_case(3, 1'b0);
        array.flip_one[15][0] = 1'b1;
        calibrate(cycles);
        check_finish("partition 3 last read", cycles, 78, 4'b1000);

        // Written towards its checkerboard value only on VDDH, and already holding it
        start_case(4, 1'b1);
        array.stuck_set[5][1] = 1'b1;
        calibrate(cycles);
        check_finish("partition 1 write from old contents", cycles, 78, 4'b0010);

        // Seen only by the margin read
        start_case(5, 1'b0);
        array.margin[2][14] = 1'b1;
        calibrate(cycles);
        check_finish("partition 0 margin only", cycles, 78, 4'b0001);

        // Every partition failing, each in its own way
        start_case(6, 1'b0);
        array.flip_one[0][0]     = 1'b1;
        array.stuck_clear[6][15] = 1'b1;
        array.margin[11][7]      = 1'b1;
        array.flip_zero[12][4]   = 1'b1;
        calibrate(cycles);
        check_finish("four partitions fail", cycles, 90, 4'b1111);
        length[4] = cycles;

        // Two failing partitions
        start_case(7, 1'b0);
        array.flip_one[1][8]   = 1'b1;
        array.flip_zero[14][9] = 1'b1;
        calibrate(cycles);
        check_finish("partitions 0 and 3 fail", cycles, 82, 4'b1001);
        length[2] = cycles;

        // Three failing partitions
        start_case(9, 1'b0);
        array.flip_zero[2][11]   = 1'b1;
        array.margin[5][0]       = 1'b1;
        array.stuck_set[13][6]   = 1'b1;
        calibrate(cycles);
        check_finish("partitions 0, 1 and 3 fail", cycles, 86, 4'b1011);
        length[3] = cycles;

        // Reset while partition 2 is under test, after partition 0 has failed
        start_case(8, 1'b0);
        array.flip_one[3][2] = 1'b1;
        @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (45) @(posedge clk);
        check(selh == 4'b0001 && cal_act && cal_ce && cal_a[3:2] == 2'd2,
              $sformatf("mid reset: partition 2 under test before reset (selh %b a %h)", selh, cal_a));
        #3 rst_n = 1'b0;
        #1 check_reset_values("mid reset, before the next edge");
        repeat (3) @(posedge clk);
        #1 check_reset_values("mid reset, held");
        array.switched = '{0, 0, 0, 0};
        calibrate(cycles);
        check_finish("mid reset", cycles, 78, 4'b0001);

        // Reset after cal_done reopens the gated clock
        begin
            int edges_before;
            edges_before = gated_edges;
            rst_n = 1'b0;
            repeat (3) @(posedge clk);
            #1 check(gated_edges > edges_before, "reset reopens the engine clock");
            check_reset_values("reset after cal_done");
            array.switched = '{0, 0, 0, 0};
            calibrate(cycles);
            check_finish("recalibration", cycles, 78, 4'b0001);
        end

        check(unknown_outputs == 0, $sformatf("%0d samples with x or z outputs after reset", unknown_outputs));

        for (int count = 0; count < 5; count++)
            $display("cal_cycles_failing%0d = %0d", count, length[count]);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
