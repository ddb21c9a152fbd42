`timescale 1ps / 1ps

// Register block of the loop logic. One write per rising ref_clock edge, combinational read.
module registers (
    input  logic        ref_clock,
    input  logic        reset_n,

    input  logic        register_write,
    input  logic [3:0]  register_address,
    input  logic [15:0] register_write_data,
    output logic [15:0] register_read_data,

    // control and settings
    output logic        enable,
    output logic        preset_mode,
    output logic        wide_gear,
    output logic        start,
    output logic [5:0]  divide_ratio,
    output logic        divide_ratio_changed,
    output logic [4:0]  preset_band,
    output logic [7:0]  preset_fine,
    output logic [15:0] preset_tdc_gain,
    output logic [14:0] preset_alpha,
    output logic [10:0] preset_rho,
    output logic [11:0] target_fraction,
    output logic [9:0]  nominal_step,

    // status and measured values
    input  logic        locked,
    input  logic        error,
    input  logic [3:0]  error_bits,
    input  logic [3:0]  state,
    input  logic        saturation_seen,
    input  logic        wide_gear_active,
    input  logic [15:0] measured_kdco,
    input  logic [15:0] measured_tdc_gain,
    input  logic [14:0] measured_alpha,
    input  logic [10:0] measured_rho,
    input  logic [4:0]  measured_band,
    input  logic [7:0]  measured_fine,
    input  logic signed [15:0] phase_error,
    input  logic [4:0]  band,
    input  logic [7:0]  fine
);

    localparam logic [3:0] CONTROL           = 4'h0;
    localparam logic [3:0] DIVIDE_RATIO      = 4'h1;
    localparam logic [3:0] PRESET_CODE       = 4'h2;
    localparam logic [3:0] PRESET_TDC_GAIN   = 4'h3;
    localparam logic [3:0] PRESET_ALPHA      = 4'h4;
    localparam logic [3:0] PRESET_RHO        = 4'h5;
    localparam logic [3:0] TARGET            = 4'h6;
    localparam logic [3:0] NOMINAL_STEP      = 4'h7;
    localparam logic [3:0] STATUS            = 4'h8;
    localparam logic [3:0] MEASURED_KDCO     = 4'h9;
    localparam logic [3:0] MEASURED_TDC_GAIN = 4'hA;
    localparam logic [3:0] MEASURED_ALPHA    = 4'hB;
    localparam logic [3:0] MEASURED_RHO      = 4'hC;
    localparam logic [3:0] MEASURED_CODE     = 4'hD;
    localparam logic [3:0] PHASE_ERROR       = 4'hE;
    localparam logic [3:0] LIVE_CODE         = 4'hF;

    localparam int DIVIDE_RATIO_MIN = 24;
    localparam int DIVIDE_RATIO_MAX = 32;

    logic divide_ratio_refused;
    logic divide_ratio_valid;

    assign divide_ratio_valid = register_write_data >= 16'(DIVIDE_RATIO_MIN)
                             && register_write_data <= 16'(DIVIDE_RATIO_MAX);

    // Writes
    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            enable               <= 1'b0;
            preset_mode          <= 1'b0;
            wide_gear            <= 1'b1;
            start                <= 1'b0;
            divide_ratio         <= 6'd32;
            divide_ratio_changed <= 1'b0;
            divide_ratio_refused <= 1'b0;
            preset_band          <= 5'd16;
            preset_fine          <= 8'd128;
            preset_tdc_gain      <= 16'd986;
            preset_alpha         <= 15'd4758;
            preset_rho           <= 11'd66;
            target_fraction      <= 12'd2703;
            nominal_step         <= 10'd493;
        end else begin
            start                <= 1'b0;
            divide_ratio_changed <= 1'b0;
            if (register_write) begin
                case (register_address)
                    CONTROL: begin
                        enable      <= register_write_data[0];
                        preset_mode <= register_write_data[1];
                        wide_gear   <= register_write_data[2];
                        start       <= register_write_data[3];
                        if (register_write_data[3])
                            divide_ratio_refused <= 1'b0;
                    end
                    DIVIDE_RATIO:
                        if (divide_ratio_valid) begin
                            divide_ratio         <= register_write_data[5:0];
                            divide_ratio_changed <= 1'b1;
                            divide_ratio_refused <= 1'b0;
                        end else begin
                            divide_ratio_refused <= 1'b1;
                        end
                    PRESET_CODE: begin
                        preset_band <= register_write_data[12:8];
                        preset_fine <= register_write_data[7:0];
                    end
                    PRESET_TDC_GAIN: preset_tdc_gain <= register_write_data;
                    PRESET_ALPHA:    preset_alpha    <= register_write_data[14:0];
                    PRESET_RHO:      preset_rho      <= register_write_data[10:0];
                    TARGET:          target_fraction <= register_write_data[11:0];
                    NOMINAL_STEP:    nominal_step    <= register_write_data[9:0];
                    default: ;
                endcase
            end
        end
    end

    // Reads
    always_comb begin
        case (register_address)
            CONTROL:           register_read_data = {13'd0, wide_gear, preset_mode, enable};
            DIVIDE_RATIO:      register_read_data = {10'd0, divide_ratio};
            PRESET_CODE:       register_read_data = {3'd0, preset_band, preset_fine};
            PRESET_TDC_GAIN:   register_read_data = preset_tdc_gain;
            PRESET_ALPHA:      register_read_data = {1'b0, preset_alpha};
            PRESET_RHO:        register_read_data = {5'd0, preset_rho};
            TARGET:            register_read_data = {4'd0, target_fraction};
            NOMINAL_STEP:      register_read_data = {6'd0, nominal_step};
            STATUS:            register_read_data = {2'd0, wide_gear_active, saturation_seen, state,
                                                     1'b0, divide_ratio_refused, error_bits,
                                                     error, locked};
            MEASURED_KDCO:     register_read_data = measured_kdco;
            MEASURED_TDC_GAIN: register_read_data = measured_tdc_gain;
            MEASURED_ALPHA:    register_read_data = {1'b0, measured_alpha};
            MEASURED_RHO:      register_read_data = {5'd0, measured_rho};
            MEASURED_CODE:     register_read_data = {3'd0, measured_band, measured_fine};
            PHASE_ERROR:       register_read_data = phase_error;
            LIVE_CODE:         register_read_data = {3'd0, band, fine};
            default:           register_read_data = '0;
        endcase
    end

endmodule
