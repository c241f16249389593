// Reset test for mdll_ctrl: no output may be x or z during or after reset
`timescale 1ps / 1ps

module mdll_ctrl_reset_tb;

    localparam int REF_HALF = 1250;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       early = 1'b0;
    logic       miss = 1'b0;
    logic       passed = 1'b0;
    logic       high = 1'b0;
    logic       sr_req = 1'b0;
    logic       restore = 1'b0;
    logic [4:0] restore_band = 5'd9;
    logic [6:0] restore_fine = 7'd77;
    logic       reg_wr = 1'b0;
    logic       reg_rd = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;

    wire  [7:0] reg_rdata;
    wire        reg_err;
    wire  [4:0] band;
    wire  [6:0] fine;
    wire  [4:0] dcc;
    wire        chop;
    wire        force_ring;
    wire        ring_en;
    wire        bias_en;
    wire  [3:0] bias;
    wire        lock;
    wire        ready;
    wire        cal_fail;
    wire        lol;

    int unknowns = 0;
    int failures = 0;
    int passes = 0;

    mdll_ctrl dut (.*);

    always #(REF_HALF) ref_clk = !ref_clk;

    task automatic check_known(input string phase);
        logic [47:0] outputs;
        outputs = {reg_rdata, reg_err, band, fine, dcc, chop, force_ring, ring_en, bias_en, bias,
                   lock, ready, cal_fail, lol};
        if ($isunknown(outputs)) begin
            $display("unknown output %s: rdata=%b err=%b band=%b fine=%b dcc=%b chop=%b force=%b ring_en=%b bias_en=%b bias=%b lock=%b ready=%b cal_fail=%b lol=%b",
                     phase, reg_rdata, reg_err, band, fine, dcc, chop, force_ring, ring_en, bias_en, bias,
                     lock, ready, cal_fail, lol);
            unknowns++;
        end
    endtask

    task automatic expect_true(input string name, input bit ok, input string detail);
        if (ok) begin
            passes++;
            $display("PASS %-24s %s", name, detail);
        end else begin
            failures++;
            $display("FAIL %-24s %s", name, detail);
        end
    endtask

    task automatic check_held(input string name);
        expect_true(name, force_ring === 1'b1 && ring_en === 1'b0 && bias_en === 1'b0 &&
                    lock === 1'b0 && ready === 1'b0 && cal_fail === 1'b0 && lol === 1'b0 &&
                    reg_err === 1'b0,
                    $sformatf("force %b ring_en %b bias_en %b lock %b ready %b cal_fail %b lol %b",
                              force_ring, ring_en, bias_en, lock, ready, cal_fail, lol));
    endtask

    initial begin
        int released_at;
        int enabled_at;
        int cycle;
        logic [4:0] band_at_release;
        logic [6:0] fine_at_release;

        // Held in reset with no clock edge yet
        #1 rst_n = 1'b0;
        #10;
        check_known("reset before clock");
        check_held("reset before clock");

        // Clocked in reset
        repeat (4) @(posedge ref_clk);
        #10;
        check_known("reset with clock");
        check_held("reset with clock");

        // Cold start with toggling votes
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (40) begin
            @(posedge ref_clk) #100;
            early = !early;
            check_known("cold start");
        end
        expect_true("cold start enables bias", bias_en === 1'b1 && ring_en === 1'b1 && bias === 4'd8,
                    $sformatf("bias_en %b ring_en %b bias %0d", bias_en, ring_en, bias));

        // Reset in the middle of a run
        rst_n = 1'b0;
        #10;
        check_known("second reset");
        check_held("second reset");

        // Restore: the held codes are loaded and FORCE is released after 8 settle cycles
        restore = 1'b1;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        released_at = -1;
        enabled_at = -1;
        for (cycle = 1; cycle <= 30; cycle++) begin
            @(posedge ref_clk) #100;
            check_known("restore");
            if (enabled_at < 0 && bias_en === 1'b1)
                enabled_at = cycle;
            if (released_at < 0 && force_ring === 1'b0) begin
                released_at = cycle;
                band_at_release = band;
                fine_at_release = fine;
            end
        end
        expect_true("restore loads codes", band_at_release === restore_band && fine_at_release === restore_fine,
                    $sformatf("band %0d fine %0d at release", band_at_release, fine_at_release));
        // 8 settle cycles, then the release on the falling edge
        expect_true("restore settle", enabled_at > 0 && released_at - enabled_at == 9,
                    $sformatf("bias_en at cycle %0d, FORCE low at cycle %0d", enabled_at, released_at));

        $display("reset_unknowns = %0d", unknowns);
        expect_true("reset", unknowns == 0, $sformatf("%0d unknown samples", unknowns));
        $display("%0d passed, %0d failed", passes, failures);
        if (failures != 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
