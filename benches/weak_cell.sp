Weak-cell long read of pitram_bitcell with one pull-down shifted, on VDDL and on VDDH
.include cells/pitram_bitcell.sp
.include cells/pitram_wldrv.sp

* The middle of the tt window with the 0.80 um underdrive diode: at tt the cell flips a long read on VDDL
* from 0.532 V and on VDDH from 0.610 V of raised threshold (ngspice on this deck, 1 mV steps).
.param dvt = 0.571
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

* WORDLINE: THE MACRO'S NORMAL READ
* pitram_wldrv on the cell rail, with its read underdrive on and no boost, as in every normal read.
* The wordline stays up for 5 ns, far longer than a read, so the cell settles where the read leaves it.
VWLIN wlin 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
XWLDRV wlin wl 0 vdd vdd vdd vcell 0 pitram_wldrv
CWL wl 0 5f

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
meas tran wl_vddl_v find v(wl) at=5n
print flips_vddl wl_vddl_v

alter vcell dc = $&vhigh
tran 10p 7n
let flips_vddh = (v(xdut.q)[length(time) - 1] gt v(xdut.qb)[length(time) - 1]) ne q_high
meas tran wl_vddh_v find v(wl) at=5n
print flips_vddh wl_vddh_v
.endc

.end
