`timescale 1ps / 1ps

// Lock after 64 cycles in a row with |e| under 1/8 cycle. Loss of lock when 4 of the last 8
// errors exceed 1/4 cycle or the fine code sits at a rail. A code at a rail for 16 cycles is
// also reported as saturation, with its direction, whether or not lock was reached.
module lock_detect #(
    parameter int LOCK_CYCLES = 64,
    parameter int SATURATION_CYCLES = 16
) (
    input  logic               ref_clock,
    input  logic               reset_n,
    input  logic               enable,
    input  logic               qualify,
    input  logic signed [17:0] phase_error,
    input  logic               fine_high,
    input  logic               fine_low,
    output logic               locked,
    output logic               lock_lost,
    output logic               saturated_high,
    output logic               saturated_low
);

    localparam logic [17:0] EIGHTH = 18'd512;
    localparam logic [17:0] QUARTER = 18'd1024;

    logic [17:0] magnitude;
    logic [6:0]  lock_count;
    logic [7:0]  outside;
    logic [3:0]  outside_count;
    logic [4:0]  high_count;
    logic [4:0]  low_count;
    logic        slipping;

    assign magnitude = phase_error < 0 ? 18'(-phase_error) : 18'(phase_error);

    always_comb begin
        outside_count = '0;
        for (int i = 0; i < 8; i++)
            outside_count = outside_count + 4'(outside[i]);
    end

    assign slipping = outside_count >= 4'd4 || fine_high || fine_low;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            locked         <= 1'b0;
            lock_lost      <= 1'b0;
            lock_count     <= '0;
            outside        <= '0;
            high_count     <= '0;
            low_count      <= '0;
            saturated_high <= 1'b0;
            saturated_low  <= 1'b0;
        end else if (!enable) begin
            locked         <= 1'b0;
            lock_lost      <= 1'b0;
            lock_count     <= '0;
            outside        <= '0;
            high_count     <= '0;
            low_count      <= '0;
            saturated_high <= 1'b0;
            saturated_low  <= 1'b0;
        end else begin
            lock_lost <= 1'b0;
            outside   <= {outside[6:0], magnitude > QUARTER};

            // Saturation
            high_count     <= fine_high ? (high_count == 5'(SATURATION_CYCLES) ? high_count
                                                                               : high_count + 5'd1)
                                        : '0;
            low_count      <= fine_low ? (low_count == 5'(SATURATION_CYCLES) ? low_count
                                                                            : low_count + 5'd1)
                                       : '0;
            saturated_high <= fine_high && high_count >= 5'(SATURATION_CYCLES - 1);
            saturated_low  <= fine_low && low_count >= 5'(SATURATION_CYCLES - 1);

            // Lock and loss of lock
            if (locked) begin
                if (slipping) begin
                    locked     <= 1'b0;
                    lock_lost  <= 1'b1;
                    lock_count <= '0;
                end
            end else if (!qualify || magnitude >= EIGHTH) begin
                lock_count <= '0;
            end else if (lock_count == 7'(LOCK_CYCLES - 1)) begin
                locked <= 1'b1;
                outside <= '0;
            end else begin
                lock_count <= lock_count + 7'd1;
            end
        end
    end

endmodule
