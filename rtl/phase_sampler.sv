`timescale 1ps / 1ps

// Input registers for CODE and COUNT, and the phase they give.
// They sample on the rising REF edge after the SAR's DONE, so the values seen in cycle k belong
// to the reference edge before. The flow constrains this crossing against ref_clock.
module phase_sampler (
    input  logic        ref_clock,
    input  logic        reset_n,
    input  logic [6:0]  code,
    input  logic [5:0]  count,
    output logic [6:0]  code_sample,
    output logic [5:0]  cycles_sample,
    output logic        sample_valid
);

    // C = 2R - D modulo 64
    function automatic logic [5:0] count_cycles(input logic [5:0] captured);
        return {captured[5:1], 1'b0} - 6'(captured[0]);
    endfunction

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            code_sample   <= '0;
            cycles_sample <= '0;
            sample_valid  <= 1'b0;
        end else begin
            code_sample   <= code;
            cycles_sample <= count_cycles(count);
            sample_valid  <= 1'b1;
        end
    end

endmodule
