`timescale 1ps / 1ps

// Self-checking testbench of hull_chime_logic around the sampled DCO, counter and TDC.
module hull_chime_logic_tb;

    localparam real REF_PERIOD = 10.0e-9;
    localparam real TDC_STEP = 4.7e-12;

    localparam logic [3:0] CONTROL           = 4'h0;
    localparam logic [3:0] DIVIDE_RATIO      = 4'h1;
    localparam logic [3:0] PRESET_CODE       = 4'h2;
    localparam logic [3:0] PRESET_TDC_GAIN   = 4'h3;
    localparam logic [3:0] PRESET_ALPHA      = 4'h4;
    localparam logic [3:0] PRESET_RHO        = 4'h5;
    localparam logic [3:0] TARGET            = 4'h6;
    localparam logic [3:0] STATUS            = 4'h8;
    localparam logic [3:0] MEASURED_KDCO     = 4'h9;
    localparam logic [3:0] MEASURED_TDC_GAIN = 4'hA;
    localparam logic [3:0] MEASURED_ALPHA    = 4'hB;
    localparam logic [3:0] MEASURED_RHO      = 4'hC;
    localparam logic [3:0] MEASURED_CODE     = 4'hD;

    localparam int STATE_BAND_SEARCH = 2;
    localparam int STATE_GAIN_CAL = 3;
    localparam int STATE_LMS = 4;
    localparam int STATE_TRACK = 6;
    localparam int STATE_FAILED = 7;
    localparam real TARGET_FREQUENCY = 3.2e9;

    // Design loop gains at fn = 0.53 MHz, zeta = 1.2 and T = 10 ns
    localparam real KP = 0.0799221;
    localparam real KI = 0.00110895;

    logic        ref_clock = 1'b0;
    logic        reset_n = 1'b0;
    logic [6:0]  code;
    logic [5:0]  count;
    logic [6:0]  plant_code;
    logic [5:0]  plant_count;
    logic [6:0]  forced_code = '0;
    logic [5:0]  forced_count = '0;
    bit          synthetic = 1'b0;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        analog_enable;
    logic        register_write = 1'b0;
    logic [3:0]  register_address = '0;
    logic [15:0] register_write_data = '0;
    logic [15:0] register_read_data;
    logic        locked;
    logic        error;

    assign code  = synthetic ? forced_code : plant_code;
    assign count = synthetic ? forced_count : plant_count;

    hull_chime_logic dut (.*);

    dco_plant plant (
        .ref_clock, .enable (analog_enable), .band, .fine,
        .code (plant_code), .count (plant_count)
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

    // Register access, one write per rising edge
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clock);
        register_write      = 1'b1;
        register_address    = address;
        register_write_data = data;
        @(negedge ref_clock);
        register_write = 1'b0;
    endtask

    function automatic logic [15:0] peek(input logic [3:0] address);
        return dut.register_block.register_read_data;
    endfunction

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clock);
        register_address = address;
        #1;
        data = register_read_data;
    endtask

    task automatic restart_design();
        @(negedge ref_clock);
        reset_n = 1'b0;
        synthetic = 1'b0;
        plant.scale = 1.0;
        plant.curvature = 0.0;
        plant.phase_noise = 0.0;
        plant.band_spacing = 0.0;
        plant.bend = 0.0;
        repeat (2) @(negedge ref_clock);
        reset_n = 1'b1;
    endtask

    // Evenly spaced bands whose fine span overlaps the next band by 10 %, with the bottom of
    // band 20 placed a given fraction of a band step above the target
    task automatic set_even_bands(input real spacing, input real bend, input real placement);
        plant.band_spacing     = spacing;
        plant.fine_span        = spacing / 0.9;
        plant.bend             = bend;
        plant.lowest_frequency = TARGET_FREQUENCY + (placement - 20.0) * spacing;
    endtask

    // Cold start up to the end of the band search at N = 32
    task automatic search_once(output logic [4:0] found, output int search_cycles,
                               output bit failed);
        write_register(CONTROL, 16'h0005);
        while (dut.control.state != 4'(STATE_BAND_SEARCH))
            @(posedge ref_clock);
        search_cycles = 0;
        while (dut.control.state == 4'(STATE_BAND_SEARCH) && search_cycles < 400) begin
            @(posedge ref_clock);
            search_cycles++;
        end
        #2;
        found  = dut.control.band_current;
        failed = dut.control.state != 4'(STATE_GAIN_CAL);
    endtask

    function automatic bit brackets(input logic [4:0] band_code);
        return plant.dco_frequency(band_code, 0) <= TARGET_FREQUENCY
            && plant.dco_frequency(band_code, 255) >= TARGET_FREQUENCY;
    endfunction

    // MEASURED_CODE holds the band in use with the code locked in it
    task automatic check_measured_code(input string name);
        logic [15:0] value;
        read_register(MEASURED_CODE, value);
        check(value[12:8] == band && value[12:8] == dut.control.band_current
              && value[7:0] == dut.gain_locked_fine, name,
              $sformatf("band %0d fine %0d read, band %0d in use, fine %0d locked", value[12:8],
                        value[7:0], band, dut.gain_locked_fine));
    endtask

    // Cycles until lock, or the limit
    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!locked && !error && cycles < limit) begin
            @(posedge ref_clock);
            cycles++;
        end
    endtask

    // Phase error across each change from the wide to the nominal gear
    logic previous_wide = 1'b0;
    int   gear_window = 0;
    int   gear_changes = 0;
    real  gear_worst = 0.0;

    always @(posedge ref_clock) begin
        #2;
        if (gear_window > 0) begin
            gear_window--;
            if ($abs(real'(dut.phase_error) / 4096.0) > gear_worst)
                gear_worst = $abs(real'(dut.phase_error) / 4096.0);
        end
        if (previous_wide && !dut.loop_wide_gear && dut.control.state == 4'd5) begin
            gear_window = 32;
            gear_changes++;
        end
        previous_wide = dut.loop_wide_gear;
    end

    int  cycles;
    int  moves;
    int  step_edge;
    int  lost_cycles;
    bit  lock_seen;
    bit  lms_seen;
    bit  band_changed;
    real expected_kdco;
    real expected_gain;
    real measured;
    real worst;
    real error_cycles;
    logic [15:0] data;
    logic [15:0] status;
    logic [7:0]  fine_before;
    logic [7:0]  fine_after_one;
    logic [4:0]  band_before;
    logic [4:0]  found;
    int          search_cycles;
    int          longest_search;
    int          misses;
    bit          failed;
    bit          stepped;
    real         spacing;
    real         bend;
    realtime     start_time;

    // FINE held by the first LMS
    logic [7:0]  lms_fine = '0;
    bit          lms_fine_seen = 1'b0;
    int          lms_offset;

    always @(posedge ref_clock)
        if (!lms_fine_seen && dut.control.state == 4'(STATE_LMS)) begin
            lms_fine      <= fine;
            lms_fine_seen <= 1'b1;
        end

    initial begin
        #20000;
        reset_n = 1'b1;

        // Cold start at N = 32
        write_register(CONTROL, 16'h0005);
        wait_lock(1500, cycles);
        check(locked && !error, "cold_start_lock",
              $sformatf("lock after %0d cycles (%.2f us) in band %0d at fine %0d",
                        cycles, cycles * 0.01, band, fine));
        check(cycles <= 1000, "cold_start_time", $sformatf("%0d cycles, 1000 allowed", cycles));
        expected_kdco = plant.gain_at(dut.control.band_current, dut.gain_locked_fine)
                      * REF_PERIOD * 2097152.0;
        read_register(MEASURED_KDCO, data);
        measured = real'(data);
        check($abs(measured / expected_kdco - 1.0) < 0.03, "kdco",
              $sformatf("measured %0d, plant %.0f at the frequency-locked code", data,
                        expected_kdco));
        read_register(MEASURED_ALPHA, data);
        check($abs(real'(data) - KP * 256.0 * 2097152.0 / measured) <= 1.0, "alpha",
              $sformatf("%0d for K %.0f", data, measured));
        read_register(MEASURED_RHO, data);
        check($abs(real'(data) - KI * 256.0 * 2097152.0 / measured) <= 1.0, "rho",
              $sformatf("%0d for K %.0f", data, measured));
        read_register(MEASURED_ALPHA, data);
        lms_offset = (int'(data) * 5 + 512) / 1024;
        check(lms_fine_seen && int'(lms_fine) - int'(dut.gain_locked_fine) == lms_offset
              && lms_offset * measured / 2097152.0 > 0.09
              && lms_offset * measured / 2097152.0 < 0.11, "lms_offset",
              $sformatf("FINE %0d in the LMS, %0d locked, offset %0d codes for alpha %0d (%.3f cycle)",
                        lms_fine, dut.gain_locked_fine, lms_offset, data,
                        lms_offset * measured / 2097152.0));
        expected_gain = TDC_STEP * 32.0 / REF_PERIOD * 65536.0;
        read_register(MEASURED_TDC_GAIN, data);
        check($abs(real'(data) / expected_gain - 1.0) < 0.02, "tdc_gain",
              $sformatf("LMS %0d, true %.1f", data, expected_gain));

        check_measured_code("measured_code");

        check(gear_changes == 1 && gear_worst < 0.125, "gear_change",
              $sformatf("worst error %.4f cycle over 32 cycles after the gear change",
                        gear_worst));

        // Lock holds, and the phase error stays small
        worst = 0.0;
        repeat (200) begin
            @(posedge ref_clock);
            #2;
            error_cycles = real'(dut.phase_error) / 4096.0;
            if ($abs(error_cycles) > worst)
                worst = $abs(error_cycles);
            if (!locked)
                lost_cycles++;
        end
        check(locked && lost_cycles == 0 && worst < 0.125, "tracking",
              $sformatf("worst error %.4f cycle over 200 cycles", worst));

        // Refused divide ratios change nothing
        band_before = band;
        write_register(DIVIDE_RATIO, 16'd33);
        read_register(STATUS, status);
        read_register(DIVIDE_RATIO, data);
        check(status[6] && data == 16'd32 && locked && status[11:8] == 4'(STATE_TRACK),
              "divide_ratio_high", $sformatf("status %h ratio %0d", status, data));
        write_register(DIVIDE_RATIO, 16'd23);
        read_register(STATUS, status);
        read_register(DIVIDE_RATIO, data);
        check(status[6] && data == 16'd32 && locked && band == band_before,
              "divide_ratio_low", $sformatf("status %h ratio %0d", status, data));

        // An accepted write restarts the band search and clears the refusal
        write_register(DIVIDE_RATIO, 16'd27);
        repeat (2) @(posedge ref_clock);
        read_register(STATUS, status);
        check(!status[6] && status[11:8] == 4'd2 && !locked, "divide_ratio_restart",
              $sformatf("status %h", status));
        wait_lock(1000, cycles);
        check(locked && !error, "divide_ratio_relock",
              $sformatf("N = 27 locked after %0d cycles in band %0d", cycles, band));

        // Drift of one band step downward, twice, with lock in between (R2-2)
        write_register(DIVIDE_RATIO, 16'd32);
        repeat (2) @(posedge ref_clock);
        wait_lock(1000, cycles);
        for (int drift = 0; drift < 2; drift++) begin
            band_before = band;
            plant.scale = plant.scale * 1.028;
            lock_seen = 1'b0;
            band_changed = 1'b0;
            for (int k = 0; k < 1500 && !lock_seen && !error; k++) begin
                @(posedge ref_clock);
                if (band != band_before && dut.control.state == 4'd3)
                    band_changed = 1'b1;
                if (band_changed && locked)
                    lock_seen = 1'b1;
            end
            read_register(STATUS, status);
            check(lock_seen && !error && dut.control.band_current == band_before - 5'd1,
                  "band_drift",
                  $sformatf("drift %0d: band %0d to %0d, status %h", drift, band_before,
                            dut.control.band_current, status));
        end

        // A phase slip loses lock and reruns the LMS
        plant.phase_kick = 0.45;
        lms_seen = 1'b0;
        for (int k = 0; k < 1500 && !(lms_seen && locked); k++) begin
            @(posedge ref_clock);
            if (dut.control.state == 4'(STATE_LMS))
                lms_seen = 1'b1;
        end
        check(lms_seen && locked && !error, "loss_of_lock",
              $sformatf("LMS rerun %0d, locked again %0d", lms_seen, locked));

        // Target beyond the top band ends in the band error, never in lock
        restart_design();
        plant.scale = 0.6;
        write_register(CONTROL, 16'h0005);
        lock_seen = 1'b0;
        for (int k = 0; k < 3000; k++) begin
            @(posedge ref_clock);
            if (locked)
                lock_seen = 1'b1;
        end
        read_register(STATUS, status);
        check(!lock_seen && error && status[2] && status[1] && !status[0], "band_error",
              $sformatf("status %h", status));

        // K_DCO bent by 0.7 to 1.3 across the fine range is measured where the loop locks
        restart_design();
        plant.curvature = 0.3;
        write_register(CONTROL, 16'h0005);
        wait_lock(1500, cycles);
        expected_kdco = plant.gain_at(dut.control.band_current, dut.gain_locked_fine)
                      * REF_PERIOD * 2097152.0;
        read_register(MEASURED_KDCO, data);
        check(locked && !error && $abs(real'(data) / expected_kdco - 1.0) < 0.03, "kdco_bent",
              $sformatf("lock after %0d cycles at fine %0d, K measured %0d, local %.0f (%.2f of mid-scale)",
                        cycles, dut.gain_locked_fine, data, expected_kdco,
                        plant.gain_at(dut.control.band_current, dut.gain_locked_fine)
                        / plant.gain_at(dut.control.band_current, 128)));

        // Evenly spaced bands 10 % overlapped, targets across a band step, bent both ways
        for (int law = 0; law < 3; law++) begin
            spacing = law == 2 ? 160.0e6 : 60.0e6;
            bend = law == 1 ? -0.32 : 0.32;
            misses = 0;
            longest_search = 0;
            for (int placement = 0; placement <= 10; placement++) begin
                restart_design();
                set_even_bands(spacing, bend,
                               placement == 0 ? 0.02 : placement == 10 ? 0.98 : 0.1 * placement);
                search_once(found, search_cycles, failed);
                if (failed || !brackets(found)) begin
                    misses++;
                    $display("  placement %0d: band %0d, %.4f to %.4f GHz, failed %0d", placement,
                             found, plant.dco_frequency(found, 0) / 1.0e9,
                             plant.dco_frequency(found, 255) / 1.0e9, failed);
                end
                if (search_cycles > longest_search)
                    longest_search = search_cycles;
            end
            check(misses == 0 && longest_search <= 130, "band_search_even",
                  $sformatf("%.0f MHz apart, bend %.2f: %0d of 11 targets missed, search up to %0d cycles",
                            spacing / 1.0e6, bend, misses, longest_search));
        end

        // Mid-code count nearer in the band below, whose top is 1 MHz under the target
        restart_design();
        set_even_bands(60.0e6, -0.32, -0.13);
        search_once(found, search_cycles, failed);
        check(!failed && found == 5'd20 && dut.search.stepped && brackets(found)
              && search_cycles <= 130, "band_search_step_up",
              $sformatf("band %0d, %.4f to %.4f GHz, after a step %0d, %0d cycles", found,
                        plant.dco_frequency(found, 0) / 1.0e9,
                        plant.dco_frequency(found, 255) / 1.0e9, dut.search.stepped,
                        search_cycles));

        // Target below the bottom band
        restart_design();
        set_even_bands(60.0e6, 0.32, 20.5);
        search_once(found, search_cycles, failed);
        read_register(STATUS, status);
        check(failed && found == 5'd0 && status[2] && !status[0], "band_search_below",
              $sformatf("band %0d, status %h", found, status));

        // Mid-code count nearer in the band above, whose bottom is 1 MHz over the target
        restart_design();
        set_even_bands(60.0e6, 0.32, 1.0 / 60.0);
        write_register(CONTROL, 16'h0005);
        start_time = $realtime;
        while (dut.control.state != 4'(STATE_GAIN_CAL) && !error)
            @(posedge ref_clock);
        stepped = dut.search.stepped;
        found = dut.control.band_current;
        wait_lock(1500, cycles);
        cycles = int'(($realtime - start_time) / 10000.0);
        check(stepped && found == 5'd19 && locked && !error && cycles <= 1000
              && band == found, "band_search_end_check",
              $sformatf("band %0d after a step %0d, lock %0d after %0d cycles in band %0d",
                        found, stepped, locked, cycles, band));
        read_register(MEASURED_TDC_GAIN, data);
        check($abs(real'(data) / expected_gain - 1.0) < 0.02, "band_search_end_check_gain",
              $sformatf("LMS %0d, true %.1f", data, expected_gain));

        // DCO 4 % fast from the gain measurement on, so its frequency lock saturates low. The
        // band steps down and the LMS must still follow the repeated gain measurement.
        restart_design();
        write_register(CONTROL, 16'h0005);
        start_time = $realtime;
        while (dut.control.state != 4'(STATE_GAIN_CAL))
            @(posedge ref_clock);
        band_before = dut.control.band_current;
        plant.scale = 1.04;
        lms_seen = 1'b0;
        while (!locked && !error && $realtime - start_time < 1500 * 10000.0) begin
            @(posedge ref_clock);
            if (dut.control.state == 4'(STATE_LMS)
                && dut.control.band_current == band_before - 5'd1)
                lms_seen = 1'b1;
        end
        cycles = int'(($realtime - start_time) / 10000.0);
        check(locked && !error && lms_seen && band == band_before - 5'd1, "lms_after_band_step",
              $sformatf("band %0d to %0d, LMS in the new band %0d, lock %0d after %0d cycles",
                        band_before, band, lms_seen, locked, cycles));
        read_register(MEASURED_TDC_GAIN, data);
        check($abs(real'(data) / expected_gain - 1.0) < 0.02, "lms_after_band_step_gain",
              $sformatf("LMS %0d, true %.1f", data, expected_gain));
        check_measured_code("measured_code_after_step");

        // Preset mode locks without calibration
        restart_design();
        write_register(PRESET_CODE, {3'd0, 5'd17, 8'd170});
        write_register(PRESET_TDC_GAIN, 16'(int'(expected_gain + 0.5)));
        write_register(PRESET_ALPHA, 16'(int'(KP * 256.0 / (plant.gain_at(17, 170) * REF_PERIOD) + 0.5)));
        write_register(PRESET_RHO, 16'(int'(KI * 256.0 / (plant.gain_at(17, 170) * REF_PERIOD) + 0.5)));
        write_register(CONTROL, 16'h0003);
        wait_lock(400, cycles);
        check(locked && !error && cycles < 250, "preset_lock",
              $sformatf("lock after %0d cycles from preset band 17, fine 170", cycles));

        // Latency: a code step measured at edge k moves FINE at edge k + 2
        restart_design();
        synthetic = 1'b1;
        forced_code = 7'd40;
        forced_count = '0;
        write_register(PRESET_TDC_GAIN, 16'd1024);
        write_register(TARGET, 16'd2560);
        write_register(PRESET_CODE, {3'd0, 5'd17, 8'd100});
        write_register(CONTROL, 16'h0003);
        fork
            forever begin
                @(posedge ref_clock);
                #400;
                forced_count = {5'(((int'(forced_count[5:1]) * 2 - int'(forced_count[0])
                                     + 32) % 64 + 1) / 2 % 32), 1'b0};
            end
        join_none
        repeat (30) @(posedge ref_clock);
        #2;
        fine_before = fine;
        moves = 0;
        repeat (20) begin
            @(posedge ref_clock);
            #2;
            if (fine != fine_before)
                moves++;
        end
        check(moves == 0 && fine_before == 8'd100, "latency_steady",
              $sformatf("FINE %0d with zero error, %0d moves", fine_before, moves));
        // the measurement of the next edge carries the step
        @(posedge ref_clock);
        #5000;
        forced_code = 7'd50;
        @(posedge ref_clock);
        #2;
        fine_after_one = fine;
        @(posedge ref_clock);
        #2;
        check(fine_after_one == fine_before && fine > fine_before, "latency_two_cycles",
              $sformatf("FINE %0d one edge after the sample, %0d two edges after", fine_after_one,
                        fine));
        disable fork;

        $display("%0d failures", failures);
        if (failures == 0)
            $display("PASS hull_chime_logic_tb");
        else
            $display("FAIL hull_chime_logic_tb");
        $finish;
    end

    // Watchdog
    initial begin
        #200_000_000;
        $display("FAIL watchdog");
        $finish;
    end

endmodule
