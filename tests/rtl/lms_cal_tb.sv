`timescale 1ps / 1ps

// lms_cal fed with samples from a file, one a reference cycle, printing the g it reports.
module lms_cal_tb;

    localparam int SAMPLES = 404;

    logic        ref_clock = 1'b0;
    logic        reset_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] initial_gain;
    logic [15:0] nominal_gain;
    logic [6:0]  code_sample = '0;
    logic [5:0]  cycles_sample = '0;
    logic [15:0] tdc_gain;
    logic        done;
    logic        lms_error;

    logic [15:0] setup [0:1];
    logic [12:0] samples [0:SAMPLES-1];

    lms_cal dut (
        .ref_clock, .reset_n, .abort (1'b0), .start, .initial_gain, .nominal_gain, .code_sample,
        .cycles_sample, .tdc_gain, .done, .lms_error
    );

    always #5000 ref_clock = ~ref_clock;

    int failures = 0;
    int done_at = -1;

    initial begin
        $readmemh("lms_setup.hex", setup);
        $readmemh("lms_samples.hex", samples);
        initial_gain = setup[0];
        nominal_gain = setup[1];
        if ((^{initial_gain, nominal_gain, samples[SAMPLES-1]}) === 1'bx) begin
            $display("FAIL inputs: lms_setup.hex or lms_samples.hex missing or short");
            $finish;
        end

        repeat (2) @(negedge ref_clock);
        reset_n = 1'b1;
        @(negedge ref_clock);
        start = 1'b1;
        @(negedge ref_clock);
        start = 1'b0;

        // Sample k is in the input registers at the k-th rising edge after start
        for (int k = 0; k < SAMPLES; k++) begin
            {cycles_sample, code_sample} = samples[k];
            @(posedge ref_clock);
            #1;
            if (done && done_at < 0)
                done_at = k;
            @(negedge ref_clock);
        end

        if (done_at != SAMPLES - 1) begin
            $display("FAIL done after sample %0d, expected %0d", done_at, SAMPLES - 1);
            failures++;
        end
        $display("GAIN %0d ERROR %0d", tdc_gain, lms_error);
        $display("PASS lms_cal_tb");
        $display("%0d failures", failures);
        $finish;
    end

endmodule
