// ----------------------------------------------------------------------
// gated_path.v      DFFHQNx1 into a DFFHQNx1 clocked through ICGx1
// ----------------------------------------------------------------------

module gated_path (clk, ena, se, d, q);
    input  clk;
    input  ena;
    input  se;
    input  d;
    output q;

    wire gclk;
    wire n1;

    ICGx1_ASAP7_75t_R    g  (.CLK(clk), .ENA(ena), .SE(se), .GCLK(gclk));
    DFFHQNx1_ASAP7_75t_R u1 (.CLK(clk), .D(d),  .QN(n1));
    DFFHQNx1_ASAP7_75t_R u2 (.CLK(gclk), .D(n1), .QN(q));
endmodule
