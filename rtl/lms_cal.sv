`timescale 1ps / 1ps

// LMS calibration of the TDC gain g. The DCO is held off frequency with the loop open, so its
// phase advances by the same amount every period and the fraction sweeps whole periods. The
// phase increment C - g * CODE then differs from its mean only where g is wrong, in proportion
// to the step of CODE, and the LMS moves g by that product until the increments are even.
module lms_cal #(
    parameter int CYCLES = 400,
    parameter int SETTLE = 3
) (
    input  logic        ref_clock,
    input  logic        reset_n,
    input  logic        abort,
    input  logic        start,
    input  logic [15:0] initial_gain,
    input  logic [15:0] nominal_gain,
    input  logic [6:0]  code_sample,
    input  logic [5:0]  cycles_sample,
    output logic [15:0] tdc_gain,
    output logic        done,
    output logic        lms_error
);

    localparam int PHASE_FRAC = 12;
    localparam int GAIN_EXTRA = 8;

    logic [8:0]                    step;
    logic                          running;
    logic                          primed;
    logic [6:0]                    previous_code;
    logic [5:0]                    previous_cycles;
    logic signed [7:0]             code_step;
    logic [5:0]                    cycle_step;
    logic signed [23:0]            gain_product;
    logic signed [20:0]            increment;
    logic signed [20:0]            mean_increment;
    logic signed [20:0]            deviation;
    logic signed [28:0]            correction;
    logic signed [16+GAIN_EXTRA:0] gain_accumulator;
    logic [15:0]                   gain_rounded;

    assign code_step    = $signed({1'b0, code_sample}) - $signed({1'b0, previous_code});
    assign cycle_step   = cycles_sample - previous_cycles;
    assign gain_product = $signed({1'b0, gain_accumulator[16+GAIN_EXTRA-1:GAIN_EXTRA]}) * code_step;
    assign increment    = $signed({3'd0, cycle_step, {PHASE_FRAC{1'b0}}}) - 21'(gain_product >>> 4);
    assign deviation    = increment - mean_increment;
    assign correction   = deviation * code_step;
    assign gain_rounded = 16'((gain_accumulator + (1 <<< (GAIN_EXTRA - 1))) >>> GAIN_EXTRA);

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            step             <= '0;
            running          <= 1'b0;
            primed           <= 1'b0;
            previous_code    <= '0;
            previous_cycles  <= '0;
            mean_increment   <= '0;
            gain_accumulator <= '0;
            tdc_gain         <= '0;
            done             <= 1'b0;
            lms_error        <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                running <= 1'b0;
            end else if (start) begin
                running          <= 1'b1;
                primed           <= 1'b0;
                step             <= '0;
                gain_accumulator <= {1'b0, initial_gain, {GAIN_EXTRA{1'b0}}};
                lms_error        <= 1'b0;
            end else if (running) begin
                step            <= step + 9'd1;
                previous_code   <= code_sample;
                previous_cycles <= cycles_sample;

                // The first increment seeds the mean
                if (step == 9'(SETTLE)) begin
                    primed <= 1'b1;
                end else if (primed && step == 9'(SETTLE + 1)) begin
                    mean_increment <= increment;
                end else if (primed) begin
                    mean_increment   <= mean_increment + (deviation >>> 3);
                    gain_accumulator <= gain_accumulator + (correction >>> 3);
                end

                if (step == 9'(SETTLE + CYCLES)) begin
                    running   <= 1'b0;
                    done      <= 1'b1;
                    tdc_gain  <= gain_rounded;
                    lms_error <= gain_rounded < nominal_gain - (nominal_gain >> 2)
                              || gain_rounded > nominal_gain + (nominal_gain >> 2)
                                                             + (nominal_gain >> 3);
                end
            end
        end
    end

endmodule
