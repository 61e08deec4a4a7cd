`timescale 1ns/1ps
// Calibration engine with one input and one output vector for ngspice d_cosim.
module pitram_cal_cosim (
    input  wire [17:0] inputs,      // {clk, rst_n, q[15:0]}
    output wire [29:0] outputs      // {cal_act, cal_ce, cal_we, cal_a[3:0], cal_all, cal_d[15:0], guard, selh[3:0], cal_done}
);

    wire        cal_act, cal_ce, cal_we, cal_all, guard, cal_done;
    wire [3:0]  cal_a, selh;
    wire [15:0] cal_d;

    pitram_cal engine (
        .clk     (inputs[17]),
        .rst_n   (inputs[16]),
        .q       (inputs[15:0]),
        .cal_act (cal_act),
        .cal_ce  (cal_ce),
        .cal_we  (cal_we),
        .cal_a   (cal_a),
        .cal_all (cal_all),
        .cal_d   (cal_d),
        .guard   (guard),
        .selh    (selh),
        .cal_done(cal_done)
    );

    // The 0.5 ns from the clock edge to the outputs is the d_cosim model's own delay in the deck, not a
    // delay here. Icarus cannot step back, so an output scheduled ahead of ngspice's time is reported as
    // a time reversal whenever ngspice rejects a step after it.
    assign outputs = {cal_act, cal_ce, cal_we, cal_a, cal_all, cal_d, guard, selh, cal_done};

endmodule
