module pitram_cal (clk,
    q,
    rst_n,
    d);
 input clk;
 output q;
 input rst_n;
 input [1:0] d;

 wire _0_;
 wire \state[0] ;
 wire net1;

 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(d[0]),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_dfrbpq_1 \flag$_DFF_PN1_  (.RESET_B(rst_n),
    .D(d[1]),
    .Q(_0_),
    .CLK(clk));
 sg13g2_inv_1 _1_ (.Y(q),
    .A(\state[0] ));
 sg13g2_inv_1 clkload0 (.A(clk));
endmodule
