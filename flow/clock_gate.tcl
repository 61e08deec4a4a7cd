# The latch-and-AND body of pitram_cal_clock_gate would map to a loose latch and an AND gate, so the
# module, left as a black box by the front end, gets the kit's integrated clock gate instead. It has the
# same function, and rtl/synth_engine.tcl reads the same file.
read_verilog -overwrite $::env(CLOCK_GATE_VERILOG)
hierarchy -check -top $::env(DESIGN_NAME)
