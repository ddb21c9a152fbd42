`timescale 1ps / 1ps

// hull_chime_logic as ngspice d_cosim runs it (Icarus through ivlng).
//
// d_cosim maps element k of each SPICE vector to the port bit that Icarus lists k-th from
// the most significant end, so the vectors are declared [0:n] and element k is bit k:
//   digital_in  [REF RESETN CODE0..CODE6 COUNT0..COUNT5]
//   digital_out [BAND0..BAND4 FINE0..FINE7 EN LOCKED ERROR]
//
// Settings come from plusargs in sim_args, each defaulting to the define of the same name in
// capitals with a LOGIC_ prefix (iverilog -DLOGIC_ALPHA=...):
//   +divide_ratio +tdc_step (UQ0.16) +alpha (UQ7.8) +rho (UQ3.8) +target_fraction (UQ0.12)
//   +preset_band +preset_fine +nominal_step (UQ0.20)
// and the flags +calibrate (cold calibration instead of preset mode), +wide_gear and
// +phase_log, which writes the phase error each cycle into loop_phase.txt in the run folder.
// A plusarg can't carry a path, because ngspice evaluates any text after '=' in a .model line.

`ifndef LOGIC_DIVIDE_RATIO
`define LOGIC_DIVIDE_RATIO 32
`endif
`ifndef LOGIC_TDC_STEP
`define LOGIC_TDC_STEP 986
`endif
`ifndef LOGIC_ALPHA
`define LOGIC_ALPHA 4758
`endif
`ifndef LOGIC_RHO
`define LOGIC_RHO 66
`endif
`ifndef LOGIC_TARGET_FRACTION
`define LOGIC_TARGET_FRACTION 2703
`endif
`ifndef LOGIC_PRESET_BAND
`define LOGIC_PRESET_BAND 16
`endif
`ifndef LOGIC_PRESET_FINE
`define LOGIC_PRESET_FINE 128
`endif
`ifndef LOGIC_NOMINAL_STEP
`define LOGIC_NOMINAL_STEP 493
`endif

module hull_chime_cosim (
    input  logic [0:14] digital_in,
    output logic [0:15] digital_out
);

    logic [5:0]  divide_ratio;
    logic [15:0] tdc_step;
    logic [14:0] alpha;
    logic [10:0] rho;
    logic [11:0] target_fraction;
    logic [4:0]  preset_band;
    logic [7:0]  preset_fine;
    logic [9:0]  nominal_step;
    logic        calibrate;
    logic        wide_gear;

    logic        ref_clock;
    logic        reset_n;
    logic [6:0]  code;
    logic [5:0]  count;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        analog_enable;
    logic [15:0] register_read_data;
    logic        locked;
    logic        error;

    // Settings
    integer setting;
    integer phase_log;

    initial begin
        divide_ratio    = `LOGIC_DIVIDE_RATIO;
        tdc_step        = `LOGIC_TDC_STEP;
        alpha           = `LOGIC_ALPHA;
        rho             = `LOGIC_RHO;
        target_fraction = `LOGIC_TARGET_FRACTION;
        preset_band     = `LOGIC_PRESET_BAND;
        preset_fine     = `LOGIC_PRESET_FINE;
        nominal_step    = `LOGIC_NOMINAL_STEP;
        if ($value$plusargs("divide_ratio=%d", setting))    divide_ratio    = setting;
        if ($value$plusargs("tdc_step=%d", setting))        tdc_step        = setting;
        if ($value$plusargs("alpha=%d", setting))           alpha           = setting;
        if ($value$plusargs("rho=%d", setting))             rho             = setting;
        if ($value$plusargs("target_fraction=%d", setting)) target_fraction = setting;
        if ($value$plusargs("preset_band=%d", setting))     preset_band     = setting;
        if ($value$plusargs("preset_fine=%d", setting))     preset_fine     = setting;
        if ($value$plusargs("nominal_step=%d", setting))    nominal_step    = setting;
        calibrate = $test$plusargs("calibrate");
        wide_gear = $test$plusargs("wide_gear");
        phase_log = 0;
        if ($test$plusargs("phase_log"))
            phase_log = $fopen("loop_phase.txt", "w");
        $display("hull_chime_cosim: N %0d g %0d alpha %0d rho %0d target %0d band %0d fine %0d %s",
                 divide_ratio, tdc_step, alpha, rho, target_fraction, preset_band, preset_fine,
                 calibrate ? "calibrate" : "preset");
    end

    // Port mapping
    assign ref_clock = digital_in[0];
    assign reset_n   = digital_in[1];
    assign code      = {digital_in[8], digital_in[7], digital_in[6], digital_in[5],
                        digital_in[4], digital_in[3], digital_in[2]};
    assign count     = {digital_in[14], digital_in[13], digital_in[12], digital_in[11],
                        digital_in[10], digital_in[9]};

    assign digital_out = {band[0], band[1], band[2], band[3], band[4],
                          fine[0], fine[1], fine[2], fine[3], fine[4], fine[5], fine[6], fine[7],
                          analog_enable, locked, error};

    hull_chime_logic logic_top (
        .ref_clock, .reset_n, .code, .count,
        .band, .fine, .analog_enable,
        .register_write      (1'b0),
        .register_address    (4'h0),
        .register_write_data (16'h0000),
        .register_read_data,
        .locked, .error
    );

    // The settings stand in for register writes made before reset is released: they are
    // forced while reset is low and released with it, and the registers keep them. Bus
    // writes would cost a reference cycle each of the transistor run. Icarus warns that a
    // forced value is evaluated only once, which is what is meant here.
    task automatic apply_settings();
        force logic_top.register_block.enable          = 1'b1;
        force logic_top.register_block.preset_mode     = !calibrate;
        force logic_top.register_block.wide_gear       = wide_gear;
        force logic_top.register_block.divide_ratio    = divide_ratio;
        force logic_top.register_block.preset_band     = preset_band;
        force logic_top.register_block.preset_fine     = preset_fine;
        force logic_top.register_block.preset_tdc_gain = tdc_step;
        force logic_top.register_block.preset_alpha    = alpha;
        force logic_top.register_block.preset_rho      = rho;
        force logic_top.register_block.target_fraction = target_fraction;
        force logic_top.register_block.nominal_step    = nominal_step;
    endtask

    task automatic keep_settings();
        release logic_top.register_block.enable;
        release logic_top.register_block.preset_mode;
        release logic_top.register_block.wide_gear;
        release logic_top.register_block.divide_ratio;
        release logic_top.register_block.preset_band;
        release logic_top.register_block.preset_fine;
        release logic_top.register_block.preset_tdc_gain;
        release logic_top.register_block.preset_alpha;
        release logic_top.register_block.preset_rho;
        release logic_top.register_block.target_fraction;
        release logic_top.register_block.nominal_step;
    endtask

    initial begin
        #0;
        if (reset_n !== 1'b1)
            apply_settings();
    end

    always @(negedge reset_n)
        apply_settings();

    always @(posedge reset_n)
        keep_settings();

    // Phase log, one line per rising REF edge
    always @(posedge ref_clock)
        if (phase_log != 0)
            $fdisplay(phase_log, "%0d %0d %0d %0d %0d %0d", $time, reset_n,
                      logic_top.filter.phase_error, fine, logic_top.filter.fine_fraction,
                      logic_top.control.state);

endmodule
