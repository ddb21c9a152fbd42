`timescale 1ps / 1ps

// Checks the co-simulation top: presets on the outputs during reset, then lock in preset mode.
module cosim_tb;

    logic        ref_clock = 1'b0;
    logic        reset_n = 1'b0;
    logic [6:0]  code;
    logic [5:0]  count;
    logic [0:14] digital_in;
    logic [0:15] digital_out;
    logic [0:12] loop_out;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        analog_enable;
    logic        locked;
    logic        error;

    assign digital_in = {ref_clock, reset_n, code[0], code[1], code[2], code[3], code[4], code[5],
                         code[6], count[0], count[1], count[2], count[3], count[4], count[5]};
    assign band          = {digital_out[4], digital_out[3], digital_out[2], digital_out[1],
                            digital_out[0]};
    assign fine          = {digital_out[12], digital_out[11], digital_out[10], digital_out[9],
                            digital_out[8], digital_out[7], digital_out[6], digital_out[5]};
    assign analog_enable = digital_out[13];
    assign locked        = digital_out[14];
    assign error         = digital_out[15];

    hull_chime_cosim dut (.digital_in, .digital_out);
    loop_cosim earlier (.digital_in, .digital_out (loop_out));

    // The DCO runs from the start, as in the transistor decks
    dco_plant plant (.ref_clock, .enable (1'b1), .band, .fine, .code, .count);

    always #5000 ref_clock = ~ref_clock;

    int failures = 0;
    int cycles = 0;

    task automatic check(input bit condition, input string name, input string detail);
        if (condition)
            $display("PASS %s %s", name, detail);
        else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    initial begin
        #35000;
        check(band == 5'd17 && fine == 8'd170 && !analog_enable && !locked && !error
              && loop_out == digital_out[0:12], "reset_presets",
              $sformatf("band %0d fine %0d during reset", band, fine));
        reset_n = 1'b1;
        while (!locked && cycles < 400) begin
            @(posedge ref_clock);
            cycles++;
        end
        check(locked && !error && dut.logic_top.control.state == 4'd6, "preset_lock",
              $sformatf("lock %0d cycles after reset", cycles));
        check(dut.logic_top.register_block.preset_fine == 8'd170
              && dut.logic_top.register_block.preset_mode, "settings_kept",
              "the registers keep the settings after release");
        $display("%0d failures", failures);
        if (failures == 0)
            $display("PASS cosim_tb");
        else
            $display("FAIL cosim_tb");
        $finish;
    end

endmodule
