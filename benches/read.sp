Read access of the PITRAM core with every partition on VDDL, Q swinging both ways
.include cells/pitram_core.sp
.include benches/read_stimulus.inc
* SOLVER OPTIONS
* The pin buffers hold inner nodes at 0 V, where a Newton step converges only within vntol. At the default
* 1 uV the solve's round-off there stopped 4 of 20 mismatch samples at ss with "timestep too small", so
* vntol is 10 uV, as in benches/macro_options.inc. One sample of the 20 still stops at -40 C.
.option klu method=gear vntol=1e-5

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}
VBENCH vbench 0 {vdd}

* PIN DRIVERS
* The engine's ports are held low, so the pins own the core. SELH = 0000 puts every partition on VDDL.
VCLK pin_clk 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
.include benches/pin_buffers.inc
VSELH selh_pin 0 0
XBSELH0 selh0 selh_pin vbench 0 sg13g2_buf_2
XBSELH1 selh1 selh_pin vbench 0 sg13g2_buf_2
XBSELH2 selh2 selh_pin vbench 0 sg13g2_buf_2
XBSELH3 selh3 selh_pin vbench 0 sg13g2_buf_2

* CORE
.include benches/core_dut.inc

* Q LATCHES AT THE START
* Every Q starts at 0, so the first read drives all 16 bits high. Left to the operating point, the output
* latches settled either way, and the first read's rising access was measured on some bits only.
.ic v(xdut.xdo0.qset)=0 v(xdut.xdo0.qrst)={vdd} v(xdut.xdo1.qset)=0 v(xdut.xdo1.qrst)={vdd} v(xdut.xdo2.qset)=0 v(xdut.xdo2.qrst)={vdd} v(xdut.xdo3.qset)=0 v(xdut.xdo3.qrst)={vdd}
+ v(xdut.xdo4.qset)=0 v(xdut.xdo4.qrst)={vdd} v(xdut.xdo5.qset)=0 v(xdut.xdo5.qrst)={vdd} v(xdut.xdo6.qset)=0 v(xdut.xdo6.qrst)={vdd} v(xdut.xdo7.qset)=0 v(xdut.xdo7.qrst)={vdd}
+ v(xdut.xdo8.qset)=0 v(xdut.xdo8.qrst)={vdd} v(xdut.xdo9.qset)=0 v(xdut.xdo9.qrst)={vdd} v(xdut.xdo10.qset)=0 v(xdut.xdo10.qrst)={vdd} v(xdut.xdo11.qset)=0 v(xdut.xdo11.qrst)={vdd}
+ v(xdut.xdo12.qset)=0 v(xdut.xdo12.qrst)={vdd} v(xdut.xdo13.qset)=0 v(xdut.xdo13.qrst)={vdd} v(xdut.xdo14.qset)=0 v(xdut.xdo14.qrst)={vdd} v(xdut.xdo15.qset)=0 v(xdut.xdo15.qrst)={vdd}

* Q LOADS
.include benches/q_loads.inc

.save v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.vvdd0) v(xdut.vvdd1) v(xdut.vvdd2) v(xdut.vvdd3) v(vddl)
+ v(xdut.pre_n) v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.out4) v(xdut.out5) v(xdut.out6) v(xdut.out7) v(xdut.out8) v(xdut.out9) v(xdut.out10) v(xdut.out11) v(xdut.out12) v(xdut.out13) v(xdut.out14) v(xdut.out15)
+ v(xdut.outb0) v(xdut.outb1) v(xdut.outb2) v(xdut.outb3) v(xdut.outb4) v(xdut.outb5) v(xdut.outb6) v(xdut.outb7) v(xdut.outb8) v(xdut.outb9) v(xdut.outb10) v(xdut.outb11) v(xdut.outb12) v(xdut.outb13) v(xdut.outb14) v(xdut.outb15)

.control
tran 10p $&t_stop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata access.txt v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.pre_n) v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.out4) v(xdut.out5) v(xdut.out6) v(xdut.out7) v(xdut.out8) v(xdut.out9) v(xdut.out10) v(xdut.out11) v(xdut.out12) v(xdut.out13) v(xdut.out14) v(xdut.out15)
+ v(xdut.outb0) v(xdut.outb1) v(xdut.outb2) v(xdut.outb3) v(xdut.outb4) v(xdut.outb5) v(xdut.outb6) v(xdut.outb7) v(xdut.outb8) v(xdut.outb9) v(xdut.outb10) v(xdut.outb11) v(xdut.outb12) v(xdut.outb13) v(xdut.outb14) v(xdut.outb15)

* RAILS DURING THE READS
* Partition 1 holds the ones and partition 2 the zeros.
meas tran vvdd0_v find v(xdut.vvdd0) at=$&t_stop
meas tran vvdd1_v find v(xdut.vvdd1) at=$&t_stop
meas tran vvdd2_v find v(xdut.vvdd2) at=$&t_stop
meas tran vvdd3_v find v(xdut.vvdd3) at=$&t_stop
meas tran vvdd1_low min v(xdut.vvdd1) from=30n to=$&t_stop
meas tran vvdd2_low min v(xdut.vvdd2) from=30n to=$&t_stop
meas tran vddl_v find v(vddl) at=$&t_stop
let vvdd_low = vvdd1_low
if vvdd2_low lt vvdd_low
  let vvdd_low = vvdd2_low
end
let vvdd_droop_mv = 1000 * (vddl_v - vvdd_low)
print vvdd_droop_mv
.endc
.end
