// Yosys techmap from ABC's gates onto the central cells

module \$_NOT_ (input A, output Y);
    INV_X1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_XOR_ (input A, input B, output Y);
    XOR2_X1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
    MUX2_X1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .Y(Y));
endmodule

// There is no AND cell: with A on both S and A0, Y is A0 = 0 when A is low and B when A is high.
module \$_AND_ (input A, input B, output Y);
    MUX2_X1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(A), .Y(Y));
endmodule
