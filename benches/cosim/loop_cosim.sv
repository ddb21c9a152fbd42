`timescale 1ps / 1ps

// Loop logic as ngspice d_cosim runs it (Icarus through ivlng).
//
// d_cosim maps element k of each SPICE vector to the port bit that Icarus lists k-th from
// the most significant end, so the vectors are declared [0:n] and element k is bit k:
//   digital_in  [REF RESETN CODE0..CODE6 COUNT0..COUNT5]
//   digital_out [BAND0..BAND4 FINE0..FINE7]
//
// Settings come from plusargs in sim_args, each defaulting to the define of the same
// name in capitals with a LOOP_ prefix (iverilog -DLOOP_ALPHA=...):
//   +divide_ratio +tdc_step (UQ0.16) +alpha (UQ7.8) +rho (UQ3.8) +target_fraction (UQ0.12)
//   +preset_band +preset_fine, and +phase_log to write the phase error each cycle into
//   loop_phase.txt in the run folder. The name is fixed because ngspice evaluates any text
//   after '=' in a .model line as an expression, so a path can't be passed that way.

`ifndef LOOP_DIVIDE_RATIO
`define LOOP_DIVIDE_RATIO 32
`endif
`ifndef LOOP_TDC_STEP
`define LOOP_TDC_STEP 986
`endif
`ifndef LOOP_ALPHA
`define LOOP_ALPHA 5388
`endif
`ifndef LOOP_RHO
`define LOOP_RHO 85
`endif
`ifndef LOOP_TARGET_FRACTION
`define LOOP_TARGET_FRACTION 2703
`endif
`ifndef LOOP_PRESET_BAND
`define LOOP_PRESET_BAND 16
`endif
`ifndef LOOP_PRESET_FINE
`define LOOP_PRESET_FINE 128
`endif

module loop_cosim (
    input  logic [0:14] digital_in,
    output logic [0:12] digital_out
);

    logic [5:0]  divide_ratio;
    logic [15:0] tdc_step;
    logic [14:0] alpha;
    logic [10:0] rho;
    logic [11:0] target_fraction;
    logic [4:0]  preset_band;
    logic [7:0]  preset_fine;

    logic        ref_clock;
    logic        reset_n;
    logic [6:0]  code;
    logic [5:0]  count;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic signed [17:0] phase_error;

    // Settings
    integer setting;
    integer phase_log;

    initial begin
        divide_ratio    = `LOOP_DIVIDE_RATIO;
        tdc_step        = `LOOP_TDC_STEP;
        alpha           = `LOOP_ALPHA;
        rho             = `LOOP_RHO;
        target_fraction = `LOOP_TARGET_FRACTION;
        preset_band     = `LOOP_PRESET_BAND;
        preset_fine     = `LOOP_PRESET_FINE;
        if ($value$plusargs("divide_ratio=%d", setting))    divide_ratio    = setting;
        if ($value$plusargs("tdc_step=%d", setting))        tdc_step        = setting;
        if ($value$plusargs("alpha=%d", setting))           alpha           = setting;
        if ($value$plusargs("rho=%d", setting))             rho             = setting;
        if ($value$plusargs("target_fraction=%d", setting)) target_fraction = setting;
        if ($value$plusargs("preset_band=%d", setting))     preset_band     = setting;
        if ($value$plusargs("preset_fine=%d", setting))     preset_fine     = setting;
        phase_log = 0;
        if ($test$plusargs("phase_log"))
            phase_log = $fopen("loop_phase.txt", "w");
        $display("loop_cosim: N %0d g %0d alpha %0d rho %0d target %0d band %0d fine %0d",
                 divide_ratio, tdc_step, alpha, rho, target_fraction, preset_band, preset_fine);
    end

    // Port mapping
    assign ref_clock = digital_in[0];
    assign reset_n   = digital_in[1];
    assign code      = {digital_in[8], digital_in[7], digital_in[6], digital_in[5],
                        digital_in[4], digital_in[3], digital_in[2]};
    assign count     = {digital_in[14], digital_in[13], digital_in[12], digital_in[11],
                        digital_in[10], digital_in[9]};

    assign digital_out = {band[0], band[1], band[2], band[3], band[4],
                          fine[0], fine[1], fine[2], fine[3], fine[4], fine[5], fine[6], fine[7]};

    loop_filter filter (
        .ref_clock       (ref_clock),
        .reset_n         (reset_n),
        .code            (code),
        .count           (count),
        .divide_ratio    (divide_ratio),
        .tdc_step        (tdc_step),
        .alpha           (alpha),
        .rho             (rho),
        .target_fraction (target_fraction),
        .preset_band     (preset_band),
        .preset_fine     (preset_fine),
        .band            (band),
        .fine            (fine),
        .phase_error     (phase_error)
    );

    // Phase log, one line per rising REF edge
    always @(posedge ref_clock)
        if (phase_log != 0)
            $fdisplay(phase_log, "%0d %0d %0d %0d %0d", $time, reset_n, phase_error, fine,
                      filter.fine_fraction);

endmodule
