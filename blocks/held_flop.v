// ----------------------------------------------------------------------
// held_flop.v      one DFFHQNx1 clocked with its data held
// ----------------------------------------------------------------------

module held_flop (clk, d, qn);
    input  clk;
    input  d;
    output qn;

    DFFHQNx1_ASAP7_75t_R u1 (.CLK(clk), .D(d), .QN(qn));
endmodule
