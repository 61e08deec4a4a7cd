Standby current of the PITRAM core, every partition written and on VDDL, clock stopped
.include cells/pitram_core.sp
.include benches/standby_stimulus.inc
.option klu method=gear

* SUPPLIES
* Pin drivers and Q loads sit on their own supply, so VDD and VDDL carry the macro alone.
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}
VBENCH vbench 0 {vdd}

* PIN DRIVERS
* Five clock edges carry one write into each partition, then the clock stays low.
VCLK pin_clk 0 pwl(0 0 4.975n 0 5.025n {vdd} 9.975n {vdd} 10.025n 0 14.975n 0 15.025n {vdd} 19.975n {vdd}
+ 20.025n 0 24.975n 0 25.025n {vdd} 29.975n {vdd} 30.025n 0 34.975n 0 35.025n {vdd} 39.975n {vdd} 40.025n 0
+ 44.975n 0 45.025n {vdd} 49.975n {vdd} 50.025n 0)
.include benches/pin_buffers.inc
VSELH selh_pin 0 0
XBSELH0 selh0 selh_pin vbench 0 sg13g2_buf_2
XBSELH1 selh1 selh_pin vbench 0 sg13g2_buf_2
XBSELH2 selh2 selh_pin vbench 0 sg13g2_buf_2
XBSELH3 selh3 selh_pin vbench 0 sg13g2_buf_2

* CORE
.include benches/core_dut.inc

* Q LOADS
.include benches/q_loads.inc

.include benches/engine_done.inc

.save i(VDD) i(VDDL) i(VENG) v(xdut.vvdd0) v(xdut.vvdd3) v(eng_done)

.control
tran 50p 120n 0 1n

* CURRENT AT REST
* VDDL sinks the VDDH switches' off-current, so its magnitude is added.
meas tran i_vdd avg i(VDD) from=100n to=120n
meas tran i_vddl avg i(VDDL) from=100n to=120n
meas tran i_veng avg i(VENG) from=100n to=120n
meas tran eng_done_v find v(eng_done) at=120n
* The routed engine's share is in i_standby_ua.
let i_core_ua = 1e6 * (abs(i_vdd) + abs(i_vddl))
let i_engine_ua = 1e6 * abs(i_veng)
let i_standby_ua = i_core_ua + i_engine_ua
print i_core_ua i_engine_ua i_standby_ua
meas tran vvdd0_v find v(xdut.vvdd0) at=120n
meas tran vvdd3_v find v(xdut.vvdd3) at=120n
.endc
.end
