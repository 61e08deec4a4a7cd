.subckt pitram_sa BL BLB SAE GUARD DEXP OUT OUTB VDD VSS
* TAIL
* kept weak so the input pair stays out of deep triode for longer, which raises its share of the decision
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* INPUT PAIR
* W L = 0.9 um2 gives 4.1 mV of Vt sigma per device, 5.8 mV across the pair
* L above 0.13 um for the higher gm/gds at equal gm/ID (the 0.26 um rows of gmid_nmos.csv)
XINL SIDEB BL TAIL VSS sg13_lv_nmos w=3.00u l=0.30u ng=1
XINR SIDE BLB TAIL VSS sg13_lv_nmos w=3.00u l=0.30u ng=1

* LATCH
* The inputs sit near VDD, so the pair runs at a gm/ID near 2 and a latch nMOS Vt step
* reaches the input about 1.7 times larger. These devices get the largest area for that reason.
XLNL OUTB OUT SIDEB VSS sg13_lv_nmos w=3.00u l=0.60u ng=1
XLNR OUT OUTB SIDE VSS sg13_lv_nmos w=3.00u l=0.60u ng=1
XLPL OUTB OUT VDD VDD sg13_lv_pmos w=1.50u l=0.20u ng=1
XLPR OUT OUTB VDD VDD sg13_lv_pmos w=1.50u l=0.20u ng=1

* RESET
XRSTO OUT SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XRSTOB OUTB SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XRSTS SIDE SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XRSTSB SIDEB SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* MARGIN MODE
* With GUARD = 1 a gate-at-VDD branch adds current to the side that answers against DEXP, so the cell must
* beat a designed offset. Both branches are always present to keep normal reads symmetric, and both gates
* come from equal inverters, since the falling MID node kicks the gate down.
XPDXB DEXPB DEXP VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNDXB DEXPB DEXP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPDX DEXPR DEXPB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNDX DEXPR DEXPB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* 7.5 um sets the offset to 106 mV at ss and 135 mV at tt, so a cell that just passes the margin read
* still splits about 50 mV at the normal tap (guard_band row)
XGDR SIDE GUARD MIDR VSS sg13_lv_nmos w=7.50u l=0.30u ng=3
XEDR MIDR DEXPR TAIL VSS sg13_lv_nmos w=7.50u l=0.30u ng=3
XGDL SIDEB GUARD MIDL VSS sg13_lv_nmos w=7.50u l=0.30u ng=3
XEDL MIDL DEXPB TAIL VSS sg13_lv_nmos w=7.50u l=0.30u ng=3
* The branch's middle node floats between two off devices in normal reads, and a floating node stopped
* mismatch runs with "timestep too small". A weak pull-up holds it at VDD while GUARD is low.
XHMR MIDR GUARD VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1
XHML MIDL GUARD VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1
.ends
