`timescale 1ps / 1ps

// Earlier co-simulation top with the 13-bit output vector [BAND0..BAND4 FINE0..FINE7], kept for
// the decks that still load it. It runs hull_chime_cosim, so the plusargs are the same.
module loop_cosim (
    input  logic [0:14] digital_in,
    output logic [0:12] digital_out
);

    logic [0:15] full_out;

    hull_chime_cosim logic_cosim (
        .digital_in,
        .digital_out (full_out)
    );

    assign digital_out = full_out[0:12];

endmodule
