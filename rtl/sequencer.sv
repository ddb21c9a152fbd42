`timescale 1ps / 1ps

// Start-up sequencer. From cold it enables the analog blocks, waits for the bias, searches the
// band, measures the DCO gain, learns g with the LMS and closes the loop, first in the wide gear.
// A code that saturates steps the band one toward that rail and repeats only the gain
// measurement, a second saturation without lock in between is a band error, and a loss of lock
// without saturation reruns the LMS. Every error state holds the codes and never reports lock.
// A restart (start, a fresh enable or an accepted divide ratio) sends every calibration block
// back to idle first, so nothing the old run counted or finished reaches the new one.
module sequencer #(
    parameter int BIAS_CYCLES = 50,
    parameter int WIDE_GEAR_CYCLES = 64,
    parameter int ACQUISITION_TIMEOUT = 512,
    parameter int LMS_DRIFT_SCALE = 5,
    parameter int LMS_OFFSET_MAX = 64
) (
    input  logic        ref_clock,
    input  logic        reset_n,

    // control
    input  logic        enable,
    input  logic        preset_mode,
    input  logic        wide_gear,
    input  logic        start,
    input  logic        divide_ratio_changed,
    input  logic [4:0]  preset_band,
    input  logic [7:0]  preset_fine,
    input  logic [15:0] preset_tdc_gain,
    input  logic [14:0] preset_alpha,
    input  logic [10:0] preset_rho,
    input  logic [15:0] nominal_gain,

    // calibration blocks
    output logic        calibration_abort,
    output logic        search_active,
    output logic        gain_active,

    // band search
    output logic        search_start,
    input  logic        search_done,
    input  logic [4:0]  search_band,
    input  logic [7:0]  search_fine,
    input  logic        search_error,

    // gain calibration
    output logic        gain_start,
    input  logic        gain_done,
    input  logic [7:0]  gain_fine,
    input  logic        gain_saturated_high,
    input  logic        gain_saturated_low,
    input  logic        gain_error,
    input  logic [7:0]  gain_locked_fine,
    input  logic [14:0] gain_alpha,
    input  logic [10:0] gain_rho,

    // LMS
    output logic        lms_start,
    output logic [15:0] lms_initial_gain,
    input  logic        lms_done,
    input  logic [15:0] lms_gain,
    input  logic        lms_error,

    // loop filter and lock detector
    output logic        loop_run,
    output logic        loop_wide_gear,
    output logic [7:0]  loop_initial_fine,
    output logic [15:0] tdc_gain,
    output logic [14:0] alpha,
    output logic [10:0] rho,
    input  logic [7:0]  loop_fine,
    input  logic        loop_fine_high,
    input  logic        loop_fine_low,
    output logic        lock_enable,
    output logic        lock_qualify,
    input  logic        lock_locked,
    input  logic        lock_lost,
    input  logic        lock_saturated_high,
    input  logic        lock_saturated_low,

    // outputs and status
    output logic [4:0]  band,
    output logic [7:0]  fine,
    output logic        analog_enable,
    output logic        locked,
    output logic        error,
    output logic [3:0]  error_bits,
    output logic [3:0]  state_code,
    output logic        saturation_seen,
    output logic [4:0]  calibrated_band,
    output logic [7:0]  calibrated_fine
);

    typedef enum logic [3:0] {
        IDLE        = 4'd0,
        BIAS_WAIT   = 4'd1,
        BAND_SEARCH = 4'd2,
        GAIN_CAL    = 4'd3,
        LMS         = 4'd4,
        ACQUIRE     = 4'd5,
        TRACK       = 4'd6,
        FAILED      = 4'd7
    } sequence_state_t;

    sequence_state_t state;
    logic [4:0]      band_current;
    logic [7:0]      held_fine;
    logic [9:0]      cycle_count;
    logic            lms_after_gain;
    logic            band_error;
    logic            gain_calibration_error;
    logic            lms_calibration_error;
    logic            acquisition_error;

    assign error_bits      = {acquisition_error, lms_calibration_error, gain_calibration_error,
                              band_error};
    assign error           = |error_bits;
    assign state_code      = state;
    assign loop_run        = state == ACQUIRE || state == TRACK;
    assign loop_wide_gear  = wide_gear && state == ACQUIRE
                          && cycle_count < 10'(WIDE_GEAR_CYCLES);
    assign lock_enable     = loop_run;
    assign lock_qualify    = state == TRACK || (state == ACQUIRE && !loop_wide_gear
                                                && cycle_count >= 10'd2);
    assign locked          = lock_locked && state == TRACK;
    assign analog_enable   = state != IDLE;

    // Restart of every calibration block, in the same cycle as the sequencer's own
    assign calibration_abort = !enable || start || divide_ratio_changed || state == IDLE;
    assign search_active     = state == BAND_SEARCH;
    assign gain_active       = state == GAIN_CAL;

    // Codes to the DCO
    always_comb begin
        case (state)
            BAND_SEARCH: begin
                band = search_band;
                fine = search_fine;
            end
            GAIN_CAL: begin
                band = band_current;
                fine = gain_fine;
            end
            LMS, FAILED: begin
                band = band_current;
                fine = held_fine;
            end
            ACQUIRE, TRACK: begin
                band = band_current;
                fine = loop_fine;
            end
            default: begin
                band = preset_band;
                fine = preset_fine;
            end
        endcase
    end

    // Off-frequency code for the LMS. alpha is Kp / (K_DCO * T_ref) with eight fractional bits, so
    // alpha * 5 / 1024 codes move the DCO by 1.25 * Kp, about 0.1 cycle a reference period, at
    // any K_DCO. A fixed offset swept too few places of the TDC window at some corners.
    function automatic logic [7:0] offset_code(input logic [7:0] centre, input logic [14:0] gain);
        logic [17:0] scaled;
        logic [7:0]  offset;
        scaled = 18'(gain) * 18'(LMS_DRIFT_SCALE) + 18'd512;
        offset = 8'(scaled >> 10);
        if (offset > 8'(LMS_OFFSET_MAX))
            offset = 8'(LMS_OFFSET_MAX);
        else if (offset == 8'd0)
            offset = 8'd1;
        return centre <= 8'd255 - offset ? centre + offset : centre - offset;
    endfunction

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            state                  <= IDLE;
            band_current           <= '0;
            held_fine              <= '0;
            cycle_count            <= '0;
            lms_after_gain         <= 1'b0;
            band_error             <= 1'b0;
            gain_calibration_error <= 1'b0;
            lms_calibration_error  <= 1'b0;
            acquisition_error      <= 1'b0;
            saturation_seen        <= 1'b0;
            calibrated_band        <= '0;
            calibrated_fine        <= '0;
            search_start           <= 1'b0;
            gain_start             <= 1'b0;
            lms_start              <= 1'b0;
            lms_initial_gain       <= '0;
            loop_initial_fine      <= '0;
            tdc_gain               <= '0;
            alpha                  <= '0;
            rho                    <= '0;
        end else begin
            search_start <= 1'b0;
            gain_start   <= 1'b0;
            lms_start    <= 1'b0;
            cycle_count  <= cycle_count == '1 ? cycle_count : cycle_count + 10'd1;

            if (!enable) begin
                state <= IDLE;

            // A new sequence clears the errors and the saturation history
            end else if (start || state == IDLE) begin
                band_error             <= 1'b0;
                gain_calibration_error <= 1'b0;
                lms_calibration_error  <= 1'b0;
                acquisition_error      <= 1'b0;
                saturation_seen        <= 1'b0;
                lms_after_gain         <= 1'b0;
                cycle_count            <= '0;
                if (preset_mode) begin
                    state             <= ACQUIRE;
                    band_current      <= preset_band;
                    loop_initial_fine <= preset_fine;
                    tdc_gain          <= preset_tdc_gain;
                    alpha             <= preset_alpha;
                    rho               <= preset_rho;
                end else begin
                    state <= BIAS_WAIT;
                end

            // The bias wait runs on, because the DCO may not oscillate yet
            end else if (divide_ratio_changed && state != BIAS_WAIT) begin
                band_error             <= 1'b0;
                gain_calibration_error <= 1'b0;
                lms_calibration_error  <= 1'b0;
                acquisition_error      <= 1'b0;
                saturation_seen        <= 1'b0;
                state                  <= BAND_SEARCH;
                search_start           <= 1'b1;

            end else begin
                case (state)
                    BIAS_WAIT:
                        if (cycle_count >= 10'(BIAS_CYCLES - 1)) begin
                            state        <= BAND_SEARCH;
                            search_start <= 1'b1;
                        end

                    BAND_SEARCH:
                        if (search_done) begin
                            band_current <= search_band;
                            if (search_error) begin
                                state      <= FAILED;
                                held_fine  <= fine;
                                band_error <= 1'b1;
                            end else begin
                                state          <= GAIN_CAL;
                                gain_start     <= 1'b1;
                                lms_after_gain <= 1'b1;
                                tdc_gain       <= nominal_gain;
                            end
                        end

                    GAIN_CAL:
                        if (gain_done) begin
                            if (gain_saturated_high || gain_saturated_low) begin
                                step_band(gain_saturated_high);
                            end else if (gain_error) begin
                                state                  <= FAILED;
                                held_fine              <= fine;
                                gain_calibration_error <= 1'b1;
                            end else begin
                                alpha             <= gain_alpha;
                                rho               <= gain_rho;
                                loop_initial_fine <= gain_locked_fine;
                                calibrated_band   <= band_current;
                                calibrated_fine   <= gain_locked_fine;
                                cycle_count       <= '0;
                                if (lms_after_gain) begin
                                    state            <= LMS;
                                    lms_after_gain   <= 1'b0;
                                    held_fine        <= offset_code(gain_locked_fine, gain_alpha);
                                    lms_initial_gain <= nominal_gain;
                                    lms_start        <= 1'b1;
                                end else begin
                                    state <= ACQUIRE;
                                end
                            end
                        end

                    LMS:
                        if (lms_done) begin
                            if (lms_error) begin
                                state                 <= FAILED;
                                lms_calibration_error <= 1'b1;
                            end else begin
                                state       <= ACQUIRE;
                                tdc_gain    <= lms_gain;
                                cycle_count <= '0;
                            end
                        end

                    ACQUIRE:
                        if (lock_saturated_high || lock_saturated_low) begin
                            step_band(lock_saturated_high);
                        end else if (lock_locked) begin
                            state           <= TRACK;
                            saturation_seen <= 1'b0;
                        end else if (cycle_count >= 10'(ACQUISITION_TIMEOUT - 1)) begin
                            state             <= FAILED;
                            held_fine         <= fine;
                            acquisition_error <= 1'b1;
                        end

                    TRACK:
                        if (lock_lost) begin
                            if (loop_fine_high || loop_fine_low) begin
                                step_band(loop_fine_high);
                            end else begin
                                state             <= LMS;
                                held_fine         <= offset_code(loop_fine, alpha);
                                loop_initial_fine <= loop_fine;
                                lms_initial_gain  <= tdc_gain;
                                lms_start         <= 1'b1;
                                cycle_count       <= '0;
                            end
                        end

                    default: ;
                endcase
            end
        end
    end

    // One band toward the rail where the code saturated, then the gain measurement again. The
    // LMS still follows if it has not run since the band search, because g is not learnt yet.
    task automatic step_band(input logic upward);
        if (saturation_seen || (upward && band_current == 5'd31)
                            || (!upward && band_current == 5'd0)) begin
            state      <= FAILED;
            held_fine  <= fine;
            band_error <= 1'b1;
        end else begin
            state           <= GAIN_CAL;
            band_current    <= upward ? band_current + 5'd1 : band_current - 5'd1;
            saturation_seen <= 1'b1;
            gain_start      <= 1'b1;
        end
    endtask

endmodule
