Whole PITRAM macro with one weak cell: reset, calibration, the last pattern read back, 16 writes and 16 reads at 100 MHz
.include cells/pitram.sp
.include benches/function_stimulus.inc
.csparam vhalf = {vdd / 2}
.include benches/macro_options.inc

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}
VBENCH vbench 0 {vdd}

* PIN DRIVERS
VCLK pin_clk 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
.include benches/pin_buffers.inc

* MACRO
XDUT clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cal_done rail0 rail1 rail2 rail3 vdd vddl 0 pitram

* Q LOADS
.include benches/q_loads.inc

.save v(clk) v(rst_n) v(cal_done) v(rail0) v(rail1) v(rail2) v(rail3) v(expected) v(ce) v(we)
+ v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12)
+ v(d13) v(d14) v(d15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xcore.vvdd0) v(xdut.xcore.vvdd1) v(xdut.xcore.vvdd2) v(xdut.xcore.vvdd3)
+ v(xdut.xcore.xarray.xr6c4_q) v(xdut.xcore.xarray.xr6c4_qb)

.control
* WEAK CELL
* The function command puts the threshold shift of one pull-down here and names its storage nodes in the
* .save line above and in the checks. Row and column are WEAK_ROW and WEAK_COLUMN of make_stimulus.py.
alter @n.xdut.xcore.xarray.xr6c4.xpdr.nsg13_lv_nmos[delvto] = 0

* TIGHT RUN
* With tight = 1 the bench runs at gear and reltol 1e-4 as the reference of make options-compare. On one
* thread that run would pass the bench's 180 minutes, so it takes two, which change only the rounding.
if tight ne 0
  option method=gear trtol=7 reltol=1e-4 abstol=1e-12 vntol=1e-6
  set num_threads=2
end
* LARGEST STEP
* With a 1 ns largest step the run at ff stopped with "timestep too small" at 964.975 ns, the clock edge of
* the first write from the pins, right after steps of 819 and 327 ps through the quiet end of a cycle.
tran 50p $&t_stop 0 0.25n
rusage all
write function.raw
.include benches/macro_checks.inc

* WEAK CELL AFTER ITS LAST READ
meas tran weak_q find v(xdut.xcore.xarray.xr6c4_q) at=$&t_weak_check
meas tran weak_qb find v(xdut.xcore.xarray.xr6c4_qb) at=$&t_weak_check
let weak_bit = weak_q gt weak_qb
print weak_bit

* ACCESS
set wr_singlescale
set wr_vecnames
wrdata access.txt v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
