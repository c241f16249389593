// Liveness and lock-window proof harness of mdll_ctrl

`ifdef LIVE_CLOCK

// REF toggles on every solver step, so one REF cycle is two steps. We move
// rst_n only as REF falls, away from the rising edge that samples it, and never
// assert it again once released.
module mdll_ctrl_live_clock (
    input       rst_n,
    input       early,
    input       miss,
    input       passed,
    input       high,
    input       sr_req,
    input       restore,
    input [4:0] restore_band,
    input [6:0] restore_fine,
    input       reg_wr,
    input       reg_rd,
    input [3:0] reg_addr,
    input [7:0] reg_wdata
);
    reg ref_clk;

    always @($global_clock)
        ref_clk <= !ref_clk;

    initial assume (!rst_n);

    always @($global_clock) begin
        if ($past(rst_n))
            assume (rst_n);
        if (!($past(ref_clk) && !ref_clk))
            assume (rst_n == $past(rst_n));
    end

    mdll_ctrl_live live (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .early        (early),
        .miss         (miss),
        .passed       (passed),
        .high         (high),
        .sr_req       (sr_req),
        .restore      (restore),
        .restore_band (restore_band),
        .restore_fine (restore_fine),
        .reg_wr       (reg_wr),
        .reg_rd       (reg_rd),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata)
    );
endmodule

`else

// Every input is free, the register port included, so the settle registers can
// hold up to 255 and OVERRIDE is reachable.
module mdll_ctrl_live (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       miss,
    input  logic       passed,
    input  logic       high,
    input  logic       sr_req,
    input  logic       restore,
    input  logic [4:0] restore_band,
    input  logic [6:0] restore_fine,
    input  logic       reg_wr,
    input  logic       reg_rd,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata
);

    // Design constants, checked by design_constants
    localparam int WATCHDOG     = 256;
    localparam int TRIAL_CYCLES = 16;
    localparam int MEASURE_MAX  = 64;
    localparam int SEARCH_BITS  = 5;
    localparam int SETTLE_BITS  = 8;
    localparam int RESET_STAGES = 2;
    localparam int WINDOW       = 16;
    localparam int SPAN         = 4;

    // Phase lengths in REF cycles
    // A settle ends when settle_count, started at 1, reaches its register, so it
    // lasts at most 2^8 - 1 cycles. A trial lasts TRIAL_CYCLES plus the two
    // cycles in which FORCE holds the votes invalid, because a relaunch adds 3 to
    // trial_cycle and so pays for its own two.
    localparam int SETTLE_MAX     = (1 << SETTLE_BITS) - 1;
    localparam int FORCE_CYCLES   = 2;
    localparam int LAUNCH_APPLY   = 2;
    localparam int TRIAL          = TRIAL_CYCLES + FORCE_CYCLES;
    localparam int STEP           = TRIAL + LAUNCH_APPLY;
    localparam int MEASURE_DETOUR = LAUNCH_APPLY + MEASURE_MAX + LAUNCH_APPLY;
    // The watchdog counts through the whole fine loop, the carry measurement
    // included, and acts in TRACK. A measurement starts at a count of WATCHDOG - 2
    // at most, so the loop ends by a count of WATCHDOG - 1 + MEASURE_DETOUR.
    localparam int FINE_LOOP      = WATCHDOG + MEASURE_DETOUR;
    localparam int PASS           = SEARCH_BITS * STEP + FINE_LOOP;

    // Longest run outside LOCK, CAL_FAIL, SLEEP and OVERRIDE: reset release,
    // START, the longest settle, a band search and fine loop up to the first
    // watchdog expiry, LAUNCH and APPLY, and a second search and fine loop whose
    // expiry raises CAL_FAIL.
    //   PASS       = SEARCH_BITS * (TRIAL_CYCLES + 2 + LAUNCH_APPLY)
    //              + WATCHDOG + (2 * LAUNCH_APPLY + MEASURE_MAX)
    //              = 5 * 20 + 256 + 68 = 424
    //   LIVE_BOUND = RESET_STAGES + 1 + (2^SETTLE_BITS - 1) + LAUNCH_APPLY + 2 * PASS
    //              = 2 + 1 + 255 + 2 + 2 * 424 = 1108
    localparam int LIVE_BOUND     = RESET_STAGES + 1 + SETTLE_MAX + PASS + LAUNCH_APPLY + PASS;

    // State codes in the order of state_t, checked by state_codes
    localparam logic [3:0] START    = 4'd0;
    localparam logic [3:0] SETTLE   = 4'd1;
    localparam logic [3:0] LAUNCH   = 4'd2;
    localparam logic [3:0] APPLY    = 4'd3;
    localparam logic [3:0] SEARCH   = 4'd4;
    localparam logic [3:0] TRACK    = 4'd5;
    localparam logic [3:0] FAIL     = 4'd6;
    localparam logic [3:0] SLEEP    = 4'd7;
    localparam logic [3:0] OVERRIDE = 4'd8;
    localparam logic [3:0] MEASURE  = 4'd9;

    logic [6:0] fine;
    logic       lock;
    logic       cal_fail;

    mdll_ctrl dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .early        (early),
        .miss         (miss),
        .passed       (passed),
        .high         (high),
        .sr_req       (sr_req),
        .restore      (restore),
        .restore_band (restore_band),
        .restore_fine (restore_fine),
        .reg_wr       (reg_wr),
        .reg_rd       (reg_rd),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (),
        .reg_err      (),
        .band         (),
        .fine         (fine),
        .dcc          (),
        .chop         (),
        .force_ring   (),
        .ring_en      (),
        .bias_en      (),
        .bias         (),
        .lock         (lock),
        .ready        (),
        .cal_fail     (cal_fail),
        .lol          ()
    );

    logic [3:0] state;
    assign state = dut.state;

    // Cycles that must end
    logic        counting;
    logic [10:0] live_count;

    assign counting = rst_n && !lock && !cal_fail && state != SLEEP && state != OVERRIDE;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            live_count <= '0;
        else if (counting)
            live_count <= live_count + 11'd1;
        else
            live_count <= '0;
    end

    // Cycles left to count, this one included
    // This is the ranking that closes the induction. It must drop by at least one
    // in every counted cycle, and live_count plus it never exceeds LIVE_BOUND.
    logic [11:0] again;
    logic [11:0] track_entry;
    logic [11:0] pending;
    logic [11:0] trial_left;
    logic [11:0] after_launch;
    logic [11:0] remaining;

    always_comb begin
        again       = dut.watchdog_expired ? 12'd0 : 12'(LAUNCH_APPLY + PASS);
        track_entry = 12'(FINE_LOOP) - 12'(dut.watchdog_count);

        // Invalid cycles ahead that trial_cycle has counted already. After a
        // relaunch comes one valid cycle with its vote dropped, then the two cycles
        // of force_last and force_before.
        pending     = dut.force_last ? 12'd2 : dut.force_before ? 12'd1 : dut.drop_next ? 12'd2 : 12'd0;
        trial_left  = 12'(TRIAL_CYCLES) + pending > 12'(dut.trial_cycle) ?
                      12'(TRIAL_CYCLES) + pending - 12'(dut.trial_cycle) : 12'd1;

        after_launch = 12'(TRIAL + LAUNCH_APPLY) + 12'(STEP) * 12'(dut.search_bit) + 12'(FINE_LOOP);

        if (!counting)
            remaining = 12'd0;
        else if (!dut.reset_n)
            remaining = 12'(RESET_STAGES) - 12'(dut.reset_sync[0]) + 12'd1 + 12'(SETTLE_MAX) +
                        12'(PASS + LAUNCH_APPLY + PASS);
        else
            case (state)
                START:
                    remaining = 12'd1 + 12'(SETTLE_MAX) + (dut.restore_q ? 12'(FINE_LOOP) : 12'(PASS)) + again;
                SETTLE:
                    remaining = 12'(SETTLE_MAX + 1) - 12'(dut.settle_count) +
                                (dut.codes_valid ? 12'(FINE_LOOP) : 12'(PASS)) + again;
                LAUNCH:
                    remaining = (dut.after_apply == SEARCH ? 12'd2 + after_launch : track_entry) + again;
                APPLY:
                    remaining = (dut.after_apply == SEARCH ? 12'd1 + after_launch : track_entry) + again;
                SEARCH:
                    remaining = trial_left + 12'(LAUNCH_APPLY) + 12'(STEP) * 12'(dut.search_bit) +
                                12'(FINE_LOOP) + again;
                TRACK, MEASURE:
                    remaining = track_entry + again;
                default:
                    remaining = 12'd0;
            endcase
    end

    // Fine history
    logic [6:0] fine_history [WINDOW];
    logic       lock_q;
    logic [6:0] history_min;
    logic [6:0] history_max;
    logic       window_in_history;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            lock_q <= 1'b0;
        else
            lock_q <= lock;
    end

    always_ff @(posedge ref_clk) begin
        fine_history[0] <= fine;
        for (int i = 1; i < WINDOW; i++)
            fine_history[i] <= fine_history[i - 1];
    end

    always_comb begin
        history_min = fine_history[0];
        history_max = fine_history[0];
        for (int i = 1; i < WINDOW; i++) begin
            if (fine_history[i] < history_min)
                history_min = fine_history[i];
            if (fine_history[i] > history_max)
                history_max = fine_history[i];
        end
    end

    always_comb begin
        window_in_history = 1'b1;
        for (int i = 0; i < WINDOW; i++)
            if (i < int'(dut.detector.count) &&
                (fine_history[i] < dut.detector.code_min || fine_history[i] > dut.detector.code_max))
                window_in_history = 1'b0;
    end

    // Expected phase field
    logic [2:0] phase_of_state;

    always_comb begin
        case (state)
            START, SETTLE:  phase_of_state = 3'd0;
            SEARCH:         phase_of_state = 3'd1;
            LAUNCH, APPLY:  phase_of_state = dut.after_apply == SEARCH ? 3'd1 : 3'd2;
            TRACK, MEASURE: phase_of_state = 3'd2;
            FAIL:           phase_of_state = 3'd3;
            SLEEP:          phase_of_state = 3'd4;
            default:        phase_of_state = 3'd5;
        endcase
    end

    always_comb begin
        // Properties
        live_bound: assert (live_count <= 11'(LIVE_BOUND));
        lock_steady: assert (!(lock && !lock_q) || history_max - history_min <= 7'(SPAN));

        // Harness against design
        // The widths are checked by range, since the induction leaves the values
        // free.
        design_constants: assert (dut.WATCHDOG == WATCHDOG && dut.TRIAL_CYCLES == TRIAL_CYCLES &&
                                  dut.MEASURE_MAX == MEASURE_MAX &&
                                  dut.detector.WINDOW == WINDOW && dut.detector.SPAN == SPAN &&
                                  32'(dut.band) < (1 << SEARCH_BITS) &&
                                  32'(dut.settle_count) <= SETTLE_MAX && 32'(dut.settle_cold) <= SETTLE_MAX &&
                                  32'(dut.settle_exit) <= SETTLE_MAX);
        // The phase field, the fine code loads and the votes tell every pair of
        // states apart.
        state_codes: assert (state <= MEASURE && dut.phase == phase_of_state &&
                             (!(state == START || state == APPLY) || dut.filter_load) &&
                             (!(state == LAUNCH || state == MEASURE) || !dut.filter_load) &&
                             (state != SETTLE || dut.filter_load == dut.settle_done) &&
                             (state != TRACK || dut.track_vote == dut.counted) &&
                             (state != MEASURE || (!dut.track_vote && dut.filter_vote == dut.counted)));

        // Helpers of live_bound
        live_rank: assert (12'(live_count) + remaining <= 12'(LIVE_BOUND));
        reset_order: assert (dut.reset_sync != 2'b10);
        sequence_fields: assert ((dut.after_apply == SEARCH || dut.after_apply == TRACK ||
                                  dut.after_apply == MEASURE) && dut.search_bit <= 3'd4);
        fail_flag: assert (state != FAIL || dut.cal_fail_flag);
        // The count along the fine loop: below WATCHDOG - 1 when a measurement
        // starts, two more at its LAUNCH and APPLY, three plus measure_count in
        // MEASURE, and at most MEASURE_DETOUR - 1 past WATCHDOG back in TRACK.
        watchdog_range: assert ((state == SEARCH || state == SETTLE || state == START ||
                                 state == FAIL || state == SLEEP || state == OVERRIDE ||
                                 ((state == LAUNCH || state == APPLY) && dut.after_apply == SEARCH)) ?
                                dut.watchdog_count == 0 :
                                (dut.watchdog_count <= 9'(WATCHDOG - 2 + MEASURE_DETOUR + 1) &&
                                 (state != TRACK || !dut.carry_pending || dut.watchdog_count <= 9'(WATCHDOG - 1)) &&
                                 (!(state == LAUNCH || state == APPLY) || !dut.carry_pending ||
                                  dut.watchdog_count <= (state == APPLY ? 9'd2 : 9'd1)) &&
                                 (!(state == LAUNCH || state == APPLY) || dut.after_apply != TRACK ||
                                  dut.watchdog_count <= 9'(WATCHDOG + MEASURE_MAX) + (state == APPLY ? 9'd2 : 9'd1)) &&
                                 (!(state == LAUNCH || state == APPLY) || dut.after_apply != MEASURE ||
                                  dut.watchdog_count <= 9'(WATCHDOG - 2) + (state == APPLY ? 9'd2 : 9'd1)) &&
                                 (state != MEASURE ||
                                  dut.watchdog_count <= 9'(WATCHDOG + 1) + 9'(dut.measure_count))));
        measure_range: assert ((state != MEASURE ||
                                (dut.measure_count < 7'(MEASURE_MAX) && dut.after_apply == MEASURE)) &&
                               (!(state == LAUNCH || state == APPLY) || dut.after_apply != MEASURE ||
                                dut.measure_count == 0) &&
                               (dut.after_apply != MEASURE || !dut.carry_pending));
        force_ring_phase: assert (ref_clk ? dut.force_ring == dut.force_last : dut.force_ring == dut.force_request);
        // In the loops FORCE is the last cycle's relaunch, whose vote is dropped,
        // and a dropped vote (relaunch or hop) always falls in a valid cycle.
        force_pipeline: assert (!(state == SEARCH || state == TRACK || state == MEASURE) ||
                                ((!dut.force_request || dut.drop_next) &&
                                 (state != SEARCH || dut.force_request == dut.drop_next) &&
                                 (!dut.drop_next || (!dut.force_last && !dut.force_before))));
        trial_range: assert ((state != SEARCH ||
                              (dut.trial_cycle <= 5'(TRIAL_CYCLES + 1) &&
                               (dut.drop_next || dut.trial_cycle <= 5'(TRIAL_CYCLES - 1)))) &&
                             (!(state == LAUNCH || state == APPLY) || dut.after_apply != SEARCH ||
                              dut.trial_cycle == 0));

        // Helpers of lock_steady
        // An open lock window is never interrupted, so its decisions are the last
        // count entries of the history.
        window_span: assert (dut.detector.count < 5'(WINDOW) &&
                             (dut.detector.count == 0 ||
                              (dut.detector.code_min <= dut.detector.code_max &&
                               dut.detector.code_max - dut.detector.code_min <= 7'(SPAN))));
        window_history: assert (window_in_history);
        window_votes: assert (state != TRACK || dut.detector.count == 0 || (dut.valid && !dut.drop_next));

        // Reachability
        lock_rises: cover (lock && !lock_q);
        cal_fail_rises: cover (cal_fail);
    end

endmodule

`endif
