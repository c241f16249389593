// Duty loop against an RC-averaged duty model and an offset comparator
`timescale 1ps / 1ps

module duty_loop_tb;

    localparam real REF_PERIOD = 2500.0;
    localparam int  SETTLE     = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       high = 1'b0;
    wire  [4:0] dcc;
    wire        chop;
    wire        done;

    duty_loop #(.SETTLE(SETTLE)) dut (.*);

    always #(REF_PERIOD / 2) clk = !clk;

    // Duty error in codes: zero at duty_zero. The averages settle with a time
    // constant of SETTLE / 5 cycles, and the comparator offset flips sign with CHOP.
    real duty_zero = 13.3;
    real offset = 0.0;
    real time_constant = 8.0;
    real average = 0.0;

    int  since_change = 0;
    int  shortest_wait = 1000;
    int  changes = 0;
    logic [4:0] last_dcc = 5'd16;
    logic       last_chop = 1'b0;

    int  passes = 0;
    int  failures = 0;

    always @(posedge clk) begin
        average = average + (real'(dcc) - duty_zero - average) / time_constant;
        high   <= #30 chop ? (offset - average > 0.0) : (average + offset > 0.0);

        // Cycles from a change of dcc or chop to the next one
        since_change++;
        if (dcc != last_dcc || chop != last_chop) begin
            if (changes > 0 && since_change < shortest_wait)
                shortest_wait = since_change;
            changes++;
            since_change = 0;
        end
        last_dcc  = dcc;
        last_chop = chop;
    end

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passes++;
            $display("PASS %-30s %s", name, detail);
        end else begin
            failures++;
            $display("FAIL %-30s %s", name, detail);
        end
    endtask

    task automatic trim_case(input real zero, input real comparator_offset);
        string name;
        string detail;
        int    cycles;
        real   error;
        name = $sformatf("trim at %0.1f, offset %0.1f", zero, comparator_offset);
        duty_zero     = zero;
        offset        = comparator_offset;
        changes       = 0;
        shortest_wait = 1000;
        @(negedge clk) start = 1'b1;
        cycles = 0;
        while (!done && cycles < 1000) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        error = real'(dcc) - duty_zero;
        detail = $sformatf("dcc %0d after %0d cycles, error %0.2f codes, shortest wait %0d", dcc, cycles,
                           error, shortest_wait);
        report(name, done && error <= 1.0 && error >= -1.0 && shortest_wait >= SETTLE && !chop, detail);
        @(negedge clk) start = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    initial begin
        logic [4:0] trimmed;

        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(posedge clk);
        #1;
        report("reset code", dcc == 5'd16 && !chop && !done, $sformatf("dcc %0d chop %0d done %0d", dcc, chop, done));

        trim_case(13.3, 0.0);
        trim_case(13.3, 2.5);
        trim_case(13.3, -2.5);
        trim_case(5.6, 4.0);
        trim_case(24.5, -4.0);
        trim_case(16.0, 1.5);

        // start held: done stays, the trim stays after start falls
        duty_zero = 9.7;
        offset    = 1.0;
        @(negedge clk) start = 1'b1;
        wait (done);
        #1;
        trimmed = dcc;
        repeat (20) @(posedge clk);
        #1;
        report("done held while start", done && dcc == trimmed && trimmed != 5'd16, $sformatf("done %0d dcc %0d", done, dcc));
        @(negedge clk) start = 1'b0;
        repeat (5) @(posedge clk);
        #1;
        report("trim kept when idle", !done && dcc == trimmed && !chop, $sformatf("done %0d dcc %0d", done, dcc));

        // Abort in the middle: the last trim is kept
        duty_zero = 3.2;
        @(negedge clk) start = 1'b1;
        repeat (150) @(posedge clk);
        @(negedge clk) start = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        report("abort keeps trim", !done && dcc == trimmed && !chop, $sformatf("done %0d dcc %0d", done, dcc));

        $display("%0d passed, %0d failed", passes, failures);
        if (failures != 0)
            $fatal(1, "duty loop testbench failed");
        $finish;
    end

endmodule
