// Central block: the first routed block of the central cells.
// A 64-stage shift chain on CLK carries SI to SO; its first stage is a scan flop that takes SO back in place
// of SI while SE is high, so that the chain recirculates. On FCLK, a Johnson counter divides by eight to make
// the word clock and a one-period load pulse; a PRBS-7 source (x^7 + x + 1) makes eight bits a word on the
// word clock, and one serialiser lane loads all eight leaves on the same FCLK edge through a registered
// load tree with one select flop per leaf. Each clock domain leaves reset through a two-stage synchroniser
// and release flops that drive at most eight reset pins each. The clock trees and the port buffers are
// instantiated here, because the flow builds no clock tree and inserts no buffer.
module central_block (
    input  wire FCLK,
    input  wire CLK,
    input  wire RST_N,
    input  wire SI,
    input  wire SE,
    output wire SO,
    output wire DATA
);

    genvar i;

    // port buffers
    wire rst_n_in;
    wire si_in;
    wire se_in;
    wire so_out;
    wire data_out;

    port_buffer u_rst_n_buffer (.in(RST_N), .out(rst_n_in));
    port_buffer u_si_buffer (.in(SI), .out(si_in));
    port_buffer u_se_buffer (.in(SE), .out(se_in));
    port_buffer u_so_buffer (.in(so_out), .out(SO));
    port_buffer u_data_buffer (.in(data_out), .out(DATA));

    // CLK tree: 1, 2, 4 and 13 inverters
    wire        clk_root;
    wire [1:0]  clk_trunk;
    wire [3:0]  clk_branch;
    wire [12:0] clk_leaf;

    INV_X4 u_clk_root (.A(CLK), .Y(clk_root));
    generate
        for (i = 0; i < 2; i = i + 1) begin : g_clk_trunk
            INV_X1 u_inv (.A(clk_root), .Y(clk_trunk[i]));
        end
        for (i = 0; i < 4; i = i + 1) begin : g_clk_branch
            INV_X1 u_inv (.A(clk_trunk[i / 2]), .Y(clk_branch[i]));
        end
        for (i = 0; i < 13; i = i + 1) begin : g_clk_leaf
            INV_X1 u_inv (.A(clk_branch[i / 4]), .Y(clk_leaf[i]));
        end
    endgenerate

    // FCLK tree: 1 and 8 inverters, four flops a leaf at most
    wire [7:0] fclk_leaf;

    clock_tree #(.LEAVES(8)) u_fclk_tree (.clock(FCLK), .leaf(fclk_leaf));

    // reset synchronisers take a tied one into their first stage
    wire one;

    TIEHI u_one (.HI(one));

    // CLK reset: synchroniser, then eight release flops of eight chain stages each
    reg [1:0] csync;

    always @(posedge clk_leaf[0] or negedge rst_n_in)
        if (!rst_n_in) csync <= 2'b00;
        else           csync <= {csync[0], one};

    // The synchroniser drives 16 release pins, so two levels of INV_X1 spread it, four pins a net.
    wire [1:0] csync_spread;
    wire [3:0] clk_release_in;
    wire [7:0] clk_rst_n;

    generate
        for (i = 0; i < 2; i = i + 1) begin : g_csync_spread
            INV_X1 u_inv (.A(csync[1]), .Y(csync_spread[i]));
        end
        for (i = 0; i < 4; i = i + 1) begin : g_clk_release_in
            INV_X1 u_inv (.A(csync_spread[i / 2]), .Y(clk_release_in[i]));
        end
        // flop order along the CLK leaves: csync, then each release flop ahead of its eight stages
        for (i = 0; i < 8; i = i + 1) begin : g_clk_release
            DFFR_X1 u_dff (.D(clk_release_in[i / 2]), .CLK(clk_leaf[(2 + 9 * i) * 13 / 74]),
                           .RN(clk_release_in[i / 2]), .Q(clk_rst_n[i]), .QN());
        end
    endgenerate

    // shift chain: stage i on CLK leaf (3 + i + i / 8) * 13 / 74, so stage 0 on leaf 0
    wire       chain_head;
    reg [63:1] chain;

    // Stage 0 stays an SDFFR_X1 instance, because its function is the cell: D takes SI, and SI takes the
    // last stage, so that with SE high the chain holds its contents as a ring.
    SDFFR_X1 u_chain_0 (.D(si_in), .SI(chain[63]), .SE(se_in), .CLK(clk_leaf[0]), .RN(clk_rst_n[0]),
                        .Q(chain_head), .QN());

    generate
        for (i = 1; i < 64; i = i + 1) begin : g_chain
            always @(posedge clk_leaf[(3 + i + i / 8) * 13 / 74] or negedge clk_rst_n[i / 8])
                if (!clk_rst_n[i / 8]) chain[i] <= 1'b0;
                else                   chain[i] <= (i == 1) ? chain_head : chain[i - 1];
        end
    endgenerate

    assign so_out = chain[63];

    // FCLK reset: synchroniser, then four release flops
    reg [1:0] fsync;

    always @(posedge fclk_leaf[1] or negedge rst_n_in)
        if (!rst_n_in) fsync <= 2'b00;
        else           fsync <= {fsync[0], one};

    // The release flops take the tied one on D and the synchroniser only on RN, which is the same function,
    // because the synchroniser's Q missed setup at the slow corner into all eight D and RN pins.
    wire [3:0] fclk_rst_n;

    DFFR_X1 u_fclk_release_0 (.D(one), .CLK(fclk_leaf[1]), .RN(fsync[1]), .Q(fclk_rst_n[0]), .QN());
    DFFR_X1 u_fclk_release_1 (.D(one), .CLK(fclk_leaf[1]), .RN(fsync[1]), .Q(fclk_rst_n[1]), .QN());
    DFFR_X1 u_fclk_release_2 (.D(one), .CLK(fclk_leaf[2]), .RN(fsync[1]), .Q(fclk_rst_n[2]), .QN());
    DFFR_X1 u_fclk_release_3 (.D(one), .CLK(fclk_leaf[2]), .RN(fsync[1]), .Q(fclk_rst_n[3]), .QN());

    // divide by eight: a Johnson counter whose last stage is the word clock
    wire [3:0] johnson;
    wire       johnson_n;

    DFFR_X1 u_divider_0 (.D(johnson_n), .CLK(fclk_leaf[0]), .RN(fclk_rst_n[0]), .Q(johnson[0]), .QN());
    DFFR_X1 u_divider_1 (.D(johnson[0]), .CLK(fclk_leaf[0]), .RN(fclk_rst_n[0]), .Q(johnson[1]), .QN());
    DFFR_X1 u_divider_2 (.D(johnson[1]), .CLK(fclk_leaf[0]), .RN(fclk_rst_n[0]), .Q(johnson[2]), .QN());
    DFFR_X1 u_divider_3 (.D(johnson[2]), .CLK(fclk_leaf[0]), .RN(fclk_rst_n[0]), .Q(johnson[3]), .QN(johnson_n));

    // The load state 1111 is decoded from the first and last stages' Q, one MUX2_X1 deep, with the last stage
    // on S alone and a tied zero on A0, so that its Q drives one pin. The decode takes the last stage from a
    // copy on the load root's leaf, so that the word clock's net carries no data and the select path of the
    // decode sees no skew.
    wire johnson_3_copy;
    wire load;
    wire zero;

    TIELO u_zero (.LO(zero));

    DFFR_X1 u_divider_3_copy (.D(johnson[2]), .CLK(fclk_leaf[2]), .RN(fclk_rst_n[0]), .Q(johnson_3_copy), .QN());
    MUX2_X1 u_load_decode (.A0(zero), .A1(johnson[0]), .S(johnson_3_copy), .Y(load));

    // word clock tree on the last stage: 1 and 2 inverters
    wire [1:0] wclk_leaf;

    clock_tree #(.LEAVES(2)) u_wclk_tree (.clock(johnson[3]), .leaf(wclk_leaf));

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

    DFFR_X1 u_load_root (.D(load), .CLK(fclk_leaf[2]), .RN(fclk_rst_n[0]), .Q(load_root), .QN());
    generate
        for (i = 0; i < 2; i = i + 1) begin : g_load_branch
            DFFR_X1 u_dff (.D(load_root), .CLK(fclk_leaf[3]), .RN(fclk_rst_n[0]), .Q(load_branch[i]), .QN());
        end
    endgenerate

    // Lane: stage 0 drives DATA, and select k and stage k share leaf 4 + k / 2. Stage 7 shifts in a tied
    // zero, because what it shifts in never reaches DATA before the next load.
    wire [7:0] lane;
    wire [7:0] leaf;

    generate
        for (i = 0; i < 8; i = i + 1) begin : g_lane
            DFFR_X1 u_select (.D(load_branch[i / 4]), .CLK(fclk_leaf[4 + i / 2]), .RN(fclk_rst_n[2 + i / 4]),
                              .Q(select[i]), .QN());
            MUX2_X1 u_leaf (.A0(i == 7 ? zero : lane[(i + 1) % 8]), .A1(word[i]), .S(select[i]), .Y(leaf[i]));
            DFFR_X1 u_stage (.D(leaf[i]), .CLK(fclk_leaf[4 + i / 2]), .RN(fclk_rst_n[2 + i / 4]), .Q(lane[i]), .QN());
        end
    endgenerate

    assign data_out = lane[0];

endmodule

// two-level clock tree: one INV_X4 root drives every INV_X1 leaf
module clock_tree #(
    parameter LEAVES = 2
) (
    input  wire              clock,
    output wire [LEAVES-1:0] leaf
);
    wire root;

    INV_X4 u_root (.A(clock), .Y(root));
    genvar i;
    generate
        for (i = 0; i < LEAVES; i = i + 1) begin : g_leaf
            INV_X1 u_inv (.A(root), .Y(leaf[i]));
        end
    endgenerate
endmodule

// a BUF_X8 between a port and the logic
module port_buffer (
    input  wire in,
    output wire out
);
    BUF_X8 u_buffer (.A(in), .Y(out));
endmodule
