Write of a VDDH cell through the macro's control and wordline driver, both data directions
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
* Edges at 2, 12 and 22 ns, inputs change 5 ns before each edge as the engine's do.
* Edge 0 is idle and loads the input registers, edge 1 writes a 1 into cell 0 and edge 2 writes a 0.
VCLK clk_src 0 pulse(0 {vdd} 1.975n 50p 50p 4.95n 10n)
VRST rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
VCE ce_src 0 pwl(0 0 7n 0 7.05n {vdd})
VWE we_src 0 pwl(0 0 7n 0 7.05n {vdd})
VD0 d0_src 0 pwl(0 0 7n 0 7.05n {vdd} 17n {vdd} 17.05n 0)
VSELH selh_src 0 {vdd}
XBCLK clk clk_src vdd 0 sg13g2_buf_2
XBRST rst_n rst_src vdd 0 sg13g2_buf_2
XBCE cal_ce ce_src vdd 0 sg13g2_buf_2
XBWE cal_we we_src vdd 0 sg13g2_buf_2
XBGUARD guard 0 vdd 0 sg13g2_buf_2
XBD0 cal_d0 d0_src vdd 0 sg13g2_buf_2
XBSELH selh selh_src vdd 0 sg13g2_buf_2

* CONTROL
* CAL_ACT high gives the engine ports the core. Row 0 is addressed, and the pins and other data bits are tied low.
XCTRL clk rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd cal_ce cal_we 0 0 0 0 0 cal_d0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 guard sae wend done
+ ar0 ar1 ar2 ar3 allr dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 guardr
+ wlen pre_n saeg wpulse str strb rdu vdd 0 pitram_ctrl
XDLY pre_n guardr sae wend vdd 0 pitram_delay

* ROW 0
* Partition 0 is on VDDH. Only its header and row 0 are present, and the other decoder outputs are left open.
* The wordline wire is the top of the extracted 22 to 34 fF.
XHDR selh vvdd vdd vddl 0 pitram_header
XDEC ar0 ar1 ar2 ar3 allr wlen dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12
+ dec13 dec14 dec15 vdd 0 pitram_rowdec
XWLDRV dec0 wl str strb rdu vdd vvdd 0 pitram_wldrv
CWL wl 0 34f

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
* Cell 0 starts at 0. Cells 1 to 3 share its partition and cells 4 to 15 sit on VDDL, every one holding 0.
* The bitline wire is the extracted array's.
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
CBL bl 0 4.7f
CBLB blb 0 4.7f
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd - vddl_drop} v(xcell5.q)=0 v(xcell5.qb)={vdd - vddl_drop}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd - vddl_drop} v(xcell7.q)=0 v(xcell7.qb)={vdd - vddl_drop}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd - vddl_drop} v(xcell9.q)=0 v(xcell9.qb)={vdd - vddl_drop}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd - vddl_drop} v(xcell11.q)=0 v(xcell11.qb)={vdd - vddl_drop}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd - vddl_drop} v(xcell13.q)=0 v(xcell13.qb)={vdd - vddl_drop}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd - vddl_drop} v(xcell15.q)=0 v(xcell15.qb)={vdd - vddl_drop}

XPRE pre_n bl blb vdd pitram_precharge
XWD dr0 wpulse bl blb vdd 0 pitram_writedrv
XSA bl blb saeg guardr dr0 out outb vdd 0 pitram_sa
XDOUT out outb q done vdd 0 pitram_dout
XQLOAD qload q vdd 0 sg13g2_inv_2
CQ q 0 10f

* OTHER 15 COLUMNS
* Their precharge, write drivers and sense amplifiers load PRE_N, WPULSE, SAEG and GUARDR.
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
.save v(vdd) v(clk) v(wpulse) v(wl) v(bl) v(blb) v(vvdd) v(dr0) v(xcell0.q) v(xcell0.qb)
.tran 20p 30n

.control
run
let half = mean(v(vdd)) / 2
let split = v(xcell0.q) - v(xcell0.qb)

* EDGES AND PULSES
meas tran t_edge1 when v(clk)=$&half rise=2
meas tran t_edge2 when v(clk)=$&half rise=3
meas tran t_pulse1 when v(wpulse)=$&half rise=1
meas tran t_end1 when v(wpulse)=$&half fall=1
meas tran t_pulse2 when v(wpulse)=$&half rise=2
meas tran t_end2 when v(wpulse)=$&half fall=2

* CROSSINGS
* A cell that is not written never crosses, so each crossing starts at its pulse's end and keeps that
* value if its measure fails.
let t_cross1 = t_end1
let t_cross2 = t_end2
meas tran t_cross1 when split=0 rise=1 from=$&t_edge1 to=$&t_edge2
meas tran t_cross2 when split=0 fall=1 from=$&t_edge2

* WRITTEN AND HELD
* The state is read as the pulse ends and again just before the next edge.
let t_hold1 = t_edge2 - 0.5n
let t_hold2 = t_edge2 + 7.5n
meas tran split_end1 find split at=$&t_end1
meas tran split_hold1 find split at=$&t_hold1
meas tran split_end2 find split at=$&t_end2
meas tran split_hold2 find split at=$&t_hold2

* FIGURES
let written_one = (split_end1 gt 0) * (split_hold1 gt 0)
let written_zero = (split_end2 lt 0) * (split_hold2 lt 0)
let written = written_one * written_zero
let t_spare_one_ps = (t_end1 - t_cross1) * 1e12
let t_spare_zero_ps = (t_end2 - t_cross2) * 1e12
let t_pulse_one_ps = (t_end1 - t_pulse1) * 1e12
let t_pulse_zero_ps = (t_end2 - t_pulse2) * 1e12
print written written_one written_zero
print t_spare_one_ps t_spare_zero_ps t_pulse_one_ps t_pulse_zero_ps
.endc
.end
