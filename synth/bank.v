// ----------------------------------------------------------------------
// bank.v      four-bit register bank with load and count
// ----------------------------------------------------------------------

module bank (
    input  wire       clk,
    input  wire       load,
    input  wire       count,
    input  wire [3:0] value,
    output reg  [3:0] state
);

    wire [3:0] next = state + 4'd1;

    // plain flops, the enable is a mux in front
    always @(posedge clk) begin
        if (load)
            state <= value;
        else if (count)
            state <= next;
    end

endmodule
