// Closed-loop bench: mdll_ctrl against a behavioural ring phase model
`timescale 1ps / 1ps

module mdll_ctrl_loop_tb;

    // Ring model: 400 MHz REF, 8 ring periods per REF cycle, and a fine step
    // of 0.05% of the period (1.25 ps of eighth-edge error per code)
    localparam real REF_PERIOD    = 2500.0;
    localparam real CODE_STEP     = 0.0005;
    localparam real DECIDE_DELAY  = 30.0;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       early = 1'b0;
    logic       miss = 1'b0;
    logic       run = 1'b0;
    logic [4:0] band_preset = 5'd16;
    logic [6:0] fine_preset = 7'd64;

    wire  [4:0] band;
    wire  [6:0] fine;
    wire        force_ring;
    wire        lock;
    wire        lol;
    wire        rail;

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

    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

    // Ring state, set by each case
    real target = 64.0;
    real slow = 1.0;
    real ramp = 0.0;

    // Case statistics
    int  cycle = 0;
    int  lock_cycle = -1;
    int  miss_count = 0;
    int  lock_count = 0;
    int  unlock_after_lock = 0;
    real worst_error_locked = 0.0;

    int  passed = 0;
    int  failed = 0;

    // Detector model
    logic [6:0] cycle_code = '0;
    logic       force_previous = 1'b1;
    logic       after_miss = 1'b0;

    always @(negedge ref_clk)
        cycle_code <= fine;

    always @(posedge ref_clk) begin
        real period;
        real eighth_edge;
        real select_open;
        logic decide_early;
        logic decide_miss;

        // The eighth edge after a REF launch, with the code of the cycle
        period      = REF_PERIOD / 8.0 * slow * (1.0 + CODE_STEP * (real'(cycle_code) - target));
        eighth_edge = 0.0;
        repeat (8)
            eighth_edge += period;
        select_open = eighth_edge - period / 4.0;

        // A held ring keeps FB high, and after a MISS the ring phase comes
        // from the selector. Both give a wrong EARLY here.
        if (force_previous || force_ring || after_miss) begin
            decide_early = 1'b1;
            decide_miss  = 1'b0;
            after_miss   = 1'b0;
        end else begin
            decide_miss  = REF_PERIOD < select_open;
            decide_early = !decide_miss && eighth_edge < REF_PERIOD;
            after_miss   = decide_miss;
        end
        force_previous = force_ring;

        early <= #(DECIDE_DELAY) decide_early;
        miss  <= #(DECIDE_DELAY) decide_miss;

        if (!force_ring && decide_miss)
            miss_count++;
        target = target + ramp;
    end

    // Monitor
    always @(posedge ref_clk) begin
        #(REF_PERIOD / 4);
        if (run && !force_ring) begin
            cycle++;
            if (lock) begin
                lock_count++;
                if (lock_cycle < 0)
                    lock_cycle = cycle;
                if (magnitude(real'(fine) - target) > worst_error_locked)
                    worst_error_locked = magnitude(real'(fine) - target);
            end else if (lock_cycle >= 0) begin
                unlock_after_lock++;
            end
        end
    end

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic start_case(input int preset, input real ring_target, input real ring_slow);
        run         = 1'b0;
        rst_n       = 1'b0;
        target      = ring_target;
        slow        = ring_slow;
        ramp        = 0.0;
        fine_preset = 7'(preset);
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        clear_stats();
        run = 1'b1;
    endtask

    task automatic clear_stats();
        cycle              = 0;
        lock_cycle         = -1;
        miss_count         = 0;
        lock_count         = 0;
        unlock_after_lock  = 0;
        worst_error_locked = 0.0;
    endtask

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %-22s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %-22s %s", name, detail);
        end
    endtask

    // A locking case: LOCK within the limit, held to the end, code near the
    // target and no MISS
    task automatic lock_case(input string name, input int preset, input real ring_target,
                             input int lock_limit, input int cycles);
        string detail;
        start_case(preset, ring_target, 1.0);
        repeat (cycles) @(posedge ref_clk);
        #(REF_PERIOD / 2);
        detail = $sformatf("preset %0d target %0.1f lock at %0d (limit %0d) fine %0d worst %0.1f lol %0d",
                           preset, ring_target, lock_cycle, lock_limit, fine, worst_error_locked, lol);
        report(name, lock_cycle > 0 && lock_cycle <= lock_limit && unlock_after_lock == 0 &&
                     worst_error_locked <= 2.0 && miss_count == 0 && !lol, detail);
    endtask

    task automatic slew_case(input string name, input int preset, input real ring_target,
                             input real drift);
        string detail;
        int    first_fine;
        int    moved;
        start_case(preset, ring_target, 1.0);
        ramp = drift;
        repeat (20) @(posedge ref_clk);
        first_fine = fine;
        repeat (100) @(posedge ref_clk);
        #(REF_PERIOD / 2);
        moved = drift > 0.0 ? fine - first_fine : first_fine - fine;
        detail = $sformatf("fine %0d to %0d tracking %0d lock cycles %0d",
                           first_fine, fine, dut.tracking, lock_count);
        report(name, dut.tracking && moved >= 20 && lock_count == 0, detail);
    endtask

    // Lock, hold FORCE while the ring moves, then relock from the held code
    task automatic relock_case(input string name, input real new_target);
        string detail;
        int    held_fine;
        int    locked_at;
        bit    held_ok;
        start_case(72, 64.0, 1.0);
        repeat (80) @(posedge ref_clk);
        locked_at = lock_cycle;
        run = 1'b0;
        repeat (2) @(posedge ref_clk);
        held_fine = fine;
        target = new_target;
        repeat (8) @(posedge ref_clk);
        held_ok = force_ring && !lock && fine == held_fine;
        clear_stats();
        run = 1'b1;
        repeat (100) @(posedge ref_clk);
        #(REF_PERIOD / 2);
        detail = $sformatf("first lock %0d, held %0d, relock at %0d fine %0d",
                           locked_at, held_fine, lock_cycle, fine);
        report(name, locked_at > 0 && held_ok && lock_cycle > 0 && lock_cycle <= 40 &&
                     unlock_after_lock == 0 && worst_error_locked <= 2.0 && !lol, detail);
    endtask

    initial begin
        #1 rst_n = 1'b0;

        // Offsets from the target
        lock_case("offset +8", 72, 64.0, 40, 300);
        lock_case("offset -8", 56, 64.0, 40, 300);
        lock_case("offset +40", 104, 64.0, 80, 300);
        lock_case("offset -40", 24, 64.0, 80, 300);
        lock_case("target between codes", 72, 64.5, 40, 300);
        lock_case("target near rail", 10, 3.0, 40, 300);

        // Ring 70% slow: MISS votes, rail at 0, never LOCK
        begin
            string detail;
            start_case(64, 64.0, 1.7);
            repeat (300) @(posedge ref_clk);
            #(REF_PERIOD / 2);
            detail = $sformatf("misses %0d lock cycles %0d fine %0d rail %0d",
                               miss_count, lock_count, fine, rail);
            report("ring 70% slow", miss_count > 0 && lock_count == 0 && fine == 0 && rail, detail);
        end

        // Ring too fast at every code: rail at 127, never LOCK
        begin
            string detail;
            start_case(100, 140.0, 1.0);
            repeat (300) @(posedge ref_clk);
            #(REF_PERIOD / 2);
            detail = $sformatf("lock cycles %0d fine %0d rail %0d", lock_count, fine, rail);
            report("ring fast at code 127", lock_count == 0 && fine == 127 && rail, detail);
        end

        // Target drifting faster than 1/4 LSB a cycle: the code slews in
        // tracking and must not lock
        slew_case("slewing code -0.3", 64, 60.0, -0.3);
        slew_case("slewing code -0.4", 64, 60.0, -0.4);
        slew_case("slewing code +0.3", 64, 68.0, 0.3);
        slew_case("slewing code +0.6", 64, 68.0, 0.6);

        // Loss of lock: lock, then drift away
        begin
            string detail;
            int    locked_at;
            start_case(72, 64.0, 1.0);
            repeat (80) @(posedge ref_clk);
            locked_at = lock_cycle;
            ramp = -0.5;
            repeat (80) @(posedge ref_clk);
            #(REF_PERIOD / 2);
            detail = $sformatf("lock at %0d, after drift lock %0d lol %0d", locked_at, lock, lol);
            report("loss of lock", locked_at > 0 && !lock && lol, detail);
        end

        // Relock from held codes after FORCE, ring moved by 8 codes
        relock_case("relock, ring slower", 56.0);
        relock_case("relock, ring faster", 72.0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "closed-loop bench failed");
        $finish;
    end

endmodule
