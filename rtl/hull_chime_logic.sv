`timescale 1ps / 1ps

// Loop logic of hull-chime, clocked by REF.
module hull_chime_logic (
    input  logic        ref_clock,
    input  logic        reset_n,
    input  logic [6:0]  code,
    input  logic [5:0]  count,
    output logic [4:0]  band,
    output logic [7:0]  fine,
    output logic        analog_enable,
    input  logic        register_write,
    input  logic [3:0]  register_address,
    input  logic [15:0] register_write_data,
    output logic [15:0] register_read_data,
    output logic        locked,
    output logic        error
);

    logic        enable;
    logic        preset_mode;
    logic        wide_gear;
    logic        start;
    logic [5:0]  divide_ratio;
    logic        divide_ratio_changed;
    logic [4:0]  preset_band;
    logic [7:0]  preset_fine;
    logic [15:0] preset_tdc_gain;
    logic [14:0] preset_alpha;
    logic [10:0] preset_rho;
    logic [11:0] target_fraction;
    logic [9:0]  nominal_step;

    registers register_block (
        .ref_clock, .reset_n,
        .register_write, .register_address, .register_write_data, .register_read_data,
        .enable, .preset_mode, .wide_gear, .start, .divide_ratio, .divide_ratio_changed,
        .preset_band, .preset_fine, .preset_tdc_gain, .preset_alpha, .preset_rho,
        .target_fraction, .nominal_step,
        .locked (1'b0), .error (1'b0), .error_bits (4'd0), .state (4'd0),
        .saturation_seen (1'b0), .wide_gear_active (1'b0),
        .measured_kdco ('0), .measured_tdc_gain ('0), .measured_alpha ('0), .measured_rho ('0),
        .measured_band ('0), .measured_fine ('0), .phase_error ('0),
        .band, .fine
    );

    assign band          = preset_band;
    assign fine          = preset_fine;
    assign analog_enable = enable;
    assign locked        = 1'b0;
    assign error         = 1'b0;

endmodule
