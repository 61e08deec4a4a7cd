* Port order of the unplaced engine netlist, for the routed-netlist test.

.SUBCKT pitram_cal_gates rst_n clk d_0
+ d_1 q VDD VSS
.ENDS
