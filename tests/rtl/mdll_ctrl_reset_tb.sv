// Reset test for mdll_ctrl: no output may be x or z during or after reset
`timescale 1ps / 1ps

module mdll_ctrl_reset_tb;

    localparam int REF_HALF = 1250;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       early = 1'b0;
    logic       miss = 1'b0;
    logic       run = 1'b0;
    logic [4:0] band_preset = 5'd16;
    logic [6:0] fine_preset = 7'd21;

    wire  [4:0] band;
    wire  [6:0] fine;
    wire        force_ring;
    wire        lock;
    wire        lol;
    wire        rail;

    int failures = 0;

    mdll_ctrl dut (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .early       (early),
        .miss        (miss),
        .run         (run),
        .band_preset (band_preset),
        .fine_preset (fine_preset),
        .band        (band),
        .fine        (fine),
        .force_ring  (force_ring),
        .lock        (lock),
        .lol         (lol),
        .rail        (rail)
    );

    always #(REF_HALF) ref_clk = !ref_clk;

    task automatic check_known(input string phase);
        logic [15:0] outputs;
        outputs = {band, fine, force_ring, lock, lol, rail};
        if ($isunknown(outputs)) begin
            $display("FAIL %s: unknown output band=%b fine=%b force=%b lock=%b lol=%b rail=%b",
                     phase, band, fine, force_ring, lock, lol, rail);
            failures++;
        end
    endtask

    initial begin
        // Held in reset with no clock edge yet
        #1 rst_n = 1'b0;
        #10;
        check_known("reset before clock");
        if (force_ring !== 1'b1) begin
            $display("FAIL reset: FORCE not asserted");
            failures++;
        end

        // Clocked in reset
        repeat (4) @(posedge ref_clk);
        check_known("reset with clock");

        // Released with run low, then running with votes
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (8) begin
            @(posedge ref_clk) #100;
            check_known("after reset, run low");
        end
        if (force_ring !== 1'b1) begin
            $display("FAIL FORCE released while run is low");
            failures++;
        end
        if (band !== band_preset || fine !== fine_preset) begin
            $display("FAIL presets not loaded: band=%0d fine=%0d", band, fine);
            failures++;
        end

        run = 1'b1;
        repeat (40) begin
            @(posedge ref_clk) #100;
            early = !early;
            check_known("running");
        end

        // Reset again in the middle of a run
        rst_n = 1'b0;
        #10;
        check_known("second reset");
        if (force_ring !== 1'b1 || lock !== 1'b0 || lol !== 1'b0) begin
            $display("FAIL second reset: force=%b lock=%b lol=%b", force_ring, lock, lol);
            failures++;
        end

        if (failures == 0)
            $display("PASS reset");
        $display("%0d passed, %0d failed", failures == 0 ? 1 : 0, failures == 0 ? 0 : 1);
        if (failures != 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
