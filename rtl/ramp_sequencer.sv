// ============================================================================
// ramp_sequencer.sv  frame sequencer and Gray-coded ramp code
// ============================================================================
`timescale 1ns / 1ns

module ramp_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hold,
    input  logic       full,
    output logic [7:0] gray,
    output logic       azi,
    output logic       azm,
    output logic       azo,
    output logic       sr_rst,
    output logic       count_enable,
    output logic       load,
    output logic       done,
    output logic       parked
);

    // ------------------------------------------------------------------------
    // Frame layout in clocks
    // ------------------------------------------------------------------------
    localparam int AUTOZERO_CLOCKS = 32;
    localparam int TRANSFER_CLOCKS = 16;
    localparam int RAMP_CLOCKS     = 256;
    localparam int SAMPLE_CLOCKS   = 1;
    localparam int DONE_CLOCKS     = 2;

    localparam int RAMP_FIRST      = AUTOZERO_CLOCKS + TRANSFER_CLOCKS;
    localparam int RAMP_LAST       = RAMP_FIRST + RAMP_CLOCKS - 1;
    localparam int LOAD_CLOCK      = RAMP_LAST + SAMPLE_CLOCKS;
    localparam int FRAME_LAST      = LOAD_CLOCK + DONE_CLOCKS;

    // The columns sample TRIP at the edge that ends each ramp clock, so a
    // decision reaches the count one clock after its code. The count window
    // and the load trail the ramp by SAMPLE_CLOCKS, which counts the
    // decisions of codes 1 to 255. Left in step with the ramp, the window
    // would count codes 0 to 254, and a load in the ramp's last clock would
    // miss code 255.
    localparam int COUNT_FIRST     = RAMP_FIRST + 1 + SAMPLE_CLOCKS;

    // SR_RST stays high this long after hold parks the DAC or moves it, as
    // long as the transfer phase, so the latches only see a settled ramp.
    localparam int CLEAR_CLOCKS    = 16;

    logic [8:0] frame_clock;
    logic [8:0] next_clock;
    logic [7:0] next_code;
    logic       next_ramp;
    logic       next_counted;
    logic [7:0] parked_gray;
    logic       zeroed;
    logic       hold_taken;
    logic [4:0] clear_count;
    logic       clear_start;

    // Frame position of the clock that the next rising edge starts
    always_comb begin
        next_clock   = (frame_clock == 9'(FRAME_LAST)) ? 9'd0 : frame_clock + 9'd1;
        next_ramp    = (next_clock >= 9'(RAMP_FIRST)) && (next_clock <= 9'(RAMP_LAST));
        next_code    = next_ramp ? 8'(next_clock - 9'(RAMP_FIRST)) : 8'd0;
        next_counted = (next_clock >= 9'(COUNT_FIRST)) && (next_clock <= 9'(LOAD_CLOCK));
    end

    // Hold code, 255 is 1000_0000 in Gray code
    assign parked_gray = full ? 8'b1000_0000 : 8'd0;

    // Hold is taken only once the frame has finished auto-zero. A request
    // made earlier, or with reset released, waits for AZO to fall.
    assign hold_taken  = hold && zeroed;
    assign clear_start = !parked || parked_gray != gray;

    // Every output is registered, so the DAC tree never sees a decoding glitch.
    // Reset and hold park the frame in its last clock, so the first rising edge
    // after either is released starts auto-zero clock 0.
    //
    // Reset keeps every clamp closed. The row's auto-zero storage then stays
    // on VCMI and VCML for as long as reset lasts, and the first frame starts
    // from the clamp levels, as every later frame does. With the clamps open
    // through reset the storage floats to wherever leakage takes it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame_clock  <= 9'(FRAME_LAST);
            gray         <= 8'd0;
            azi          <= 1'b1;
            azm          <= 1'b1;
            azo          <= 1'b1;
            sr_rst       <= 1'b1;
            count_enable <= 1'b0;
            load         <= 1'b0;
            done         <= 1'b0;
            zeroed       <= 1'b0;
            parked       <= 1'b0;
            clear_count  <= 5'd0;
        end else if (hold_taken) begin
            // The clamps stay open to keep the stored auto-zero, and each
            // column latch keeps its first trip at the parked code.
            frame_clock  <= 9'(FRAME_LAST);
            gray         <= parked_gray;
            azi          <= 1'b0;
            azm          <= 1'b0;
            azo          <= 1'b0;
            sr_rst       <= clear_start || clear_count != 5'd0;
            count_enable <= 1'b0;
            load         <= 1'b0;
            done         <= 1'b0;
            parked       <= 1'b1;
            if (clear_start)
                clear_count <= 5'(CLEAR_CLOCKS - 1);
            else if (clear_count != 5'd0)
                clear_count <= clear_count - 5'd1;
        end else begin
            frame_clock  <= next_clock;
            gray         <= next_code ^ (next_code >> 1);
            // clamps open one clock apart, gates first, so that each release
            // is stored by the stage behind it
            azi          <= next_clock < 9'(AUTOZERO_CLOCKS - 2);
            azm          <= next_clock < 9'(AUTOZERO_CLOCKS - 1);
            azo          <= next_clock < 9'(AUTOZERO_CLOCKS);
            sr_rst       <= !next_ramp;
            count_enable <= next_counted;
            load         <= next_clock == 9'(LOAD_CLOCK);
            done         <= next_clock > 9'(LOAD_CLOCK);
            zeroed       <= next_clock >= 9'(AUTOZERO_CLOCKS);
            parked       <= 1'b0;
            clear_count  <= 5'd0;
        end
    end

endmodule
