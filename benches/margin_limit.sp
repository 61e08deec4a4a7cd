Margin-read limit of one sampled cell by bisection, with ideal control edges at the macro's times
.include cells/pitram_bitcell.sp
.include cells/pitram_header.sp
.include cells/pitram_wldrv.sp
.include cells/pitram_precharge.sp
.include cells/pitram_writedrv.sp
.include cells/pitram_sa.sp
.include cells/pitram_dout.sp

* SEARCH
* Shifts added to the sampled threshold of the weak pull-down: the near end must pass and the far end
* must fail, and the bracket between them is then halved a fixed count of times.
.param near = 0
.param far = -0.6
.param halvings = 8
.csparam near = {near}
.csparam far = {far}
.csparam halvings = {halvings}

* CONTROL EDGES
* VDD/2 crossings of the decoder output, PRE_N and SAEG in the full margin-read bench at the same corner.
* The defaults are those of tt.
.param t_in_rise = 4.0767e-9
.param t_in_fall = 7.5390e-9
.param t_pre_rise = 5.8181e-9
.param t_pre_fall = 7.4865e-9
.param t_sae_rise = 6.3760e-9
.param t_sae_fall = 7.7838e-9
.param edge = 50p

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}

VIN dec0 0 pwl(0 0 {t_in_rise - edge / 2} 0 {t_in_rise + edge / 2} {vdd}
+ {t_in_fall - edge / 2} {vdd} {t_in_fall + edge / 2} 0)
VPRE pre_n 0 pwl(0 0 {t_pre_rise - edge / 2} 0 {t_pre_rise + edge / 2} {vdd}
+ {t_pre_fall - edge / 2} {vdd} {t_pre_fall + edge / 2} 0)
VSAE saeg 0 pwl(0 0 {t_sae_rise - edge / 2} 0 {t_sae_rise + edge / 2} {vdd}
+ {t_sae_fall - edge / 2} {vdd} {t_sae_fall + edge / 2} 0)

* ROW 0
* Partition 0 sits on VDDL through its header. The driver's margin-read controls are held for the
* whole run (STRESS high, STRESSB and RDU low), because only a selected row sees them.
XHDR 0 vvdd vdd vddl 0 pitram_header
XWLDRV dec0 wl vdd 0 0 vdd vvdd 0 pitram_wldrv
CWL wl 0 5f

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
* Cell 0 holds a 0 (QB high) and is the one whose QB pull-down is shifted. The other 15 hold a 1.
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

* READ PATH
* Margin mode (GUARD high) against DEXP = 0, the write driver idle.
XPRE pre_n bl blb vdd pitram_precharge
XWD 0 0 bl blb vdd 0 pitram_writedrv
XSA bl blb saeg vdd 0 out outb vdd 0 pitram_sa
XDOUT out outb q done vdd 0 pitram_dout
XQLOAD qload q vdd 0 sg13g2_inv_2
CQ q 0 10f
.ic v(xdout.qset)={vdd} v(xdout.qrst)=0

.option method=gear reltol=1e-4 klu
.save v(vdd) v(q) v(xcell0.q) v(xcell0.qb)

.control
* The sample's own threshold offset of the weak device is read once, and every trial sets it to that
* offset plus the trial's shift, because alter replaces the value rather than adding to it.
let sampled = @n.xcell0.xpdr.nsg13_lv_nmos[delvto]
echo "sampled_delvto = $&sampled"

* BRACKET STATE
* Plots change with every tran, so the bracket is kept in shell variables.
set good = "$&near"
set bad = "$&far"
let trials = halvings + 2
set trials = "$&trials"
set trial = 0

while $trial < $trials
  let shift = ($good + $bad) / 2
  if $trial = 0
    let shift = $good
  end
  if $trial = 1
    let shift = $bad
  end
  let target = sampled + shift
  alter @n.xcell0.xpdr.nsg13_lv_nmos[delvto] = $&target
  tran 20p 12n

  * DECISION
  * As in the margin-read bench, Q at the end decides, and a Q still moving is an error.
  let half = mean(v(vdd)) / 2
  let last = length(time) - 1
  let margin_pass = v(q)[last] lt half
  let q_settled = abs(v(q)[last] - half) gt 0.8 * half
  let applied = @n.xcell0.xpdr.nsg13_lv_nmos[delvto]
  echo "trial $trial $&shift $&applied $&margin_pass $&q_settled"

  if q_settled = 0
    echo "Error: Q has not settled at shift $&shift"
    break
  end
  if $trial = 0
    if margin_pass = 0
      break
    end
  end
  if $trial = 1
    if margin_pass = 1
      break
    end
  end
  if $trial > 1
    if margin_pass = 1
      set good = "$&shift"
    else
      set bad = "$&shift"
    end
  end
  destroy all
  let next = $trial + 1
  set trial = "$&next"
end
echo "bracket = $good $bad"
.endc
.end
