drawn sense amplifier input offset in both input orders, and margin offset, by bisection
.include cells/pitram_sa.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}

* INPUTS
* Each input sits 60 mV below VDD on a 20 fF bitline behind 1 kohm, as in sa_offset.
VBL bl_src vdd dc -0.06
VBLB blb_src vdd dc -0.06
RBL bl_src bl 1k
RBLB blb_src blb 1k
CBL bl 0 20f
CBLB blb 0 20f

* STROBES
VSAE sae_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
VGUARD guard_src 0 dc 0
VDEXP dexp_src 0 dc 0
XBSAE sae sae_src vdd 0 sg13g2_buf_2
XBGUARD guard guard_src vdd 0 sg13g2_buf_2
XBDEXP dexp dexp_src vdd 0 sg13g2_buf_2

XSA bl blb sae guard dexp out outb vdd 0 pitram_sa
XLOADA na out vdd 0 sg13g2_inv_1
XLOADB nb outb vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

.control
tran 5p 1.5n
let supply_level = v(vdd)[0]
set supply = $&supply_level
setplot const
let results = vector(4)
let mode = 0

* BISECTION PER MODE
* mode 0 normal read, mode 1 normal read with the two sources' levels exchanged between BL and BLB,
* mode 2 GUARD with DEXP = 1, mode 3 GUARD with DEXP = 0. Every result is BL minus BLB at the flip.
* Normal reads take 12 halvings of +-64 mV (31 uV), margin reads 12 halvings of +-256 mV.
while mode lt 4
  let order = 1
  let range = 0.064
  if mode eq 1
    let order = -1
  end
  if mode gt 1
    let range = 0.256
    alter vguard dc = $supply
  end
  if mode eq 2
    alter vdexp dc = $supply
  end
  if mode eq 3
    alter vdexp dc = 0
  end
  let low = -range
  let high = range
  let step = 0
  while step lt 12
    let middle = (low + high) / 2
    let bl_level = -0.06 + order * middle / 2
    let blb_level = -0.06 - order * middle / 2
    alter vbl dc = $&bl_level
    alter vblb dc = $&blb_level
    tran 5p 1.5n
    meas tran out_late find v(out) at=1.3n
    meas tran outb_late find v(outb) at=1.3n
    set answer = "$&out_late"
    set answer_b = "$&outb_late"
    setplot const
    if order * ($answer_b - $answer) lt 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let results[mode] = order * (low + high) / 2
  let mode = mode + 1
end

* FIGURES
let offset_bl_mv = results[0] * 1000
let offset_blb_mv = results[1] * 1000
let offset_mv = max(abs(offset_bl_mv), abs(offset_blb_mv))
let offset_mean_mv = (offset_bl_mv + offset_blb_mv) / 2
let guard_one_mv = results[2] * 1000
let guard_zero_mv = -results[3] * 1000
let guard_offset_mv = (guard_one_mv + guard_zero_mv) / 2
print offset_mv offset_mean_mv offset_bl_mv offset_blb_mv guard_offset_mv guard_one_mv guard_zero_mv
.endc
.end
