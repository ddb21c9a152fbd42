`timescale 1ps / 1ps

// Binary search over the 32 DCO bands with FINE at mid-scale. Each trial band is kept when its
// frequency, counted as phase over 8 periods, is at most half a band step above N * f_ref, so
// the result lies within half a step of the target. A last count of the result checks that the
// target is within one band step, and sets the band error when no band brackets it.
module band_search #(
    parameter int HALF_STEP = 459
) (
    input  logic               ref_clock,
    input  logic               reset_n,
    input  logic               start,
    input  logic [5:0]         divide_ratio,
    output logic [4:0]         band,
    output logic               done,
    output logic               band_error,

    output logic               count_start,
    input  logic               count_done,
    input  logic signed [22:0] deviation
);

    typedef enum logic [1:0] {IDLE, TRIAL, CHECK} search_state_t;

    search_state_t       state;
    logic [4:0]          result;
    logic [2:0]          bit_index;
    logic signed [22:0]  threshold;

    // Half a band step, over 8 periods, in Q.12 cycles
    assign threshold = $signed({8'd0, 15'(divide_ratio * 15'(HALF_STEP))});

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            result      <= '0;
            bit_index   <= '0;
            band        <= 5'd16;
            done        <= 1'b0;
            band_error  <= 1'b0;
            count_start <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        state       <= TRIAL;
                        result      <= '0;
                        bit_index   <= 3'd4;
                        band        <= 5'd16;
                        band_error  <= 1'b0;
                        count_start <= 1'b1;
                    end
                TRIAL:
                    if (count_done) begin
                        if (deviation <= threshold)
                            result <= band;
                        if (bit_index == 3'd0) begin
                            state       <= CHECK;
                            band        <= deviation <= threshold ? band : result;
                            count_start <= 1'b1;
                        end else begin
                            bit_index   <= bit_index - 3'd1;
                            band        <= (deviation <= threshold ? band : result)
                                         | (5'd1 << (bit_index - 3'd1));
                            count_start <= 1'b1;
                        end
                    end
                CHECK:
                    if (count_done) begin
                        state      <= IDLE;
                        done       <= 1'b1;
                        band_error <= deviation > (threshold <<< 1) || deviation < -(threshold <<< 1);
                    end
                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
