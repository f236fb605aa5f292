// ----------------------------------------------------------------------
// dff_path.v      two DFFHQNx1 flops joined by one net
// ----------------------------------------------------------------------

module dff_path (clk, d, q);
    input  clk;
    input  d;
    output q;

    wire n1;

    DFFHQNx1_ASAP7_75t_R u1 (.CLK(clk), .D(d),  .QN(n1));
    DFFHQNx1_ASAP7_75t_R u2 (.CLK(clk), .D(n1), .QN(q));
endmodule
