// an output held high needs a tie cell
module constant (
    input  wire a,
    output wire y,
    output wire high
);
    assign y = ~a;
    assign high = 1'b1;
endmodule
