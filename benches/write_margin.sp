Bitline-sweep write margin of pitram_bitcell holding 1, BL swept down from VDD
.include cells/pitram_bitcell.sp

.param on_vddh = 0
.param vcell = {on_vddh ? vdd : vdd - vddl_drop}
.csparam vtop = {vdd}

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}
VCELL vcell 0 {vcell}
VBL bl 0 {vdd}

XDUT bl vdd vcell vcell vdd 0 pitram_bitcell
.nodeset v(xdut.q)={vcell} v(xdut.qb)=0

.control
dc vbl $&vtop 0 -1m

* BL VOLTAGE AT THE FLIP
* The sweep follows the held state, so the highest BL voltage with Q below QB
* is the flip point. A cell that started flipped or never flips scores 0.
let flipped = v(xdut.q) lt v(xdut.qb)
let held = v(xdut.q)[0] gt v(xdut.qb)[0]
let wm_mv = 1000 * held * vecmax(v(bl) * flipped)
print wm_mv
.endc

.end
