Hold SNM butterfly of pitram_bitcell, cell on VDDL, wordline off, bitlines at VDD
.include cells/pitram_bitcell.sp

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}
.csparam vcell = {vdd - vddl_drop}

XDUT vdd vdd 0 vddl vdd 0 pitram_bitcell

* LOOP BREAKERS
* Each storage node is forced through a series resistor, and a 1 Tohm value
* releases it, so both halves of the butterfly come from one mismatch draw.
VFQ fq 0 0
RFQ fq xdut.q 1m
VFQB fqb 0 0
RFQB fqb xdut.qb 1T

.control
dc vfq 0 $&vcell 1m
wrdata snm_q.txt v(xdut.qb)

alter rfq 1T
alter rfqb 1m
dc vfqb 0 $&vcell 1m
wrdata snm_qb.txt v(xdut.q)
.endc

.end
