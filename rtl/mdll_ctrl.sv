// MDLL controller, clocked by REF. After reset it enables the bias under FORCE,
// runs a binary band search at fine code 16, then trims the fine code from the
// detector votes until the lock detector is satisfied, and finally runs the duty
// loop before READY. A vote that comes with MISS or PASSED relaunches the ring
// from REF. Self-refresh stops the ring and holds every code, and its exit (or a
// reset with restore high) restarts the fine loop from the held codes. After
// band search, once the fine loop first reverses, the carry into a neighbouring
// band is measured there and the loop returns, so that a rail hop lands on its
// target. A fine loop that reaches no LOCK within WATCHDOG REF cycles restarts
// band search, and a second such expiry before any LOCK raises CAL_FAIL.

`timescale 1ps / 1ps

module mdll_ctrl #(
    parameter int DUTY_SETTLE = 40
) (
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
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       reg_err,
    output logic [4:0] band,
    output logic [6:0] fine,
    output logic [4:0] dcc,
    output logic       chop,
    output logic       force_ring,
    output logic       ring_en,
    output logic       bias_en,
    output logic [3:0] bias,
    output logic       lock,
    output logic       ready,
    output logic       cal_fail,
    output logic       lol
);

    // The search code keeps the landing 4 codes plus the reload trim's move of
    // the lock point (7 codes) off either rail: the worst carry between bands
    // that hold 2.4 to 3.2 GHz is 95 codes at ss, so the target of the chosen
    // band lies between codes 16 and 111.
    localparam logic [6:0] SEARCH_FINE  = 7'd16;
    localparam logic [6:0] BAND_STEP    = 7'd89;
    localparam logic [6:0] CARRY_MIN    = 7'd16;
    localparam logic [6:0] CARRY_MAX    = 7'd126;
    // Carries of 75 codes or more come with the slow corner, where the carries
    // into bit 0 and into bit 1 of the band code differ by up to 14 codes (83 and
    // 97 at ss), so a direction not measured yet keeps BAND_STEP, which lies
    // between them. Below that the two differ by at most 6 codes and the other
    // direction's carry serves.
    localparam logic [6:0] CARRY_SPLIT  = 7'd75;
    localparam logic [4:0] FIRST_TRIAL  = 5'd16;
    localparam int         TRIAL_CYCLES = 16;
    localparam int         RAIL_VOTES   = 4;
    localparam int         HOP_MASK     = 40;
    localparam int         WATCHDOG     = 256;
    localparam int         MEASURE_MAX  = 64;

    typedef enum logic [3:0] {
        START, SETTLE, LAUNCH, APPLY, SEARCH, TRACK, FAIL, SLEEP, OVERRIDE, MEASURE
    } state_t;

    state_t     state;
    state_t     after_apply;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] sleep_sync;
    logic       sleep_request;

    logic       restore_q;
    logic [4:0] restore_band_q;
    logic [6:0] restore_fine_q;

    logic       force_request;
    logic       force_last;
    logic       force_before;
    logic       drop_next;

    logic       short_settle;
    logic [7:0] settle_count;
    logic       codes_valid;
    logic [4:0] pending_band;
    logic [2:0] search_bit;
    logic [4:0] trial_cycle;
    logic [4:0] early_count;
    logic [4:0] late_count;
    logic [7:0] rail_seen;
    logic [6:0] carry_up;
    logic [6:0] carry_down;
    logic       known_up;
    logic       known_down;
    logic       carry_check;
    logic       hop_was_up;
    logic [8:0] watchdog_count;
    logic       carry_pending;
    logic       measure_up;
    logic [4:0] home_band;
    logic [6:0] home_fine;
    logic [6:0] apply_fine;
    logic       apply_preset;
    logic       apply_guess;
    logic [6:0] measure_count;
    logic       watchdog_expired;
    logic       watchdog_fail;
    logic [5:0] mask_count;
    logic       lol_flag;
    logic       cal_fail_flag;
    logic       duty_trimmed;

    // Register fields
    logic       lol_clear;
    logic       override;
    logic       duty_enable;
    logic [4:0] band_override;
    logic [6:0] fine_override;
    logic [7:0] settle_cold;
    logic [7:0] settle_exit;
    logic [4:0] dcc_manual;
    logic [2:0] phase;

    logic       valid;
    logic       bad_phase;
    logic       vote_up;
    logic       counted;
    logic       relaunch;
    logic       track_vote;
    logic       filter_vote;
    logic       measure_rail;
    logic       measure_start;
    logic       measure_above;
    logic [6:0] measure_code;
    logic [6:0] carry_span;
    logic       settle_done;
    logic       trial_done;
    logic [4:0] trial_bit;
    logic [4:0] early_total;
    logic [4:0] late_total;
    logic [4:0] decided;
    logic [3:0] rail_votes;
    logic       hop;
    logic       hop_up;
    logic       filter_fast;
    logic       watchdog_due;
    logic       fine_loop;
    logic [6:0] carry_found;
    logic [6:0] hop_carry;
    logic       hop_guess;
    logic [6:0] measure_carry;
    logic       measure_guess;
    logic       out_of_range;
    logic       filter_load;
    logic [6:0] filter_preset;
    logic       tracking;
    logic       rail;
    logic       lost;
    logic       duty_start;
    logic [4:0] duty_dcc;
    logic       duty_done;

    // Reset release on REF
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // Restore sampled in reset
    always_ff @(posedge ref_clk) begin
        if (!reset_n) begin
            restore_q      <= restore;
            restore_band_q <= restore_band;
            restore_fine_q <= restore_fine;
        end
    end

    // Self-refresh request synchroniser
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            sleep_sync <= '0;
        else
            sleep_sync <= {sleep_sync[0], sr_req};
    end
    assign sleep_request = sleep_sync[1];

    // FORCE
    // FORCE moves only on the falling edge of REF, so the first ring edge after
    // every release is a REF rising edge.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            force_ring <= 1'b1;
        else
            force_ring <= force_request;
    end

    // Detector votes
    // Timing exception: EARLY, MISS and PASSED come from the detector's SR latches,
    // which settle within tens of ps after the REF edge on which they decide and hold
    // for the rest of the cycle. They feed the next-state logic below directly, so
    // each decision is registered once, on the next REF edge, with no synchroniser.
    // A second register would add a cycle of loop latency.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            force_last   <= 1'b1;
            force_before <= 1'b1;
            drop_next    <= 1'b0;
        end else begin
            force_last   <= force_ring;
            force_before <= force_last;
            drop_next    <= relaunch || hop;
        end
    end

    // The decision of the last edge counts only if FORCE was low at that edge and
    // at the launch before it. PASSED reads early ahead of MISS.
    assign valid      = !force_last && !force_before;
    assign bad_phase  = passed || miss;
    assign vote_up    = passed || (early && !miss);
    assign counted    = valid && !drop_next;
    assign track_vote = counted && state == TRACK;
    assign filter_vote = counted && (state == TRACK || state == MEASURE);

    // Relaunch after a missed reload
    // The ring phase after a MISS or PASSED comes from the selector, or from the ring
    // itself, so the next decision follows a drifting phase and says nothing about
    // the ring's frequency. We pulse FORCE for one cycle so that REF launches the
    // ring again, and drop the one vote that is still in flight. The vote in flight
    // at a hop is dropped too, since it judges the band that was left.
    assign relaunch   = counted && bad_phase && (state == SEARCH || state == TRACK || state == MEASURE);

    // Band search bookkeeping
    assign trial_bit   = 5'b00001 << search_bit;
    assign early_total = early_count + 5'(counted && vote_up);
    assign late_total  = late_count + 5'(counted && !vote_up);
    assign trial_done  = valid && trial_cycle >= 5'(TRIAL_CYCLES - 1);
    assign decided     = early_total > late_total ? band : band & ~trial_bit;
    assign settle_done = settle_count >= (short_settle ? settle_exit : settle_cold);

    // Rail hop
    // The rail counts when the code sat on it in at least half of the last 8
    // decisions, this one included. A balance within a code of the rail dithers
    // onto it and off again, so a rule of 8 in a row would never hop there, while
    // every rail visit restarts the lock window (no LOCK, no hop, no flag).
    assign rail_votes   = 4'(rail_seen[0]) + 4'(rail_seen[1]) + 4'(rail_seen[2]) + 4'(rail_seen[3]) +
                          4'(rail_seen[4]) + 4'(rail_seen[5]) + 4'(rail_seen[6]) + 4'(rail);
    assign hop          = track_vote && rail && rail_votes >= 4'(RAIL_VOTES);
    assign hop_up       = fine == 7'd127;
    assign out_of_range = hop_up ? band == 5'd31 : band == 5'd0;

    // Carry measured after a hop: the code of the first vote reversal in the new
    // band, counted from the rail the hop left
    assign carry_found  = hop_was_up ? 7'd127 - fine : fine;

    // Carry a move takes: the one measured in its direction, or the other
    // direction's below CARRY_SPLIT, or BAND_STEP
    function automatic logic [7:0] carry_for(input logic [6:0] mine, input logic mine_known,
                                             input logic [6:0] other, input logic other_known);
        if (mine_known)
            return {1'b0, mine};
        else if (other_known && other < CARRY_SPLIT)
            return {1'b0, other};
        else
            return {1'b1, BAND_STEP};
    endfunction

    assign {hop_guess, hop_carry} = hop_up ? carry_for(carry_up, known_up, carry_down, known_down)
                                           : carry_for(carry_down, known_down, carry_up, known_up);
    assign {measure_guess, measure_carry} = measure_above ? carry_for(carry_up, known_up, carry_down, known_down)
                                                          : carry_for(carry_down, known_down, carry_up, known_up);

    // Carry measurement
    // The neighbour is the band that keeps the balance inside its range for the
    // larger carries: above for a balance in the upper half, below otherwise.
    assign measure_start = state == TRACK && carry_pending && tracking && !lost && !watchdog_due && !hop;
    assign measure_above = fine >= 7'd64 ? band != 5'd31 : band == 5'd0;
    assign measure_code  = measure_above ? (fine > measure_carry ? fine - measure_carry : 7'd0)
                                         : (7'd127 - fine > measure_carry ? fine + measure_carry : 7'd127);
    assign carry_span    = measure_up ? home_fine - fine : fine - home_fine;
    assign measure_rail  = filter_vote && rail && rail_votes >= 4'(RAIL_VOTES);

    // Watchdog on the fine loop outside LOCK
    // It runs through the carry measurement too and acts once the loop is back in
    // TRACK, so the count can pass WATCHDOG by at most the measurement's length.
    assign fine_loop    = state == TRACK || state == MEASURE ||
                          ((state == LAUNCH || state == APPLY) && after_apply != SEARCH);
    assign watchdog_due = state == TRACK && !lock && watchdog_count >= 9'(WATCHDOG - 1);

    // Fine code loads
    always_comb begin
        filter_load   = 1'b0;
        filter_preset = fine;
        filter_fast   = 1'b0;
        case (state)
            START: begin
                filter_load   = 1'b1;
                filter_preset = restore_q ? restore_fine_q : SEARCH_FINE;
            end
            SETTLE: begin
                filter_load   = settle_done;
                filter_preset = codes_valid ? fine : SEARCH_FINE;
            end
            APPLY: begin
                filter_load   = 1'b1;
                filter_preset = after_apply == SEARCH ? SEARCH_FINE : apply_preset ? apply_fine : fine;
                filter_fast   = after_apply == MEASURE && apply_guess;
            end
            TRACK: begin
                // With no carry measured the landing is a guess, so the filter walks
                // to the balance in coarse steps
                filter_load   = hop && !out_of_range;
                filter_preset = hop_up ? fine - hop_carry : fine + hop_carry;
                filter_fast   = hop_guess;
            end
            OVERRIDE: begin
                filter_load   = 1'b1;
                filter_preset = fine_override;
            end
            default: ;
        endcase
    end

    // Sequencer
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= START;
            after_apply   <= SEARCH;
            force_request <= 1'b1;
            ring_en       <= 1'b0;
            bias_en       <= 1'b0;
            short_settle  <= 1'b0;
            settle_count  <= '0;
            codes_valid   <= 1'b0;
            band          <= FIRST_TRIAL;
            pending_band  <= FIRST_TRIAL;
            search_bit    <= 3'd4;
            trial_cycle   <= '0;
            early_count   <= '0;
            late_count    <= '0;
            rail_seen     <= '0;
            mask_count    <= '0;
            lol_flag      <= 1'b0;
            cal_fail_flag <= 1'b0;
            duty_trimmed  <= 1'b0;
            carry_up      <= BAND_STEP;
            carry_down    <= BAND_STEP;
            known_up      <= 1'b0;
            known_down    <= 1'b0;
            apply_guess   <= 1'b0;
            carry_check   <= 1'b0;
            hop_was_up    <= 1'b0;
            watchdog_count   <= '0;
            watchdog_expired <= 1'b0;
            watchdog_fail    <= 1'b0;
            carry_pending <= 1'b0;
            measure_up    <= 1'b0;
            home_band     <= '0;
            home_fine     <= '0;
            apply_fine    <= '0;
            apply_preset  <= 1'b0;
            measure_count <= '0;
        end else begin
            // Sticky flags
            if (lol_clear)
                lol_flag <= 1'b0;
            if (!duty_enable)
                duty_trimmed <= 1'b0;
            else if (duty_done)
                duty_trimmed <= 1'b1;

            // Watchdog: REF cycles in the fine loop since it last started, held at
            // zero in LOCK
            if (!fine_loop || lock)
                watchdog_count <= '0;
            else
                watchdog_count <= watchdog_count + 9'd1;
            if (lock)
                watchdog_expired <= 1'b0;

            // Carry at a hop
            if (state != TRACK) begin
                carry_check <= 1'b0;
            end else if (carry_check && tracking) begin
                carry_check <= 1'b0;
                if (carry_found >= CARRY_MIN && carry_found <= CARRY_MAX)
                    set_carry(hop_was_up, carry_found);
            end

            if (sleep_request && state != START && state != SLEEP) begin
                // Self-refresh entry
                state          <= SLEEP;
                force_request  <= 1'b1;
                watchdog_count <= '0;
            end else begin
                case (state)
                    START: begin
                        ring_en      <= 1'b1;
                        bias_en      <= 1'b1;
                        settle_count <= 8'd1;
                        short_settle <= restore_q;
                        codes_valid  <= restore_q;
                        if (restore_q)
                            band <= restore_band_q;
                        state        <= SETTLE;
                    end

                    SETTLE: begin
                        settle_count <= settle_count + 8'd1;
                        if (settle_done) begin
                            force_request <= 1'b0;
                            start_search_or_track();
                        end
                    end

                    LAUNCH: begin
                        force_request <= 1'b1;
                        state         <= APPLY;
                    end

                    APPLY: begin
                        band          <= pending_band;
                        force_request <= 1'b0;
                        if (after_apply == TRACK)
                            codes_valid <= 1'b1;
                        state         <= after_apply;
                    end

                    SEARCH: begin
                        force_request <= relaunch;
                        if (override) begin
                            state          <= OVERRIDE;
                            watchdog_count <= '0;
                        end else if (valid) begin
                            // A trial lasts 16 cycles from its first vote, relaunches included,
                            // so one far off decides on four votes instead of taking twice as long
                            trial_cycle <= trial_cycle + (relaunch ? 5'd3 : 5'd1);
                            early_count <= early_total;
                            late_count  <= late_total;
                            if (trial_done) begin
                                trial_cycle   <= '0;
                                early_count   <= '0;
                                late_count    <= '0;
                                state         <= LAUNCH;
                                if (search_bit != 0) begin
                                    pending_band <= decided | (trial_bit >> 1);
                                    search_bit   <= search_bit - 3'd1;
                                    after_apply  <= SEARCH;
                                end else begin
                                    pending_band  <= decided;
                                    after_apply   <= TRACK;
                                    apply_preset  <= 1'b0;
                                    carry_pending <= 1'b1;
                                end
                            end
                        end
                    end

                    TRACK: begin
                        force_request <= relaunch;
                        if (override) begin
                            state          <= OVERRIDE;
                            watchdog_count <= '0;
                        end else if (lost) begin
                            // Loss of lock restarts band search
                            lol_flag     <= 1'b1;
                            duty_trimmed <= 1'b0;
                            restart_search();
                        end else if (watchdog_due) begin
                            force_request <= 1'b0;
                            if (watchdog_expired) begin
                                watchdog_fail <= 1'b1;
                                fail();
                            end else begin
                                watchdog_expired <= 1'b1;
                                restart_search();
                            end
                        end else if (measure_start) begin
                            // Into the neighbour band by the carry taken so far
                            carry_pending <= 1'b0;
                            measure_up    <= measure_above;
                            home_band     <= band;
                            home_fine     <= fine;
                            pending_band  <= measure_above ? band + 5'd1 : band - 5'd1;
                            apply_fine    <= measure_code;
                            apply_guess   <= measure_guess;
                            apply_preset  <= 1'b1;
                            measure_count <= '0;
                            rail_seen     <= '0;
                            after_apply   <= MEASURE;
                            state         <= LAUNCH;
                        end else if (hop) begin
                            rail_seen <= '0;
                            if (out_of_range) begin
                                watchdog_fail <= 1'b0;
                                fail();
                            end else begin
                                band        <= hop_up ? band + 5'd1 : band - 5'd1;
                                mask_count  <= 6'(HOP_MASK);
                                hop_was_up  <= hop_up;
                                carry_check <= 1'b1;
                            end
                        end else if (track_vote) begin
                            rail_seen <= {rail_seen[6:0], rail};
                            if (mask_count != 0)
                                mask_count <= mask_count - 6'd1;
                        end
                    end

                    SLEEP: begin
                        // Tails go off once FORCE holds the ring
                        if (force_ring) begin
                            ring_en <= 1'b0;
                            bias_en <= 1'b0;
                        end
                        if (!sleep_request && !ring_en) begin
                            ring_en      <= 1'b1;
                            bias_en      <= 1'b1;
                            settle_count <= 8'd1;
                            short_settle <= 1'b1;
                            state        <= SETTLE;
                        end
                    end

                    MEASURE: begin
                        // The second reversal after the coarse walk sits within a code or
                        // two of the balance. A rail or the count ends it with no carry.
                        force_request <= relaunch;
                        measure_count <= measure_count + 7'd1;
                        if (override) begin
                            state          <= OVERRIDE;
                            watchdog_count <= '0;
                        end else if (tracking || measure_rail || measure_count == 7'(MEASURE_MAX - 1)) begin
                            if (tracking && carry_span >= CARRY_MIN && carry_span <= CARRY_MAX)
                                set_carry(measure_up, carry_span);
                            force_request <= 1'b0;
                            pending_band  <= home_band;
                            apply_fine    <= home_fine;
                            apply_preset  <= 1'b1;
                            after_apply   <= TRACK;
                            state         <= LAUNCH;
                        end else if (filter_vote) begin
                            rail_seen <= {rail_seen[6:0], rail};
                        end
                    end

                    OVERRIDE: begin
                        band          <= band_override;
                        force_request <= 1'b0;
                        if (!override) begin
                            codes_valid  <= 1'b1;
                            pending_band <= band_override;
                            apply_preset <= 1'b0;
                            after_apply  <= TRACK;
                            state        <= LAUNCH;
                        end
                    end

                    FAIL: begin
                        force_request <= 1'b0;
                        if (override)
                            state <= OVERRIDE;
                    end

                    default: state <= START;
                endcase
            end
        end
    end

    // Leave the settle phase under FORCE, either into the fine loop from the held
    // codes or into the first band trial
    task automatic start_search_or_track();
        rail_seen  <= '0;
        mask_count <= '0;
        if (codes_valid) begin
            state <= TRACK;
        end else begin
            cal_fail_flag <= 1'b0;
            band          <= FIRST_TRIAL;
            search_bit    <= 3'd4;
            trial_cycle   <= '0;
            early_count   <= '0;
            late_count    <= '0;
            state         <= SEARCH;
        end
    endtask

    task automatic restart_search();
        codes_valid   <= 1'b0;
        cal_fail_flag <= 1'b0;
        pending_band  <= FIRST_TRIAL;
        search_bit    <= 3'd4;
        trial_cycle   <= '0;
        early_count   <= '0;
        late_count    <= '0;
        rail_seen     <= '0;
        mask_count    <= '0;
        after_apply   <= SEARCH;
        state         <= LAUNCH;
        watchdog_count <= '0;
    endtask

    task automatic set_carry(input logic up, input logic [6:0] value);
        if (up) begin
            carry_up <= value;
            known_up <= 1'b1;
        end else begin
            carry_down <= value;
            known_down <= 1'b1;
        end
    endtask

    task automatic fail();
        cal_fail_flag  <= 1'b1;
        codes_valid    <= 1'b0;
        state          <= FAIL;
        watchdog_count <= '0;
    endtask

    // Fine loop
    fine_filter filter (
        .clk      (ref_clk),
        .rst_n    (reset_n),
        .load     (filter_load),
        .preset   (filter_preset),
        .fast     (filter_fast),
        .counted  (filter_vote),
        .vote_up  (vote_up),
        .coarse   (bad_phase && !lock),
        .tracking (tracking),
        .fine     (fine),
        .rail     (rail)
    );

    // Lock
    lock_detect detector (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .clear     (state != TRACK),
        .enable    (state == TRACK),
        .tracking  (tracking),
        .counted   (track_vote),
        .vote_up   (vote_up),
        .miss_seen (valid && bad_phase),
        .far       (bad_phase),
        .rail      (rail),
        .mask      (mask_count != 0),
        .fine      (fine),
        .lock      (lock),
        .lost      (lost)
    );

    // Duty loop
    assign duty_start = lock && duty_enable && !duty_trimmed;

    duty_loop #(.SETTLE(DUTY_SETTLE)) duty (
        .clk   (ref_clk),
        .rst_n (reset_n),
        .start (duty_start),
        .high  (high),
        .dcc   (duty_dcc),
        .chop  (chop),
        .done  (duty_done)
    );

    assign dcc      = duty_enable ? duty_dcc : dcc_manual;
    assign ready    = lock && (duty_trimmed || !duty_enable);
    assign cal_fail = cal_fail_flag;
    assign lol      = lol_flag;

    // Registers
    always_comb begin
        case (state)
            START, SETTLE:  phase = 3'd0;
            SEARCH:         phase = 3'd1;
            LAUNCH, APPLY:  phase = after_apply == SEARCH ? 3'd1 : 3'd2;
            TRACK, MEASURE: phase = 3'd2;
            FAIL:           phase = 3'd3;
            SLEEP:          phase = 3'd4;
            default:        phase = 3'd5;
        endcase
    end

    mdll_regs regs (
        .clk           (ref_clk),
        .rst_n         (reset_n),
        .reg_wr        (reg_wr),
        .reg_rd        (reg_rd),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .reg_err       (reg_err),
        .lock          (lock),
        .ready         (ready),
        .cal_fail      (cal_fail),
        .lol           (lol),
        .tracking      (tracking),
        .phase         (phase),
        .band          (band),
        .fine          (fine),
        .dcc           (dcc),
        .carry_up      (carry_up),
        .carry_down    (carry_down),
        .known_up      (known_up),
        .known_down    (known_down),
        .watchdog_expired (watchdog_expired),
        .watchdog_fail (watchdog_fail),
        .lol_clear     (lol_clear),
        .override      (override),
        .duty_enable   (duty_enable),
        .band_override (band_override),
        .fine_override (fine_override),
        .bias          (bias),
        .settle_cold   (settle_cold),
        .settle_exit   (settle_exit),
        .dcc_manual    (dcc_manual)
    );

endmodule
