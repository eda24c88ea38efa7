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

    logic count_enable;
    logic load;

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
        .done         (done)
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
            .code         (dout[8*column +: 8])
        );
    end

    // DOUT holds a finished conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            valid <= 1'b0;
        else if (load)
            valid <= 1'b1;
    end

endmodule
