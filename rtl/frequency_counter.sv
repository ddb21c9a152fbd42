`timescale 1ps / 1ps

// Counts the DCO frequency as phase, C - g_nom * CODE, over 8 or 16 reference periods and
// gives its deviation from N cycles a period. A start in the cycle where the DCO code changes
// lets two periods settle first, so the result is ready 4 + periods cycles after the change.
module frequency_counter (
    input  logic               ref_clock,
    input  logic               reset_n,
    input  logic               abort,
    input  logic               start,
    input  logic               long_count,
    input  logic [5:0]         divide_ratio,
    input  logic [15:0]        tdc_gain,
    input  logic [6:0]         code_sample,
    input  logic [5:0]         cycles_sample,
    output logic               done,
    output logic signed [22:0] deviation
);

    localparam int PHASE_FRAC = 12;
    localparam int SETTLE = 2;

    logic [17:0] phase;
    logic [22:0] tdc_product;
    logic [17:0] previous_phase;
    logic [17:0] increment;
    logic [21:0] sum;
    logic [4:0]  step;
    logic [4:0]  periods;
    logic        running;

    assign tdc_product = tdc_gain * code_sample;
    assign phase       = {cycles_sample, {PHASE_FRAC{1'b0}}} - 18'(tdc_product >> 4);
    assign increment   = phase - previous_phase;
    assign periods     = long_count ? 5'd16 : 5'd8;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            running        <= 1'b0;
            done           <= 1'b0;
            step           <= '0;
            sum            <= '0;
            previous_phase <= '0;
            deviation      <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                running <= 1'b0;
            end else if (start) begin
                running <= 1'b1;
                step    <= '0;
                sum     <= '0;
            end else if (running) begin
                step <= step + 5'd1;
                if (step >= 5'(SETTLE))
                    previous_phase <= phase;
                if (step > 5'(SETTLE))
                    sum <= sum + 22'(increment);
                if (step == 5'(SETTLE) + periods) begin
                    running   <= 1'b0;
                    done      <= 1'b1;
                    deviation <= $signed({1'b0, sum + 22'(increment)})
                               - $signed({1'b0, 10'(divide_ratio) * 10'(periods), {PHASE_FRAC{1'b0}}});
                end
            end
        end
    end

endmodule
