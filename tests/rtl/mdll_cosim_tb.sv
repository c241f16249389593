// d_cosim wrapper against mdll_ctrl wired by name, under random votes
`timescale 1ps / 1ps

module mdll_cosim_tb;

    localparam int REF_HALF = 1250;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        miss = 1'b0;
    logic        passed = 1'b0;
    logic        high = 1'b0;
    logic        sr_req = 1'b0;
    logic        restore = 1'b1;
    logic [4:0]  restore_band = 5'd11;
    logic [6:0]  restore_fine = 7'd93;

    logic [19:0] in;
    wire  [28:0] out;
    wire  [28:0] expected;

    wire  [7:0]  reg_rdata;
    wire         reg_err;
    wire  [4:0]  band;
    wire  [6:0]  fine;
    wire  [4:0]  dcc;
    wire         chop;
    wire         force_ring;
    wire         ring_en;
    wire         bias_en;
    wire  [3:0]  bias;
    wire         lock;
    wire         ready;
    wire         cal_fail;
    wire         lol;

    int mismatches = 0;
    int samples = 0;
    int seed = 7;

    // Vector order of the wrapper
    assign in = {restore_fine, restore_band, restore, sr_req, high, passed, miss, early, rst_n, ref_clk};
    assign expected = {lol, cal_fail, ready, lock, bias, bias_en, ring_en, force_ring, chop, dcc, band, fine};

    mdll_cosim wrapper (.in(in), .out(out));

    mdll_ctrl reference (
        .reg_wr    (1'b0),
        .reg_rd    (1'b0),
        .reg_addr  (4'h0),
        .reg_wdata (8'h00),
        .*
    );

    always #(REF_HALF) ref_clk = !ref_clk;

    // Votes and comparator from a fixed seed, changing after each REF edge
    always @(posedge ref_clk) begin
        #30;
        early  <= $random(seed) & 1;
        miss   <= ($random(seed) & 7) == 0;
        passed <= ($random(seed) & 15) == 0;
        high   <= $random(seed) & 1;
    end

    always @(negedge ref_clk) begin
        samples++;
        if (out !== expected) begin
            if (mismatches < 5)
                $display("mismatch at %0t: wrapper %b, by name %b", $time, out, expected);
            mismatches++;
        end
    end

    initial begin
        string detail;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (300) @(posedge ref_clk);
        sr_req = 1'b1;
        repeat (30) @(posedge ref_clk);
        sr_req = 1'b0;
        repeat (100) @(posedge ref_clk);

        detail = $sformatf("%0d mismatches in %0d samples, band %0d fine %0d", mismatches, samples, band, fine);
        if (mismatches == 0 && samples > 400) begin
            $display("PASS %-24s %s", "wrapper vector", detail);
            $display("1 passed, 0 failed");
        end else begin
            $display("FAIL %-24s %s", "wrapper vector", detail);
            $display("0 passed, 1 failed");
            $fatal(1, "wrapper testbench failed");
        end
        $finish;
    end

endmodule
