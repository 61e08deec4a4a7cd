.subckt pitram_dout OUT OUTB Q DONE VDD VSS
* SR LATCH
* SET is a falling OUTB, RESET a falling OUT. At ss the sense amplifier's output falls only to about
* 0.2 V, so the pMOS that it turns on is 1.0 um: at 0.30 um Q followed OUT in 0.61 ns (dout_delay).
XPS1 QSET OUTB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XPS2 QSET QRST VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNS1 QSET OUTB NS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNS2 NS QRST VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPR1 QRST OUT VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XPR2 QRST QSET VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNR1 QRST OUT NR VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNR2 NR QSET VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* Q DRIVER
* about 15 fF of load (sg13g2_inv_2 input and 10 fF wire) at a fanout near 4 (delay_fo.csv)
XPQ Q QRST VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XNQ Q QRST VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* DONE
XPD1 DONE OUT VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPD2 DONE OUTB VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XND1 DONE OUT ND VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XND2 ND OUTB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends
