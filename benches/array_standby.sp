Standby current of the drawn PITRAM array alone, every partition on VDDL
* The cells are written to 0 with every wordline up, then the wordlines fall and the bitlines are held
* high, as precharge leaves them between accesses.
.option klu method=gear

* SUPPLIES
* The drivers sit on their own supply, so VDD and VDDL carry the array alone.
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}
VBENCH vbench 0 {vdd}

* DRIVERS
VWL wl_pin 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
VBL bl_pin 0 pwl(0 0 3n 0 3.05n {vdd})
VBLB blb_pin 0 {vdd}
VSELH selh_pin 0 0
XBWL0 wl0 wl_pin vbench 0 sg13g2_buf_2
XBWL1 wl1 wl_pin vbench 0 sg13g2_buf_2
XBWL2 wl2 wl_pin vbench 0 sg13g2_buf_2
XBWL3 wl3 wl_pin vbench 0 sg13g2_buf_2
XBWL4 wl4 wl_pin vbench 0 sg13g2_buf_2
XBWL5 wl5 wl_pin vbench 0 sg13g2_buf_2
XBWL6 wl6 wl_pin vbench 0 sg13g2_buf_2
XBWL7 wl7 wl_pin vbench 0 sg13g2_buf_2
XBWL8 wl8 wl_pin vbench 0 sg13g2_buf_2
XBWL9 wl9 wl_pin vbench 0 sg13g2_buf_2
XBWL10 wl10 wl_pin vbench 0 sg13g2_buf_2
XBWL11 wl11 wl_pin vbench 0 sg13g2_buf_2
XBWL12 wl12 wl_pin vbench 0 sg13g2_buf_2
XBWL13 wl13 wl_pin vbench 0 sg13g2_buf_2
XBWL14 wl14 wl_pin vbench 0 sg13g2_buf_2
XBWL15 wl15 wl_pin vbench 0 sg13g2_buf_2
XBBL0 bl0 bl_pin vbench 0 sg13g2_buf_2
XBBL1 bl1 bl_pin vbench 0 sg13g2_buf_2
XBBL2 bl2 bl_pin vbench 0 sg13g2_buf_2
XBBL3 bl3 bl_pin vbench 0 sg13g2_buf_2
XBBL4 bl4 bl_pin vbench 0 sg13g2_buf_2
XBBL5 bl5 bl_pin vbench 0 sg13g2_buf_2
XBBL6 bl6 bl_pin vbench 0 sg13g2_buf_2
XBBL7 bl7 bl_pin vbench 0 sg13g2_buf_2
XBBL8 bl8 bl_pin vbench 0 sg13g2_buf_2
XBBL9 bl9 bl_pin vbench 0 sg13g2_buf_2
XBBL10 bl10 bl_pin vbench 0 sg13g2_buf_2
XBBL11 bl11 bl_pin vbench 0 sg13g2_buf_2
XBBL12 bl12 bl_pin vbench 0 sg13g2_buf_2
XBBL13 bl13 bl_pin vbench 0 sg13g2_buf_2
XBBL14 bl14 bl_pin vbench 0 sg13g2_buf_2
XBBL15 bl15 bl_pin vbench 0 sg13g2_buf_2
XBBLB0 blb0 blb_pin vbench 0 sg13g2_buf_2
XBBLB1 blb1 blb_pin vbench 0 sg13g2_buf_2
XBBLB2 blb2 blb_pin vbench 0 sg13g2_buf_2
XBBLB3 blb3 blb_pin vbench 0 sg13g2_buf_2
XBBLB4 blb4 blb_pin vbench 0 sg13g2_buf_2
XBBLB5 blb5 blb_pin vbench 0 sg13g2_buf_2
XBBLB6 blb6 blb_pin vbench 0 sg13g2_buf_2
XBBLB7 blb7 blb_pin vbench 0 sg13g2_buf_2
XBBLB8 blb8 blb_pin vbench 0 sg13g2_buf_2
XBBLB9 blb9 blb_pin vbench 0 sg13g2_buf_2
XBBLB10 blb10 blb_pin vbench 0 sg13g2_buf_2
XBBLB11 blb11 blb_pin vbench 0 sg13g2_buf_2
XBBLB12 blb12 blb_pin vbench 0 sg13g2_buf_2
XBBLB13 blb13 blb_pin vbench 0 sg13g2_buf_2
XBBLB14 blb14 blb_pin vbench 0 sg13g2_buf_2
XBBLB15 blb15 blb_pin vbench 0 sg13g2_buf_2
XBSELH0 selh0 selh_pin vbench 0 sg13g2_buf_2
XBSELH1 selh1 selh_pin vbench 0 sg13g2_buf_2
XBSELH2 selh2 selh_pin vbench 0 sg13g2_buf_2
XBSELH3 selh3 selh_pin vbench 0 sg13g2_buf_2

* ARRAY
XDUT bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ selh0 selh1 selh2 selh3 vvdd0 vvdd1 vvdd2 vvdd3 vdd vddl 0 pitram_array

.save i(VDD) i(VDDL) v(vvdd0) v(vvdd1) v(vvdd2) v(vvdd3) v(vddl)

.control
tran 20p 12n 0 0.5n

* CURRENT AT REST
* VDDL sinks the VDDH switches' off-current, so its magnitude is added.
meas tran i_vdd avg i(VDD) from=9n to=12n
meas tran i_vddl avg i(VDDL) from=9n to=12n
let i_standby_ua = 1e6 * (abs(i_vdd) + abs(i_vddl))
print i_standby_ua

* RAILS
meas tran vddl_v find v(vddl) at=12n
meas tran vvdd0_v find v(vvdd0) at=12n
meas tran vvdd1_v find v(vvdd1) at=12n
meas tran vvdd2_v find v(vvdd2) at=12n
meas tran vvdd3_v find v(vvdd3) at=12n
* Worst partition rail against VDDL; a rail left on VDD or floating shows here.
let vvdd_error_mv = 1000 * abs(vvdd0_v - vddl_v)
if 1000 * abs(vvdd1_v - vddl_v) gt vvdd_error_mv
  let vvdd_error_mv = 1000 * abs(vvdd1_v - vddl_v)
end
if 1000 * abs(vvdd2_v - vddl_v) gt vvdd_error_mv
  let vvdd_error_mv = 1000 * abs(vvdd2_v - vddl_v)
end
if 1000 * abs(vvdd3_v - vddl_v) gt vvdd_error_mv
  let vvdd_error_mv = 1000 * abs(vvdd3_v - vddl_v)
end
print vvdd_error_mv
.endc
.end
