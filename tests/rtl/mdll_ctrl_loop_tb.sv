// Closed-loop testbench: mdll_ctrl against a behavioural ring, detector and duty model
`timescale 1ps / 1ps

module mdll_ctrl_loop_tb;

    // Ring model: 400 MHz REF, 8 ring periods per REF cycle. The ring period is
    // linear in band * band_codes + fine, with a step of 0.05% per fine code
    // (1.25 ps of eighth-edge error per code), and one band is worth 85 codes.
    localparam real REF_PERIOD   = 2500.0;
    localparam real CODE_STEP    = 0.0005;
    localparam real DECIDE_DELAY = 30.0;
    localparam int  HOME_BAND    = 16;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       early = 1'b0;
    logic       miss = 1'b0;
    logic       passed = 1'b0;
    logic       high = 1'b0;
    logic       sr_req = 1'b0;
    logic       restore = 1'b0;
    logic [4:0] restore_band = 5'd16;
    logic [6:0] restore_fine = 7'd64;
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

    mdll_ctrl dut (.*);

    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

    // Ring and duty state, set by each case
    real target = 0.0;
    real slow = 1.0;
    real ramp = 0.0;
    real band_codes = 85.0;
    int  false_votes = 0;
    real duty_zero = 13.3;
    real duty_offset = 2.5;
    real duty_average = 0.0;

    // Case statistics
    int  cycle = 0;
    int  lock_cycle = -1;
    int  miss_count = 0;
    int  pass_count = 0;
    int  lock_count = 0;
    int  unlock_after_lock = 0;
    int  tracking_count = 0;
    real worst_error_locked = 0.0;
    int  force_while_high = 0;
    logic [8:0] deposit = '0;

    int  passes = 0;
    int  failures = 0;

    // Detector model
    logic [4:0] cycle_band = '0;
    logic [6:0] cycle_fine = '0;
    logic       force_previous = 1'b1;
    logic       after_miss = 1'b0;
    logic       after_pass = 1'b0;

    function automatic real code_of(input int band_code, input int fine_code);
        return real'(band_code) * band_codes + real'(fine_code);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    always @(negedge ref_clk) begin
        cycle_band <= band;
        cycle_fine <= fine;
    end

    always @(posedge ref_clk) begin
        real  period;
        real  eighth_edge;
        logic decide_early;
        logic decide_miss;
        logic decide_pass;

        // The eighth edge after a REF launch, with the codes of the cycle. The
        // select window is a quarter ring period either side of it.
        period      = REF_PERIOD / 8.0 * slow * (1.0 + CODE_STEP * (code_of(cycle_band, cycle_fine) - target));
        eighth_edge = 8.0 * period;

        // A held ring keeps FB high, and after a MISS or PASSED the ring phase
        // comes from the selector. Each gives a wrong vote here.
        decide_pass = 1'b0;
        decide_miss = 1'b0;
        if (force_previous || force_ring) begin
            decide_early = 1'b1;
        end else if (after_miss) begin
            decide_early = 1'b1;
        end else if (after_pass) begin
            decide_early = 1'b0;
        end else begin
            decide_pass  = REF_PERIOD > eighth_edge + period / 4.0;
            decide_miss  = decide_pass || REF_PERIOD < eighth_edge - period / 4.0;
            decide_early = !decide_miss && eighth_edge < REF_PERIOD;
            if (false_votes > 0 && !decide_miss) begin
                decide_early = !decide_early;
                false_votes--;
            end
        end
        after_miss     = decide_miss && !decide_pass;
        after_pass     = decide_pass;
        force_previous = force_ring;

        early  <= #(DECIDE_DELAY) decide_early;
        miss   <= #(DECIDE_DELAY) decide_miss;
        passed <= #(DECIDE_DELAY) decide_pass;

        if (!force_ring && decide_miss && !decide_pass)
            miss_count++;
        if (!force_ring && decide_pass)
            pass_count++;
        target = target + ramp;
    end

    // Duty model: an RC average with a time constant of 8 REF cycles and a
    // comparator whose offset the chop swaps
    always @(posedge ref_clk) begin
        real error;
        error        = real'(dcc) - duty_zero;
        duty_average = duty_average + (error - duty_average) / 8.0;
        high        <= #(DECIDE_DELAY) chop ? (duty_offset - duty_average > 0.0)
                                            : (duty_average + duty_offset > 0.0);
    end

    // FORCE may move only while REF is low
    always @(force_ring)
        if (ref_clk === 1'b1 && rst_n === 1'b1)
            force_while_high++;

    // Band changes and FORCE pulses. A pulse either comes from the sequencer's
    // launch (LAUNCH, or APPLY once LAUNCH has run) or relaunches the ring after
    // a MISS or PASSED that the logic sampled on the last REF edge.
    localparam int STATE_LAUNCH = 2;
    localparam int STATE_APPLY  = 3;
    int   band_changes_running = 0;
    int   force_pulses = 0;
    int   relaunch_pulses = 0;
    int   stray_pulses = 0;
    int   long_relaunches = 0;
    logic flag_sampled = 1'b0;
    logic relaunch_high = 1'b0;
    always @(band)
        if (rst_n === 1'b1 && force_ring === 1'b0)
            band_changes_running++;
    always @(posedge ref_clk)
        flag_sampled <= miss || passed;
    always @(posedge force_ring)
        if (rst_n === 1'b1) begin
            if (int'(dut.state) == STATE_LAUNCH || int'(dut.state) == STATE_APPLY) begin
                force_pulses++;
            end else if (flag_sampled) begin
                relaunch_pulses++;
                relaunch_high = 1'b1;
            end else begin
                stray_pulses++;
            end
        end

    // A relaunch holds FORCE for exactly one REF edge
    int relaunch_edges = 0;
    always @(posedge ref_clk)
        if (relaunch_high)
            relaunch_edges++;
    always @(negedge force_ring) begin
        if (relaunch_high && relaunch_edges != 1)
            long_relaunches++;
        relaunch_high  = 1'b0;
        relaunch_edges = 0;
    end

    // Monitor
    always @(posedge ref_clk) begin
        #(REF_PERIOD / 4);
        cycle++;
        if (dut.tracking)
            tracking_count++;
        if (lock) begin
            lock_count++;
            if (lock_cycle < 0)
                lock_cycle = cycle;
            if (magnitude(code_of(band, fine) - target) > worst_error_locked)
                worst_error_locked = magnitude(code_of(band, fine) - target);
        end else if (lock_cycle >= 0) begin
            unlock_after_lock++;
        end
    end

    task automatic clear_stats();
        cycle              = 0;
        lock_cycle         = -1;
        miss_count         = 0;
        pass_count         = 0;
        lock_count         = 0;
        unlock_after_lock  = 0;
        tracking_count     = 0;
        worst_error_locked = 0.0;
    endtask

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passes++;
            $display("PASS %-34s %s", name, detail);
        end else begin
            failures++;
            $display("FAIL %-34s %s", name, detail);
        end
    endtask

    task automatic reset_model(input real ring_target, input real ring_slow);
        target      = ring_target;
        slow        = ring_slow;
        ramp        = 0.0;
        band_codes  = 85.0;
        false_votes = 0;
        sr_req      = 1'b0;
        reg_wr      = 1'b0;
        reg_rd      = 1'b0;
    endtask

    // Start from held codes as on self-refresh exit; statistics count from the
    // release of FORCE
    task automatic start_restore(input int band_code, input int fine_code, input real ring_target,
                                 input real ring_slow);
        rst_n = 1'b0;
        reset_model(ring_target, ring_slow);
        restore      = 1'b1;
        restore_band = 5'(band_code);
        restore_fine = 7'(fine_code);
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        wait (force_ring === 1'b0);
        clear_stats();
    endtask

    // Cold start with band search; statistics count from the release of reset
    task automatic start_cold(input real ring_target);
        rst_n = 1'b0;
        reset_model(ring_target, 1.0);
        restore = 1'b0;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        clear_stats();
    endtask

    // Register port
    task automatic reg_write(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_wr    = 1'b1;
        @(negedge ref_clk);
        reg_wr    = 1'b0;
    endtask

    task automatic reg_read(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_rd   = 1'b1;
        @(negedge ref_clk);
        reg_rd   = 1'b0;
        data     = reg_rdata;
    endtask

    // A locking case: LOCK within the limit, held to the end, code near the
    // target and no MISS
    task automatic lock_case(input string name, input int preset, input real fine_target,
                             input int lock_limit, input int cycles);
        string detail;
        start_restore(HOME_BAND, preset, code_of(HOME_BAND, 0) + fine_target, 1.0);
        repeat (cycles) @(posedge ref_clk);
        #(REF_PERIOD / 2);
        detail = $sformatf("preset %0d target %0.1f lock at %0d (limit %0d) fine %0d worst %0.1f lol %0d",
                           preset, fine_target, lock_cycle, lock_limit, fine, worst_error_locked, lol);
        report(name, lock_cycle > 0 && lock_cycle <= lock_limit && unlock_after_lock == 0 &&
                     worst_error_locked <= 2.0 && miss_count == 0 && !lol, detail);
    endtask

    // Target drifting faster than 1/4 LSB a cycle: the code slews and must not lock
    task automatic slew_case(input string name, input int preset, input real fine_target,
                             input real drift);
        string detail;
        int    first_fine;
        int    moved;
        start_restore(HOME_BAND, preset, code_of(HOME_BAND, 0) + fine_target, 1.0);
        ramp = drift;
        repeat (20) @(posedge ref_clk);
        first_fine = fine;
        repeat (100) @(posedge ref_clk);
        #(REF_PERIOD / 2);
        // A fast slew may hop a band, so the move is measured in codes of the whole range
        moved = int'(drift > 0.0 ? code_of(band, fine) - code_of(HOME_BAND, first_fine)
                                 : code_of(HOME_BAND, first_fine) - code_of(band, fine));
        detail = $sformatf("fine %0d to band %0d fine %0d, tracking cycles %0d, lock cycles %0d",
                           first_fine, band, fine, tracking_count, lock_count);
        report(name, tracking_count > 0 && moved >= 20 && lock_count == 0, detail);
    endtask

    // Lock, enter self-refresh while the ring moves, then relock from the held codes
    task automatic relock_case(input string name, input real new_target);
        string detail;
        int    held_fine;
        int    locked_at;
        int    exit_to_lock;
        bit    held_ok;
        start_restore(HOME_BAND, 72, code_of(HOME_BAND, 64), 1.0);
        repeat (80) @(posedge ref_clk);
        locked_at = lock_cycle;
        sr_req = 1'b1;
        repeat (4) @(posedge ref_clk);
        held_fine = fine;
        target = code_of(HOME_BAND, 0) + new_target;
        repeat (8) @(posedge ref_clk);
        #(REF_PERIOD / 4);
        held_ok = force_ring && !ring_en && !bias_en && !lock && !ready && fine == held_fine &&
                  band == HOME_BAND;
        @(negedge ref_clk) sr_req = 1'b0;
        exit_to_lock = 0;
        while (force_ring) begin
            @(posedge ref_clk);
            exit_to_lock++;
        end
        clear_stats();
        repeat (100) @(posedge ref_clk);
        #(REF_PERIOD / 2);
        if (lock_cycle > 0)
            exit_to_lock += lock_cycle;
        else
            exit_to_lock = -1;
        detail = $sformatf("first lock %0d, held %0d, relock at %0d (%0d from exit) fine %0d",
                           locked_at, held_fine, lock_cycle, exit_to_lock, fine);
        report(name, locked_at > 0 && held_ok && lock_cycle > 0 && lock_cycle <= 40 &&
                     exit_to_lock <= 50 && unlock_after_lock == 0 && worst_error_locked <= 2.0 &&
                     !lol, detail);
    endtask

    // Relock from 8 codes off with the accumulator fraction set to each phase on
    // entry, with and without a false first vote; limit counted from the exit request
    task automatic fraction_case(input int offset, input int phase, input int wrong_votes);
        string name;
        string detail;
        int    from_exit;
        int    held_fine;
        name = $sformatf("relock %0s8 fraction %0d/4%0s", offset > 0 ? "+" : "-", phase,
                         wrong_votes > 0 ? " false vote" : "");
        start_restore(HOME_BAND, 64, code_of(HOME_BAND, 64) + real'(phase) / 4.0, 1.0);
        repeat (80) @(posedge ref_clk);
        sr_req = 1'b1;
        repeat (6) @(posedge ref_clk);
        held_fine = fine;
        @(negedge ref_clk);
        deposit = {7'(held_fine), 2'(phase)};
        force dut.filter.accumulator = deposit;
        #1 release dut.filter.accumulator;
        target = target + real'(offset);
        false_votes = wrong_votes;
        @(negedge ref_clk) sr_req = 1'b0;
        from_exit = 0;
        while (!lock && from_exit < 120) begin
            @(posedge ref_clk);
            #(REF_PERIOD / 4);
            from_exit++;
        end
        repeat (30) @(posedge ref_clk);
        detail = $sformatf("lock %0d cycles after exit request (limit 50), fine %0d, still locked %0d",
                           from_exit, fine, lock);
        report(name, from_exit <= 50 && lock && !lol, detail);
    endtask

    // Cold start through band search. FORCE pulses at the five band trials and
    // at the carry measurement's launch into the neighbour band and back.
    task automatic cold_case(input string name, input real ring_target, input int limit);
        string detail;
        int    expected_band;
        start_cold(ring_target);
        band_changes_running = 0;
        force_pulses = 0;
        relaunch_pulses = 0;
        stray_pulses = 0;
        long_relaunches = 0;
        repeat (limit + 100) @(posedge ref_clk);
        #(REF_PERIOD / 2);
        expected_band = int'($floor((ring_target - 16.0) / 85.0));
        detail = $sformatf("lock at %0d (limit %0d) band %0d (expected %0d) fine %0d passed %0d cal_fail %0d, launches %0d, relaunches %0d, other FORCE pulses %0d, band changes without FORCE %0d",
                           lock_cycle, limit, band, expected_band, fine, pass_count, cal_fail, force_pulses,
                           relaunch_pulses, stray_pulses, band_changes_running);
        report(name, lock_cycle > 0 && lock_cycle <= limit && band == expected_band && !cal_fail &&
                     unlock_after_lock == 0 && worst_error_locked <= 2.0 && !lol && force_pulses == 7 &&
                     stray_pulses == 0 && long_relaunches == 0 && band_changes_running == 0, detail);
    endtask

    // A ring far off in the fine loop: every counted MISS or PASSED moves the code
    // by 4 toward the target and relaunches the ring for one cycle, and the wrong
    // vote that the detector model gives right after it is dropped
    task automatic relaunch_case(input string name, input real ring_slow, input int direction);
        string detail;
        int    last_fine;
        int    steps;
        int    bad_steps;
        start_restore(HOME_BAND, 64, code_of(HOME_BAND, 64), ring_slow);
        relaunch_pulses = 0;
        stray_pulses = 0;
        long_relaunches = 0;
        last_fine = fine;
        steps = 0;
        bad_steps = 0;
        repeat (48) begin
            @(posedge ref_clk);
            #(REF_PERIOD / 4);
            if (fine != last_fine) begin
                steps++;
                if (int'(fine) - last_fine != 4 * direction)
                    bad_steps++;
            end
            last_fine = fine;
        end
        detail = $sformatf("fine 64 to %0d in %0d steps (%0d not %0d), relaunches %0d, longer %0d, other pulses %0d, misses %0d passed %0d",
                           fine, steps, bad_steps, 4 * direction, relaunch_pulses, long_relaunches,
                           stray_pulses, miss_count, pass_count);
        report(name, steps >= 10 && bad_steps == 0 && relaunch_pulses >= steps - 1 &&
                     relaunch_pulses <= steps + 1 && long_relaunches == 0 && stray_pulses == 0 && !lock,
               detail);
    endtask

    // A ring outside the range at one end: CAL_FAIL and never LOCK
    task automatic cal_fail_case(input string name, input real ring_target, input int end_band);
        string detail;
        start_cold(ring_target);
        repeat (500) @(posedge ref_clk);
        #(REF_PERIOD / 2);
        detail = $sformatf("cal_fail %0d band %0d fine %0d lock cycles %0d", cal_fail, band, fine, lock_count);
        report(name, cal_fail && lock_count == 0 && band == end_band, detail);
    endtask

    // Lock near a rail and ramp the ring across the band boundary
    task automatic hop_case(input string name, input int preset, input real drift, input real step_codes);
        string detail;
        int    first_band;
        start_restore(HOME_BAND, preset, code_of(HOME_BAND, preset), 1.0);
        band_codes = step_codes;
        target     = code_of(HOME_BAND, preset);
        repeat (60) @(posedge ref_clk);
        first_band = band;
        ramp = drift;
        repeat (200) @(posedge ref_clk);
        ramp = 0.0;
        repeat (40) @(posedge ref_clk);
        #(REF_PERIOD / 2);
        detail = $sformatf("lock at %0d, band %0d to %0d fine %0d, unlocked cycles %0d lol %0d worst %0.1f",
                           lock_cycle, first_band, band, fine, unlock_after_lock, lol, worst_error_locked);
        report(name, lock_cycle > 0 && lock_cycle <= 40 && band == first_band + (drift > 0.0 ? 1 : -1) &&
                     unlock_after_lock == 0 && !lol && lock, detail);
        band_codes = 85.0;
    endtask

    initial begin
        // Offsets from the target
        lock_case("offset +8", 72, 64.0, 40, 300);
        lock_case("offset -8", 56, 64.0, 40, 300);
        lock_case("offset +40", 104, 64.0, 80, 300);
        lock_case("offset -40", 24, 64.0, 80, 300);
        lock_case("target between codes", 72, 64.5, 40, 300);
        lock_case("target near rail", 10, 3.0, 40, 300);

        // Ring 70% slow: MISS votes, the code moves to a faster ring, never LOCK
        begin
            string detail;
            start_restore(HOME_BAND, 64, code_of(HOME_BAND, 64), 1.7);
            repeat (300) @(posedge ref_clk);
            #(REF_PERIOD / 2);
            detail = $sformatf("misses %0d lock cycles %0d band %0d fine %0d", miss_count, lock_count, band, fine);
            report("ring 70% slow", miss_count > 0 && lock_count == 0 &&
                                    code_of(band, fine) < code_of(HOME_BAND, 64) - 60.0, detail);
        end

        // Ring too fast at every code of the band: no LOCK while railed, a hop
        // to the next band, then LOCK there
        begin
            string detail;
            int    railed_locked;
            start_restore(HOME_BAND, 100, code_of(HOME_BAND, 140), 1.0);
            railed_locked = 0;
            repeat (300) begin
                @(posedge ref_clk);
                #(REF_PERIOD / 4);
                if (lock && band == HOME_BAND)
                    railed_locked++;
            end
            detail = $sformatf("lock cycles in band %0d: %0d, now band %0d fine %0d lock %0d",
                               HOME_BAND, railed_locked, band, fine, lock);
            report("ring fast at code 127", railed_locked == 0 && band == HOME_BAND + 1 && lock &&
                                            magnitude(code_of(band, fine) - target) <= 2.0, detail);
        end

        // Relaunch after every counted MISS and PASSED
        relaunch_case("relaunch after MISS", 1.7, -1);
        relaunch_case("relaunch after PASSED", 0.7, 1);

        // Target drifting faster than 1/4 LSB a cycle: the code slews in
        // tracking and must not lock
        slew_case("slewing code -0.3", 64, 60.0, -0.3);
        slew_case("slewing code -0.4", 64, 60.0, -0.4);
        slew_case("slewing code +0.3", 64, 68.0, 0.3);
        slew_case("slewing code +0.6", 64, 68.0, 0.6);

        // False reversal 20 codes from lock: the gain returns to 1 LSB
        begin
            string detail;
            start_restore(HOME_BAND, 84, code_of(HOME_BAND, 64), 1.0);
            false_votes = 1;
            repeat (150) @(posedge ref_clk);
            #(REF_PERIOD / 2);
            detail = $sformatf("lock at %0d (limit 60) fine %0d worst %0.1f", lock_cycle, fine, worst_error_locked);
            report("false reversal 20 codes high", lock_cycle > 0 && lock_cycle <= 60 &&
                                                   unlock_after_lock == 0 && worst_error_locked <= 2.0, detail);

            start_restore(HOME_BAND, 44, code_of(HOME_BAND, 64), 1.0);
            false_votes = 1;
            repeat (150) @(posedge ref_clk);
            #(REF_PERIOD / 2);
            detail = $sformatf("lock at %0d (limit 60) fine %0d worst %0.1f", lock_cycle, fine, worst_error_locked);
            report("false reversal 20 codes low", lock_cycle > 0 && lock_cycle <= 60 &&
                                                  unlock_after_lock == 0 && worst_error_locked <= 2.0, detail);
        end

        // Offsets of 1 to 40 codes at target fractions 0 to 0.9 LSB
        begin
            string detail;
            int    offsets [0:9];
            int    late_cases;
            int    worst_margin;
            offsets = '{-40, -20, -8, -3, -1, 1, 3, 8, 20, 40};
            late_cases = 0;
            worst_margin = 1000;
            foreach (offsets[i]) begin
                for (int tenths = 0; tenths <= 9; tenths += 3) begin
                    int limit;
                    limit = (offsets[i] < 0 ? -offsets[i] : offsets[i]) + 30;
                    start_restore(HOME_BAND, 64 + offsets[i], code_of(HOME_BAND, 64) + real'(tenths) / 10.0, 1.0);
                    repeat (limit + 40) @(posedge ref_clk);
                    if (lock_cycle < 0 || lock_cycle > limit || unlock_after_lock != 0 || worst_error_locked > 2.0)
                        late_cases++;
                    else if (limit - lock_cycle < worst_margin)
                        worst_margin = limit - lock_cycle;
                end
            end
            detail = $sformatf("%0d of 40 late or unlocked, smallest margin %0d cycles (limit offset + 30)",
                               late_cases, worst_margin);
            report("offset and fraction sweep", late_cases == 0, detail);
        end

        // PASSED: a ring 15% fast at the start code reads early and climbs
        // through the hops. The climb outlasts the watchdog, whose band search
        // then locks three bands up.
        begin
            string detail;
            int    lowest;
            start_restore(HOME_BAND, 21, code_of(HOME_BAND, 321), 1.0);
            lowest = 127;
            repeat (800) begin
                @(posedge ref_clk);
                if (band == HOME_BAND && fine < lowest && dut.state == dut.TRACK)
                    lowest = fine;
            end
            #(REF_PERIOD / 2);
            detail = $sformatf("passed votes %0d, lowest fine %0d, band %0d fine %0d lock %0d", pass_count, lowest,
                               band, fine, lock);
            report("PASSED counts early", pass_count > 0 && lowest >= 21 && band == HOME_BAND + 3 && lock &&
                                          magnitude(code_of(band, fine) - target) <= 2.0, detail);
        end

        // Loss of lock: lock, then a ramp faster than 1 LSB a cycle
        begin
            string       detail;
            int          locked_at;
            int          lost_at;
            logic [7:0]  status;
            start_restore(HOME_BAND, 72, code_of(HOME_BAND, 64), 1.0);
            repeat (80) @(posedge ref_clk);
            locked_at = lock_cycle;
            ramp = -1.5;
            lost_at = 0;
            while (!lol && lost_at < 100) begin
                @(posedge ref_clk);
                lost_at++;
            end
            ramp = 0.0;
            #(REF_PERIOD / 2);
            detail = $sformatf("lock at %0d, lol %0d cycles into the ramp, lock %0d", locked_at, lost_at, lock);
            report("loss of lock", locked_at > 0 && lol && !lock, detail);

            // Band search runs again and the loop relocks, with LOL still set
            clear_stats();
            repeat (300) @(posedge ref_clk);
            #(REF_PERIOD / 2);
            detail = $sformatf("relock at %0d (limit 250) band %0d fine %0d lol %0d",
                               lock_cycle, band, fine, lol);
            report("loss of lock, restart", lock_cycle > 0 && lock_cycle <= 250 && lol &&
                                            magnitude(code_of(band, fine) - target) <= 2.0, detail);

            // Write one to clear
            reg_write(4'h0, 8'h08);
            reg_read(4'h0, status);
            detail = $sformatf("lol %0d status %02h reg_err %0d", lol, status, reg_err);
            report("loss of lock, clear", !lol && status[3] == 1'b0 && status[0] && !reg_err, detail);
        end

        // Relock from held codes after self-refresh, ring moved by 8 codes
        relock_case("relock, ring slower", 56.0);
        relock_case("relock, ring faster", 72.0);

        // Self-refresh entry and exit, step by step
        begin
            string detail;
            int    force_at;
            int    off_at;
            int    enabled_at;
            int    released_at;
            bit    held;
            logic [4:0] held_band;
            logic [6:0] held_fine;
            start_restore(HOME_BAND, 66, code_of(HOME_BAND, 64), 1.0);
            repeat (60) @(posedge ref_clk);
            sr_req = 1'b1;
            force_at = -1;
            off_at = -1;
            for (int i = 1; i <= 8; i++) begin
                @(posedge ref_clk);
                #(REF_PERIOD / 4);
                if (force_at < 0 && force_ring)
                    force_at = i;
                if (off_at < 0 && !ring_en && !bias_en)
                    off_at = i;
            end
            held_band = band;
            held_fine = fine;
            held = 1'b1;
            repeat (40) begin
                @(posedge ref_clk);
                #(REF_PERIOD / 4);
                held &= force_ring && !ring_en && !bias_en && !lock && !ready && band == held_band &&
                        fine == held_fine;
            end
            detail = $sformatf("FORCE after %0d cycles, tails off after %0d, codes held %0d", force_at,
                               off_at, held);
            report("self-refresh entry", force_at > 0 && off_at >= force_at && held, detail);

            sr_req = 1'b0;
            enabled_at = -1;
            released_at = -1;
            for (int i = 1; i <= 20; i++) begin
                @(posedge ref_clk);
                #(REF_PERIOD / 4);
                if (enabled_at < 0 && bias_en && ring_en)
                    enabled_at = i;
                if (released_at < 0 && !force_ring) begin
                    released_at = i;
                    held &= band == held_band && fine == held_fine;
                end
            end
            detail = $sformatf("bias on at %0d, FORCE low at %0d, codes kept %0d", enabled_at, released_at, held);
            report("self-refresh exit", enabled_at > 0 && released_at - enabled_at == 9 && held, detail);
        end

        // The launch decision reads early (FB held high), while the ring is slow:
        // the code must only go down
        begin
            string detail;
            int    highest;
            start_restore(HOME_BAND, 64, code_of(HOME_BAND, 58), 1.0);
            highest = fine;
            repeat (12) begin
                @(posedge ref_clk);
                #(REF_PERIOD / 4);
                if (fine > highest)
                    highest = fine;
            end
            detail = $sformatf("start 64, highest %0d, after 12 cycles %0d", highest, fine);
            report("launch vote discarded", highest == 64 && fine < 64, detail);
        end

        // Fraction phases on self-refresh exit
        for (int phase = 0; phase < 4; phase++) begin
            fraction_case(-8, phase, 0);
            fraction_case(-8, phase, 1);
            fraction_case(8, phase, 0);
            fraction_case(8, phase, 1);
        end

        // A step of 8 codes in lock with the accumulator at each fraction phase:
        // the gain returns to 1 LSB with the fraction cleared, and LOCK holds
        for (int phase = 0; phase < 4; phase++) begin
            for (int sign = -1; sign <= 1; sign += 2) begin
                string detail;
                int    settled_at;
                logic [1:0] fraction;
                start_restore(HOME_BAND, 64, code_of(HOME_BAND, 64) + 0.4, 1.0);
                repeat (60) @(posedge ref_clk);
                @(negedge ref_clk);
                deposit = {dut.filter.accumulator[8:2], 2'(phase)};
                force dut.filter.accumulator = deposit;
                #1 release dut.filter.accumulator;
                fraction = dut.filter.accumulator[1:0];
                target = target + 8.0 * real'(sign);
                settled_at = 0;
                while (settled_at < 100 && (magnitude(code_of(band, fine) - target) > 1.0 || !dut.tracking)) begin
                    @(posedge ref_clk);
                    #(REF_PERIOD / 4);
                    settled_at++;
                end
                repeat (40) @(posedge ref_clk);
                detail = $sformatf("fraction %0d/4 set at the step, settled in tracking after %0d cycles (limit 20), lock %0d lol %0d",
                                   fraction, settled_at, lock, lol);
                report($sformatf("step %0s8 in lock, fraction %0d/4", sign > 0 ? "+" : "-", phase),
                       settled_at <= 20 && lock && !lol, detail);
            end
        end

        // Cold lock through band search. At band 13 the first trial at 16 reads
        // MISS and the second at 8 is five bands fast (PASSED).
        cold_case("cold lock band 13, PASSED", code_of(13, 50), 250);
        cold_case("cold lock 0.8 step above search", code_of(5, 21) + 68.0, 250);
        cold_case("cold lock band 25", code_of(25, 30), 250);
        cold_case("cold lock band 0", code_of(0, 40), 250);
        cold_case("cold lock band 31", code_of(31, 100), 250);

        // Calibration outside the range
        cal_fail_case("cal fail, ring too fast", code_of(31, 127) + 60.0, 31);
        cal_fail_case("cal fail, ring too slow", -60.0, 0);

        // Rail hops in lock, with the band step matched and 7 codes short
        hop_case("rail hop up in lock", 118, 0.15, 85.0);
        hop_case("rail hop down in lock", 10, -0.15, 85.0);
        hop_case("rail hop up, band step 78", 118, 0.15, 78.0);

        // A hop that lands 25 codes off needs the loss-of-lock mask
        hop_case("rail hop up, band step 60", 118, 0.15, 60.0);

        // Registers
        begin
            string      detail;
            logic [7:0] value;
            logic [7:0] old_values [0:10];
            logic [7:0] new_values [0:10];
            bit         same;

            start_restore(HOME_BAND, 66, code_of(HOME_BAND, 64), 1.0);
            repeat (40) @(posedge ref_clk);
            for (int address = 0; address <= 10; address++) begin
                reg_read(4'(address), old_values[address]);
            end
            detail = $sformatf("status %02h control %02h band %0d fine %0d bias %0d settle %0d/%0d dcc %0d manual %0d",
                               old_values[0], old_values[3], old_values[1], old_values[2], old_values[6], old_values[7], old_values[8], old_values[9],
                               old_values[10]);
            report("register reset values", old_values[1] == 8'(band) && old_values[3] == 8'h02 &&
                                            old_values[4] == 8'd16 && old_values[5] == 8'd64 && old_values[6] == 8'd8 &&
                                            old_values[7] == 8'd16 && old_values[8] == 8'd8 && old_values[10] == 8'd16 &&
                                            old_values[0][0] == 1'b1, detail);

            reg_write(4'h6, 8'h05);
            reg_read(4'h6, value);
            detail = $sformatf("bias %0d readback %0d reg_err %0d", bias, value, reg_err);
            report("register write bias", bias == 4'd5 && value == 8'h05 && !reg_err, detail);
            reg_write(4'h6, 8'h08);

            // Refused writes
            for (int address = 0; address <= 10; address++)
                reg_read(4'(address), old_values[address]);
            reg_write(4'he, 8'h5a);
            value[0] = reg_err;
            reg_write(4'h1, 8'h03);
            value[1] = reg_err;
            reg_write(4'h3, 8'h82);
            value[2] = reg_err;
            reg_write(4'h0, 8'h01);
            value[3] = reg_err;
            reg_write(4'h6, 8'h18);
            value[4] = reg_err;
            for (int address = 0; address <= 10; address++)
                reg_read(4'(address), new_values[address]);
            same = 1'b1;
            for (int address = 1; address <= 10; address++)
                if (address != 2 && address != 9)
                    same &= old_values[address] == new_values[address];
            detail = $sformatf("reg_err unknown %0d, read-only %0d, control bit 7 %0d, status lock bit %0d, bias bit 4 %0d, unchanged %0d",
                               value[0], value[1], value[2], value[3], value[4], same);
            report("reg_err on refused writes", value[4:0] == 5'b11111 && same && bias == 4'd8, detail);

            reg_read(4'he, value);
            detail = $sformatf("reg_err %0d data %02h", reg_err, value);
            report("reg_err on unknown read", reg_err && value == 8'h00, detail);
            reg_read(4'h1, value);
            report("reg_err clears on next access", !reg_err && value == 8'(band),
                   $sformatf("reg_err %0d band %0d", reg_err, value));

            // Override for test, then back to the loop from the override codes
            reg_write(4'h4, 8'd17);
            reg_write(4'h5, 8'd20);
            reg_write(4'h3, 8'h03);
            repeat (4) @(posedge ref_clk);
            #(REF_PERIOD / 4);
            reg_read(4'h0, value);
            detail = $sformatf("band %0d fine %0d lock %0d phase %0d", band, fine, lock, value[7:5]);
            report("band and fine override", band == 5'd17 && fine == 7'd20 && !lock && value[7:5] == 3'd5,
                   detail);
            target = code_of(17, 26);
            reg_write(4'h3, 8'h02);
            clear_stats();
            repeat (80) @(posedge ref_clk);
            #(REF_PERIOD / 2);
            detail = $sformatf("lock at %0d band %0d fine %0d", lock_cycle, band, fine);
            report("override released", lock_cycle > 0 && lock_cycle <= 40 && band == 5'd17 &&
                                        magnitude(code_of(band, fine) - target) <= 2.0, detail);
        end

        // Duty loop after LOCK, then READY
        begin
            string detail;
            int    ready_at;
            start_restore(HOME_BAND, 70, code_of(HOME_BAND, 64), 1.0);
            ready_at = -1;
            for (int i = 1; i <= 700; i++) begin
                @(posedge ref_clk);
                #(REF_PERIOD / 4);
                if (ready_at < 0 && ready)
                    ready_at = i;
            end
            detail = $sformatf("lock at %0d, ready at %0d, dcc %0d (50%% at %0.1f, offset %0.1f codes)",
                               lock_cycle, ready_at, dcc, duty_zero, duty_offset);
            report("duty loop and READY", lock_cycle > 0 && ready_at > lock_cycle + 400 && ready && dcc == 5'd13 &&
                                          !chop, detail);

            // Duty loop off: READY with LOCK and the manual code
            reg_write(4'h3, 8'h00);
            reg_write(4'ha, 8'd9);
            repeat (2) @(posedge ref_clk);
            #(REF_PERIOD / 4);
            detail = $sformatf("ready %0d lock %0d dcc %0d", ready, lock, dcc);
            report("duty loop disabled", ready && lock && dcc == 5'd9, detail);
        end

        begin
            string detail;
            detail = $sformatf("%0d FORCE changes while REF was high", force_while_high);
            report("FORCE moves only while REF is low", force_while_high == 0, detail);
        end

        $display("%0d passed, %0d failed", passes, failures);
        if (failures != 0)
            $fatal(1, "closed-loop testbench failed");
        $finish;
    end

endmodule
