Bitline restore by the precharge of one column after a full write swing on each side
.include cells/pitram_bitcell.sp
.include cells/pitram_precharge.sp
.include cells/pitram_writedrv.sp
.include cells/pitram_sa.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}

* CONTROLS
* Two writes, BL low from D = 0 and then BLB low from D = 1, each followed by precharge at 2.6 ns and 7.2 ns.
* D changes at 4.8 ns, after the first restore is measured, since its edge kicks both bitlines by about 20 mV.
VPRE pre_src 0 pwl(0 0 1n 0 1.05n {vdd} 2.55n {vdd} 2.6n 0 5.6n 0 5.65n {vdd} 7.15n {vdd} 7.2n 0)
VWP wp_src 0 pwl(0 0 1.2n 0 1.25n {vdd} 2.4n {vdd} 2.45n 0 5.8n 0 5.85n {vdd} 7n {vdd} 7.05n 0)
VD d_src 0 pwl(0 0 4.8n 0 4.85n {vdd})
XBPRI prei pre_src vdd 0 sg13g2_buf_2
XBPR pre_n prei vdd 0 sg13g2_buf_8
XBWP wpulse wp_src vdd 0 sg13g2_buf_2
XBD d d_src vdd 0 sg13g2_buf_2
XBSAE sae 0 vdd 0 sg13g2_buf_2
XBGUARD guard 0 vdd 0 sg13g2_buf_2

* COLUMN
* Every wordline is low. Half the cells hold a 1, half a 0.
XCELL0 bl blb 0 vddl vdd 0 pitram_bitcell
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
.ic v(xcell0.q)={vdd - vddl_drop} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd - vddl_drop}
.ic v(xcell2.q)={vdd - vddl_drop} v(xcell2.qb)=0 v(xcell3.q)=0 v(xcell3.qb)={vdd - vddl_drop}
.ic v(xcell4.q)={vdd - vddl_drop} v(xcell4.qb)=0 v(xcell5.q)=0 v(xcell5.qb)={vdd - vddl_drop}
.ic v(xcell6.q)={vdd - vddl_drop} v(xcell6.qb)=0 v(xcell7.q)=0 v(xcell7.qb)={vdd - vddl_drop}
.ic v(xcell8.q)={vdd - vddl_drop} v(xcell8.qb)=0 v(xcell9.q)=0 v(xcell9.qb)={vdd - vddl_drop}
.ic v(xcell10.q)={vdd - vddl_drop} v(xcell10.qb)=0 v(xcell11.q)=0 v(xcell11.qb)={vdd - vddl_drop}
.ic v(xcell12.q)={vdd - vddl_drop} v(xcell12.qb)=0 v(xcell13.q)=0 v(xcell13.qb)={vdd - vddl_drop}
.ic v(xcell14.q)={vdd - vddl_drop} v(xcell14.qb)=0 v(xcell15.q)=0 v(xcell15.qb)={vdd - vddl_drop}
* bitline wire of the array's extraction
CBL bl 0 4.7f
CBLB blb 0 4.7f

XPRE pre_n bl blb vdd pitram_precharge
XWD d wpulse bl blb vdd 0 pitram_writedrv
XSA bl blb sae guard 0 out outb vdd 0 pitram_sa
XLOADA na out vdd 0 sg13g2_inv_1
XLOADB nb outb vdd 0 sg13g2_inv_1

* OTHER 15 COLUMNS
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

.option method=gear reltol=1e-4
.save v(vdd) v(pre_n) v(bl) v(blb)

.control
tran 5p 10.2n
let supply = v(vdd)[0]
let half = supply / 2
let near = supply - 0.01
let lower = (v(bl) + v(blb) - abs(v(bl) - v(blb))) / 2

* SWING BEFORE EACH RESTORE
meas tran bl_written find v(bl) at=2.55n
meas tran blb_written find v(blb) at=7.15n
let bl_low_mv = 1000 * bl_written
let blb_low_mv = 1000 * blb_written
print bl_low_mv blb_low_mv

* RESTORE
* Measured to the last time that the lower bitline rises through VDD - 10 mV.
meas tran t_pre1 when v(pre_n)=$&half fall=1 from=2.5n
meas tran t_pre2 when v(pre_n)=$&half fall=1 from=7.1n
meas tran t_back1 when lower=$&near rise=last from=2.5n to=4.6n
meas tran t_back2 when lower=$&near rise=last from=7.1n to=10.2n
meas tran level1 find lower at=4.6n
meas tran level2 find lower at=10.2n
let restore_bl_ns = 1e9 * (t_back1 - t_pre1)
let restore_blb_ns = 1e9 * (t_back2 - t_pre2)
let restore_ns = restore_bl_ns
if restore_blb_ns gt restore_ns
  let restore_ns = restore_blb_ns
end
* A bitline that never comes back within 10 mV fails the row.
if level1 lt near
  let restore_ns = 1000
end
if level2 lt near
  let restore_ns = 1000
end
print restore_ns restore_bl_ns restore_blb_ns
.endc
.end
