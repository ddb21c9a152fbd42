`timescale 1ps / 1ps

// Sampled DCO, counter and TDC around the loop logic. The phase is kept in DCO cycles at each
// rising REF edge. The gated edge is the first DCO edge after the blanking, its count is
// presented before the SAR's code, and both are held until the next reference edge.
module dco_plant #(
    parameter real BASE_FREQUENCY = 1.989e9,
    parameter real BAND_RATIO = 1.028,
    parameter real FINE_GAIN = 1.34e-4,
    parameter real BLANKING = 50.0e-12,
    parameter real PULSE_OFFSET = 40.0e-12,
    parameter real TDC_STEP = 4.7e-12,
    parameter real REF_PERIOD = 10.0e-9
) (
    input  logic       ref_clock,
    input  logic       enable,
    input  logic [4:0] band,
    input  logic [7:0] fine,
    output logic [6:0] code,
    output logic [5:0] count
);

    real phase = 0.3;
    real frequency = 0.0;
    real scale = 1.0;
    real curvature = 0.0;
    real phase_noise = 0.0;
    real phase_kick = 0.0;
    int  seed = 7;

    // Bands evenly spaced in Hz when band_spacing is set, as with switched load segments
    real band_spacing = 0.0;
    real lowest_frequency = 0.0;
    real fine_span = 0.0;
    real bend = 0.0;

    // DCO law; curvature bends K_DCO across the fine range
    function automatic real dco_frequency(input int band_code, input int fine_code);
        real x;
        real u;
        if (band_spacing > 0.0) begin
            // bend 0.32 puts mid-code at 42 % of the fine span, as the DR-2 curve does
            u = real'(fine_code) / 255.0;
            return scale * (lowest_frequency + band_spacing * real'(band_code)
                            + fine_span * (u + bend * u * (u - 1.0)));
        end
        x = real'(fine_code - 128);
        return scale * BASE_FREQUENCY * (BAND_RATIO ** band_code)
             * (1.0 + FINE_GAIN * (x + curvature * x * x / 256.0));
    endfunction

    // Local K_DCO in Hz per code
    function automatic real gain_at(input int band_code, input int fine_code);
        return (dco_frequency(band_code, fine_code + 1) - dco_frequency(band_code, fine_code - 1)) / 2.0;
    endfunction

    // TDC step in DCO periods at the present frequency
    function automatic real tdc_gain();
        return TDC_STEP * frequency;
    endfunction

    initial begin
        code  = '0;
        count = '0;
    end

    always @(posedge ref_clock) begin
        real gated_edge;
        real pulse;
        int  code_value;
        int  cycles;

        #1;
        if (enable) begin
            frequency  = dco_frequency(band, fine);
            gated_edge = $ceil(phase + frequency * BLANKING);
            pulse      = (gated_edge - phase) / frequency;
            code_value = int'($floor((pulse - PULSE_OFFSET) / TDC_STEP + 0.5));
            if (code_value > 127)
                code_value = 127;
            if (code_value < 0)
                code_value = 0;
            cycles = int'(gated_edge - 64.0 * $floor(gated_edge / 64.0));
            phase  = phase + frequency * REF_PERIOD + phase_kick
                   + phase_noise * (real'($dist_uniform(seed, -1000, 1000)) / 1000.0);
            phase_kick = 0.0;
            phase  = phase - 64.0 * $floor(phase / 64.0);
            #400;
            // C = 2R - D, so an odd count has D = 1 and R = (C + 1) / 2
            count = {5'((cycles + (cycles & 1)) / 2), 1'(cycles & 1)};
            #4600;
            code = 7'(code_value);
        end
    end

endmodule
