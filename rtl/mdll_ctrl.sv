// MDLL controller, clocked by REF. It holds the ring on FORCE until run is
// high, loads the preset band and fine codes, and then trims the fine code
// from the detector votes until the lock detector sees a settled code.
// Band search, registers, the duty loop and the full sequencer are not here yet.

`timescale 1ps / 1ps

module mdll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       miss,
    input  logic       run,
    input  logic [4:0] band_preset,
    input  logic [6:0] fine_preset,
    output logic [4:0] band,
    output logic [6:0] fine,
    output logic       force_ring,
    output logic       lock,
    output logic       lol,
    output logic       rail
);

    logic started;
    logic load_preset;
    logic force_last;
    logic force_before;
    logic early_q;
    logic miss_q;
    logic valid_q;
    logic counted;
    logic vote_up;
    logic tracking;

    // Start-up
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            started     <= 1'b0;
            load_preset <= 1'b1;
        end else begin
            started     <= 1'b1;
            load_preset <= load_preset && force_ring;
        end
    end

    // FORCE changes only on the falling edge of REF, so the first ring edge
    // after every release is a REF rising edge.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            force_ring <= 1'b1;
        else
            force_ring <= !run || !started;
    end

    // Band preset
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            band <= '0;
        else if (load_preset && force_ring)
            band <= band_preset;
    end

    // Detector votes
    // Timing exception: early and miss come from the detector's SR latches,
    // which settle within tens of ps of the REF edge on which it decides. We
    // register them once on the next REF rising edge with no synchroniser.
    // A decision is valid only if FORCE was low at its own edge and at the
    // launch edge before it, which drops the votes under FORCE and the one at
    // the launch edge right after release.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            force_last   <= 1'b1;
            force_before <= 1'b1;
            early_q      <= 1'b0;
            miss_q       <= 1'b0;
            valid_q      <= 1'b0;
        end else begin
            force_last   <= force_ring;
            force_before <= force_last;
            early_q      <= early;
            miss_q       <= miss;
            valid_q      <= !force_last && !force_before;
        end
    end

    // Fine loop
    fine_filter filter (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .load       (load_preset && force_ring),
        .preset     (fine_preset),
        .hold       (force_ring),
        .vote_valid (valid_q),
        .vote_early (early_q),
        .vote_miss  (miss_q),
        .counted    (counted),
        .vote_up    (vote_up),
        .tracking   (tracking),
        .fine       (fine),
        .rail       (rail)
    );

    // Lock
    lock_detect detector (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .hold      (force_ring),
        .tracking  (tracking),
        .counted   (counted),
        .vote_up   (vote_up),
        .miss_seen (valid_q && miss_q),
        .rail      (rail),
        .fine      (fine),
        .lock      (lock),
        .lol       (lol)
    );

endmodule
