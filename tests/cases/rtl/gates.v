// every gate kind that ABC can leave, and a flop with reset
module gates (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire clk,
    input  wire rst_n,
    output wire y_and,
    output wire y_xor,
    output wire y_mux,
    output wire y_not,
    output wire y_or,
    output reg  q
);
    assign y_and = a & b;
    assign y_xor = a ^ b;
    assign y_mux = c ? b : a;
    assign y_not = ~a;
    assign y_or  = a | b;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) q <= 1'b0;
        else        q <= a ^ c;
endmodule
