// ============================================================================
// tb_slope_adc_logic.sv  self-checking testbench of the ADC logic
// ============================================================================
`timescale 1ns / 100ps

module tb_slope_adc_logic #(
    // TRIP after the falling edge in ns, 15 or 24.5 (0.5 ns before the
    // rising edge that samples it)
    parameter real TRIP_DELAY = 15.0
);

    localparam int COLUMNS         = 12;
    localparam int FRAME_CLOCKS    = 307;
    localparam int AUTOZERO_CLOCKS = 32;
    localparam int RAMP_FIRST      = 48;
    localparam int RAMP_LAST       = 303;
    localparam int LOAD_CLOCK      = 304;
    localparam int DONE_FIRST      = 305;
    localparam int CLEAR_CLOCKS    = 16;
    localparam int OUTPUT_BITS     = 8 + 4 + 8 * COLUMNS + 2;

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
            $display("FAIL at %t: %s", $realtime, message);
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
    // frame_clock is -1 while the frame is parked by reset or hold. Hold is
    // taken at an edge only once AZO has fallen in the present frame, and
    // clear_age counts the clocks since hold was taken or full last moved.
    int                   frame_clock   = -1;
    bit                   zeroed        = 1'b0;
    bit                   parked        = 1'b0;
    bit                   readout_edge  = 1'b0;
    bit                   full_parked   = 1'b0;
    int                   clear_age     = 0;
    int                   entry_clock   = -1;
    int                   frames_done   = 0;
    int                   hold_clocks   = 0;
    int                   clear_clocks  = 0;
    int                   entry_clears  = 0;
    int                   rise_clears   = 0;
    int                   fall_clears   = 0;
    logic [8*COLUMNS-1:0] dout_expected = '0;
    logic                 valid_expected = 1'b0;
    logic [COLUMNS-1:0]   trip_sampled  = '0;
    time                  last_edge     = 0;

    always @(posedge clk) begin
        last_edge    = $time;
        readout_edge = rst_n && parked;
        trip_sampled = trip;
        if (!rst_n) begin
            frame_clock = -1;
            zeroed      = 1'b0;
            parked      = 1'b0;
        end else if (hold && zeroed) begin
            if (!parked) begin
                entry_clock = frame_clock;
                clear_age   = 0;
                entry_clears++;
            end else if (full != full_parked) begin
                clear_age = 0;
                if (full)
                    rise_clears++;
                else
                    fall_clears++;
            end else
                clear_age++;
            full_parked = full;
            parked      = 1'b1;
            frame_clock = -1;
        end else begin
            parked      = 1'b0;
            frame_clock = (frame_clock + 1) % FRAME_CLOCKS;
            zeroed      = frame_clock >= AUTOZERO_CLOCKS;
        end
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
    logic                   sr_rst_expected;

    always @(negedge clk) begin
        // Reset is asserted from time 0, so every output must be known from
        // the first falling edge on.
        outputs = {gray, azi, azm, azo, sr_rst, dout, done, valid};
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_seen[bit_index] = 1'b1;

        if (!rst_n) begin
            dout_expected  = '0;
            valid_expected = 1'b0;
        end

        // parked by hold
        if (rst_n && parked) begin
            parked_gray     = full_parked ? 8'h80 : 8'h00;
            sr_rst_expected = clear_age < CLEAR_CLOCKS;
            if (gray !== parked_gray || azi !== 1'b0 || azm !== 1'b0 || azo !== 1'b0 || sr_rst !== sr_rst_expected ||
                done !== 1'b0)
                fail($sformatf("hold clock %0d after a clear start: gray %b azi %b azm %b azo %b sr_rst %b done %b, expected %b 0 0 0 %b 0",
                               clear_age, gray, azi, azm, azo, sr_rst, done, parked_gray, sr_rst_expected));
            hold_clocks++;
            if (sr_rst === 1'b1)
                clear_clocks++;
        end

        // DOUT takes TRIP at every edge that finds the sequencer parked
        if (readout_edge) begin
            for (int column = 0; column < COLUMNS; column++)
                dout_expected[8*column +: 8] = {7'd0, trip_sampled[column]};
            valid_expected = 1'b0;
        end

        // frame table
        if (rst_n && frame_clock >= 0) begin
            if (gray !== frame_gray(frame_clock))
                fail($sformatf("clock %0d: gray %b, expected %b", frame_clock, gray, frame_gray(frame_clock)));
            if (azi !== (frame_clock < AUTOZERO_CLOCKS - 2))
                fail($sformatf("clock %0d: azi %b", frame_clock, azi));
            if (azm !== (frame_clock < AUTOZERO_CLOCKS - 1))
                fail($sformatf("clock %0d: azm %b", frame_clock, azm));
            if (azo !== (frame_clock < AUTOZERO_CLOCKS))
                fail($sformatf("clock %0d: azo %b", frame_clock, azo));
            if (sr_rst !== !(frame_clock >= RAMP_FIRST && frame_clock <= RAMP_LAST))
                fail($sformatf("clock %0d: sr_rst %b", frame_clock, sr_rst));
            if (done !== (frame_clock > LOAD_CLOCK))
                fail($sformatf("clock %0d: done %b", frame_clock, done));
            if (frame_clock == DONE_FIRST) begin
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
                fail($sformatf("valid %b, expected %b", valid, valid_expected));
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

    task automatic check_readout(input logic [COLUMNS-1:0] expected, input string phase);
        logic [COLUMNS-1:0] readout;
        for (int column = 0; column < COLUMNS; column++)
            readout[column] = dout[8*column];
        if (readout !== expected)
            fail($sformatf("%s: DOUT bit 0 of the columns %b, expected %b", phase, readout, expected));
    endtask

    // Returns at the falling edge of the first clock in hold, and checks the
    // frame clock at which the hold was taken.
    task automatic wait_parked(input int clock, input string phase);
        do @(negedge clk); while (!parked);
        if (entry_clock != clock)
            fail($sformatf("%s: hold taken after frame clock %0d, expected %0d", phase, entry_clock, clock));
    endtask

    // Readout through a clear, from the falling edge of its first clock. The
    // latches may decide again at the falling edge after the last clear
    // clock, so the settled readout comes one clock later.
    task automatic check_clear(input logic [COLUMNS-1:0] settled, input string phase);
        @(negedge clk);
        check_readout('0, {phase, ", first clock of the clear"});
        repeat (CLEAR_CLOCKS - 1) @(negedge clk);
        check_readout('0, {phase, ", last clock of the clear"});
        @(negedge clk);
        check_readout(settled, phase);
    endtask

    // Tester sweep of one column from its no-trip side, one LSB a clock. The
    // latch decides on a step at the next falling edge and DOUT shows it
    // after the rising edge that follows, so each reading belongs to the
    // step set two falling edges earlier.
    task automatic find_trip(input int column, input real first, input int steps, input real expected,
                             input string phase);
        real  step;
        real  last_zero = 0.0;
        real  first_one = 0.0;
        bit   zero_seen = 1'b0;
        bit   one_seen  = 1'b0;
        logic reading;

        for (int clock = 0; clock < steps + 2; clock++) begin
            #1;
            if (clock >= 2) begin
                step    = first - (clock - 2);
                reading = dout[8*column];
                if (reading === 1'b1) begin
                    if (!one_seen)
                        first_one = step;
                    one_seen = 1'b1;
                end else if (reading === 1'b0 && one_seen)
                    fail($sformatf("%s: DOUT bit 0 fell back to 0 at dV %0.1f LSB", phase, step));
                else if (reading === 1'b0) begin
                    last_zero = step;
                    zero_seen = 1'b1;
                end else
                    fail($sformatf("%s: DOUT bit 0 is %b at dV %0.1f LSB", phase, reading, step));
            end
            if (clock < steps)
                dv[column] = first - clock;
            @(negedge clk);
        end

        if (!zero_seen || !one_seen)
            fail($sformatf("%s: no trip point, readings of 0 %b and of 1 %b", phase, zero_seen, one_seen));
        else if ((last_zero + first_one) / 2.0 < expected - 0.5 || (last_zero + first_one) / 2.0 > expected + 0.5)
            fail($sformatf("%s: trip point %0.1f LSB, expected %0.1f LSB", phase, (last_zero + first_one) / 2.0,
                           expected));
    endtask

    // Inputs change 1 ns after a falling edge, clear of the checkers.
    initial begin
        $timeformat(-9, 1, " ns", 0);
        set_pixels(1'b0);

        // reset, released at a falling edge
        repeat (3) @(negedge clk);
        #1;
        if ({gray, azi, azm, azo, sr_rst, dout, done, valid} !== {8'd0, 1'b1, 1'b1, 1'b1, 1'b1, {8*COLUMNS{1'b0}}, 1'b0, 1'b0})
            fail("outputs in reset");
        rst_n = 1'b1;

        // frame 1, then frame 2 with the columns reversed during transfer
        wait_clock(DONE_FIRST + 1);
        wait_clock(40);
        #1 set_pixels(1'b1);
        wait_clock(DONE_FIRST + 1);

        // Frame 3 is cut at code 102 by hold at zero, then held at full scale
        // and at zero again. Columns 8 to 11 have tripped in the ramp, and
        // only column 11 trips again at code 0.
        wait_clock(RAMP_FIRST + 102);
        #1 hold = 1'b1;
        wait_parked(RAMP_FIRST + 102, "hold in the ramp");
        check_clear(12'b1000_0000_0000, "hold from the ramp at code 0");
        find_trip(10, 3.5, 8, 0.0, "code 0 sweep of column 10");
        check_readout(12'b1100_0000_0000, "after the code 0 sweep");
        #1 full = 1'b1;
        @(negedge clk);
        check_clear(12'b1111_1111_1100, "hold at code 255");
        find_trip(0, 517.5, 12, 508.0, "code 255 sweep of column 0");
        check_readout(12'b1111_1111_1101, "after the code 255 sweep");
        #1 full = 1'b0;
        @(negedge clk);
        check_clear(12'b1100_0000_0000, "hold back at code 0");
        #1;
        set_pixels(1'b0);
        hold = 1'b0;

        // frame 4 must start clean after the cut
        wait_clock(0);
        wait_clock(DONE_FIRST + 1);

        // frame 5 with hold requested in auto-zero clock 5
        wait_clock(5);
        #1 hold = 1'b1;
        wait_parked(AUTOZERO_CLOCKS, "hold requested in auto-zero clock 5");
        check_clear(12'b0000_0000_0001, "hold requested in auto-zero clock 5");
        #1 hold = 1'b0;

        // frame 6 after it
        wait_clock(0);
        wait_clock(DONE_FIRST + 1);

        // frame 7 with hold at full scale requested in auto-zero clock 30
        wait_clock(30);
        #1;
        hold = 1'b1;
        full = 1'b1;
        wait_parked(AUTOZERO_CLOCKS, "hold requested in auto-zero clock 30");
        check_clear(12'b0011_1111_1111, "hold requested in auto-zero clock 30");
        #1;
        hold = 1'b0;
        full = 1'b0;

        // frame 8 after it
        wait_clock(0);
        wait_clock(DONE_FIRST + 1);

        // Frame 9 is held in transfer for the trim. Column 3 is swept at both
        // codes, column 0 trips at code 0 and column 4 only at code 255.
        wait_clock(AUTOZERO_CLOCKS + 1);
        #1;
        dv[3] = 3.5;
        dv[4] = 400.0;
        wait_clock(40);
        #1 hold = 1'b1;
        repeat (CLEAR_CLOCKS) @(negedge clk);
        find_trip(3, 3.5, 8, 0.0, "trim at code 0");
        check_readout(12'b0000_0000_1001, "trim at code 0");
        #1;
        dv[3] = 517.5;
        full  = 1'b1;
        repeat (CLEAR_CLOCKS) @(negedge clk);
        find_trip(3, 517.5, 12, 508.0, "trim at code 255");
        check_readout(12'b0011_1111_1111, "trim at code 255");
        #1 set_pixels(1'b0);
        @(negedge clk);
        #1;
        hold = 1'b0;
        full = 1'b0;

        // frame 10 after the trim
        wait_clock(0);
        wait_clock(DONE_FIRST + 1);

        // reset at a falling edge, released with hold high
        @(negedge clk);
        #1;
        rst_n = 1'b0;
        hold  = 1'b1;
        #1;
        if ({gray, azi, azm, azo, sr_rst, dout, done, valid} !== {8'd0, 1'b1, 1'b1, 1'b1, 1'b1, {8*COLUMNS{1'b0}}, 1'b0, 1'b0})
            fail("outputs after a second reset");
        repeat (2) @(negedge clk);
        #1 rst_n = 1'b1;
        wait_parked(AUTOZERO_CLOCKS, "reset released with hold high");
        check_clear(12'b0000_0000_0001, "reset released with hold high");
        #1 hold = 1'b0;

        // frame 12 after it
        wait_clock(0);
        wait_clock(DONE_FIRST + 1);

        if (entry_clears != 5 || rise_clears != 2 || fall_clears != 1)
            fail($sformatf("clears started in hold by %0d entries, %0d rises and %0d falls of full, expected 5, 2 and 1",
                           entry_clears, rise_clears, fall_clears));
        if (clear_clocks != CLEAR_CLOCKS * 8)
            fail($sformatf("SR_RST high for %0d of %0d clocks in hold, expected %0d", clear_clocks, hold_clocks,
                           CLEAR_CLOCKS * 8));
        if (frames_done != 7)
            fail($sformatf("%0d frames finished, expected 7", frames_done));
        $display("frames = %0d", frames_done);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("%s", (failures == 0 && unknown_seen == '0) ? "PASS" : "FAIL");
        $finish;
    end

    initial begin
        #(16 * FRAME_CLOCKS * 50);
        $display("FAIL: bench did not finish");
        $finish;
    end

endmodule
