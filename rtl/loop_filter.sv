`timescale 1ps / 1ps

// Phase detector, PI filter and fine-code sigma-delta of the loop. The samples of cycle k
// belong to the reference edge before, and FINE is registered at the end of cycle k, so the
// loop has two reference cycles of latency. When run rises, the reference accumulator is loaded
// from the measured phase less the target, so the first error is g * CODE - target, a fraction
// of a cycle, and the integrator starts from initial_fine.
module loop_filter #(
    parameter int TDC_GAIN_FRAC = 16,
    parameter int PHASE_FRAC = 12,
    parameter int ALPHA_WIDTH = 15,
    parameter int ALPHA_FRAC = 8,
    parameter int RHO_WIDTH = 11,
    parameter int RHO_FRAC = 8,
    parameter int INTEGRATOR_FRAC = 16,
    localparam int PHASE_WIDTH = 6 + PHASE_FRAC
) (
    input  logic                          ref_clock,
    input  logic                          reset_n,
    input  logic                          run,
    input  logic                          wide_gear,
    input  logic [6:0]                    code_sample,
    input  logic [5:0]                    cycles_sample,
    input  logic [5:0]                    divide_ratio,
    input  logic [TDC_GAIN_FRAC-1:0]      tdc_gain,
    input  logic [ALPHA_WIDTH-1:0]        alpha,
    input  logic [RHO_WIDTH-1:0]          rho,
    input  logic [PHASE_FRAC-1:0]         target_fraction,
    input  logic [7:0]                    initial_fine,
    output logic [7:0]                    fine,
    output logic signed [PHASE_WIDTH-1:0] phase_error,
    output logic                          saturated_high,
    output logic                          saturated_low
);

    localparam int FINE_FRAC = 4;
    localparam int INTEGRATOR_WIDTH = 10 + INTEGRATOR_FRAC;
    localparam int SUM_WIDTH = INTEGRATOR_WIDTH + 8;
    localparam int FILTER_FRAC = 10;
    localparam int FILTER_WIDTH = 4 + FILTER_FRAC;
    localparam int PROPORTIONAL_SHIFT = FILTER_FRAC + ALPHA_FRAC - INTEGRATOR_FRAC;
    localparam int INCREMENT_SHIFT = FILTER_FRAC + RHO_FRAC - INTEGRATOR_FRAC;

    localparam logic signed [SUM_WIDTH-1:0] FINE_MAX = SUM_WIDTH'(255) <<< INTEGRATOR_FRAC;

    // Measured phase, modulo 64 cycles
    logic [TDC_GAIN_FRAC+6:0] tdc_product;
    logic [PHASE_WIDTH-1:0]   tdc_phase;
    logic [PHASE_WIDTH-1:0]   count_phase;
    logic [PHASE_WIDTH-1:0]   measured_phase;

    assign tdc_product    = tdc_gain * code_sample;
    assign tdc_phase      = PHASE_WIDTH'(tdc_product >> (TDC_GAIN_FRAC - PHASE_FRAC));
    assign count_phase    = {cycles_sample, {PHASE_FRAC{1'b0}}};
    assign measured_phase = count_phase - tdc_phase;

    // Reference phase and error
    logic                          closed;
    logic [PHASE_WIDTH-1:0]        reference_phase;
    logic [PHASE_WIDTH-1:0]        reference_now;
    logic signed [PHASE_WIDTH-1:0] error_now;

    assign reference_now = closed ? reference_phase
                                  : count_phase - PHASE_WIDTH'(target_fraction);
    assign error_now     = $signed(reference_now - measured_phase);

    // The filter sees the error limited to +-8 cycles with 10 fractional bits, because a larger
    // error drives the code to a rail anyway and the products stay small.
    logic signed [PHASE_WIDTH-1:0]  error_scaled;
    logic signed [FILTER_WIDTH-1:0] filter_error;

    assign error_scaled = error_now >>> (PHASE_FRAC - FILTER_FRAC);

    always_comb begin
        if (error_scaled > $signed(PHASE_WIDTH'((8 << FILTER_FRAC) - 1)))
            filter_error = FILTER_WIDTH'((8 << FILTER_FRAC) - 1);
        else if (error_scaled < -$signed(PHASE_WIDTH'(8 << FILTER_FRAC)))
            filter_error = -FILTER_WIDTH'(8 << FILTER_FRAC);
        else
            filter_error = FILTER_WIDTH'(error_scaled);
    end

    // Wide gear: alpha times 2 and rho times 4 keep the damping and double the natural frequency
    logic [ALPHA_WIDTH:0] alpha_geared;
    logic [RHO_WIDTH+1:0] rho_geared;

    assign alpha_geared = wide_gear ? {alpha, 1'b0} : {1'b0, alpha};
    assign rho_geared   = wide_gear ? {rho, 2'b00} : {2'b00, rho};

    // PI terms in fine-code units
    logic signed [FILTER_WIDTH+ALPHA_WIDTH+1:0] proportional_product;
    logic signed [FILTER_WIDTH+RHO_WIDTH+2:0]   increment_product;
    logic signed [SUM_WIDTH-1:0]                proportional;
    logic signed [SUM_WIDTH-1:0]                increment;

    assign proportional_product = filter_error * $signed({1'b0, alpha_geared});
    assign increment_product    = filter_error * $signed({1'b0, rho_geared});
    assign proportional = SUM_WIDTH'(proportional_product >>> PROPORTIONAL_SHIFT);
    assign increment    = SUM_WIDTH'(increment_product >>> INCREMENT_SHIFT);

    // Integrator with anti-windup
    logic signed [INTEGRATOR_WIDTH-1:0] integrator;
    logic signed [SUM_WIDTH-1:0]        integrator_previous;
    logic signed [SUM_WIDTH-1:0]        integrator_candidate;
    logic signed [SUM_WIDTH-1:0]        integrator_next;
    logic signed [SUM_WIDTH-1:0]        unfrozen_sum;
    logic signed [SUM_WIDTH-1:0]        fine_sum;
    logic                               freeze;

    assign integrator_previous  = closed ? SUM_WIDTH'(integrator)
                                         : SUM_WIDTH'({initial_fine, {INTEGRATOR_FRAC{1'b0}}});
    assign integrator_candidate = integrator_previous + increment;
    assign unfrozen_sum         = integrator_candidate + proportional;

    // The integrator holds while the code sits at a rail and the error pushes it further, so it
    // never winds up past what the DAC can reach and leaves the rail as soon as the error turns.
    assign freeze = (unfrozen_sum > FINE_MAX && increment > 0)
                 || (unfrozen_sum < 0 && increment < 0);

    always_comb begin
        integrator_next = freeze ? integrator_previous : integrator_candidate;
        if (integrator_next > FINE_MAX)
            integrator_next = FINE_MAX;
        else if (integrator_next < 0)
            integrator_next = '0;
    end

    // Fine code with four fractional bits, clamped to the DAC range
    logic [7+FINE_FRAC:0] fine_fraction;
    logic [7+FINE_FRAC:0] fine_in_range;
    logic                 over_range;
    logic                 under_range;

    assign fine_sum      = integrator_next + proportional;
    assign fine_in_range = fine_sum[INTEGRATOR_FRAC+7 -: 8+FINE_FRAC];
    assign over_range    = fine_sum > FINE_MAX;
    assign under_range   = fine_sum < 0;

    always_comb begin
        if (over_range)
            fine_fraction = {8'd255, {FINE_FRAC{1'b0}}};
        else if (under_range)
            fine_fraction = '0;
        else
            fine_fraction = fine_in_range;
    end

    // First-order sigma-delta on the fractional bits
    logic [FINE_FRAC-1:0] residue;
    logic [FINE_FRAC:0]   residue_sum;
    logic [7:0]           fine_register;

    assign residue_sum = residue + fine_fraction[FINE_FRAC-1:0];

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            closed          <= 1'b0;
            reference_phase <= '0;
            integrator      <= '0;
            residue         <= '0;
            fine_register   <= '0;
            phase_error     <= '0;
            saturated_high  <= 1'b0;
            saturated_low   <= 1'b0;
        end else if (!run) begin
            closed          <= 1'b0;
            residue         <= '0;
            phase_error     <= '0;
            saturated_high  <= 1'b0;
            saturated_low   <= 1'b0;
        end else begin
            closed          <= 1'b1;
            reference_phase <= reference_now + {divide_ratio, {PHASE_FRAC{1'b0}}};
            integrator      <= INTEGRATOR_WIDTH'(integrator_next);
            residue         <= residue_sum[FINE_FRAC-1:0];
            fine_register   <= fine_fraction[7+FINE_FRAC:FINE_FRAC] + 8'(residue_sum[FINE_FRAC]);
            phase_error     <= error_now;
            saturated_high  <= over_range;
            saturated_low   <= under_range;
        end
    end

    // The initial code is driven until the first update, so the DCO sees no stale code
    assign fine = closed ? fine_register : initial_fine;

endmodule
