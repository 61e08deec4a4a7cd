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
* With GUARD = 1 the side that answers against DEXP gets a skew device in parallel with its input device,
* on the same TAIL, whose gate is switched onto the bitline that the cell should hold high. The cell is then
* compared with a fraction of its own high bitline, so the latch needs a designed split near VDD, while a
* full split still reads right. A fixed branch with its gate at VDD, the first design, lost to the input
* device on the high bitline once that bitline was kicked down by the input device's own channel charge
* (S4 in doc/design_review.rst, sa_full_split bench).
XPDXB DEXPB DEXP VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNDXB DEXPB DEXP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* SELRB = not (GUARD and DEXP), SELLB = not (GUARD and not DEXP): both high in normal reads
XPR1 SELRB GUARD VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPR2 SELRB DEXP VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNR1 SELRB GUARD NR VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNR2 NR DEXP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPL1 SELLB GUARD VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPL2 SELLB DEXPB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNL1 SELLB GUARD NL VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNL2 NL DEXPB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* A pMOS passes the bitline near VDD onto the skew gate; an nMOS holds the gate at VSS when not selected.
XPGR GR SELRB BL VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XNGR GR SELRB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPGL GL SELLB BLB VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XNGL GL SELLB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* The skew devices have the input devices' L, drain and source. 2.5 um sets the offset to 83.75 mV at tt,
* 50.75 mV at ss and 145.25 mV at ff (sa_offset), and a full split reads right at every corner in 40
* samples (sa_full_split); 3.0 um missed that at sf and fs, and 3.5 um read a full split wrong at ff.
XKDR SIDE GR TAIL VSS sg13_lv_nmos w=2.50u l=0.30u ng=1
XKDL SIDEB GL TAIL VSS sg13_lv_nmos w=2.50u l=0.30u ng=1
.ends
