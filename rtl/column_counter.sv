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
    output logic [7:0] code
);

    logic [7:0] count;
    logic [7:0] next_count;

    assign next_count = (count_enable && !trip && count != 8'hff) ? count + 8'd1 : count;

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
