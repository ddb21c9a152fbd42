`timescale 1ps / 1ps

// Band search. A binary search with FINE at mid-scale finds the highest band whose mid-code
// frequency is not above N * f_ref, and of that band and the one above it we keep the one whose
// mid-code count is nearer the target. That band is then counted at FINE 0 and 255. If the
// target lies outside, we step one band toward it and check again, and a second miss (or no
// band left) is the band error.
module band_search (
    input  logic               ref_clock,
    input  logic               reset_n,
    input  logic               abort,
    input  logic               start,
    output logic [4:0]         band,
    output logic [7:0]         fine,
    output logic               done,
    output logic               band_error,

    output logic               count_start,
    input  logic               count_done,
    input  logic signed [22:0] deviation
);

    typedef enum logic [1:0] {IDLE, TRIAL, LOW_END, HIGH_END} search_state_t;

    search_state_t      state;
    logic [4:0]         result;
    logic [2:0]         bit_index;
    logic signed [22:0] kept_deviation;
    logic signed [22:0] rejected_deviation;
    logic               any_kept;
    logic               any_rejected;
    logic               stepped;

    // Trial outcome, folded in with the earlier trials
    logic               keep;
    logic [4:0]         next_result;
    logic signed [22:0] next_kept_deviation;
    logic signed [22:0] next_rejected_deviation;
    logic               above_nearer;
    logic [4:0]         nearest;

    assign keep                    = deviation <= 0;
    assign next_result             = keep ? band : result;
    assign next_kept_deviation     = keep ? deviation : kept_deviation;
    assign next_rejected_deviation = keep ? rejected_deviation : deviation;

    // The last band rejected is always next_result + 1, so no carry out of band 31 is possible
    assign above_nearer = (keep || any_kept) && (!keep || any_rejected)
                       && next_rejected_deviation < -next_kept_deviation;
    assign nearest      = above_nearer ? next_result + 5'd1 : next_result;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            state              <= IDLE;
            result             <= '0;
            bit_index          <= '0;
            kept_deviation     <= '0;
            rejected_deviation <= '0;
            any_kept           <= 1'b0;
            any_rejected       <= 1'b0;
            stepped            <= 1'b0;
            band               <= 5'd16;
            fine               <= 8'd128;
            done               <= 1'b0;
            band_error         <= 1'b0;
            count_start        <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;
            if (abort)
                state <= IDLE;
            else case (state)
                IDLE:
                    if (start) begin
                        state        <= TRIAL;
                        result       <= '0;
                        bit_index    <= 3'd4;
                        any_kept     <= 1'b0;
                        any_rejected <= 1'b0;
                        stepped      <= 1'b0;
                        band         <= 5'd16;
                        fine         <= 8'd128;
                        band_error   <= 1'b0;
                        count_start  <= 1'b1;
                    end

                // Mid-code counts against the target, no threshold
                TRIAL:
                    if (count_done) begin
                        result             <= next_result;
                        kept_deviation     <= next_kept_deviation;
                        rejected_deviation <= next_rejected_deviation;
                        any_kept           <= any_kept || keep;
                        any_rejected       <= any_rejected || !keep;
                        count_start        <= 1'b1;
                        if (bit_index == 3'd0) begin
                            state <= LOW_END;
                            band  <= nearest;
                            fine  <= 8'd0;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            band      <= next_result | (5'd1 << (bit_index - 3'd1));
                        end
                    end

                // The whole band is above the target when its lowest code is
                LOW_END:
                    if (count_done) begin
                        if (deviation <= 0) begin
                            state       <= HIGH_END;
                            fine        <= 8'd255;
                            count_start <= 1'b1;
                        end else if (stepped || band == 5'd0) begin
                            state      <= IDLE;
                            done       <= 1'b1;
                            band_error <= 1'b1;
                        end else begin
                            band        <= band - 5'd1;
                            stepped     <= 1'b1;
                            count_start <= 1'b1;
                        end
                    end

                // and below it when its highest code is
                HIGH_END:
                    if (count_done) begin
                        if (deviation >= 0) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else if (stepped || band == 5'd31) begin
                            state      <= IDLE;
                            done       <= 1'b1;
                            band_error <= 1'b1;
                        end else begin
                            state       <= LOW_END;
                            band        <= band + 5'd1;
                            fine        <= 8'd0;
                            stepped     <= 1'b1;
                            count_start <= 1'b1;
                        end
                    end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
