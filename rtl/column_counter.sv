// ============================================================================
// column_counter.sv  saturating ramp counter of one column
// ============================================================================
`timescale 1ns / 1ns

module column_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       count_enable,
    input  logic       load,
    input  logic       trip,
    output logic       decision,
    output logic [7:0] code
);

    logic [7:0] count;
    logic [7:0] next_count;

    // TRIP is asynchronous to clk, raised by the latch 15 to 22 ns after the
    // falling edge, so one flop samples it and only that flop enables the
    // count. A TRIP that changes inside the flop's aperture can then move the
    // code by one count. Fanned out raw to the eight count flops, it could
    // split their bits and leave any code, for example from 127 to 128.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            decision <= 1'b0;
        else
            decision <= trip;
    end

    assign next_count = (count_enable && !decision && count != 8'hff) ? count + 8'd1 : count;

    // The count is cleared in every clock that is not counted, so a frame cut
    // short by hold leaves nothing behind for the next one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 8'd0;
            code  <= 8'd0;
        end else begin
            count <= (count_enable && !load) ? next_count : 8'd0;
            if (load)
                code <= next_count;
        end
    end

endmodule
