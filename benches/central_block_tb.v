// Gate-level testbench of the central block: FCLK at 1.25 GHz, CLK at 50 MHz, both started after reset
`timescale 1ns / 1ps
module central_block_tb;
    parameter FCLK_EDGES = 2048;
    parameter CLK_EDGES = 256;

    reg FCLK = 1'b0;
    reg CLK = 1'b0;
    reg RST_N = 1'b1;
    reg SI = 1'b0;
    wire SO;
    wire DATA;

    reg [0:0] si_bits [0:CLK_EDGES - 1];
    reg [1023:0] si_file;
    reg [1023:0] out_file;
    integer out;
    integer fclk_edge = 0;
    integer clk_edge = 0;
    integer k;
    reg released = 1'b0;

    central_block dut (.FCLK(FCLK), .CLK(CLK), .RST_N(RST_N), .SI(SI), .SO(SO), .DATA(DATA));

    // FCLK rises at 0.4 + 0.8 k ns, CLK at 30 + 20 k ns, and RST_N is low from 1 to 20 ns
    always #0.4 FCLK = ~FCLK;

    initial begin
        if (!$value$plusargs("si=%s", si_file) || !$value$plusargs("out=%s", out_file)) begin
            $display("error: +si=FILE and +out=FILE are needed");
            $finish(0);
        end
        $readmemb(si_file, si_bits);
        SI = si_bits[0];
        out = $fopen(out_file, "w");
        #1 RST_N = 1'b0;
        #19 RST_N = 1'b1;
        #10;
        for (k = 0; k < CLK_EDGES + 1; k = k + 1) begin
            CLK = 1'b1;
            #10 CLK = 1'b0;
            SI = (k + 1 < CLK_EDGES) ? si_bits[k + 1] : 1'b0;
            #10;
        end
        wait (fclk_edge > FCLK_EDGES);
        $fdisplay(out, "end");
        $fclose(out);
        $finish(0);
    end

    always @(posedge RST_N) released = 1'b1;

    // edges count from the first one after reset; each output is read at the next rising edge, before any flop has moved
    always @(posedge FCLK) if (released) begin
        if (fclk_edge > 0 && fclk_edge <= FCLK_EDGES)
            $fdisplay(out, "data %0d %b", fclk_edge, DATA);
        fclk_edge = fclk_edge + 1;
    end

    always @(posedge CLK) if (released) begin
        if (clk_edge > 0 && clk_edge <= CLK_EDGES)
            $fdisplay(out, "so %0d %b", clk_edge, SO);
        clk_edge = clk_edge + 1;
    end
endmodule
