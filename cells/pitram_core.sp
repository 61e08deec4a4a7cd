.include pitram_array.sp

.subckt pitram_core CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CAL_ACT CAL_CE CAL_WE CAL_A0 CAL_A1 CAL_A2 CAL_A3 CAL_ALL CAL_D0 CAL_D1 CAL_D2 CAL_D3 CAL_D4 CAL_D5
+ CAL_D6 CAL_D7 CAL_D8 CAL_D9 CAL_D10 CAL_D11 CAL_D12 CAL_D13 CAL_D14 CAL_D15 GUARD SELH0 SELH1 SELH2 SELH3
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDL VSS
* CONTROL
XCTRL CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CAL_ACT CAL_CE CAL_WE CAL_A0 CAL_A1 CAL_A2 CAL_A3 CAL_ALL CAL_D0 CAL_D1 CAL_D2 CAL_D3 CAL_D4 CAL_D5
+ CAL_D6 CAL_D7 CAL_D8 CAL_D9 CAL_D10 CAL_D11 CAL_D12 CAL_D13 CAL_D14 CAL_D15 GUARD SAE WEND DONE
+ AR0 AR1 AR2 AR3 ALLR DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 GUARDR
+ WLEN PRE_N SAEG WPULSE STR STRB RDU VDD VSS pitram_ctrl
XDLY PRE_N GUARDR SAE WEND VDD VSS pitram_delay

* ROW DECODER AND WORDLINE DRIVERS
XDEC AR0 AR1 AR2 AR3 ALLR WLEN DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12
+ DEC13 DEC14 DEC15 VDD VSS pitram_rowdec
XWL0 DEC0 WL0 STR STRB RDU VDD VVDD0 VSS pitram_wldrv
XWL1 DEC1 WL1 STR STRB RDU VDD VVDD0 VSS pitram_wldrv
XWL2 DEC2 WL2 STR STRB RDU VDD VVDD0 VSS pitram_wldrv
XWL3 DEC3 WL3 STR STRB RDU VDD VVDD0 VSS pitram_wldrv
XWL4 DEC4 WL4 STR STRB RDU VDD VVDD1 VSS pitram_wldrv
XWL5 DEC5 WL5 STR STRB RDU VDD VVDD1 VSS pitram_wldrv
XWL6 DEC6 WL6 STR STRB RDU VDD VVDD1 VSS pitram_wldrv
XWL7 DEC7 WL7 STR STRB RDU VDD VVDD1 VSS pitram_wldrv
XWL8 DEC8 WL8 STR STRB RDU VDD VVDD2 VSS pitram_wldrv
XWL9 DEC9 WL9 STR STRB RDU VDD VVDD2 VSS pitram_wldrv
XWL10 DEC10 WL10 STR STRB RDU VDD VVDD2 VSS pitram_wldrv
XWL11 DEC11 WL11 STR STRB RDU VDD VVDD2 VSS pitram_wldrv
XWL12 DEC12 WL12 STR STRB RDU VDD VVDD3 VSS pitram_wldrv
XWL13 DEC13 WL13 STR STRB RDU VDD VVDD3 VSS pitram_wldrv
XWL14 DEC14 WL14 STR STRB RDU VDD VVDD3 VSS pitram_wldrv
XWL15 DEC15 WL15 STR STRB RDU VDD VVDD3 VSS pitram_wldrv

* ARRAY
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SELH0 SELH1 SELH2 SELH3 VVDD0 VVDD1 VVDD2 VVDD3 VDD VDDL VSS pitram_array

* COLUMNS
* DONE of column 0 alone ends a read. The other columns' DONE outputs are left open.
XPRE0 PRE_N BL0 BLB0 VDD pitram_precharge
XWD0 DR0 WPULSE BL0 BLB0 VDD VSS pitram_writedrv
XSA0 BL0 BLB0 SAEG GUARDR DR0 OUT0 OUTB0 VDD VSS pitram_sa
XDO0 OUT0 OUTB0 Q0 DONE VDD VSS pitram_dout
XPRE1 PRE_N BL1 BLB1 VDD pitram_precharge
XWD1 DR1 WPULSE BL1 BLB1 VDD VSS pitram_writedrv
XSA1 BL1 BLB1 SAEG GUARDR DR1 OUT1 OUTB1 VDD VSS pitram_sa
XDO1 OUT1 OUTB1 Q1 DONE1 VDD VSS pitram_dout
XPRE2 PRE_N BL2 BLB2 VDD pitram_precharge
XWD2 DR2 WPULSE BL2 BLB2 VDD VSS pitram_writedrv
XSA2 BL2 BLB2 SAEG GUARDR DR2 OUT2 OUTB2 VDD VSS pitram_sa
XDO2 OUT2 OUTB2 Q2 DONE2 VDD VSS pitram_dout
XPRE3 PRE_N BL3 BLB3 VDD pitram_precharge
XWD3 DR3 WPULSE BL3 BLB3 VDD VSS pitram_writedrv
XSA3 BL3 BLB3 SAEG GUARDR DR3 OUT3 OUTB3 VDD VSS pitram_sa
XDO3 OUT3 OUTB3 Q3 DONE3 VDD VSS pitram_dout
XPRE4 PRE_N BL4 BLB4 VDD pitram_precharge
XWD4 DR4 WPULSE BL4 BLB4 VDD VSS pitram_writedrv
XSA4 BL4 BLB4 SAEG GUARDR DR4 OUT4 OUTB4 VDD VSS pitram_sa
XDO4 OUT4 OUTB4 Q4 DONE4 VDD VSS pitram_dout
XPRE5 PRE_N BL5 BLB5 VDD pitram_precharge
XWD5 DR5 WPULSE BL5 BLB5 VDD VSS pitram_writedrv
XSA5 BL5 BLB5 SAEG GUARDR DR5 OUT5 OUTB5 VDD VSS pitram_sa
XDO5 OUT5 OUTB5 Q5 DONE5 VDD VSS pitram_dout
XPRE6 PRE_N BL6 BLB6 VDD pitram_precharge
XWD6 DR6 WPULSE BL6 BLB6 VDD VSS pitram_writedrv
XSA6 BL6 BLB6 SAEG GUARDR DR6 OUT6 OUTB6 VDD VSS pitram_sa
XDO6 OUT6 OUTB6 Q6 DONE6 VDD VSS pitram_dout
XPRE7 PRE_N BL7 BLB7 VDD pitram_precharge
XWD7 DR7 WPULSE BL7 BLB7 VDD VSS pitram_writedrv
XSA7 BL7 BLB7 SAEG GUARDR DR7 OUT7 OUTB7 VDD VSS pitram_sa
XDO7 OUT7 OUTB7 Q7 DONE7 VDD VSS pitram_dout
XPRE8 PRE_N BL8 BLB8 VDD pitram_precharge
XWD8 DR8 WPULSE BL8 BLB8 VDD VSS pitram_writedrv
XSA8 BL8 BLB8 SAEG GUARDR DR8 OUT8 OUTB8 VDD VSS pitram_sa
XDO8 OUT8 OUTB8 Q8 DONE8 VDD VSS pitram_dout
XPRE9 PRE_N BL9 BLB9 VDD pitram_precharge
XWD9 DR9 WPULSE BL9 BLB9 VDD VSS pitram_writedrv
XSA9 BL9 BLB9 SAEG GUARDR DR9 OUT9 OUTB9 VDD VSS pitram_sa
XDO9 OUT9 OUTB9 Q9 DONE9 VDD VSS pitram_dout
XPRE10 PRE_N BL10 BLB10 VDD pitram_precharge
XWD10 DR10 WPULSE BL10 BLB10 VDD VSS pitram_writedrv
XSA10 BL10 BLB10 SAEG GUARDR DR10 OUT10 OUTB10 VDD VSS pitram_sa
XDO10 OUT10 OUTB10 Q10 DONE10 VDD VSS pitram_dout
XPRE11 PRE_N BL11 BLB11 VDD pitram_precharge
XWD11 DR11 WPULSE BL11 BLB11 VDD VSS pitram_writedrv
XSA11 BL11 BLB11 SAEG GUARDR DR11 OUT11 OUTB11 VDD VSS pitram_sa
XDO11 OUT11 OUTB11 Q11 DONE11 VDD VSS pitram_dout
XPRE12 PRE_N BL12 BLB12 VDD pitram_precharge
XWD12 DR12 WPULSE BL12 BLB12 VDD VSS pitram_writedrv
XSA12 BL12 BLB12 SAEG GUARDR DR12 OUT12 OUTB12 VDD VSS pitram_sa
XDO12 OUT12 OUTB12 Q12 DONE12 VDD VSS pitram_dout
XPRE13 PRE_N BL13 BLB13 VDD pitram_precharge
XWD13 DR13 WPULSE BL13 BLB13 VDD VSS pitram_writedrv
XSA13 BL13 BLB13 SAEG GUARDR DR13 OUT13 OUTB13 VDD VSS pitram_sa
XDO13 OUT13 OUTB13 Q13 DONE13 VDD VSS pitram_dout
XPRE14 PRE_N BL14 BLB14 VDD pitram_precharge
XWD14 DR14 WPULSE BL14 BLB14 VDD VSS pitram_writedrv
XSA14 BL14 BLB14 SAEG GUARDR DR14 OUT14 OUTB14 VDD VSS pitram_sa
XDO14 OUT14 OUTB14 Q14 DONE14 VDD VSS pitram_dout
XPRE15 PRE_N BL15 BLB15 VDD pitram_precharge
XWD15 DR15 WPULSE BL15 BLB15 VDD VSS pitram_writedrv
XSA15 BL15 BLB15 SAEG GUARDR DR15 OUT15 OUTB15 VDD VSS pitram_sa
XDO15 OUT15 OUTB15 Q15 DONE15 VDD VSS pitram_dout
.ends
