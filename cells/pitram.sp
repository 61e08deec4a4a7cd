.include pitram_core.sp

.subckt pitram CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 CAL_DONE RAIL0 RAIL1 RAIL2 RAIL3 VDD VDDL VSS
XCORE CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CAL_ACT CAL_CE CAL_WE CAL_A0 CAL_A1 CAL_A2 CAL_A3 CAL_ALL CAL_D0 CAL_D1 CAL_D2 CAL_D3 CAL_D4 CAL_D5
+ CAL_D6 CAL_D7 CAL_D8 CAL_D9 CAL_D10 CAL_D11 CAL_D12 CAL_D13 CAL_D14 CAL_D15 GUARD RAIL0 RAIL1 RAIL2 RAIL3
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDL VSS pitram_core

* ENGINE
* The first node of each vector is its most significant bit. The outputs follow the clock edge by the
* model's delay of 0.5 ns, later than the core's clock insertion plus flop hold.
AIN [CLK RST_N Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0]
+ [ECLK ERST_N EQ15 EQ14 EQ13 EQ12 EQ11 EQ10 EQ9 EQ8 EQ7 EQ6 EQ5 EQ4 EQ3 EQ2 EQ1 EQ0] pitram_adc
AENGINE [ECLK ERST_N EQ15 EQ14 EQ13 EQ12 EQ11 EQ10 EQ9 EQ8 EQ7 EQ6 EQ5 EQ4 EQ3 EQ2 EQ1 EQ0]
+ [EACT ECE EWE EA3 EA2 EA1 EA0 EALL ED15 ED14 ED13 ED12 ED11 ED10 ED9 ED8 ED7 ED6 ED5 ED4 ED3 ED2 ED1 ED0
+ EGUARD ESELH3 ESELH2 ESELH1 ESELH0 EDONE] pitram_engine
.model pitram_engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pitram_cal.vvp"] delay=0.5e-9

* BRIDGES
* Levels follow the supply, and an undefined output sits at its reset level, so the header gates are never
* driven to mid-rail.
* The input bridges have one threshold. A band between in_low and in_high makes an edge pass through
* the unknown state, and Icarus takes both 0 to x and x to 1 as rising edges, so the engine clocked twice.
.model pitram_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model pitram_dac_low dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1e-15 t_rise=50p t_fall=50p
.model pitram_dac_high dac_bridge out_low=0 out_high={vdd} out_undef={vdd} input_load=1e-15 t_rise=50p t_fall=50p
AOUTH [EACT ESELH3 ESELH2 ESELH1 ESELH0] [BACT BSELH3 BSELH2 BSELH1 BSELH0] pitram_dac_high
AOUTL [ECE EWE EA3 EA2 EA1 EA0 EALL ED15 ED14 ED13 ED12 ED11 ED10 ED9 ED8 ED7 ED6 ED5 ED4 ED3 ED2 ED1 ED0
+ EGUARD EDONE] [BCE BWE BA3 BA2 BA1 BA0 BALL BD15 BD14 BD13 BD12 BD11 BD10 BD9 BD8 BD7 BD6 BD5 BD4 BD3 BD2
+ BD1 BD0 BGUARD BDONE] pitram_dac_low

* BRIDGE BUFFERS
XBACT CAL_ACT BACT VDD VSS sg13g2_buf_2
XBCE CAL_CE BCE VDD VSS sg13g2_buf_2
XBWE CAL_WE BWE VDD VSS sg13g2_buf_2
XBA0 CAL_A0 BA0 VDD VSS sg13g2_buf_2
XBA1 CAL_A1 BA1 VDD VSS sg13g2_buf_2
XBA2 CAL_A2 BA2 VDD VSS sg13g2_buf_2
XBA3 CAL_A3 BA3 VDD VSS sg13g2_buf_2
XBALL CAL_ALL BALL VDD VSS sg13g2_buf_2
XBGUARD GUARD BGUARD VDD VSS sg13g2_buf_2
XBDONE CAL_DONE BDONE VDD VSS sg13g2_buf_2
XBSELH0 RAIL0 BSELH0 VDD VSS sg13g2_buf_2
XBSELH1 RAIL1 BSELH1 VDD VSS sg13g2_buf_2
XBSELH2 RAIL2 BSELH2 VDD VSS sg13g2_buf_2
XBSELH3 RAIL3 BSELH3 VDD VSS sg13g2_buf_2
XBD0 CAL_D0 BD0 VDD VSS sg13g2_buf_2
XBD1 CAL_D1 BD1 VDD VSS sg13g2_buf_2
XBD2 CAL_D2 BD2 VDD VSS sg13g2_buf_2
XBD3 CAL_D3 BD3 VDD VSS sg13g2_buf_2
XBD4 CAL_D4 BD4 VDD VSS sg13g2_buf_2
XBD5 CAL_D5 BD5 VDD VSS sg13g2_buf_2
XBD6 CAL_D6 BD6 VDD VSS sg13g2_buf_2
XBD7 CAL_D7 BD7 VDD VSS sg13g2_buf_2
XBD8 CAL_D8 BD8 VDD VSS sg13g2_buf_2
XBD9 CAL_D9 BD9 VDD VSS sg13g2_buf_2
XBD10 CAL_D10 BD10 VDD VSS sg13g2_buf_2
XBD11 CAL_D11 BD11 VDD VSS sg13g2_buf_2
XBD12 CAL_D12 BD12 VDD VSS sg13g2_buf_2
XBD13 CAL_D13 BD13 VDD VSS sg13g2_buf_2
XBD14 CAL_D14 BD14 VDD VSS sg13g2_buf_2
XBD15 CAL_D15 BD15 VDD VSS sg13g2_buf_2
.ends
