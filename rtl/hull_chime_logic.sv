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

    // Registers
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
    logic [3:0]  error_bits;
    logic [3:0]  state_code;
    logic        saturation_seen;
    logic [4:0]  calibrated_band;
    logic [7:0]  calibrated_fine;
    logic        calibration_abort;
    logic        search_active;
    logic        gain_active;

    // Samples
    logic [6:0]  code_sample;
    logic [5:0]  cycles_sample;
    logic        sample_valid;
    logic [15:0] nominal_gain;

    // Calibration
    logic               search_start;
    logic               search_done;
    logic [4:0]         search_band;
    logic [7:0]         search_fine;
    logic               search_error;
    logic               search_count_start;
    logic               gain_start;
    logic               gain_done;
    logic [7:0]         gain_fine;
    logic               gain_saturated_high;
    logic               gain_saturated_low;
    logic               gain_error;
    logic [7:0]         gain_locked_fine;
    logic [15:0]        gain_kdco;
    logic [14:0]        gain_alpha;
    logic [10:0]        gain_rho;
    logic               gain_count_start;
    logic               gain_long_count;
    logic               count_done;
    logic signed [22:0] count_deviation;
    logic               lms_start;
    logic [15:0]        lms_initial_gain;
    logic               lms_done;
    logic [15:0]        lms_gain;
    logic               lms_error;

    // Loop
    logic               loop_run;
    logic               loop_wide_gear;
    logic [7:0]         loop_initial_fine;
    logic [15:0]        tdc_gain;
    logic [14:0]        alpha;
    logic [10:0]        rho;
    logic [7:0]         loop_fine;
    logic signed [17:0] phase_error;
    logic               loop_fine_high;
    logic               loop_fine_low;
    logic               lock_enable;
    logic               lock_qualify;
    logic               lock_locked;
    logic               lock_lost;
    logic               lock_saturated_high;
    logic               lock_saturated_low;
    logic signed [15:0] phase_error_read;

    registers register_block (
        .ref_clock, .reset_n,
        .register_write, .register_address, .register_write_data, .register_read_data,
        .enable, .preset_mode, .wide_gear, .start, .divide_ratio, .divide_ratio_changed,
        .preset_band, .preset_fine, .preset_tdc_gain, .preset_alpha, .preset_rho,
        .target_fraction, .nominal_step,
        .locked, .error, .error_bits,
        .state             (state_code),
        .saturation_seen,
        .wide_gear_active  (loop_wide_gear),
        .measured_kdco     (gain_kdco),
        .measured_tdc_gain (lms_gain),
        .measured_alpha    (gain_alpha),
        .measured_rho      (gain_rho),
        .measured_band     (calibrated_band),
        .measured_fine     (calibrated_fine),
        .phase_error       (phase_error_read),
        .band, .fine
    );

    phase_sampler sampler (
        .ref_clock, .reset_n, .code, .count, .code_sample, .cycles_sample, .sample_valid
    );

    // g_nom = N times the nominal step, UQ0.20 to UQ0.16
    assign nominal_gain = 16'((16'(divide_ratio) * 16'(nominal_step)) >> 4);

    // A count starts only for the block that the sequencer is running
    frequency_counter counter (
        .ref_clock, .reset_n,
        .abort         (calibration_abort),
        .start         ((search_count_start && search_active) || (gain_count_start && gain_active)),
        .long_count    (gain_long_count && gain_active),
        .divide_ratio,
        .tdc_gain      (nominal_gain),
        .code_sample, .cycles_sample,
        .done          (count_done),
        .deviation     (count_deviation)
    );

    band_search search (
        .ref_clock, .reset_n,
        .abort       (calibration_abort),
        .start       (search_start),
        .band        (search_band),
        .fine        (search_fine),
        .done        (search_done),
        .band_error  (search_error),
        .count_start (search_count_start),
        .count_done,
        .deviation   (count_deviation)
    );

    gain_cal gain (
        .ref_clock, .reset_n,
        .abort          (calibration_abort),
        .start          (gain_start),
        .fine           (gain_fine),
        .done           (gain_done),
        .saturated_high (gain_saturated_high),
        .saturated_low  (gain_saturated_low),
        .gain_error,
        .locked_fine    (gain_locked_fine),
        .kdco           (gain_kdco),
        .alpha          (gain_alpha),
        .rho            (gain_rho),
        .count_start    (gain_count_start),
        .long_count     (gain_long_count),
        .count_done,
        .deviation      (count_deviation)
    );

    lms_cal lms (
        .ref_clock, .reset_n,
        .abort        (calibration_abort),
        .start        (lms_start),
        .initial_gain (lms_initial_gain),
        .nominal_gain,
        .code_sample, .cycles_sample,
        .tdc_gain     (lms_gain),
        .done         (lms_done),
        .lms_error
    );

    loop_filter filter (
        .ref_clock, .reset_n,
        .run             (loop_run),
        .wide_gear       (loop_wide_gear),
        .code_sample, .cycles_sample,
        .divide_ratio,
        .tdc_gain,
        .alpha, .rho,
        .target_fraction,
        .initial_fine    (loop_initial_fine),
        .fine            (loop_fine),
        .phase_error,
        .saturated_high  (loop_fine_high),
        .saturated_low   (loop_fine_low)
    );

    lock_detect lock (
        .ref_clock, .reset_n,
        .enable         (lock_enable),
        .qualify        (lock_qualify),
        .phase_error,
        .fine_high      (loop_fine_high),
        .fine_low       (loop_fine_low),
        .locked         (lock_locked),
        .lock_lost,
        .saturated_high (lock_saturated_high),
        .saturated_low  (lock_saturated_low)
    );

    sequencer control (
        .ref_clock, .reset_n,
        .enable, .preset_mode, .wide_gear, .start, .divide_ratio_changed,
        .preset_band, .preset_fine, .preset_tdc_gain, .preset_alpha, .preset_rho,
        .nominal_gain,
        .calibration_abort, .search_active, .gain_active,
        .search_start, .search_done, .search_band, .search_fine, .search_error,
        .gain_start, .gain_done, .gain_fine, .gain_saturated_high, .gain_saturated_low,
        .gain_error, .gain_locked_fine, .gain_alpha, .gain_rho,
        .lms_start, .lms_initial_gain, .lms_done, .lms_gain, .lms_error,
        .loop_run, .loop_wide_gear, .loop_initial_fine, .tdc_gain, .alpha, .rho,
        .loop_fine, .loop_fine_high, .loop_fine_low,
        .lock_enable, .lock_qualify, .lock_locked, .lock_lost,
        .lock_saturated_high, .lock_saturated_low,
        .band, .fine, .analog_enable, .locked, .error, .error_bits, .state_code,
        .saturation_seen, .calibrated_band, .calibrated_fine
    );

    // Phase error for reading, Q5.10
    assign phase_error_read = 16'(phase_error >>> 2);

endmodule
