// ============================================================================
// slope_adc_model.sv  slope ADC model around the logic
// ============================================================================
`timescale 1ns / 1ps

module slope_adc_model #(
    parameter int COLUMNS = 4
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   hold,
    input  logic                   full,
    input  real                    pix [COLUMNS],
    output logic [7:0]             gray,
    output logic                   azi,
    output logic                   azm,
    output logic                   azo,
    output logic                   sr_rst,
    output logic [COLUMNS-1:0]     trip,
    output real                    ramp,
    output logic [8*COLUMNS-1:0]   dout,
    output logic                   done,
    output logic                   valid
);

    ramp_model ramp_generator (
        .gray (gray),
        .ramp (ramp)
    );

    for (genvar column = 0; column < COLUMNS; column++) begin : columns
        column_model comparator (
            .clk    (clk),
            .azi    (azi),
            .sr_rst (sr_rst),
            .pix    (pix[column]),
            .ramp   (ramp),
            .trip   (trip[column])
        );
    end

    slope_adc_logic #(.COLUMNS(COLUMNS)) logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .hold   (hold),
        .full   (full),
        .trip   (trip),
        .gray   (gray),
        .azi    (azi),
        .azm    (azm),
        .azo    (azo),
        .sr_rst (sr_rst),
        .dout   (dout),
        .done   (done),
        .valid  (valid)
    );

endmodule
