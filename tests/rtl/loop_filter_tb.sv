`timescale 1ps / 1ps

// Self-checking testbench of loop_filter and its input registers around a sampled DCO, counter
// and TDC model.
module loop_filter_tb;

    localparam real REF_PERIOD = 10.0e-9;
    localparam real BLANKING = 50.0e-12;
    localparam real TDC_STEP = 4.7e-12;
    localparam real K_DCO = 0.43e6;
    localparam int  FINE_CENTRE = 128;

    // Nominal settings: g = 4.7 ps * 3.2 GHz, Kp = 0.0799 and Ki = 0.00111 at 0.43 MHz per code
    localparam int G_CODE = 986;
    localparam int ALPHA_CODE = 4758;
    localparam int RHO_CODE = 66;
    localparam int TARGET_CODE = 2703;

    logic        ref_clock = 1'b0;
    logic        reset_n = 1'b0;
    logic [6:0]  code = '0;
    logic [5:0]  count = '0;
    logic [5:0]  divide_ratio = 6'd32;
    logic [15:0] tdc_step = 16'(G_CODE);
    logic [14:0] alpha = 15'(ALPHA_CODE);
    logic [10:0] rho = 11'(RHO_CODE);
    logic [11:0] target_fraction = 12'(TARGET_CODE);
    logic [7:0]  preset_fine = 8'(FINE_CENTRE);
    logic [7:0]  fine;
    logic signed [17:0] phase_error;
    logic        saturated_high;
    logic        saturated_low;
    logic [6:0]  code_sample;
    logic [5:0]  cycles_sample;
    logic        sample_valid;
    logic [6:0]  loaded_code;

    phase_sampler sampler (.ref_clock, .reset_n, .code, .count, .code_sample, .cycles_sample,
                           .sample_valid);

    loop_filter dut (
        .ref_clock, .reset_n,
        .run (sample_valid), .wide_gear (1'b0),
        .code_sample, .cycles_sample, .divide_ratio,
        .tdc_gain (tdc_step), .alpha, .rho, .target_fraction,
        .initial_fine (preset_fine),
        .fine, .phase_error, .saturated_high, .saturated_low
    );

    always #5000 ref_clock = ~ref_clock;

    // Checks
    int failures = 0;

    task automatic check(input bit condition, input string name, input string detail);
        if (condition)
            $display("PASS %s %s", name, detail);
        else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    function automatic real error_cycles();
        return real'(phase_error) / 4096.0;
    endfunction

    // The filter's sum is combinational and valid only before the rising edge, so the
    // testbench keeps the value that each edge registered.
    logic [11:0] fraction_at_edge = '0;

    always @(posedge ref_clock)
        fraction_at_edge <= dut.fine_fraction;

    function automatic real fine_fraction_codes();
        return real'(fraction_at_edge) / 16.0;
    endfunction

    // DCO, counter and TDC. The phase is in DCO cycles at each rising REF edge.
    real dco_phase = 0.0;
    real frequency = 3.2e9;
    bit  open_loop = 1'b0;
    real open_frequency = 3.2e9;
    int  wraps = 0;

    function automatic real closed_frequency();
        return divide_ratio / REF_PERIOD + K_DCO * (real'(fine) - FINE_CENTRE);
    endfunction

    always @(posedge ref_clock) begin
        real gated_edge;
        real pulse;
        int  code_value;
        int  cycles;

        #1;
        frequency  = open_loop ? open_frequency : closed_frequency();
        gated_edge = $ceil(dco_phase + frequency * BLANKING);
        pulse      = (gated_edge - dco_phase) / frequency;
        code_value = int'($floor(pulse / TDC_STEP + 0.5));
        if (code_value > 127)
            code_value = 127;
        cycles     = int'(gated_edge - 64.0 * $floor(gated_edge / 64.0));
        dco_phase  = dco_phase + frequency * REF_PERIOD;
        if (dco_phase >= 64.0) begin
            dco_phase = dco_phase - 64.0;
            wraps++;
        end
        #3499;
        code  = 7'(code_value);
        // C = 2R - D, so an odd count has D = 1 and R = (C + 1) / 2
        count = {5'((cycles + (cycles & 1)) / 2), 1'((cycles & 1))};
    end

    // Restart the loop from a chosen DCO phase, with reset released mid-cycle
    task automatic restart(input real start_phase);
        @(negedge ref_clock);
        reset_n = 1'b0;
        @(posedge ref_clock);
        #1;
        dco_phase = start_phase;
        @(posedge ref_clock);
        #2000;
        reset_n = 1'b1;
        @(posedge ref_clock);
        #2;
        loaded_code = code_sample;
        @(posedge ref_clock);
        #2;
    endtask

    // Reset
    initial begin
        real sum;
        real expected;
        real model_error [0:199];
        real model_integrator;
        real model_drive [0:199];
        real rtl_error [0:199];
        real worst;
        real rms;
        real start_error;
        real held;
        bit  x_seen;
        bit  frozen;
        int  rail_cycles;
        int  moves;
        int  trial;
        int  start;
        int  settle_5;
        int  settle_2;

        #20000;
        x_seen = $isunknown({fine, phase_error, saturated_high, saturated_low});
        check(!x_seen && fine == preset_fine && phase_error == 0, "reset",
              $sformatf("fine %0d error %0d", fine, phase_error));

        // Accumulator load: the first error is g * CODE - target wherever the count starts
        worst = 0.0;
        for (trial = 0; trial < 24; trial++) begin
            restart(trial * 2.67 + 0.13 * trial);
            expected = (G_CODE * real'(loaded_code) / 65536.0) - TARGET_CODE / 4096.0;
            if ($abs(error_cycles() - expected) > worst)
                worst = $abs(error_cycles() - expected);
            if ($abs(error_cycles()) > 0.55)
                worst = 99.0;
        end
        check(worst < 2.0 / 4096.0, "accumulator_load",
              $sformatf("worst deviation %.5f cycle over 24 start phases", worst));

        // Sign: a DCO late by 0.2 cycle gives a positive error and a higher FINE
        restart(0.14);
        start_error = error_cycles();
        @(posedge ref_clock);
        #2;
        check(start_error > 0.1 && fine > preset_fine, "sign_late",
              $sformatf("error %.4f cycle, FINE %0d from %0d", start_error, fine, preset_fine));
        restart(0.54);
        start_error = error_cycles();
        @(posedge ref_clock);
        #2;
        check(start_error < -0.1 && fine < preset_fine, "sign_early",
              $sformatf("error %.4f cycle, FINE %0d from %0d", start_error, fine, preset_fine));

        // Closed loop against the sampled model with two cycles of latency
        restart(0.14);
        rtl_error[0] = error_cycles();
        for (int k = 1; k < 200; k++) begin
            @(posedge ref_clock);
            #2;
            rtl_error[k] = error_cycles();
        end
        model_error[0] = rtl_error[0];
        model_integrator = FINE_CENTRE;
        for (int k = 0; k < 199; k++) begin
            model_integrator = model_integrator + (RHO_CODE / 256.0) * model_error[k];
            model_drive[k] = model_integrator + (ALPHA_CODE / 256.0) * model_error[k] - FINE_CENTRE;
            model_error[k + 1] = model_error[k]
                               - (k > 1 ? K_DCO * REF_PERIOD * model_drive[k - 2] : 0.0);
        end
        worst = 0.0;
        for (int k = 0; k < 200; k++)
            if ($abs(rtl_error[k] - model_error[k]) > worst)
                worst = $abs(rtl_error[k] - model_error[k]);
        check(worst < 0.03, "model_agreement",
              $sformatf("worst difference %.4f cycle over 200 cycles", worst));
        settle_5 = 0;
        settle_2 = 0;
        for (int k = 0; k < 200; k++) begin
            if ($abs(model_error[k]) >= 0.05 * $abs(model_error[0]))
                settle_5 = k + 1;
            if ($abs(model_error[k]) >= 0.02 * $abs(model_error[0]))
                settle_2 = k + 1;
        end
        check(settle_5 <= 115 && settle_2 <= 170, "model_settling",
              $sformatf("model settles within 5 %% after %0d cycles and 2 %% after %0d cycles",
                        settle_5, settle_2));
        rms = 0.0;
        for (int k = 88; k < 120; k++)
            rms = rms + rtl_error[k] * rtl_error[k];
        rms = $sqrt(rms / 32.0);
        check(rms < 0.02, "lock_error",
              $sformatf("rms %.4f cycle (%.2f ps) over cycles 88 to 119", rms, rms * 312.5));

        // Modulo-64 wrap: N = 27 walks the count through every value
        divide_ratio = 6'd27;
        restart(5.3);
        worst = 0.0;
        start = wraps;
        for (int k = 0; k < 300; k++) begin
            @(posedge ref_clock);
            #2;
            if ($abs(error_cycles()) > worst)
                worst = $abs(error_cycles());
        end
        check(worst < 0.5 && wraps - start > 100, "modulo_wrap",
              $sformatf("worst error %.4f cycle over %0d wraps of the count", worst,
                        wraps - start));
        divide_ratio = 6'd32;

        // Sigma-delta mean: open loop at the exact frequency holds the error constant
        open_loop = 1'b1;
        open_frequency = 32.0 / REF_PERIOD;
        rho = '0;
        for (trial = 0; trial < 5; trial++) begin
            alpha = 15'(ALPHA_CODE + 97 * trial);
            restart(0.21 + 0.033 * trial);
            @(posedge ref_clock);
            #2;
            expected = fine_fraction_codes();
            sum = 0.0;
            moves = 0;
            for (int k = 0; k < 160; k++) begin
                @(posedge ref_clock);
                #2;
                sum = sum + fine;
                if (fine_fraction_codes() != expected)
                    moves++;
            end
            check(moves == 0 && $abs(sum / 160.0 - expected) <= 1.0 / 160.0, "modulator_mean",
                  $sformatf("mean %.5f for %.4f", sum / 160.0, expected));
        end
        alpha = 15'(ALPHA_CODE);
        rho = 11'(RHO_CODE);

        // Anti-windup at the top rail: a slow DCO drives the code up, then the
        // integrator must hold while the error keeps pushing
        open_frequency = 32.0 / REF_PERIOD * (1.0 - 2.0e-3);
        preset_fine = 8'd200;
        restart(0.14);
        rail_cycles = 0;
        frozen = 1'b1;
        held = 0.0;
        for (int k = 0; k < 110; k++) begin
            @(posedge ref_clock);
            #2;
            if (fine_fraction_codes() == 255.0 && error_cycles() > 0.0) begin
                if (rail_cycles > 0 && real'(dut.integrator) != held)
                    frozen = 1'b0;
                held = real'(dut.integrator);
                rail_cycles++;
            end
        end
        check(frozen && rail_cycles > 30 && held <= 255.0 * 65536.0, "windup_top",
              $sformatf("integrator %.3f held over %0d cycles at the rail", held / 65536.0,
                        rail_cycles));

        // The same at the bottom rail
        open_frequency = 32.0 / REF_PERIOD * (1.0 + 2.0e-3);
        preset_fine = 8'd50;
        restart(0.54);
        rail_cycles = 0;
        frozen = 1'b1;
        held = 0.0;
        for (int k = 0; k < 110; k++) begin
            @(posedge ref_clock);
            #2;
            if (fine_fraction_codes() == 0.0 && error_cycles() < 0.0) begin
                if (rail_cycles > 0 && real'(dut.integrator) != held)
                    frozen = 1'b0;
                held = real'(dut.integrator);
                rail_cycles++;
            end
        end
        check(frozen && rail_cycles > 30 && held >= 0.0, "windup_bottom",
              $sformatf("integrator %.3f held over %0d cycles at the rail", held / 65536.0,
                        rail_cycles));

        // Leaving the rail: once the error turns, FINE must come off 0 within two cycles
        open_frequency = 32.0 / REF_PERIOD * (1.0 - 2.0e-3);
        for (int k = 0; k < 300 && phase_error <= 0; k++) begin
            @(posedge ref_clock);
            #2;
        end
        moves = 0;
        for (int k = 0; k < 20 && fine == 0; k++) begin
            @(posedge ref_clock);
            #2;
            moves++;
        end
        check(phase_error > 0 && fine > 0 && moves <= 2, "windup_release",
              $sformatf("FINE %0d %0d cycles after the error turned", fine, moves));

        $display("%0d failures", failures);
        if (failures == 0)
            $display("PASS loop_filter_tb");
        else
            $display("FAIL loop_filter_tb");
        $finish;
    end

endmodule
