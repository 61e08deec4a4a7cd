margin read of a full split: the sense amplifier alone, floating bitlines, a firm GUARD
.include cells/pitram_sa.sp

* A strong cell has pulled one bitline to 0.1 V while the other floats at VDD, as in a margin read at
* ff once precharge lets go. The bitlines carry the extracted array's 4.5 fF and nothing holds them, so
* the input devices' channel charge kicks the high one down as it does in the macro. GUARD comes from a
* buffer, so it does not dip. DEXP is right, so both reads must answer with the cell: OUT high when BL is
* high. Two reads, one for each DEXP: at 0 ns BL high and DEXP = 1, at 2 ns BLB high and DEXP = 0.

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}

* BITLINES
* Two ideal switches set the levels, then let go 0.1 ns before SAE rises.
CBL bl 0 4.5f
CBLB blb 0 4.5f
VBLSET bl_set 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0.1)
VBLBSET blb_set 0 pwl(0 0.1 1.5n 0.1 1.55n {vdd})
VHOLD hold 0 pwl(0 1 0.35n 1 0.36n 0 1.6n 0 1.61n 1 2.35n 1 2.36n 0)
SBL bl_set bl hold 0 swmod
SBLB blb_set blb hold 0 swmod
.model swmod sw vt=0.5 vh=0.1 ron=100 roff=1e12

* STROBES
VSAE sae_src 0 pwl(0 0 0.45n 0 0.5n {vdd} 1.5n {vdd} 1.55n 0 2.45n 0 2.5n {vdd})
VGUARD guard_src 0 dc {vdd}
VDEXP dexp_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
XBSAE sae sae_src vdd 0 sg13g2_buf_2
XBGUARD guard guard_src vdd 0 sg13g2_buf_8
XBDEXP dexp dexp_src vdd 0 sg13g2_buf_2

XSA bl blb sae guard dexp out outb vdd 0 pitram_sa
XLOADA na out vdd 0 sg13g2_inv_1
XLOADB nb outb vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

.control
tran 2p 3.5n
* FIGURES
* right_one and right_zero are the latch's answer 0.95 ns after SAE, as OUT - OUTB with the sign that the
* cell gives, and right_min the smaller: a right answer is positive. bl_kick_mv is how far the high bitline
* falls in the first read while the latch decides.
meas tran out_one find v(out) at=1.45n
meas tran outb_one find v(outb) at=1.45n
meas tran out_zero find v(out) at=3.45n
meas tran outb_zero find v(outb) at=3.45n
meas tran bl_start find v(bl) at=0.45n
meas tran bl_low min v(bl) from=0.45n to=1.45n
let right_one = out_one - outb_one
let right_zero = outb_zero - out_zero
let bl_kick_mv = (bl_start - bl_low) * 1000
let right_min = right_one
if right_zero lt right_one
  let right_min = right_zero
end
print right_one right_zero right_min bl_kick_mv
.endc
.end
