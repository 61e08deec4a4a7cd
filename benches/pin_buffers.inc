XBCLK clk pin_clk vbench 0 sg13g2_buf_2
XBRST rst_n pin_rst_n vbench 0 sg13g2_buf_2
XBCE ce pin_ce vbench 0 sg13g2_buf_2
XBWE we pin_we vbench 0 sg13g2_buf_2
XBA0 a0 pin_a0 vbench 0 sg13g2_buf_2
XBA1 a1 pin_a1 vbench 0 sg13g2_buf_2
XBA2 a2 pin_a2 vbench 0 sg13g2_buf_2
XBA3 a3 pin_a3 vbench 0 sg13g2_buf_2
XBD0 d0 pin_d0 vbench 0 sg13g2_buf_2
XBD1 d1 pin_d1 vbench 0 sg13g2_buf_2
XBD2 d2 pin_d2 vbench 0 sg13g2_buf_2
XBD3 d3 pin_d3 vbench 0 sg13g2_buf_2
XBD4 d4 pin_d4 vbench 0 sg13g2_buf_2
XBD5 d5 pin_d5 vbench 0 sg13g2_buf_2
XBD6 d6 pin_d6 vbench 0 sg13g2_buf_2
XBD7 d7 pin_d7 vbench 0 sg13g2_buf_2
XBD8 d8 pin_d8 vbench 0 sg13g2_buf_2
XBD9 d9 pin_d9 vbench 0 sg13g2_buf_2
XBD10 d10 pin_d10 vbench 0 sg13g2_buf_2
XBD11 d11 pin_d11 vbench 0 sg13g2_buf_2
XBD12 d12 pin_d12 vbench 0 sg13g2_buf_2
XBD13 d13 pin_d13 vbench 0 sg13g2_buf_2
XBD14 d14 pin_d14 vbench 0 sg13g2_buf_2
XBD15 d15 pin_d15 vbench 0 sg13g2_buf_2
