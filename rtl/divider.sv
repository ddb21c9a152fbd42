`timescale 1ps / 1ps

// Restoring divider, one quotient bit a cycle, rounded to nearest. The numerator must be
// smaller than the denominator times 2^QUOTIENT_WIDTH.
module divider #(
    parameter int QUOTIENT_WIDTH = 16
) (
    input  logic                      ref_clock,
    input  logic                      reset_n,
    input  logic                      abort,
    input  logic                      start,
    input  logic [31:0]               numerator,
    input  logic [15:0]               denominator,
    output logic [QUOTIENT_WIDTH-1:0] quotient,
    output logic                      done
);

    localparam int WIDTH = 16 + QUOTIENT_WIDTH + 1;

    logic [WIDTH-1:0] remainder;
    logic [WIDTH-1:0] trial;
    logic [5:0]       bit_index;
    logic             running;

    assign trial = WIDTH'(denominator) << bit_index;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            remainder <= '0;
            quotient  <= '0;
            bit_index <= '0;
            running   <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                running <= 1'b0;
            end else if (start) begin
                remainder <= WIDTH'(numerator) + WIDTH'(denominator >> 1);
                quotient  <= '0;
                bit_index <= 6'(QUOTIENT_WIDTH - 1);
                running   <= 1'b1;
            end else if (running) begin
                if (remainder >= trial) begin
                    remainder           <= remainder - trial;
                    quotient[bit_index] <= 1'b1;
                end
                if (bit_index == '0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end else begin
                    bit_index <= bit_index - 6'd1;
                end
            end
        end
    end

endmodule
