// ----------------------------------------------------------------------
// gated_bank.v      ICGx1 clocking three DFFHQNx1 with held data
// ----------------------------------------------------------------------

module gated_bank (clk, ena, se, d);
    input  clk;
    input  ena;
    input  se;
    input  d;

    wire gclk;
    wire qn1;
    wire qn2;
    wire qn3;

    ICGx1_ASAP7_75t_R    g  (.CLK(clk), .ENA(ena), .SE(se), .GCLK(gclk));
    DFFHQNx1_ASAP7_75t_R u1 (.CLK(gclk), .D(d), .QN(qn1));
    DFFHQNx1_ASAP7_75t_R u2 (.CLK(gclk), .D(d), .QN(qn2));
    DFFHQNx1_ASAP7_75t_R u3 (.CLK(gclk), .D(d), .QN(qn3));
endmodule
