// a latch, which no central cell implements
module latch (
    input  wire d,
    input  wire en,
    output reg  q
);
    always @*
        if (en) q = d;
endmodule
