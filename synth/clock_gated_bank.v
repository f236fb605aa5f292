// ----------------------------------------------------------------------
// clock_gated_bank.v      four-bit register bank with a shared load
// ----------------------------------------------------------------------

module clock_gated_bank (
    input  wire       clk,
    input  wire       load,
    input  wire [3:0] value,
    output reg  [3:0] state
);

    // one enable for every flop, so that clockgate gates them together
    always @(posedge clk) begin
        if (load)
            state <= value;
    end

endmodule
