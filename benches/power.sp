Power of the PITRAM core at 100 MHz, alternating writes and reads, every partition on VDDL
.include cells/pitram_core.sp
.include benches/power_stimulus.inc
.csparam vsupply = {vdd}
.csparam vlow = {vdd - vddl_drop}
* SOLVER
* At the whole-macro tolerances, whose larger steps this deck takes without the engine's XSPICE models, the
* first write stopped with "timestep too small" at a node that moved with the equation order, so the solve
* is badly conditioned. The suspect is the noise node of the kit's PSP devices, whose conductance reaches
* 1e40 S. Gear at reltol 1e-4 runs through.
.option klu method=gear reltol=1e-4

* SUPPLIES
* Pin drivers and Q loads sit on their own supply, so VDD and VDDL carry the macro alone.
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}
VBENCH vbench 0 {vdd}

* PIN DRIVERS
VCLK pin_clk 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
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

.save i(VDD) i(VDDL) i(VENG) v(q0) v(xdut.vvdd0) v(eng_done)

.control
tran 50p $&t_stop 0 1n

* TWENTY CYCLES
* Edges 2 to 21 carry the accesses, so the window runs from half a period before edge 2 to half a period
* before edge 22.
meas tran i_vdd avg i(VDD) from=20n to=220n
meas tran i_vddl avg i(VDDL) from=20n to=220n
meas tran i_veng avg i(VENG) from=20n to=220n
meas tran eng_done_v find v(eng_done) at=220n
* The routed engine's share is in p_mw.
let p_core_mw = -1000 * (i_vdd * vsupply + i_vddl * vlow)
let p_engine_mw = -1000 * i_veng * vsupply
let p_mw = p_core_mw + p_engine_mw
print p_core_mw p_engine_mw p_mw
.endc
.end
