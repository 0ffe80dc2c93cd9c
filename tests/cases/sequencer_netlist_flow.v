// hand-written test case in the form that the flow's write_verilog produces
module toy (out,
    clk,
    in);
 output out;
 input clk;
 input [1:0] in;

 wire _6_;
 wire held;
 wire net3;
 wire _8_;

 sg13g2_nor2b_1 _07_ (.B_N(in[0]),
    .A(in[1]),
    .Y(_6_));
 sg13g2_dfrbpq_1 \held$_DFF_P_  (.RESET_B(_8_),
    .D(_6_),
    .Q(held),
    .CLK(clk));
 sg13g2_inv_1 _09_ (.A(net3),
    .Y(out));
 sg13g2_tiehi _10_ (.L_HI(_8_));
 sg13g2_dlygate4sd1_1 hold3 (.A(held),
    .X(net3));
endmodule
