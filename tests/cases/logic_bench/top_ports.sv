`timescale 1ps / 1ps

// a top with a parameter list, comments and unpacked widths
module top_ports #(
    parameter int WIDTH = 4
) (
    input  logic             clock,
    input  logic             reset_n,    // active low
    input  logic [WIDTH-1:0] data, extra,
    output logic [4:0]       band,
    output logic             ready, valid,
    output logic signed [15:0] error_value
);
endmodule
