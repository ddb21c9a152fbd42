`timescale 1ps / 1ps

// Testbench that reports one failed check, for the runner's own test.
module failing_tb;
    initial begin
        $display("PASS first");
        $display("FAIL second");
        $display("1 failures");
        $display("FAIL failing_tb");
        $finish;
    end
endmodule
