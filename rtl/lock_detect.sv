// Lock and loss-of-lock detection on the counted fine-loop votes.
// LOCK is set after a window of 16 tracking decisions in which the integer fine
// code stays within a span of 4, no MISS, PASSED or rail is seen, and the early
// and late votes balance to within 6, and the window restarts whenever one fails.
// While locked, 32 equal votes in a row outside a hop mask clear LOCK, and so do
// 8 counted votes in a row with MISS or PASSED, which a ring more than about 3%
// off gives and which come only every fourth REF cycle with their relaunches.

`timescale 1ps / 1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enable,
    input  logic       tracking,
    input  logic       counted,
    input  logic       vote_up,
    input  logic       miss_seen,
    input  logic       far,
    input  logic       rail,
    input  logic       mask,
    input  logic [6:0] fine,
    output logic       lock,
    output logic       lost
);

    localparam int WINDOW  = 16;
    localparam int SPAN    = 4;
    localparam logic signed [5:0] BALANCE = 6'sd6;
    localparam int LOL_RUN = 32;
    localparam int FAR_RUN = 8;

    logic [4:0]        count;
    logic [6:0]        code_min;
    logic [6:0]        code_max;
    logic signed [5:0] balance;
    logic [5:0]        equal_run;
    logic              last_up;
    logic [3:0]        far_run;

    logic [6:0]        next_min;
    logic [6:0]        next_max;
    logic signed [5:0] next_balance;
    logic              span_ok;
    logic              balanced;

    assign next_min     = (count == 0 || fine < code_min) ? fine : code_min;
    assign next_max     = (count == 0 || fine > code_max) ? fine : code_max;
    assign span_ok      = (next_max - next_min) <= 7'(SPAN);
    assign next_balance = (count == 0 ? 6'sd0 : balance) + (vote_up ? 6'sd1 : -6'sd1);
    assign balanced     = next_balance <= BALANCE && next_balance >= -BALANCE;
    assign lost         = lock && enable && counted && !mask &&
                          ((vote_up == last_up && equal_run == 6'(LOL_RUN - 1)) ||
                           (far && far_run == 4'(FAR_RUN - 1)));

    // Lock window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= '0;
            code_min <= '0;
            code_max <= '0;
            balance  <= '0;
            lock     <= 1'b0;
        end else if (clear || lost) begin
            count    <= '0;
            lock     <= 1'b0;
        end else if (!enable || !tracking || miss_seen || rail) begin
            count    <= '0;
        end else if (counted) begin
            if (!span_ok) begin
                // Start again from this decision
                count    <= 5'd1;
                code_min <= fine;
                code_max <= fine;
                balance  <= vote_up ? 6'sd1 : -6'sd1;
            end else if (count == 5'(WINDOW - 1)) begin
                count    <= '0;
                if (balanced)
                    lock <= 1'b1;
            end else begin
                count    <= count + 5'd1;
                code_min <= next_min;
                code_max <= next_max;
                balance  <= next_balance;
            end
        end
    end

    // Equal votes and far votes in a row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            equal_run <= '0;
            last_up   <= 1'b0;
            far_run   <= '0;
        end else if (clear || !enable || mask) begin
            equal_run <= '0;
            far_run   <= '0;
        end else if (counted) begin
            far_run <= far ? (far_run == 4'hf ? far_run : far_run + 4'd1) : 4'd0;
            last_up <= vote_up;
            if (equal_run == 0 || vote_up != last_up)
                equal_run <= 6'd1;
            else if (equal_run != 6'h3f)
                equal_run <= equal_run + 6'd1;
        end
    end

endmodule
