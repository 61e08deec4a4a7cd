.subckt pitram_delay START GUARD SAE WEND VDD VSS
* CHAIN
* Taps are D3 (short), D11 (normal) and D16 (write). Odd taps fall, and the select gate inverts them.
* The normal tap sits eight stages after the short one, so a normal read, with its wordline underdriven,
* integrates more than 0.45 of the split of a boosted margin read, whose wordline is already open when
* precharge is released. At D7 that ratio was 0.40 at ss; with the 0.80 um underdrive diode it was 0.41
* at D9 and 0.49 at D11.
* The long first stage moves both sense taps by about 40 ps at tt, finer than one FO1 stage of 26 ps (delay_fo.csv).
XP1 D1 START VDD VDD sg13_lv_pmos w=0.60u l=0.55u ng=1
XN1 D1 START VSS VSS sg13_lv_nmos w=0.30u l=0.55u ng=1
XP2 D2 D1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN2 D2 D1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP3 D3 D2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN3 D3 D2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP4 D4 D3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN4 D4 D3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP5 D5 D4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN5 D5 D4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* stages 6 to 16 at L = 0.26 um carry the normal tap (D11) and reach the write tap with fewer devices
XP6 D6 D5 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN6 D6 D5 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XP7 D7 D6 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN7 D7 D6 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XP8 D8 D7 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN8 D8 D7 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XP9 D9 D8 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN9 D9 D8 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XP10 D10 D9 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN10 D10 D9 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XP11 D11 D10 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN11 D11 D10 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XP12 D12 D11 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN12 D12 D11 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XP13 D13 D12 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN13 D13 D12 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XP14 D14 D13 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN14 D14 D13 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XP15 D15 D14 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN15 D15 D14 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XP16 D16 D15 VDD VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XN16 D16 D15 VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1

* TAP SELECT
XPGB GUARDB GUARD VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNGB GUARDB GUARD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS1 PSEL GUARD VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XPS2 PSEL D3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XPS3 SEL GUARDB PSEL VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XPS4 SEL D11 PSEL VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XNS1 SEL GUARD NS1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNS2 NS1 D3 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNS3 SEL GUARDB NS2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNS4 NS2 D11 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* SAE GATE AND DRIVER
* START gates SAE directly, so SAE falls two stages after START falls
XPA1 SAEB START VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XPA2 SAEB SEL VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XNA1 SAEB START NA VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XNA2 NA SEL VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
* 16 sense amplifier tails and their reset gates
XPB SAE SAEB VDD VDD sg13_lv_pmos w=8.00u l=0.13u ng=1
XNB SAE SAEB VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=1

* WEND
* same fast reset from START
XPW1 WENDB START VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPW2 WENDB D16 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNW1 WENDB START NW VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNW2 NW D16 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPW WEND WENDB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XNW WEND WENDB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends
