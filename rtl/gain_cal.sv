`timescale 1ps / 1ps

// Gain calibration at the chosen band. A binary search on the top six bits of FINE, with
// 8-period phase counts, first locks the frequency near N * f_ref. The phase over 16 periods
// is then counted at two codes 64 apart around that code, which gives K_DCO where the loop will
// lock, and the filter gains are the design's loop gains divided by it.
module gain_cal #(
    // Kp * 2^29 and Ki * 2^29 for fn = 0.53 MHz and zeta = 1.2 at T = 10 ns
    parameter int ALPHA_NUMERATOR = 42907860,
    parameter int RHO_NUMERATOR = 595363
) (
    input  logic               ref_clock,
    input  logic               reset_n,
    input  logic               abort,
    input  logic               start,
    output logic [7:0]         fine,
    output logic               done,
    output logic               saturated_high,
    output logic               saturated_low,
    output logic               gain_error,
    output logic [7:0]         locked_fine,
    output logic [15:0]        kdco,
    output logic [14:0]        alpha,
    output logic [10:0]        rho,

    output logic               count_start,
    output logic               long_count,
    input  logic               count_done,
    input  logic signed [22:0] deviation
);

    // K_DCO below this would overflow alpha
    localparam int KDCO_MINIMUM = ALPHA_NUMERATOR / 32767 + 2;

    typedef enum logic [2:0] {IDLE, SEARCH, SETUP, LOW_CODE, HIGH_CODE, ALPHA_DIVIDE, RHO_DIVIDE}
        gain_state_t;

    gain_state_t        state;
    logic [7:0]         result;
    logic [2:0]         bit_index;
    logic [7:0]         centre;
    logic signed [22:0] low_deviation;
    logic signed [23:0] difference;
    logic               keep;

    // Shared divider for alpha and rho
    logic        divide_start;
    logic [31:0] numerator;
    logic [15:0] quotient;
    logic        divide_done;

    divider #(.QUOTIENT_WIDTH(16)) gain_divider (
        .ref_clock, .reset_n, .abort,
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (kdco),
        .quotient    (quotient),
        .done        (divide_done)
    );

    assign keep       = deviation <= 0;
    assign difference = deviation - low_deviation;

    // The two codes stay inside the DAC range
    always_comb begin
        if (result + 8'd2 < 8'd32)
            centre = 8'd32;
        else if (result + 8'd2 > 8'd223)
            centre = 8'd223;
        else
            centre = result + 8'd2;
    end

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            state          <= IDLE;
            result         <= '0;
            bit_index      <= '0;
            fine           <= 8'd128;
            done           <= 1'b0;
            saturated_high <= 1'b0;
            saturated_low  <= 1'b0;
            gain_error     <= 1'b0;
            locked_fine    <= '0;
            kdco           <= '0;
            alpha          <= '0;
            rho            <= '0;
            low_deviation  <= '0;
            count_start    <= 1'b0;
            long_count     <= 1'b0;
            divide_start   <= 1'b0;
            numerator      <= '0;
        end else begin
            done         <= 1'b0;
            count_start  <= 1'b0;
            divide_start <= 1'b0;
            if (abort)
                state <= IDLE;
            else case (state)
                IDLE:
                    if (start) begin
                        state          <= SEARCH;
                        result         <= '0;
                        bit_index      <= 3'd7;
                        fine           <= 8'd128;
                        saturated_high <= 1'b0;
                        saturated_low  <= 1'b0;
                        gain_error     <= 1'b0;
                        long_count     <= 1'b0;
                        count_start    <= 1'b1;
                    end

                // Frequency lock, bits 7 to 2
                SEARCH:
                    if (count_done) begin
                        if (keep)
                            result <= fine;
                        if (bit_index == 3'd2) begin
                            locked_fine <= (keep ? fine : result) + 8'd2;
                            if (keep && fine == 8'd252) begin
                                state          <= IDLE;
                                saturated_high <= 1'b1;
                                done           <= 1'b1;
                            end else if (!keep && result == 8'd0) begin
                                state         <= IDLE;
                                saturated_low <= 1'b1;
                                done          <= 1'b1;
                            end else begin
                                state      <= SETUP;
                                result     <= keep ? fine : result;
                                long_count <= 1'b1;
                            end
                        end else begin
                            bit_index   <= bit_index - 3'd1;
                            fine        <= (keep ? fine : result) | (8'd1 << (bit_index - 3'd1));
                            count_start <= 1'b1;
                        end
                    end

                // Two codes 64 apart
                SETUP: begin
                    fine        <= centre - 8'd32;
                    count_start <= 1'b1;
                    state       <= LOW_CODE;
                end
                LOW_CODE:
                    if (count_done) begin
                        low_deviation <= deviation;
                        fine          <= centre + 8'd32;
                        count_start   <= 1'b1;
                        state         <= HIGH_CODE;
                    end
                HIGH_CODE:
                    if (count_done) begin
                        fine <= locked_fine;
                        // K_DCO is kept at half the count's resolution, so that the fast corner's
                        // 1.9 MHz a code fits 16 bits
                        if (difference < 24'(2 * KDCO_MINIMUM) || difference > 24'(17'h1FFFF)) begin
                            state      <= IDLE;
                            gain_error <= 1'b1;
                            done       <= 1'b1;
                        end else begin
                            state        <= ALPHA_DIVIDE;
                            kdco         <= 16'(difference >>> 1);
                            numerator    <= 32'(ALPHA_NUMERATOR);
                            divide_start <= 1'b1;
                        end
                    end

                // alpha and rho, rounded to nearest by the divider
                ALPHA_DIVIDE:
                    if (divide_done) begin
                        alpha        <= 15'(quotient);
                        numerator    <= 32'(RHO_NUMERATOR);
                        divide_start <= 1'b1;
                        state        <= RHO_DIVIDE;
                    end
                RHO_DIVIDE:
                    if (divide_done) begin
                        rho   <= 11'(quotient);
                        state <= IDLE;
                        done  <= 1'b1;
                    end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
