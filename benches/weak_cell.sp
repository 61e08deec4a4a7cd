Weak-cell long read of pitram_bitcell with one pull-down shifted, on VDDL and on VDDH
.include cells/pitram_bitcell.sp

.param dvt = 0.47
.param weak_right = 0
.csparam dvt = {dvt}
.csparam weak_right = {weak_right}
.csparam vhigh = {vdd}

* STORED STATE
* The stored bit follows the device and the sign. A raised threshold goes on
* the pull-down that holds its node low, a lowered one on the pull-down that is off.
.param q_high = {weak_right ? (dvt >= 0) : (dvt < 0)}
.csparam q_high = {q_high}

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}
VCELL vcell 0 {vdd - vddl_drop}

* WORDLINE ON THE CELL RAIL
VWLIN wlin 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
XWLBUF wl wlin vcell 0 sg13g2_buf_2

* BITLINES HELD AT VDD
XPBL bl 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPBLB blb 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
CBL bl 0 20f
CBLB blb 0 20f

XDUT bl blb wl vcell vdd 0 pitram_bitcell
.ic v(xdut.q)={q_high * (vdd - vddl_drop)} v(xdut.qb)={(1 - q_high) * (vdd - vddl_drop)}

.control
if weak_right = 0
  alter @n.xdut.xpdl.nsg13_lv_nmos[delvto] = $&dvt
else
  alter @n.xdut.xpdr.nsg13_lv_nmos[delvto] = $&dvt
end

tran 10p 7n
let flips_vddl = (v(xdut.q)[length(time) - 1] gt v(xdut.qb)[length(time) - 1]) ne q_high
print flips_vddl

alter vcell dc = $&vhigh
tran 10p 7n
let flips_vddh = (v(xdut.q)[length(time) - 1] gt v(xdut.qb)[length(time) - 1]) ne q_high
print flips_vddh
.endc

.end
