// a made-up routed netlist in the stock flow's style
module ctrl_small (clk,
    q,
    d,
    rst_n);
 input clk;
 output q;
 input d;
 input rst_n;

 wire \state[0] ;
 wire net1;
 wire net2;

 sg13g2_buf_1 input1 (.X(net1),
    .A(d));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.Q(\state[0] ),
    .RESET_B(rst_n),
    .D(net1),
    .CLK(clk));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_buf_1 output2 (.A(\state[0] ),
    .X(net2));
 assign q = net2;
endmodule
