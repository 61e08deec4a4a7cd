.subckt pitram_ctrl CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CAL_ACT CAL_CE CAL_WE CAL_A0 CAL_A1 CAL_A2 CAL_A3 CAL_ALL CAL_D0 CAL_D1 CAL_D2 CAL_D3 CAL_D4 CAL_D5
+ CAL_D6 CAL_D7 CAL_D8 CAL_D9 CAL_D10 CAL_D11 CAL_D12 CAL_D13 CAL_D14 CAL_D15 GUARD SAE WEND DONE
+ AR0 AR1 AR2 AR3 ALLR DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 GUARDR
+ WLEN PRE_N SAEG WPULSE STR STRB RDU VDD VSS
* CLOCK
* one buf_8 drives the 26 flop clock pins
XCK CK CLK VDD VSS sg13g2_buf_8

* PIN OR ENGINE
XMCE CEM CE CAL_CE CAL_ACT VDD VSS sg13g2_mux2_1
XMWE WEM WE CAL_WE CAL_ACT VDD VSS sg13g2_mux2_1
XMA0 AM0 A0 CAL_A0 CAL_ACT VDD VSS sg13g2_mux2_1
XMA1 AM1 A1 CAL_A1 CAL_ACT VDD VSS sg13g2_mux2_1
XMA2 AM2 A2 CAL_A2 CAL_ACT VDD VSS sg13g2_mux2_1
XMA3 AM3 A3 CAL_A3 CAL_ACT VDD VSS sg13g2_mux2_1
XMD0 DM0 D0 CAL_D0 CAL_ACT VDD VSS sg13g2_mux2_1
XMD1 DM1 D1 CAL_D1 CAL_ACT VDD VSS sg13g2_mux2_1
XMD2 DM2 D2 CAL_D2 CAL_ACT VDD VSS sg13g2_mux2_1
XMD3 DM3 D3 CAL_D3 CAL_ACT VDD VSS sg13g2_mux2_1
XMD4 DM4 D4 CAL_D4 CAL_ACT VDD VSS sg13g2_mux2_1
XMD5 DM5 D5 CAL_D5 CAL_ACT VDD VSS sg13g2_mux2_1
XMD6 DM6 D6 CAL_D6 CAL_ACT VDD VSS sg13g2_mux2_1
XMD7 DM7 D7 CAL_D7 CAL_ACT VDD VSS sg13g2_mux2_1
XMD8 DM8 D8 CAL_D8 CAL_ACT VDD VSS sg13g2_mux2_1
XMD9 DM9 D9 CAL_D9 CAL_ACT VDD VSS sg13g2_mux2_1
XMD10 DM10 D10 CAL_D10 CAL_ACT VDD VSS sg13g2_mux2_1
XMD11 DM11 D11 CAL_D11 CAL_ACT VDD VSS sg13g2_mux2_1
XMD12 DM12 D12 CAL_D12 CAL_ACT VDD VSS sg13g2_mux2_1
XMD13 DM13 D13 CAL_D13 CAL_ACT VDD VSS sg13g2_mux2_1
XMD14 DM14 D14 CAL_D14 CAL_ACT VDD VSS sg13g2_mux2_1
XMD15 DM15 D15 CAL_D15 CAL_ACT VDD VSS sg13g2_mux2_1

* INPUT REGISTERS
* GUARD and ALL come from the engine alone, which holds them low once it hands over
XRWE WER CK WEM VDD VDD VSS sg13g2_dfrbpq_1
XRA0 AR0 CK AM0 VDD VDD VSS sg13g2_dfrbpq_1
XRA1 AR1 CK AM1 VDD VDD VSS sg13g2_dfrbpq_1
XRA2 AR2 CK AM2 VDD VDD VSS sg13g2_dfrbpq_1
XRA3 AR3 CK AM3 VDD VDD VSS sg13g2_dfrbpq_1
XRALL ALLR CK CAL_ALL VDD VDD VSS sg13g2_dfrbpq_1
XRGD GUARDR CK GUARD VDD VDD VSS sg13g2_dfrbpq_1
XRD0 DR0 CK DM0 VDD VDD VSS sg13g2_dfrbpq_1
XRD1 DR1 CK DM1 VDD VDD VSS sg13g2_dfrbpq_1
XRD2 DR2 CK DM2 VDD VDD VSS sg13g2_dfrbpq_1
XRD3 DR3 CK DM3 VDD VDD VSS sg13g2_dfrbpq_1
XRD4 DR4 CK DM4 VDD VDD VSS sg13g2_dfrbpq_1
XRD5 DR5 CK DM5 VDD VDD VSS sg13g2_dfrbpq_1
XRD6 DR6 CK DM6 VDD VDD VSS sg13g2_dfrbpq_1
XRD7 DR7 CK DM7 VDD VDD VSS sg13g2_dfrbpq_1
XRD8 DR8 CK DM8 VDD VDD VSS sg13g2_dfrbpq_1
XRD9 DR9 CK DM9 VDD VDD VSS sg13g2_dfrbpq_1
XRD10 DR10 CK DM10 VDD VDD VSS sg13g2_dfrbpq_1
XRD11 DR11 CK DM11 VDD VDD VSS sg13g2_dfrbpq_1
XRD12 DR12 CK DM12 VDD VDD VSS sg13g2_dfrbpq_1
XRD13 DR13 CK DM13 VDD VDD VSS sg13g2_dfrbpq_1
XRD14 DR14 CK DM14 VDD VDD VSS sg13g2_dfrbpq_1
XRD15 DR15 CK DM15 VDD VDD VSS sg13g2_dfrbpq_1

* ACCESS FLAG
* ACT is set by an enabled edge and cleared by the end of the access, DONE for a read and WEND for a
* write. The clear is held until the strobes have fallen again, well before the next edge.
XRACT ACT CK CEM ACTRST_N VDD VSS sg13g2_dfrbpq_1
XMEND ENDS DONE WEND WER VDD VSS sg13g2_mux2_1
XRST ACTRST_N ENDS RST_N VDD VSS sg13g2_nor2b_1

* WORDLINE ENABLE
XWLEN WLEN ACT VDD VSS sg13g2_buf_2

* PRECHARGE RELEASE
* In a margin read precharge is released five delay stages after ACT, with the wordline up for most of it.
* The cell is read-stressed with its bitlines held at VDD, so a cell that flips on a long read shows the wrong
* split at SAE.
* ACTREL is ACT for every access but a margin read, in which it stays low. It is registered from the flops'
* inputs on the same edge as ACT, so no gate races ACT and precharge never opens before the stress ends.
XSTR NSTRESSD WEM GUARD VDD VSS sg13g2_nand2b_1
XREL RELD CEM NSTRESSD VDD VSS sg13g2_and2_1
XRREL ACTREL CK RELD ACTRST_N VDD VSS sg13g2_dfrbpq_1
* The stress delay runs from a flop of its own, STRESS, set on the same edge as ACT for a margin read only,
* so the five delay stages switch in margin reads and not in every access (power row).
XSTRD STRD NSTRESSD CEM VDD VSS sg13g2_nor2b_1
XRSTR STRESS CK STRD ACTRST_N VDD VSS sg13g2_dfrbpq_1
XDLY1 ACTD1 STRESS VDD VSS sg13g2_dlygate4sd3_1
XDLY2 ACTD2 ACTD1 VDD VSS sg13g2_dlygate4sd3_1
XDLY3 ACTD3 ACTD2 VDD VSS sg13g2_dlygate4sd3_1
* Five stages, not three: with three the stress was too short at ff, 125 C to flip a cell that flips on a
* long read on VDDL, and that partition stayed on VDDL.
XDLY4 ACTD4 ACTD3 VDD VSS sg13g2_dlygate4sd3_1
XDLY5 ACTD5 ACTD4 VDD VSS sg13g2_dlygate4sd3_1
XAPR PREI ACT ACTD5 ACTREL VDD VSS sg13g2_a21o_1
XBPR PRE_N PREI VDD VSS sg13g2_buf_8

* WORDLINE MODE
* STR and its complement STRB switch the 16 wordline drivers to the boost through a margin read. RDU turns
* their read underdrive on in every access but a write and a margin read. All three change on the access
* edge from flops, ahead of the wordline, which waits for ACT, WLEN and the decoder.
XBSTR STR STRESS VDD VSS sg13g2_buf_2
XISTR STRB STRESS VDD VSS sg13g2_inv_2
XRDU RDU WER STRESS VDD VSS sg13g2_nor2_1

* STROBES
XSAE SAEI WER SAE VDD VSS sg13g2_nor2b_1
XBSAE SAEG SAEI VDD VSS sg13g2_buf_8
XWP WPI ACT WER VDD VSS sg13g2_and2_1
XBWP WPULSE WPI VDD VSS sg13g2_buf_8
.ends
