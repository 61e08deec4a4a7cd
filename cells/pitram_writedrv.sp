.subckt pitram_writedrv D WPULSE BL BLB VDD VSS
* DATA COMPLEMENT
XPDI DB D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNDI DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* PULL-DOWN STACK
* the pulse device is shared, since exactly one data device conducts at a time
* 1.0 um per device pulls a 20 fF bitline to ground within 0.5 ns at tt and overpowers the cell pull-up
XNBLB BLB D PULL VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNBL BL DB PULL VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNPULSE PULL WPULSE VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1
.ends
