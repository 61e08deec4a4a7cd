// The engine's clock gate as the kit's integrated clock gate, read over the latch-and-AND body for synthesis.
module pitram_cal_clock_gate (input clk, input enable, output clk_gated);
    sg13g2_lgcp_1 gate (.GCLK(clk_gated), .CLK(clk), .GATE(enable));
endmodule
