.subckt pitram_rowdec A0 A1 A2 A3 ALL WLEN DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10
+ DEC11 DEC12 DEC13 DEC14 DEC15 VDD VSS
* ADDRESS COMPLEMENTS
XIA0 A0 A0B VDD VSS pitram_rowdec_inv
XIA1 A1 A1B VDD VSS pitram_rowdec_inv
XIA2 A2 A2B VDD VSS pitram_rowdec_inv
XIA3 A3 A3B VDD VSS pitram_rowdec_inv
XIALL ALL ALLB VDD VSS pitram_rowdec_inv

* PARTITION SELECTS
* ALL drives both polarities of A2 and A3 active, so every partition takes the access
XS2T A2B ALLB S2T VDD VSS pitram_rowdec_nand2
XS2C A2 ALLB S2C VDD VSS pitram_rowdec_nand2
XS3T A3B ALLB S3T VDD VSS pitram_rowdec_nand2
XS3C A3 ALLB S3C VDD VSS pitram_rowdec_nand2

* PARTITION PREDECODE
XPP0 S3C S2C PP0 VDD VSS pitram_rowdec_nand2
XPP1 S3C S2T PP1 VDD VSS pitram_rowdec_nand2
XPP2 S3T S2C PP2 VDD VSS pitram_rowdec_nand2
XPP3 S3T S2T PP3 VDD VSS pitram_rowdec_nand2

* ROW PREDECODE
* WLEN enters here only, so no row rises while it is low
XRP0 A1B A0B WLEN RP0 VDD VSS pitram_rowdec_nand3
XRP1 A1B A0 WLEN RP1 VDD VSS pitram_rowdec_nand3
XRP2 A1 A0B WLEN RP2 VDD VSS pitram_rowdec_nand3
XRP3 A1 A0 WLEN RP3 VDD VSS pitram_rowdec_nand3

* ROW NOR2
XD0 PP0 RP0 DEC0 VDD VSS pitram_rowdec_nor2
XD1 PP0 RP1 DEC1 VDD VSS pitram_rowdec_nor2
XD2 PP0 RP2 DEC2 VDD VSS pitram_rowdec_nor2
XD3 PP0 RP3 DEC3 VDD VSS pitram_rowdec_nor2
XD4 PP1 RP0 DEC4 VDD VSS pitram_rowdec_nor2
XD5 PP1 RP1 DEC5 VDD VSS pitram_rowdec_nor2
XD6 PP1 RP2 DEC6 VDD VSS pitram_rowdec_nor2
XD7 PP1 RP3 DEC7 VDD VSS pitram_rowdec_nor2
XD8 PP2 RP0 DEC8 VDD VSS pitram_rowdec_nor2
XD9 PP2 RP1 DEC9 VDD VSS pitram_rowdec_nor2
XD10 PP2 RP2 DEC10 VDD VSS pitram_rowdec_nor2
XD11 PP2 RP3 DEC11 VDD VSS pitram_rowdec_nor2
XD12 PP3 RP0 DEC12 VDD VSS pitram_rowdec_nor2
XD13 PP3 RP1 DEC13 VDD VSS pitram_rowdec_nor2
XD14 PP3 RP2 DEC14 VDD VSS pitram_rowdec_nor2
XD15 PP3 RP3 DEC15 VDD VSS pitram_rowdec_nor2
.ends

.subckt pitram_rowdec_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends

.subckt pitram_rowdec_nand2 A B Y VDD VSS
* drives four NOR2 inputs of 1.5 um of gate
XPA Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNA Y A NS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNB NS B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends

.subckt pitram_rowdec_nand3 A B C Y VDD VSS
* three series nMOS at 0.9 um match the NAND2 pull-down
XPA Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPC Y C VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNA Y A NS1 VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XNB NS1 B NS2 VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XNC NS2 C VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
.ends

.subckt pitram_rowdec_nor2 A B Y VDD VSS
* 1.2 um series pMOS give an even edge into the wordline driver's 0.9 um of gate
XPA NS A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XPB Y B NS VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XNA Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends
