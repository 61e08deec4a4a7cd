sense amplifier input offset and margin offset by bisection
.include cells/pitram_sa.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}

* INPUTS
* Each input sits 60 mV below VDD on a 20 fF bitline behind 1 kohm. The control block moves the split.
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
* Vectors live in the const plot, since every tran opens a plot of its own.
tran 5p 1.5n
let supply_level = v(vdd)[0]
set supply = $&supply_level
setplot const
let results = vector(3)
let mode = 0

* BISECTION PER MODE
* mode 0 normal read, mode 1 GUARD with DEXP = 1, mode 2 GUARD with DEXP = 0
while mode lt 3
  if mode gt 0
    alter vguard dc = $supply
  end
  if mode eq 1
    alter vdexp dc = $supply
  end
  if mode eq 2
    alter vdexp dc = 0
  end
  let low = -0.512
  let high = 0.512
  let step = 0
  while step lt 11
    let middle = (low + high) / 2
    let bl_level = -0.06 + middle / 2
    let blb_level = -0.06 - middle / 2
    alter vbl dc = $&bl_level
    alter vblb dc = $&blb_level
    tran 5p 1.5n
    meas tran out_late find v(out) at=1.3n
    meas tran outb_late find v(outb) at=1.3n
    set answer = "$&out_late"
    set answer_b = "$&outb_late"
    setplot const
    if $answer_b lt $answer
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let results[mode] = (low + high) / 2
  let mode = mode + 1
end

* FIGURES
let offset_mv = results[0] * 1000
let guard_one_mv = results[1] * 1000
let guard_zero_mv = -results[2] * 1000
let guard_offset_mv = (guard_one_mv + guard_zero_mv) / 2
print offset_mv guard_offset_mv guard_one_mv guard_zero_mv
.endc
.end
