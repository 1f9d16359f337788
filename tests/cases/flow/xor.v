module pair_xor (clk,
    rst_n,
    gray);
 input clk;
 input rst_n;
 output [1:0] gray;

 wire _0_;
 wire _1_;
 wire net1;
 wire net2;
 wire net3;
 wire net4;

 sg13g2_xor2_1 _2_ (.A(net1),
    .B(net3),
    .X(_0_));
 sg13g2_inv_1 _3_ (.A(net1),
    .Y(_1_));
 sg13g2_dfrbp_1 \gray[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(net1),
    .CLK(clk));
 sg13g2_dfrbp_1 \gray[1]$_DFF_PN1_  (.RESET_B(rst_n),
    .D(_1_),
    .Q_N(net3),
    .CLK(clk));
 sg13g2_buf_1 place1 (.A(net1),
    .X(net2));
 sg13g2_buf_1 output1 (.A(net2),
    .X(gray[0]));
 sg13g2_xor2_1 output2 (.A(net3),
    .B(net1),
    .X(net4));
 assign gray[1] = net4;
endmodule
