// Central block testbench for Verilator and Icarus: DATA and SO against the model's streams
`timescale 1ns / 1ps
module central_block_tb;
    localparam int CLK_EDGES = 256;
    localparam int FCLK_SAMPLES = 6500;
    localparam real CLK_HALF = 10.0;
    localparam real SETTLE_NS = 2.0;
    localparam real RESET_MIN_NS = 1.0;
    localparam real WATCHDOG_NS = 12000.0;

    logic FCLK = 1'b0;
    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic SI = 1'b1;
    logic SE = 1'b0;
    wire SO;
    wire DATA;

    central_block dut (.FCLK(FCLK), .CLK(CLK), .RST_N(RST_N), .SI(SI), .SE(SE), .SO(SO), .DATA(DATA));

    // streams, one bit a line; 2 marks an entry that the file did not fill
    logic [1:0] si_bits [0:CLK_EDGES - 1];
    logic [1:0] se_bits [0:CLK_EDGES - 1];
    logic [1:0] so_bits [0:CLK_EDGES - 1];
    logic [1:0] data_bits [0:FCLK_SAMPLES - 1];

    real fclk_half = 0.4;
    bit short_reset = 1'b0;
    bit reset_seen = 1'b0;
    realtime reset_fell_at = 0.0;
    int fclk_edge = 0;
    int clk_edge = 0;
    int phase = 0;
    // counts by output (DATA, SO) and reset phase
    localparam int DATA_OUT = 0;
    localparam int SO_OUT = 1;
    int judged_count [0:1][0:1] = '{'{0, 0}, '{0, 0}};
    int wrong_count [0:1][0:1] = '{'{0, 0}, '{0, 0}};
    int first_wrong [0:1][0:1] = '{'{0, 0}, '{0, 0}};
    int file_errors = 0;

    // An output is judged once reset has acted, SETTLE_NS after RST_N fell, because with cell delays the
    // reset takes four flops and two inverter pairs to reach DATA.
    function automatic bit judged();
        return reset_seen && $realtime - reset_fell_at >= SETTLE_NS;
    endfunction

    function automatic void tally(int output_index, logic observed, logic expected, int edge_number);
        judged_count[output_index][phase]++;
        if (observed !== expected) begin
            if (wrong_count[output_index][phase] == 0)
                first_wrong[output_index][phase] = edge_number;
            wrong_count[output_index][phase]++;
        end
    endfunction

    function automatic int unreadable(logic [1:0] entry);
        return $isunknown(entry) || entry > 1;
    endfunction

    always @(negedge RST_N) begin
        reset_seen = 1'b1;
        reset_fell_at = $realtime;
        fclk_edge = 0;
        clk_edge = 0;
    end

    // FCLK: DATA is read just before each rising edge, so it holds the value after the previous edge
    initial begin
        real period;
        if ($value$plusargs("period_ns=%f", period))
            fclk_half = period / 2.0;
        forever begin
            #(fclk_half);
            if (judged()) begin
                if (fclk_edge >= FCLK_SAMPLES) begin
                    $display("BENCH FAIL: more FCLK edges than the expected DATA stream holds");
                    $finish;
                end
                tally(DATA_OUT, DATA, fclk_edge == 0 ? 1'b0 : data_bits[fclk_edge - 1][0], fclk_edge);
            end
            FCLK = 1'b1;
            if (RST_N && reset_seen)
                fclk_edge++;
            #(fclk_half);
            FCLK = 1'b0;
        end
    end

    // CLK: SO is read before each rising edge, and SI and SE change on the falling edge
    initial begin
        #(3 * CLK_HALF);
        forever begin
            if (judged())
                tally(SO_OUT, SO, clk_edge == 0 ? 1'b0 : so_bits[clk_edge - 1][0], clk_edge);
            CLK = 1'b1;
            if (RST_N && reset_seen)
                clk_edge++;
            #(CLK_HALF);
            CLK = 1'b0;
            SI = clk_edge < CLK_EDGES ? si_bits[clk_edge][0] : 1'b1;
            SE = clk_edge < CLK_EDGES ? se_bits[clk_edge][0] : 1'b0;
            #(CLK_HALF);
        end
    end

    initial begin
        #(WATCHDOG_NS);
        $display("BENCH FAIL: watchdog at %0.0f ns", WATCHDOG_NS);
        $finish;
    end

    initial begin
        short_reset = $test$plusargs("short_reset");
        for (int k = 0; k < CLK_EDGES; k++) begin
            si_bits[k] = 2'd2;
            se_bits[k] = 2'd2;
            so_bits[k] = 2'd2;
        end
        for (int k = 0; k < FCLK_SAMPLES; k++)
            data_bits[k] = 2'd2;
        $readmemb("tests/cases/central_block/si.mem", si_bits);
        $readmemb("tests/cases/central_block/se.mem", se_bits);
        $readmemb("tests/cases/central_block/so.mem", so_bits);
        $readmemb("tests/cases/central_block/data.mem", data_bits);
        // An x from the file is refused here too: on SE it would pass unseen wherever D equals SI.
        for (int k = 0; k < CLK_EDGES; k++)
            file_errors += unreadable(si_bits[k]) + unreadable(se_bits[k]) + unreadable(so_bits[k]);
        for (int k = 0; k < FCLK_SAMPLES; k++)
            file_errors += unreadable(data_bits[k]);
        if (file_errors) begin
            $display("BENCH FAIL: %0d entries missing or unreadable in the streams", file_errors);
            $finish;
        end

        // first reset, released in a low phase of CLK
        #1 RST_N = 1'b0;
        #19 RST_N = 1'b1;
        wait (clk_edge == CLK_EDGES);
        @(negedge CLK);

        // Second reset: a long one across CLK and FCLK edges, or the shortest that the block takes, which
        // no CLK edge sees, so that a CLK flop which misses its reset still holds its value at the release.
        phase = 1;
        if (short_reset) begin
            @(posedge FCLK);
            #0.1 RST_N = 1'b0;
            #(RESET_MIN_NS) RST_N = 1'b1;
        end else begin
            RST_N = 1'b0;
            #25 RST_N = 1'b1;
        end
        wait (clk_edge == CLK_EDGES);
        @(negedge CLK);

        for (int p = 0; p < 2; p++)
            for (int o = 0; o < 2; o++)
                if (wrong_count[o][p])
                    $display("%0s, reset %0d: %0d %0s edges judged, %0d differ, first after edge %0d",
                             o == DATA_OUT ? "DATA" : "SO", p + 1, judged_count[o][p],
                             o == DATA_OUT ? "FCLK" : "CLK", wrong_count[o][p], first_wrong[o][p]);
                else
                    $display("%0s, reset %0d: %0d %0s edges judged, 0 differ",
                             o == DATA_OUT ? "DATA" : "SO", p + 1, judged_count[o][p],
                             o == DATA_OUT ? "FCLK" : "CLK");
        if (wrong_count[0][0] || wrong_count[0][1] || wrong_count[1][0] || wrong_count[1][1])
            $display("BENCH FAIL");
        else
            $display("BENCH PASS");
        $finish;
    end
endmodule
