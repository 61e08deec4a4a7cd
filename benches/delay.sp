column read path at the normal and short sense taps
.include cells/pitram_bitcell.sp
.include cells/pitram_wldrv.sp
.include cells/pitram_precharge.sp
.include cells/pitram_writedrv.sp
.include cells/pitram_sa.sp
.include cells/pitram_dout.sp
.include cells/pitram_delay.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}

* STIMULUS
* three reads of the 1 in cell 0: normal tap, then the short tap with DEXP right and with DEXP wrong
* Splits are BL - BLB, so a read that goes the wrong way prints a negative split.
VACT act_src 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0
+ 11n 0 11.05n {vdd} 13.5n {vdd} 13.55n 0)
VGUARD guard_src 0 pwl(0 0 5n 0 5.05n {vdd})
VDEXP dexp_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
VD d_src 0 0
VWPULSE wpulse_src 0 0
XBACT act act_src vdd 0 sg13g2_buf_2
XBGUARD guard guard_src vdd 0 sg13g2_buf_2
XBDEXP dexp dexp_src vdd 0 sg13g2_buf_2
XBD d d_src vdd 0 sg13g2_buf_2
XBWPULSE wpulse wpulse_src vdd 0 sg13g2_buf_2

* CONTROL EMULATION
* precharge off and wordline on with ACT, both back once DONE rises
XPREN pre_n done act vdd 0 sg13g2_nor2b_1
XWLEN dec done act vdd 0 sg13g2_nor2b_1

* WORDLINE
* the row's other 15 cells load the wordline, their bitlines held at VDD
XWLDRV dec wl vdd vddl 0 pitram_wldrv
CWL wl 0 10f
XROW1 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW2 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW3 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW4 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW5 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW6 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW7 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW8 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW9 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW10 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW11 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW12 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW13 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW14 vdd vdd wl vddl vdd 0 pitram_bitcell
XROW15 vdd vdd wl vddl vdd 0 pitram_bitcell

* COLUMN
* Cell 0 holds a 1 and the other 15 hold a 0, so their access leakage opposes the split.
* 10 fF per bitline is the estimated Metal2 wire over 16 cells and the column periphery.
XCELL0 bl blb wl vddl vdd 0 pitram_bitcell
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
CBL bl 0 10f
CBLB blb 0 10f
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
XWD d wpulse bl blb vdd 0 pitram_writedrv

* SENSE AND OUTPUT
XDELAY act guard sae wend vdd 0 pitram_delay
XSA bl blb sae guard dexp out outb vdd 0 pitram_sa
XDOUT out outb q done vdd 0 pitram_dout
XQLOAD qload q vdd 0 sg13g2_inv_2
CQ q 0 10f

* The other 15 sense amplifiers load SAE and GUARD, each with a clear input split.
XSA1 vdd vddl sae guard 0 sa1 sab1 vdd 0 pitram_sa
XSA2 vdd vddl sae guard 0 sa2 sab2 vdd 0 pitram_sa
XSA3 vdd vddl sae guard 0 sa3 sab3 vdd 0 pitram_sa
XSA4 vdd vddl sae guard 0 sa4 sab4 vdd 0 pitram_sa
XSA5 vdd vddl sae guard 0 sa5 sab5 vdd 0 pitram_sa
XSA6 vdd vddl sae guard 0 sa6 sab6 vdd 0 pitram_sa
XSA7 vdd vddl sae guard 0 sa7 sab7 vdd 0 pitram_sa
XSA8 vdd vddl sae guard 0 sa8 sab8 vdd 0 pitram_sa
XSA9 vdd vddl sae guard 0 sa9 sab9 vdd 0 pitram_sa
XSA10 vdd vddl sae guard 0 sa10 sab10 vdd 0 pitram_sa
XSA11 vdd vddl sae guard 0 sa11 sab11 vdd 0 pitram_sa
XSA12 vdd vddl sae guard 0 sa12 sab12 vdd 0 pitram_sa
XSA13 vdd vddl sae guard 0 sa13 sab13 vdd 0 pitram_sa
XSA14 vdd vddl sae guard 0 sa14 sab14 vdd 0 pitram_sa
XSA15 vdd vddl sae guard 0 sa15 sab15 vdd 0 pitram_sa

.option method=gear reltol=1e-4 klu
.tran 20p 15n

.control
run
let half = mean(v(vdd)) / 2
let split = v(bl) - v(blb)

* SPLIT AT SAE
meas tran t_start1 when v(act)=$&half rise=1
meas tran t_start2 when v(act)=$&half rise=2
meas tran t_start3 when v(act)=$&half rise=3
meas tran t_sae1 when v(sae)=$&half rise=1
meas tran t_sae2 when v(sae)=$&half rise=2
meas tran t_sae3 when v(sae)=$&half rise=3
meas tran split1 find split at=$&t_sae1
meas tran split2 find split at=$&t_sae2
meas tran split3 find split at=$&t_sae3
meas tran t_wend1 when v(wend)=$&half rise=1

* DECISIONS
let t_look1 = t_sae1 + 1n
let t_look2 = t_sae2 + 1n
let t_look3 = t_sae3 + 1n
meas tran out1 find v(out) at=$&t_look1
meas tran outb1 find v(outb) at=$&t_look1
meas tran out2 find v(out) at=$&t_look2
meas tran outb2 find v(outb) at=$&t_look2
meas tran out3 find v(out) at=$&t_look3
meas tran outb3 find v(outb) at=$&t_look3
meas tran q1 find v(q) at=$&t_look1
let read_one1 = (outb1 lt half) * (out1 gt half)
let read_one2 = (outb2 lt half) * (out2 gt half)
let read_zero3 = (out3 lt half) * (outb3 gt half)

* FIGURES
let split_normal_mv = split1 * 1000
let split_guard_mv = split2 * 1000
let normal_read = read_one1 * (q1 gt half)
let guard_pass = read_one2
let guard_wrong = read_zero3
let t_sae_normal_ps = (t_sae1 - t_start1) * 1e12
let t_sae_guard_ps = (t_sae2 - t_start2) * 1e12
let t_wend_ps = (t_wend1 - t_start1) * 1e12
print split_normal_mv split_guard_mv normal_read guard_pass guard_wrong t_sae_normal_ps t_sae_guard_ps t_wend_ps
.endc
.end
