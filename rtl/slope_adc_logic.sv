// ============================================================================
// slope_adc_logic.sv  ramp sequencer and column counters of the ADC
// ============================================================================
`timescale 1ns / 1ns

module slope_adc_logic #(
    parameter int COLUMNS = 4
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   hold,
    input  logic                   full,
    input  logic [COLUMNS-1:0]     trip,
    output logic [7:0]             gray,
    output logic                   azi,
    output logic                   azm,
    output logic                   azo,
    output logic                   sr_rst,
    output logic [8*COLUMNS-1:0]   dout,
    output logic                   done,
    output logic                   valid
);

    logic                 count_enable;
    logic                 load;
    logic [8*COLUMNS-1:0] code;
    logic [COLUMNS-1:0]   decision;
    logic [COLUMNS-1:0]   trip_held;
    logic                 trip_shown;
    logic                 trip_live;
    logic                 parked;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    ramp_sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .hold         (hold),
        .full         (full),
        .gray         (gray),
        .azi          (azi),
        .azm          (azm),
        .azo          (azo),
        .sr_rst       (sr_rst),
        .count_enable (count_enable),
        .load         (load),
        .done         (done),
        .parked       (parked)
    );

    // ------------------------------------------------------------------------
    // Column counters
    // ------------------------------------------------------------------------
    for (genvar column = 0; column < COLUMNS; column++) begin : counters
        column_counter counter (
            .clk          (clk),
            .rst_n        (rst_n),
            .count_enable (count_enable),
            .load         (load),
            .trip         (trip[column]),
            .decision     (decision[column]),
            .code         (code[8*column +: 8])
        );

        assign dout[8*column +: 8] = !trip_shown ? code[8*column +: 8] :
                                     trip_live   ? {7'd0, decision[column]} : {7'd0, trip_held[column]};
    end

    // ------------------------------------------------------------------------
    // Hold readout
    // ------------------------------------------------------------------------
    // While the sequencer is parked by hold, DOUT carries each column's TRIP
    // in bit 0, taken at every rising edge. The readout stays on DOUT after
    // hold is released, with valid low, until the next load. It shows the
    // counter's own sample rather than sampling TRIP again, so each TRIP pin
    // reaches exactly one flop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trip_shown <= 1'b0;
            trip_live  <= 1'b0;
            trip_held  <= '0;
        end else begin
            trip_live <= parked;
            if (trip_live)
                trip_held <= decision;
            if (parked)
                trip_shown <= 1'b1;
            else if (load)
                trip_shown <= 1'b0;
        end
    end

    // DOUT holds a finished conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            valid <= 1'b0;
        else if (parked)
            valid <= 1'b0;
        else if (load)
            valid <= 1'b1;
    end

endmodule
