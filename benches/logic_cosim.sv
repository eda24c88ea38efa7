// ============================================================================
// logic_cosim.sv  slope_adc_logic with 12 columns for d_cosim
// ============================================================================
`timescale 1ns / 1ns

// The Icarus shim of d_cosim passes at most 32 bits a port and maps ports in
// declaration order, inputs first, each vector MSB first. DOUT is therefore
// split into one 8-bit port a column.
module logic_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hold,
    input  logic       full,
    input  logic       trip0,
    input  logic       trip1,
    input  logic       trip2,
    input  logic       trip3,
    input  logic       trip4,
    input  logic       trip5,
    input  logic       trip6,
    input  logic       trip7,
    input  logic       trip8,
    input  logic       trip9,
    input  logic       trip10,
    input  logic       trip11,
    output logic [7:0] gray,
    output logic       azi,
    output logic       azm,
    output logic       azo,
    output logic       sr_rst,
    output logic [7:0] dout0,
    output logic [7:0] dout1,
    output logic [7:0] dout2,
    output logic [7:0] dout3,
    output logic [7:0] dout4,
    output logic [7:0] dout5,
    output logic [7:0] dout6,
    output logic [7:0] dout7,
    output logic [7:0] dout8,
    output logic [7:0] dout9,
    output logic [7:0] dout10,
    output logic [7:0] dout11
);

    logic [95:0] dout;

    slope_adc_logic #(.COLUMNS(12)) logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .hold   (hold),
        .full   (full),
        .trip   ({trip11, trip10, trip9, trip8, trip7, trip6, trip5, trip4, trip3, trip2, trip1, trip0}),
        .gray   (gray),
        .azi    (azi),
        .azm    (azm),
        .azo    (azo),
        .sr_rst (sr_rst),
        .dout   (dout),
        .done   (),
        .valid  ()
    );

    assign {dout11, dout10, dout9, dout8, dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;

endmodule
