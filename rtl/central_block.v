// Central block: the first routed block of the central cells.
// A 64-stage shift chain on CLK carries SI to SO. On FCLK, a Johnson counter divides by eight to make the
// word clock and a one-period load pulse; a PRBS-7 source (x^7 + x^6 + 1) makes eight bits a word on the
// word clock, and one serialiser lane loads all eight leaves on the same FCLK edge through a registered
// load tree with one select flop per leaf. Both clock domains leave reset through their own two-stage
// synchroniser, and the clock trees are INV_X1 instantiated here, because the flow builds no tree.
module central_block (
    input  wire FCLK,
    input  wire CLK,
    input  wire RST_N,
    input  wire SI,
    output wire SO,
    output wire DATA
);

    // CLK tree: 1, 2, 4 and 11 inverters, six flops a leaf
    wire       clk_root;
    wire [1:0] clk_trunk;
    wire [3:0] clk_branch;
    wire [10:0] clk_leaf;

    INV_X1 u_clk_root (.A(CLK), .Y(clk_root));
    genvar i;
    generate
        for (i = 0; i < 2; i = i + 1) begin : g_clk_trunk
            INV_X1 u_inv (.A(clk_root), .Y(clk_trunk[i]));
        end
        for (i = 0; i < 4; i = i + 1) begin : g_clk_branch
            INV_X1 u_inv (.A(clk_trunk[i / 2]), .Y(clk_branch[i]));
        end
        for (i = 0; i < 11; i = i + 1) begin : g_clk_leaf
            INV_X1 u_inv (.A(clk_branch[i / 3]), .Y(clk_leaf[i]));
        end
    endgenerate

    // FCLK tree: 1 and 6 inverters
    wire [5:0] fclk_leaf;

    clock_tree #(.LEAVES(6)) u_fclk_tree (.clock(FCLK), .leaf(fclk_leaf));

    // reset synchronisers
    reg [1:0] csync;
    reg       fsync;

    always @(posedge clk_leaf[0] or negedge RST_N)
        if (!RST_N) csync <= 2'b00;
        else        csync <= {csync[0], RST_N};

    always @(posedge fclk_leaf[0] or negedge RST_N)
        if (!RST_N) fsync <= 1'b0;
        else        fsync <= RST_N;

    wire clk_rst_n = csync[1];

    // The second FCLK stage is four equal flops, each releasing at most eight others, because one
    // DFFR_X1 cannot release all 31 within a bit period.
    wire [3:0] fclk_rst_n;

    generate
        for (i = 0; i < 4; i = i + 1) begin : g_release
            DFFR_X1 u_dff (.D(fsync), .CLK(fclk_leaf[i == 0 ? 0 : 2 * i - 1]), .RN(RST_N),
                           .Q(fclk_rst_n[i]), .QN());
        end
    endgenerate

    // shift chain, stage k on leaf (k + 2) / 6
    reg [63:0] chain;

    generate
        for (i = 0; i < 64; i = i + 1) begin : g_chain
            always @(posedge clk_leaf[(i + 2) / 6] or negedge clk_rst_n)
                if (!clk_rst_n) chain[i] <= 1'b0;
                else            chain[i] <= (i == 0) ? SI : chain[i - 1];
        end
    endgenerate

    assign SO = chain[63];

    // divide by eight
    reg [3:0] johnson;

    always @(posedge fclk_leaf[0] or negedge fclk_rst_n[0])
        if (!fclk_rst_n[0]) johnson <= 4'b0000;
        else                johnson <= {johnson[2:0], ~johnson[3]};

    wire load = johnson[0] & ~johnson[1];

    // word clock tree: 1 and 2 inverters
    wire [1:0] wclk_leaf;

    clock_tree #(.LEAVES(2)) u_wclk_tree (.clock(johnson[0]), .leaf(wclk_leaf));

    // PRBS-7 word: bit 0 is sent first, the last seven bits are the state
    reg [7:0] word;

    function [7:0] next_word(input [7:1] state);
        reg [14:0] bits;
        integer n;
        begin
            bits[6:0] = state;
            // an all-zero state goes on as if its newest bit were set
            bits[6] = state[7] | ~|state[6:1];
            for (n = 7; n < 15; n = n + 1)
                bits[n] = bits[n - 1] ^ bits[n - 7];
            next_word = bits[14:7];
        end
    endfunction

    generate
        for (i = 0; i < 2; i = i + 1) begin : g_word
            always @(posedge wclk_leaf[i] or negedge fclk_rst_n[1])
                if (!fclk_rst_n[1]) word[4 * i +: 4] <= 4'b0000;
                else                word[4 * i +: 4] <= next_word(word[7:1]) >> (4 * i);
        end
    endgenerate

    // load tree: 1, 2 and 8 flops, instantiated because synthesis would merge the equal flops
    wire       load_root;
    wire [1:0] load_branch;
    wire [7:0] select;

    DFFR_X1 u_load_root (.D(load), .CLK(fclk_leaf[1]), .RN(fclk_rst_n[0]), .Q(load_root), .QN());
    generate
        for (i = 0; i < 2; i = i + 1) begin : g_load_branch
            DFFR_X1 u_dff (.D(load_root), .CLK(fclk_leaf[1]), .RN(fclk_rst_n[0]), .Q(load_branch[i]), .QN());
        end
    endgenerate

    // lane, stage 0 drives DATA; select k and stage k share leaf 2 + k / 2
    wire [7:0] lane;
    wire [7:0] leaf;

    generate
        for (i = 0; i < 8; i = i + 1) begin : g_lane
            DFFR_X1 u_select (.D(load_branch[i / 4]), .CLK(fclk_leaf[2 + i / 2]), .RN(fclk_rst_n[2 + i / 4]),
                              .Q(select[i]), .QN());
            MUX2_X1 u_leaf (.A0(lane[(i + 1) % 8]), .A1(word[i]), .S(select[i]), .Y(leaf[i]));
            DFFR_X1 u_stage (.D(leaf[i]), .CLK(fclk_leaf[2 + i / 2]), .RN(fclk_rst_n[2 + i / 4]), .Q(lane[i]), .QN());
        end
    endgenerate

    assign DATA = lane[0];

endmodule

// two-level INV_X1 clock tree: one root inverter drives every leaf inverter
module clock_tree #(
    parameter LEAVES = 2
) (
    input  wire              clock,
    output wire [LEAVES-1:0] leaf
);
    wire root;

    INV_X1 u_root (.A(clock), .Y(root));
    genvar i;
    generate
        for (i = 0; i < LEAVES; i = i + 1) begin : g_leaf
            INV_X1 u_inv (.A(root), .Y(leaf[i]));
        end
    endgenerate
endmodule
