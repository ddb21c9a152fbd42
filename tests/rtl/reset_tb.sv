`timescale 1ps / 1ps

// Reset test: no output of hull_chime_logic may be unknown after reset, whatever the inputs
// held during it, and none may become unknown once a cold start runs.
module reset_tb;

    logic        ref_clock = 1'b0;
    logic        reset_n = 1'bx;
    logic [6:0]  code;
    logic [5:0]  count;
    logic [6:0]  plant_code;
    logic [5:0]  plant_count;
    bit          inputs_known = 1'b0;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        analog_enable;
    logic        register_write = 1'bx;
    logic [3:0]  register_address = 'x;
    logic [15:0] register_write_data = 'x;
    logic [15:0] register_read_data;
    logic        locked;
    logic        error;

    assign code  = inputs_known ? plant_code : 'x;
    assign count = inputs_known ? plant_count : 'x;

    hull_chime_logic dut (.*);

    dco_plant plant (
        .ref_clock, .enable (analog_enable), .band, .fine,
        .code (plant_code), .count (plant_count)
    );

    always #5000 ref_clock = ~ref_clock;

    int failures = 0;
    int unknowns = 0;

    task automatic check(input bit condition, input string name, input string detail);
        if (condition)
            $display("PASS %s %s", name, detail);
        else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    // Every output, with every register read back
    task automatic count_unknowns(output int found);
        found = 0;
        for (int address = 0; address < 16; address++) begin
            register_address = 4'(address);
            #1;
            if ($isunknown({band, fine, analog_enable, register_read_data, locked, error})) begin
                $display("unknown at %0t: address %0d band %b fine %b en %b read %b lock %b err %b",
                         $time, address, band, fine, analog_enable, register_read_data, locked,
                         error);
                found++;
            end
        end
    endtask

    int found;

    initial begin
        // Inputs and clock unknown, then reset asserted mid-cycle
        #12000;
        reset_n = 1'b0;
        #20000;
        count_unknowns(found);
        check(found == 0, "in_reset", $sformatf("%0d reads with an unknown output", found));

        // Released with the bus idle and the TDC inputs still unknown
        @(negedge ref_clock);
        register_write = 1'b0;
        register_address = '0;
        register_write_data = '0;
        reset_n = 1'b1;
        unknowns = 0;
        repeat (20) begin
            @(negedge ref_clock);
            count_unknowns(found);
            unknowns += found;
        end
        check(unknowns == 0, "after_reset", $sformatf("%0d reads with an unknown output", unknowns));

        // A cold start with known inputs
        inputs_known = 1'b1;
        @(negedge ref_clock);
        register_write = 1'b1;
        register_address = 4'h0;
        register_write_data = 16'h0005;
        @(negedge ref_clock);
        register_write = 1'b0;
        unknowns = 0;
        repeat (1000) begin
            @(negedge ref_clock);
            count_unknowns(found);
            unknowns += found;
        end
        check(unknowns == 0 && locked, "cold_start",
              $sformatf("%0d reads with an unknown output over 1000 cycles, lock %b", unknowns,
                        locked));

        $display("%0d failures", failures);
        if (failures == 0)
            $display("PASS reset_tb");
        else
            $display("FAIL reset_tb");
        $finish;
    end

endmodule
