.subckt pitram_header SELH VVDD VDD VDDL VSS
* SELECT INPUT
XPI SELB SELH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNI SELB SELH VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* BREAK-BEFORE-MAKE
* Each gate NAND takes the other switch's gate after two inverters, so one switch turns on only once the
* other's gate has risen. The feedback inverters set the dead time.
XPAH1 GHN SELH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPAH2 GHN GLD VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNAH1 GHN SELH NAH VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNAH2 NAH GLD VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPAL1 GLN SELB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPAL2 GLN GHD VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNAL1 GLN SELB NAL VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNAL2 NAL GHD VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* GATE DRIVERS
* A NAND output is the active-low gate itself, so two inverters buffer it onto about 25 fF of switch gate,
* driven in about 0.15 ns at ss (inv_n1.00_p2.00 in sizing/delay_fo.csv: FO4 75 ps at ss).
XPBH GHI GHN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNBH GHI GHN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPGH GH GHI VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
XNGH GH GHI VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPBL GLI GLN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNBL GLI GLN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPGL GL GLI VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2
XNGL GL GLI VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* DEAD-TIME DELAY
* two minimum inverters from each gate back to the other NAND give about 0.2 ns at ff
* (inv_n0.30_p0.60 in sizing/delay_fo.csv: FO4 38 ps at ff; the half-width pair is slower)
XPDH1 GHX GH VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNDH1 GHX GH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPDH2 GHD GHX VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNDH2 GHD GHX VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPDL1 GLX GL VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNDL1 GLX GL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPDL2 GLD GLX VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNDL2 GLD GLX VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* SWITCHES
* 20 um in ten fingers keeps the on-resistance near 150 ohm at ss -40 C, where the VDDL switch sees
* 0.2 V of reverse body bias from its bulk on VDD
XSH VVDD GH VDD VDD sg13_lv_pmos w=20.0u l=0.13u ng=10
XSL VVDD GL VDDL VDD sg13_lv_pmos w=20.0u l=0.13u ng=10
.ends
