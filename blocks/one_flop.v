// ----------------------------------------------------------------------
// one_flop.v      one DFFHQNx1 with its pins at ports
// ----------------------------------------------------------------------

module one_flop (clk, d, qn);
    input  clk;
    input  d;
    output qn;

    DFFHQNx1_ASAP7_75t_R u1 (.CLK(clk), .D(d), .QN(qn));
endmodule
