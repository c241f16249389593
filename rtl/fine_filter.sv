// Fine loop filter: an integrator on the fine code with two fraction bits.
// Every counted vote moves the code by 1 LSB in acquisition and by 1/4 LSB once
// the votes first reverse, keeping the fraction. A reversal on the second vote
// after a load does not count, because a wrong first vote (a start-up transient)
// would otherwise cost the eight votes of the return below. Eight equal votes in a row while
// tracking put the gain back to 1 LSB, and the fraction is cleared whenever the
// gain goes back to 1 LSB, so a true overshoot never triggers the return.
// A coarse vote (MISS or PASSED outside lock) moves the code by 4 LSB at once.
// A load with fast set moves the code by 4 LSB a vote until the first reversal,
// then by 1 LSB until the next, which shortens the walk after a rail hop whose
// landing is a guess.

`timescale 1ps / 1ps

module fine_filter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [6:0] preset,
    input  logic       fast,
    input  logic       counted,
    input  logic       vote_up,
    input  logic       coarse,
    output logic       tracking,
    output logic [6:0] fine,
    output logic       rail
);

    localparam int         RETURN_RUN = 8;
    localparam logic [8:0] ACC_MAX    = 9'h1ff;
    localparam logic [6:0] FAR_STEP   = 7'd4;

    logic [8:0] accumulator;
    logic       have_last;
    logic       last_up;
    logic [2:0] equal_run;
    logic       coarse_walk;
    logic       second_vote;

    logic [8:0] step;
    logic [9:0] raised;
    logic [9:0] lowered;
    logic [8:0] stepped;
    logic [6:0] next_code;
    logic [6:0] far_code;
    logic       reversal;
    logic       give_up_tracking;

    assign step     = tracking ? 9'd1 : coarse_walk ? 9'd16 : 9'd4;
    assign raised   = {1'b0, accumulator} + {1'b0, step};
    assign lowered  = {1'b0, accumulator} - {1'b0, step};
    assign stepped  = vote_up ? (raised[9] ? ACC_MAX : raised[8:0])
                              : (lowered[9] ? 9'd0 : lowered[8:0]);
    assign reversal = have_last && !second_vote && last_up != vote_up;
    // The vote that ends tracking lands on the next whole code in its own direction
    assign next_code = (vote_up && stepped[1:0] != 2'b00 && stepped[8:2] != 7'd127) ?
                       stepped[8:2] + 7'd1 : stepped[8:2];
    // A missed window puts the eighth edge at least the window's lead from REF,
    // 18 codes or more in every band at tt, so a step of 4 cannot pass the target.
    assign far_code = vote_up ? (fine > 7'd127 - FAR_STEP ? 7'd127 : fine + FAR_STEP)
                              : (fine < FAR_STEP ? 7'd0 : fine - FAR_STEP);
    assign give_up_tracking = tracking && !reversal && equal_run == 3'(RETURN_RUN - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= {7'd21, 2'b00};
            have_last   <= 1'b0;
            last_up     <= 1'b0;
            tracking    <= 1'b0;
            equal_run   <= '0;
            coarse_walk <= 1'b0;
            second_vote <= 1'b0;
        end else if (load) begin
            accumulator <= {preset, 2'b00};
            have_last   <= 1'b0;
            tracking    <= 1'b0;
            equal_run   <= '0;
            coarse_walk <= fast;
            second_vote <= 1'b0;
        end else if (counted) begin
            have_last   <= 1'b1;
            last_up     <= vote_up;
            second_vote <= !have_last;

            // Gain and fraction
            if (coarse) begin
                accumulator <= {far_code, 2'b00};
                tracking    <= 1'b0;
                equal_run   <= '0;
            end else if (coarse_walk) begin
                accumulator <= stepped;
                if (reversal)
                    coarse_walk <= 1'b0;
            end else if (give_up_tracking) begin
                accumulator <= {next_code, 2'b00};
                tracking    <= 1'b0;
                equal_run   <= '0;
            end else begin
                accumulator <= stepped;
                if (reversal) begin
                    tracking  <= 1'b1;
                    equal_run <= 3'd1;
                end else if (tracking) begin
                    equal_run <= equal_run + 3'd1;
                end
            end
        end
    end

    assign fine = accumulator[8:2];
    assign rail = fine == 7'd0 || fine == 7'd127;

endmodule
