Column read path through the macro's control, at the normal and short sense taps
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

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}

* ENGINE PORTS
* Edges at 2, 12, 22, 32 and 42 ns, inputs change 5 ns before each edge as the engine's do.
* Edge 1 writes a 1 into cell 0, edge 2 is a margin read right after that write (DEXP right),
* edge 3 a normal read and edge 4 a margin read with DEXP wrong.
VCLK clk_src 0 pulse(0 {vdd} 1.975n 50p 50p 4.95n 10n)
VRST rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
VCE ce_src 0 pwl(0 0 7n 0 7.05n {vdd})
VWE we_src 0 pwl(0 0 7n 0 7.05n {vdd} 17n {vdd} 17.05n 0)
VGUARD guard_src 0 pwl(0 0 17n 0 17.05n {vdd} 27n {vdd} 27.05n 0 37n 0 37.05n {vdd})
VD0 d0_src 0 pwl(0 0 7n 0 7.05n {vdd} 37n {vdd} 37.05n 0)
XBCLK clk clk_src vdd 0 sg13g2_buf_2
XBRST rst_n rst_src vdd 0 sg13g2_buf_2
XBCE cal_ce ce_src vdd 0 sg13g2_buf_2
XBWE cal_we we_src vdd 0 sg13g2_buf_2
XBGUARD guard guard_src vdd 0 sg13g2_buf_2
XBD0 cal_d0 d0_src vdd 0 sg13g2_buf_2

* CONTROL
* CAL_ACT high gives the engine ports the core. Row 0 is addressed, and the pins and other data bits are tied low.
XCTRL clk rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd cal_ce cal_we 0 0 0 0 0 cal_d0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 guard sae wend done
+ ar0 ar1 ar2 ar3 allr dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 guardr
+ wlen pre_n saeg wpulse str strb rdu vdd 0 pitram_ctrl
XDLY pre_n guardr sae wend vdd 0 pitram_delay

* ROW 0
* Only the header of partition 0 and row 0 are present. The other decoder outputs are left open.
XHDR 0 vvdd vdd vddl 0 pitram_header
XDEC ar0 ar1 ar2 ar3 allr wlen dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12
+ dec13 dec14 dec15 vdd 0 pitram_rowdec
XWLDRV dec0 wl str strb rdu vdd vvdd 0 pitram_wldrv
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
* Cell 0 holds a 1 and the other 15 hold a 0, so their access leakage opposes the split.
* The wire loads are those of the array.
XCELL0 bl blb wl vvdd vdd 0 pitram_bitcell
XCELL1 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL2 bl blb 0 vddl vdd 0 pitram_bitcell
XCELL3 bl blb 0 vddl vdd 0 pitram_bitcell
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
.ic v(xcell0.q)={vdd - vddl_drop} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd - vddl_drop} v(xcell2.q)=0 v(xcell2.qb)={vdd - vddl_drop}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd - vddl_drop} v(xcell4.q)=0 v(xcell4.qb)={vdd - vddl_drop}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd - vddl_drop} v(xcell6.q)=0 v(xcell6.qb)={vdd - vddl_drop}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd - vddl_drop} v(xcell8.q)=0 v(xcell8.qb)={vdd - vddl_drop}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd - vddl_drop} v(xcell10.q)=0 v(xcell10.qb)={vdd - vddl_drop}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd - vddl_drop} v(xcell12.q)=0 v(xcell12.qb)={vdd - vddl_drop}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd - vddl_drop} v(xcell14.q)=0 v(xcell14.qb)={vdd - vddl_drop}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd - vddl_drop}

XPRE pre_n bl blb vdd pitram_precharge
XWD dr0 wpulse bl blb vdd 0 pitram_writedrv
XSA bl blb saeg guardr dr0 out outb vdd 0 pitram_sa
XDOUT out outb q done vdd 0 pitram_dout
XQLOAD qload q vdd 0 sg13g2_inv_2
CQ q 0 10f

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

* Gear at reltol 1e-3 under the 20 ps largest step moved every figure by under 2 % from reltol 1e-4 at
* all five corners (guard_band at ss 0.4762 against 0.4753) in about 0.7 of the CPU. A 50 ps largest
* step moved split_normal_mv by 3.9 % at ss, so the step stays (doc/design_notes.rst).
.option method=gear reltol=1e-3 klu
.save v(vdd) v(clk) v(pre_n) v(wl) v(saeg) v(done) v(q) v(bl) v(blb) v(out) v(outb) v(wlen) v(guardr) v(vvdd)
.tran 20p 52n

.control
run
let half = mean(v(vdd)) / 2
let split = v(bl) - v(blb)

* ONE PRECHARGE RELEASE PER ACCESS
* A release that is taken back before the stress ends is a glitch.
let above = v(pre_n) gt half
let points = length(above)
let rises = above[1, points - 1] * (1 - above[0, points - 2])
let pre_releases = floor(mean(rises) * (points - 1) + 0.5)
let pre_glitches = pre_releases - 4

* SPLIT AT THE STROBE
* SAEG rises once for each of the three reads.
meas tran t_edge2 when v(clk)=$&half rise=3
meas tran t_edge3 when v(clk)=$&half rise=4
meas tran t_edge4 when v(clk)=$&half rise=5
meas tran t_sae1 when v(saeg)=$&half rise=1
meas tran t_sae2 when v(saeg)=$&half rise=2
meas tran t_sae3 when v(saeg)=$&half rise=3
meas tran t_start1 when v(pre_n)=$&half rise=last from=$&t_edge2 to=$&t_sae1
meas tran t_start2 when v(pre_n)=$&half rise=last from=$&t_edge3 to=$&t_sae2
meas tran t_wl1 when v(wl)=$&half rise=1 from=$&t_edge2 to=$&t_sae1
meas tran t_wl2 when v(wl)=$&half rise=1 from=$&t_edge3 to=$&t_sae2
meas tran split_guard find split at=$&t_sae1
meas tran split_normal find split at=$&t_sae2
meas tran split_wrong find split at=$&t_sae3
meas tran t_done1 when v(done)=$&half rise=1 from=$&t_sae1
meas tran t_done2 when v(done)=$&half rise=1 from=$&t_sae2
meas tran t_done3 when v(done)=$&half rise=1 from=$&t_sae3
meas tran t_end1 when v(pre_n)=$&half fall=1 from=$&t_sae1
meas tran t_end2 when v(pre_n)=$&half fall=1 from=$&t_sae2

* DECISIONS
* The output latch holds each read until the next one.
let t_look1 = t_edge3 - 0.5n
let t_look2 = t_edge4 - 0.5n
let t_look3 = t_edge4 + 9.5n
meas tran q1 find v(q) at=$&t_look1
meas tran q2 find v(q) at=$&t_look2
meas tran q3 find v(q) at=$&t_look3

* FIGURES
let split_normal_mv = split_normal * 1000
let split_guard_mv = split_guard * 1000
let split_wrong_mv = split_wrong * 1000
let normal_guard_ratio = split_normal / split_guard
let guard_pass = q1 gt half
let normal_read = q2 gt half
let guard_wrong = q3 lt half
let t_stress_ps = (t_start1 - t_wl1) * 1e12
let t_wl_normal_ps = (t_wl2 - t_start2) * 1e12
let t_sae_guard_ps = (t_sae1 - t_start1) * 1e12
let t_sae_normal_ps = (t_sae2 - t_start2) * 1e12
let t_done_guard_ps = (t_done1 - t_sae1) * 1e12
let t_done_normal_ps = (t_done2 - t_sae2) * 1e12
let t_restore_ps = (t_end2 - t_done2) * 1e12
print split_normal_mv split_guard_mv split_wrong_mv normal_guard_ratio normal_read guard_pass guard_wrong pre_glitches
print t_stress_ps t_wl_normal_ps t_sae_normal_ps t_sae_guard_ps t_done_normal_ps t_done_guard_ps t_restore_ps
.endc
.end
