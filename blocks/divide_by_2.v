// ----------------------------------------------------------------------
// divide_by_2.v      DFFHQNx1 with QN fed back to D
// ----------------------------------------------------------------------

module divide_by_2 (clk, qn);
    input  clk;
    output qn;

    DFFHQNx1_ASAP7_75t_R u1 (.CLK(clk), .D(qn), .QN(qn));
endmodule
