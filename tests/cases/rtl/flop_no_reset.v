// a flop with no reset maps to DFFR_X1 only with RN tied high
module flop_no_reset (
    input  wire d,
    input  wire clk,
    output reg  q
);
    always @(posedge clk)
        q <= d;
endmodule
