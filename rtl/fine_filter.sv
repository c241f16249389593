// Fine loop filter: an integrator on the fine code with two fraction bits.
// Each counted vote moves the code by 1 LSB during acquisition and by 1/4 LSB
// once the votes first reverse, keeping the fraction. A MISS is a late vote and
// the vote after it is dropped. FORCE holds the code and restarts acquisition.

`timescale 1ps / 1ps

module fine_filter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [6:0] preset,
    input  logic       hold,
    input  logic       vote_valid,
    input  logic       vote_early,
    input  logic       vote_miss,
    output logic       counted,
    output logic       vote_up,
    output logic       tracking,
    output logic [6:0] fine,
    output logic       rail
);

    localparam logic [8:0] ACC_MAX = 9'h1ff;

    logic [8:0] accumulator;
    logic       drop_next;
    logic       have_last;
    logic       last_up;
    logic [8:0] step;
    logic [9:0] raised;
    logic [9:0] lowered;

    // Vote qualification
    assign counted = vote_valid && !hold && !drop_next;
    assign vote_up = vote_early && !vote_miss;
    assign step    = tracking ? 9'd1 : 9'd4;
    assign raised  = {1'b0, accumulator} + {1'b0, step};
    assign lowered = {1'b0, accumulator} - {1'b0, step};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            drop_next   <= 1'b0;
            have_last   <= 1'b0;
            last_up     <= 1'b0;
            tracking    <= 1'b0;
        end else if (load) begin
            accumulator <= {preset, 2'b00};
            drop_next   <= 1'b0;
            have_last   <= 1'b0;
            tracking    <= 1'b0;
        end else if (hold) begin
            drop_next   <= 1'b0;
            have_last   <= 1'b0;
            tracking    <= 1'b0;
        end else if (vote_valid) begin
            // A dropped vote clears the flag even if it is itself a MISS
            drop_next <= vote_miss && !drop_next;

            if (counted) begin
                // Saturating step
                if (vote_up)
                    accumulator <= raised[9] ? ACC_MAX : raised[8:0];
                else
                    accumulator <= lowered[9] ? '0 : lowered[8:0];

                // First reversal
                if (have_last && last_up != vote_up)
                    tracking <= 1'b1;
                have_last <= 1'b1;
                last_up   <= vote_up;
            end
        end
    end

    assign fine = accumulator[8:2];
    assign rail = (fine == 7'd0) || (fine == 7'd127);

endmodule
