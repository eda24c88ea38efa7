// ============================================================================
// tb_slope_adc_logic.sv  self-checking testbench of the ADC logic
// ============================================================================
`timescale 1ns / 1ns

module tb_slope_adc_logic;

    localparam int COLUMNS      = 12;
    localparam int FRAME_CLOCKS = 306;
    localparam int RAMP_FIRST   = 48;
    localparam int RAMP_LAST    = 303;
    localparam int TRIP_DELAY   = 15;
    localparam int OUTPUT_BITS  = 8 + 4 + 8 * COLUMNS + 2;

    // ------------------------------------------------------------------------
    // Pixel steps in LSB and their codes
    // ------------------------------------------------------------------------
    real dv_list [COLUMNS] = '{-5.0, 0.5, 1.5, 64.5, 127.5, 128.5, 255.0, 257.0, 358.0, 506.0, 510.0, 530.0};
    int  code_list [COLUMNS] = '{0, 0, 1, 64, 127, 128, 191, 192, 217, 254, 255, 255};

    logic                   clk = 1'b0;
    logic                   rst_n = 1'b0;
    logic                   hold = 1'b0;
    logic                   full = 1'b0;
    logic [COLUMNS-1:0]     trip = '0;
    logic [7:0]             gray;
    logic                   azi;
    logic                   azm;
    logic                   azo;
    logic                   sr_rst;
    logic [8*COLUMNS-1:0]   dout;
    logic                   done;
    logic                   valid;

    slope_adc_logic #(.COLUMNS(COLUMNS)) dut (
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

    always #25 clk = ~clk;

    int failures = 0;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ns: %s", $time, message);
    endtask

    // ------------------------------------------------------------------------
    // Ideal comparator and output latch
    // ------------------------------------------------------------------------
    real dv [COLUMNS];
    int  code_of_frame [COLUMNS];

    function automatic int level(input int code);
        if (code <= 128)
            return code;
        else if (code <= 192)
            return 128 + 2 * (code - 128);
        else
            return 256 + 4 * (code - 192);
    endfunction

    function automatic int gray_to_binary(input logic [7:0] value);
        logic [7:0] binary;
        binary[7] = value[7];
        for (int bit_index = 6; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ value[bit_index];
        return int'(binary);
    endfunction

    logic [COLUMNS-1:0] decision;

    always @(negedge clk) begin
        for (int column = 0; column < COLUMNS; column++)
            decision[column] = !sr_rst && (real'(level(gray_to_binary(gray))) > dv[column]);
        #(TRIP_DELAY);
        trip = trip | decision;
    end

    always @(posedge sr_rst)
        #5 trip = '0;

    // ------------------------------------------------------------------------
    // Expected frame
    // ------------------------------------------------------------------------
    int frame_clock = -1;
    int frames_done = 0;
    int hold_checks = 0;
    logic [8*COLUMNS-1:0] dout_expected = '0;
    logic                 valid_expected = 1'b0;
    logic                 hold_sampled = 1'b0;
    logic                 full_sampled = 1'b0;
    time                  last_edge = 0;

    always @(posedge clk) begin
        last_edge    = $time;
        hold_sampled = hold;
        full_sampled = full;
        if (!rst_n || hold)
            frame_clock = -1;
        else
            frame_clock = (frame_clock + 1) % FRAME_CLOCKS;
    end

    // outputs move only on a rising edge or at reset
    always @(gray, azi, azm, azo, sr_rst, dout, done, valid)
        if (rst_n && $time != last_edge)
            fail("an output changed away from a rising edge");

    function automatic logic [7:0] frame_gray(input int clock);
        int code;
        if (clock < RAMP_FIRST || clock > RAMP_LAST)
            return 8'd0;
        code = clock - RAMP_FIRST;
        return 8'(code ^ (code >> 1));
    endfunction

    task automatic load_expected;
        for (int column = 0; column < COLUMNS; column++)
            dout_expected[8*column +: 8] = 8'(code_of_frame[column]);
    endtask

    logic [OUTPUT_BITS-1:0] outputs;
    logic [7:0]             parked_gray;

    always @(negedge clk) begin
        // Reset is asserted from time 0, so every output must be known from
        // the first falling edge on.
        outputs = {gray, azi, azm, azo, sr_rst, dout, done, valid};
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_seen[bit_index] = 1'b1;

        // parked by reset release or by hold
        if (rst_n && frame_clock < 0) begin
            parked_gray = (hold_sampled && full_sampled) ? 8'h80 : 8'h00;
            if (gray !== parked_gray || azi !== 1'b0 || azm !== 1'b0 || azo !== 1'b0 || sr_rst !== 1'b1 || done !== 1'b0)
                fail($sformatf("parked: gray %b azi %b azm %b azo %b sr_rst %b done %b, hold %b full %b",
                               gray, azi, azm, azo, sr_rst, done, hold_sampled, full_sampled));
            if (hold_sampled)
                hold_checks++;
        end

        // frame table
        if (rst_n && frame_clock >= 0) begin
            if (gray !== frame_gray(frame_clock))
                fail($sformatf("clock %0d: gray %b, expected %b", frame_clock, gray, frame_gray(frame_clock)));
            if (azi !== (frame_clock < 30))
                fail($sformatf("clock %0d: azi %b", frame_clock, azi));
            if (azm !== (frame_clock < 31))
                fail($sformatf("clock %0d: azm %b", frame_clock, azm));
            if (azo !== (frame_clock < 32))
                fail($sformatf("clock %0d: azo %b", frame_clock, azo));
            if (sr_rst !== !(frame_clock >= RAMP_FIRST && frame_clock <= RAMP_LAST))
                fail($sformatf("clock %0d: sr_rst %b", frame_clock, sr_rst));
            if (done !== (frame_clock > RAMP_LAST))
                fail($sformatf("clock %0d: done %b", frame_clock, done));
            if (frame_clock == RAMP_LAST + 1) begin
                load_expected();
                valid_expected = 1'b1;
                frames_done++;
            end
        end

        // codes, held from one end of ramp to the next
        if (rst_n) begin
            if (dout !== dout_expected)
                for (int column = 0; column < COLUMNS; column++)
                    if (dout[8*column +: 8] !== dout_expected[8*column +: 8])
                        fail($sformatf("column %0d reads %0d, expected %0d (dV %0.1f LSB)", column,
                                       dout[8*column +: 8], dout_expected[8*column +: 8], dv[column]));
            if (valid !== valid_expected)
                fail($sformatf("valid %b", valid));
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic set_pixels(input logic reversed);
        for (int column = 0; column < COLUMNS; column++) begin
            dv[column]            = dv_list[reversed ? COLUMNS - 1 - column : column];
            code_of_frame[column] = code_list[reversed ? COLUMNS - 1 - column : column];
        end
    endtask

    task automatic wait_clock(input int clock);
        do @(negedge clk); while (frame_clock != clock);
    endtask

    // Inputs change 1 ns after a falling edge, clear of the checkers.
    initial begin
        set_pixels(1'b0);

        // reset, released at a falling edge
        repeat (3) @(negedge clk);
        #1;
        if ({gray, azi, azm, azo, sr_rst, dout, done, valid} !== {8'd0, 1'b0, 1'b0, 1'b0, 1'b1, {8*COLUMNS{1'b0}}, 1'b0, 1'b0})
            fail("outputs in reset");
        rst_n = 1'b1;

        // frame 1, then frame 2 with the columns reversed during transfer
        wait_clock(RAMP_LAST + 2);
        wait_clock(40);
        #1 set_pixels(1'b1);
        wait_clock(RAMP_LAST + 2);

        // frame 3 cut short by hold at full scale, then at zero
        wait_clock(150);
        #1;
        hold = 1'b1;
        full = 1'b1;
        repeat (10) @(negedge clk);
        #1 full = 1'b0;
        repeat (6) @(negedge clk);
        #1 hold = 1'b0;

        // frame 4 must start clean after the cut
        set_pixels(1'b0);
        wait_clock(0);
        wait_clock(RAMP_LAST + 2);

        // reset again at a falling edge
        @(negedge clk);
        #1 rst_n = 1'b0;
        #1;
        if ({gray, azi, azm, azo, sr_rst, dout, done, valid} !== {8'd0, 1'b0, 1'b0, 1'b0, 1'b1, {8*COLUMNS{1'b0}}, 1'b0, 1'b0})
            fail("outputs after a second reset");

        if (hold_checks != 16)
            fail($sformatf("%0d clocks checked in hold, expected 16", hold_checks));
        if (frames_done != 3)
            fail($sformatf("%0d frames finished, expected 3", frames_done));
        $display("frames = %0d", frames_done);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("%s", (failures == 0 && unknown_seen == '0) ? "PASS" : "FAIL");
        $finish;
    end

    initial begin
        #(6 * FRAME_CLOCKS * 50);
        $display("FAIL: bench did not finish");
        $finish;
    end

endmodule
