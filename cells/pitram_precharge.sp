.subckt pitram_precharge PRE_N BL BLB VDD
* PULL-UPS
* restore a fully written 25 fF bitline well inside the rest of the cycle
XPBL BL PRE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPBLB BLB PRE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* EQUALISER
XEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends
