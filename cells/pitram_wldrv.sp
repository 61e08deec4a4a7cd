.subckt pitram_wldrv IN WL STRESS STRESSB RDU VDD VVDD VSS
* IN is the row's decoder output. STRESS is high through a margin read and STRESSB is its complement.
* RDU is high in every access but a write and a margin read. All three are on VDD and shared by the
* 16 drivers.

* PULL-DOWN GATE ON VDD
* its high level is VDD, so the pull-down is fully on for an idle row
XPI INN IN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNI INN IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* RAIL PULL-UP GATE: NAND of IN and STRESSB, on VDD
* Low for a selected row outside a margin read. In a margin read it stays at VDD, so the output pMOS,
* whose source is on VVDD, is off while the boost lifts the wordline above VVDD; at VDD its gate would
* have it conduct backwards from the wordline into VDDL.
* The series nMOS at twice the width of the old inverter's keep the falling edge as fast.
XPA INB IN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPB INB STRESSB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNA INB IN NA VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNB NA STRESSB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* BOOST GATE: NAND of IN and STRESS, on VDD
XPC BN IN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPD BN STRESS VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNC BN IN NB VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XND NB STRESS VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* OUTPUT STAGE
* 16 access gates and about 30 fF of wordline wire, driven to 50 % in about 0.3 ns at ss
* (inv_n1.00_p2.00 in sizing/delay_fo.csv: FO4 75 ps at ss, so the load of about 4 FO4 costs 0.3 ns)
XP2 WL INB VVDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
XN2 WL INN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
* The boost takes the wordline to VDD in a margin read, 0.2 V above a VDDL partition's rail, so the stress
* is harder than any normal read. The same width as the rail pull-up gives the same rise.
XPBST WL BN VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1

* READ ASSIST: WORDLINE UNDERDRIVE
* In a normal read a diode-connected nMOS from the wordline to VSS fights the rail pull-up, so the
* wordline settles below the partition's own rail on VDDH and VDDL alike. The diode's current rises with
* the wordline, so the underdrive does not shrink on VDDH, where the pull-up is stronger.
* The diode is 0.80 um so that a cell that passes the margin read at one corner of the supply and
* temperature range holds a long read at every other (the 60-pair crossing table, doc/design_notes.rst);
* at 0.30 um a cell calibrated at 1.32 V and -40 C could flip at 1.08 V and 125 C.
XNU1 WL WL NU VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XNU2 NU RDU VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends
