# The latch-and-AND body of pitram_cal_clock_gate would map to a loose latch and an AND gate, so the
# module, left as a black box by the front end, gets the kit's integrated clock gate instead. It has the
# same function and is the cell of build/rtl/pitram_cal_gates.sp.
set clock_gate [file tempfile clock_gate_file .v]
puts $clock_gate {module pitram_cal_clock_gate (input clk, input enable, output clk_gated);
    sg13g2_lgcp_1 gate (.GCLK(clk_gated), .CLK(clk), .GATE(enable));
endmodule}
close $clock_gate
read_verilog -overwrite $clock_gate_file
file delete $clock_gate_file
hierarchy -check -top $::env(DESIGN_NAME)
