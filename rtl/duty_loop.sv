// Duty-cycle trim loop around dcc_trim and duty_det.
// A successive approximation finds the highest DCC code at which the comparator
// reads the duty as below 50%, once with CHOP low and once with CHOP high, and the
// trim is set to the mean of the two trip points, which cancels the comparator
// offset. start is a level: dropping it returns to idle and keeps the last trim.

`timescale 1ps / 1ps

module duty_loop #(
    parameter int SETTLE = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       high,
    output logic [4:0] dcc,
    output logic       chop,
    output logic       done
);

    // HIGH is sampled after SETTLE cycles plus the two of its synchroniser
    localparam int WAIT  = SETTLE + 2;
    localparam int WIDTH = $clog2(WAIT + 1);

    typedef enum logic [1:0] {IDLE, SEARCH, TRIMMED} state_t;

    state_t           state;
    logic [4:0]       trim;
    logic [4:0]       below;
    logic [4:0]       trial_bit;
    logic [4:0]       first_trip;
    logic [WIDTH-1:0] wait_count;
    logic [1:0]       high_sync;

    logic [4:0]       trial;
    logic             reads_below;
    logic [4:0]       found;
    logic [5:0]       trip_sum;

    // Comparator synchroniser
    // The search holds duty_det near its trip point, where its latch can resolve
    // late in the REF cycle, so HIGH goes through two flops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            high_sync <= '0;
        else
            high_sync <= {high_sync[0], high};
    end

    assign trial       = below | trial_bit;
    assign reads_below = chop ? high_sync[1] : !high_sync[1];
    assign found       = reads_below ? trial : below;
    assign trip_sum    = {1'b0, first_trip} + {1'b0, found} + 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            trim       <= 5'd16;
            below      <= '0;
            trial_bit  <= 5'b10000;
            first_trip <= '0;
            wait_count <= '0;
            chop       <= 1'b0;
        end else if (!start) begin
            state      <= IDLE;
            chop       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state      <= SEARCH;
                    below      <= '0;
                    trial_bit  <= 5'b10000;
                    wait_count <= '0;
                    chop       <= 1'b0;
                end

                SEARCH: begin
                    if (wait_count != WIDTH'(WAIT)) begin
                        wait_count <= wait_count + 1'b1;
                    end else begin
                        wait_count <= '0;
                        below      <= found;
                        trial_bit  <= trial_bit >> 1;

                        // Last bit of this chop state
                        if (trial_bit[0]) begin
                            below     <= '0;
                            trial_bit <= 5'b10000;
                            if (!chop) begin
                                first_trip <= found;
                                chop       <= 1'b1;
                            end else begin
                                trim  <= trip_sum[5:1];
                                chop  <= 1'b0;
                                state <= TRIMMED;
                            end
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    assign dcc  = state == SEARCH ? trial : trim;
    assign done = state == TRIMMED;

endmodule
