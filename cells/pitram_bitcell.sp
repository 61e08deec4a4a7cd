.subckt pitram_bitcell BL BLB WL VCELL VNW VSS
* ACCESS
* twice the minimum width, for about 25 uA of read current on VDDL at tt
XPGL BL WL Q VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPGR BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* PULL-DOWN
* 0.50 over the 0.30 access device gives a cell ratio of 1.67 for read SNM on VDDL
XPDL Q QB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XPDR QB Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* PULL-UP
* Minimum width and a 0.18 um length keep it the weakest device. The longer
* gate gave 28 mV more write margin on VDDL for 2 mV of read SNM at tt.
XPUL Q QB VCELL VNW sg13_lv_pmos w=0.15u l=0.18u ng=1
XPUR QB Q VCELL VNW sg13_lv_pmos w=0.15u l=0.18u ng=1
.ends
