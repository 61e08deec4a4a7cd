.subckt pitram_wldrv IN WL VDD VVDD VSS
* FIRST STAGE ON VDD
* its high level is VDD, at least VVDD, so the output pMOS turns fully off
XP1 INB IN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN1 INB IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* OUTPUT STAGE ON THE PARTITION RAIL
* 16 access gates and about 30 fF of wordline wire, driven to 50 % in about 0.3 ns at ss
* (inv_n1.00_p2.00 in sizing/delay_fo.csv: FO4 75 ps at ss, so the load of about 4 FO4 costs 0.3 ns)
XP2 WL INB VVDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
XN2 WL INB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
.ends
