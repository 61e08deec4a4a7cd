* CALIBRATION ENGINE AFTER CAL_DONE
* The routed engine (build/flow/pitram_cal_routed.sp, made by flow/run.sh from rtl/pitram_cal.sv), with
* its extracted wire capacitance, on its own supply VENG so that its share is printed apart. The engine
* starts as after a calibration: its reset released and synchronised, CAL_DONE's flop set, which holds
* its clock gate shut. It then sees CLK at its clock gate and the data outputs at its comparators, as in
* the macro. The bench's own RST_N pulse only sets the core's control going, so the engine's reset is
* held released.
.include build/flow/pitram_cal_routed.sp
VENG veng 0 {vdd}
XENG clk veng q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ eng_act eng_ce eng_we eng_a0 eng_a1 eng_a2 eng_a3 eng_all eng_d0 eng_d1 eng_d2 eng_d3 eng_d4 eng_d5
+ eng_d6 eng_d7 eng_d8 eng_d9 eng_d10 eng_d11 eng_d12 eng_d13 eng_d14 eng_d15 eng_guard
+ eng_selh0 eng_selh1 eng_selh2 eng_selh3 eng_done veng 0 pitram_cal_gates
.ic v(xeng.xrst_sync_0_reg.net5)={vdd} v(xeng.xrst_sync_1_reg.net5)={vdd} v(xeng.xcal_done_reg.net5)={vdd}
