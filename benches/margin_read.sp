Margin read of one weak cell in a column, through the macro's control, at the short sense tap
.include cells/pitram_bitcell.sp
.include cells/pitram_header.sp
.include cells/pitram_rowdec.sp
.include cells/pitram_wldrv.sp
.include cells/pitram_precharge.sp
.include cells/pitram_writedrv.sp
.include cells/pitram_sa.sp
.include cells/pitram_dout.sp
.include cells/pitram_delay.sp
.include cells/pitram_ctrl.sp

.param dvt = 0
.csparam dvt = {dvt}

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}

* ENGINE PORTS
* The edge at 3.5 ns issues a margin read of row 0 with DEXP = 0, the weak cell's stored bit.
* An idle edge at 1.5 ns loads the input registers first, so the read starts from the state that a
* preceding read leaves rather than from the flops' operating point.
VCLK clk_src 0 pwl(0 0 1.475n 0 1.525n {vdd} 2.475n {vdd} 2.525n 0 3.475n 0 3.525n {vdd})
VRST rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
VCE ce_src 0 pwl(0 0 2.5n 0 2.55n {vdd})
XBCLK clk clk_src vdd 0 sg13g2_buf_2
XBRST rst_n rst_src vdd 0 sg13g2_buf_2
XBCE cal_ce ce_src vdd 0 sg13g2_buf_2
XBWE cal_we 0 vdd 0 sg13g2_buf_2
XBGUARD guard vdd vdd 0 sg13g2_buf_2
XBD0 cal_d0 0 vdd 0 sg13g2_buf_2

* CONTROL
* CAL_ACT high gives the engine ports the core. The pins and the other data bits are tied low.
XCTRL clk rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd cal_ce cal_we 0 0 0 0 0 cal_d0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 guard sae wend done
+ ar0 ar1 ar2 ar3 allr dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 guardr
+ wlen pre_n saeg wpulse str strb rdu vdd 0 pitram_ctrl
XDLY pre_n guardr sae wend vdd 0 pitram_delay

* ROW 0
* Partition 0 sits on VDDL through its header. The other decoder outputs are left open.
XHDR 0 vvdd vdd vddl 0 pitram_header
XDEC ar0 ar1 ar2 ar3 allr wlen dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12
+ dec13 dec14 dec15 vdd 0 pitram_rowdec
* VWLRAIL carries the driver's current from the partition rail, so the charge that the driver pushes back
* into VDDL while the boost holds the wordline above the rail is measured.
VWLRAIL vvdd vvdd_wl 0
XWLDRV dec0 wl str strb rdu vdd vvdd_wl 0 pitram_wldrv
CWL wl 0 5f

* The row's other 15 cells load the wordline, their bitlines held at VDD.
XROW1 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW2 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW3 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW4 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW5 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW6 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW7 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW8 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW9 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW10 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW11 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW12 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW13 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW14 vdd vdd wl vvdd vdd 0 pitram_bitcell
XROW15 vdd vdd wl vvdd vdd 0 pitram_bitcell

* COLUMN 0
* Cell 0 is the weak cell. It holds a 0 (QB high) and its QB pull-down has the lowered threshold,
* so a long read pulls QB down and flips it. The other 15 cells hold a 1, so their access leakage
* opposes the split. Cells 1 to 3 share partition 0 and its rail.
XCELL0 bl blb wl vvdd vdd 0 pitram_bitcell
XCELL1 bl blb 0 vvdd vdd 0 pitram_bitcell
XCELL2 bl blb 0 vvdd vdd 0 pitram_bitcell
XCELL3 bl blb 0 vvdd vdd 0 pitram_bitcell
XCELL4 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL5 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL6 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL7 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL8 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL9 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL10 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL11 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL12 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL13 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL14 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL15 bl blb 0 vddl vdd 0 pitram_bitcell
CBL bl 0 8f
CBLB blb 0 8f
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd - vddl_drop}
.ic v(xcell1.q)={vdd - vddl_drop} v(xcell1.qb)=0 v(xcell2.q)={vdd - vddl_drop} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd - vddl_drop} v(xcell3.qb)=0 v(xcell4.q)={vdd - vddl_drop} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd - vddl_drop} v(xcell5.qb)=0 v(xcell6.q)={vdd - vddl_drop} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd - vddl_drop} v(xcell7.qb)=0 v(xcell8.q)={vdd - vddl_drop} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd - vddl_drop} v(xcell9.qb)=0 v(xcell10.q)={vdd - vddl_drop} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd - vddl_drop} v(xcell11.qb)=0 v(xcell12.q)={vdd - vddl_drop} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd - vddl_drop} v(xcell13.qb)=0 v(xcell14.q)={vdd - vddl_drop} v(xcell14.qb)=0
.ic v(xcell15.q)={vdd - vddl_drop} v(xcell15.qb)=0

XPRE pre_n bl blb vdd pitram_precharge
XWD dr0 wpulse bl blb vdd 0 pitram_writedrv
XSA bl blb saeg guardr dr0 out outb vdd 0 pitram_sa
XDOUT out outb q done vdd 0 pitram_dout
XQLOAD qload q vdd 0 sg13g2_inv_2
CQ q 0 10f

* Q starts high, so only a read that resolves to 0 can pass.
.ic v(xdout.qset)={vdd} v(xdout.qrst)=0

* OTHER 15 COLUMNS
* Their precharge, write drivers and sense amplifiers load PRE_N, WPULSE, SAEG and GUARDR.
* Each sense amplifier sees a clear split of the supply drop.
XPRE1 pre_n vdd vdd vdd pitram_precharge
XPRE2 pre_n vdd vdd vdd pitram_precharge
XPRE3 pre_n vdd vdd vdd pitram_precharge
XPRE4 pre_n vdd vdd vdd pitram_precharge
XPRE5 pre_n vdd vdd vdd pitram_precharge
XPRE6 pre_n vdd vdd vdd pitram_precharge
XPRE7 pre_n vdd vdd vdd pitram_precharge
XPRE8 pre_n vdd vdd vdd pitram_precharge
XPRE9 pre_n vdd vdd vdd pitram_precharge
XPRE10 pre_n vdd vdd vdd pitram_precharge
XPRE11 pre_n vdd vdd vdd pitram_precharge
XPRE12 pre_n vdd vdd vdd pitram_precharge
XPRE13 pre_n vdd vdd vdd pitram_precharge
XPRE14 pre_n vdd vdd vdd pitram_precharge
XPRE15 pre_n vdd vdd vdd pitram_precharge
XWD1 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD2 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD3 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD4 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD5 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD6 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD7 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD8 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD9 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD10 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD11 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD12 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD13 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD14 0 wpulse vdd vdd vdd 0 pitram_writedrv
XWD15 0 wpulse vdd vdd vdd 0 pitram_writedrv
XSA1 vdd vddl saeg guardr 0 sa1 sab1 vdd 0 pitram_sa
XSA2 vdd vddl saeg guardr 0 sa2 sab2 vdd 0 pitram_sa
XSA3 vdd vddl saeg guardr 0 sa3 sab3 vdd 0 pitram_sa
XSA4 vdd vddl saeg guardr 0 sa4 sab4 vdd 0 pitram_sa
XSA5 vdd vddl saeg guardr 0 sa5 sab5 vdd 0 pitram_sa
XSA6 vdd vddl saeg guardr 0 sa6 sab6 vdd 0 pitram_sa
XSA7 vdd vddl saeg guardr 0 sa7 sab7 vdd 0 pitram_sa
XSA8 vdd vddl saeg guardr 0 sa8 sab8 vdd 0 pitram_sa
XSA9 vdd vddl saeg guardr 0 sa9 sab9 vdd 0 pitram_sa
XSA10 vdd vddl saeg guardr 0 sa10 sab10 vdd 0 pitram_sa
XSA11 vdd vddl saeg guardr 0 sa11 sab11 vdd 0 pitram_sa
XSA12 vdd vddl saeg guardr 0 sa12 sab12 vdd 0 pitram_sa
XSA13 vdd vddl saeg guardr 0 sa13 sab13 vdd 0 pitram_sa
XSA14 vdd vddl saeg guardr 0 sa14 sab14 vdd 0 pitram_sa
XSA15 vdd vddl saeg guardr 0 sa15 sab15 vdd 0 pitram_sa

.option method=gear reltol=1e-4 klu
.save v(vdd) v(vvdd) v(clk) v(pre_n) v(wl) v(saeg) v(done) v(q) v(bl) v(blb) v(xcell0.q) v(xcell0.qb) i(vwlrail)

.control
alter @n.xcell0.xpdr.nsg13_lv_nmos[delvto] = $&dvt
tran 20p 12n
let half = mean(v(vdd)) / 2

* STRESS AND STROBE
meas tran t_edge when v(clk)=$&half rise=2
meas tran t_wl when v(wl)=$&half rise=1 from=$&t_edge
meas tran t_release when v(pre_n)=$&half rise=1 from=$&t_edge
meas tran t_sae when v(saeg)=$&half rise=1 from=$&t_edge
meas tran t_done when v(done)=$&half rise=1 from=$&t_sae
let split_wave = v(blb) - v(bl)
meas tran split find split_wave at=$&t_sae

* DECISION
* As in the engine, Q alone decides. A cell that flips after the latch has decided still passes,
* and cell_flipped records it.
let last = length(time) - 1
let margin_pass = v(q)[last] lt half
* At ss and 125 C DONE comes about 5.7 ns after the edge, and a run that ends with Q still moving decides
* nothing.
let q_settled = abs(v(q)[last] - half) gt 0.8 * half
if q_settled eq 0
  echo Error: Q has not settled at the end of the margin read
end
let cell_flipped = v(xcell0.qb)[last] lt v(xcell0.q)[last]
let split_mv = split * 1000
let t_stress_ps = (t_release - t_wl) * 1e12
let t_sae_ps = (t_sae - t_release) * 1e12

* BOOST
* The wordline and the partition rail at the end of the stress, the wordline's lowest level from then to
* the strobe, and the charge that flows back from the driver into VVDD (VDDL) over the whole access.
meas tran wl_stress_v find v(wl) at=$&t_release
meas tran vvdd_stress_v find v(vvdd) at=$&t_release
meas tran wl_low_v min v(wl) from=$&t_release to=$&t_sae
let wl_over_rail_mv = (wl_stress_v - vvdd_stress_v) * 1000
let back = -i(vwlrail) * (i(vwlrail) lt 0)
meas tran q_back integ back from=$&t_edge to=12n
let q_back_fc = q_back * 1e15
print margin_pass cell_flipped split_mv t_stress_ps t_sae_ps wl_stress_v wl_low_v wl_over_rail_mv q_back_fc
.endc
.end
