// ============================================================================
// logic_bench.sv  self-checking bench of the logic and model
// ============================================================================
`timescale 1ns / 1ps

module logic_bench;

    localparam int  COLUMNS         = 6;
    localparam int  FRAME_CLOCKS    = 307;
    localparam int  AUTOZERO_CLOCKS = 32;
    localparam int  RAMP_FIRST      = 48;
    localparam int  RAMP_LAST       = 303;
    localparam int  LOAD_CLOCK      = 304;
    localparam int  DONE_FIRST      = 305;
    localparam int  RAMP_CLOCKS     = 256;
    localparam int  CLEAR_CLOCKS    = 16;
    localparam int  OUTPUT_BITS     = 8 + 4 + COLUMNS + 8 * COLUMNS + 2;
    localparam real LSB             = 1.0 / 512.0;
    localparam real V_RESET         = 1.30;
    localparam real RAMP_0          = 0.30;
    localparam real T_CLOCK         = 50.0;

    // ------------------------------------------------------------------------
    // Pixel steps in LSB
    // ------------------------------------------------------------------------
    // The table only cross-checks the codes that the bench derives from L(c).
    real steps [COLUMNS]       = '{-5.0, 0.5, 127.5, 506.0, 510.0, 530.0};
    int  table_codes [COLUMNS] = '{0, 0, 127, 254, 255, 255};

    logic                 clk   = 1'b0;
    logic                 rst_n = 1'b0;
    logic                 hold  = 1'b0;
    logic                 full  = 1'b0;
    real                  pix [COLUMNS];
    logic [7:0]           gray;
    logic                 azi;
    logic                 azm;
    logic                 azo;
    logic                 sr_rst;
    logic [COLUMNS-1:0]   trip;
    real                  ramp;
    logic [8*COLUMNS-1:0] dout;
    logic                 done;
    logic                 valid;

    slope_adc_model #(.COLUMNS(COLUMNS)) adc (
        .clk    (clk),
        .rst_n  (rst_n),
        .hold   (hold),
        .full   (full),
        .pix    (pix),
        .gray   (gray),
        .azi    (azi),
        .azm    (azm),
        .azo    (azo),
        .sr_rst (sr_rst),
        .trip   (trip),
        .ramp   (ramp),
        .dout   (dout),
        .done   (done),
        .valid  (valid)
    );

    always #(T_CLOCK / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reporting
    // ------------------------------------------------------------------------
    int                     failures = 0;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endtask

    task automatic check_known(input string when);
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {gray, azi, azm, azo, sr_rst, trip, dout, done, valid};
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_seen[bit_index] = 1'b1;
        if ($isunknown(outputs))
            $display("UNKNOWN at %t, %s: gray %b azi %b azm %b azo %b sr_rst %b trip %b dout %h done %b valid %b",
                     $realtime, when, gray, azi, azm, azo, sr_rst, trip, dout, done, valid);
    endtask

    // ------------------------------------------------------------------------
    // Ideal conversion
    // ------------------------------------------------------------------------
    function automatic int level(input int code);
        if (code <= 128)
            return code;
        else if (code <= 192)
            return 128 + 2 * (code - 128);
        else
            return 256 + 4 * (code - 192);
    endfunction

    function automatic int expected_code(input real step);
        int count = 0;
        for (int code = 1; code < 256; code++)
            if (real'(level(code)) <= step)
                count++;
        return count;
    endfunction

    function automatic logic [7:0] gray_of(input int code);
        return 8'(code ^ (code >> 1));
    endfunction

    function automatic real ramp_of(input int code);
        return RAMP_0 + level(code) * LSB;
    endfunction

    function automatic bit close(input real value, input real target);
        return value > target - 1e-9 && value < target + 1e-9;
    endfunction

    // ------------------------------------------------------------------------
    // Frame position
    // ------------------------------------------------------------------------
    // -1 is the parked frame, after reset or hold; the next rising edge with
    // both released starts auto-zero clock 0. Hold is taken at an edge only
    // once AZO has fallen in the present frame, and clear_age counts the
    // clocks since hold was taken or full last moved.
    int  frame_clock  = -1;
    real last_rise    = 0.0;
    bit  zeroed       = 1'b0;
    bit  parked       = 1'b0;
    bit  readout_edge = 1'b0;
    bit  full_parked  = 1'b0;
    int  clear_age    = 0;
    int  entry_clock  = -1;
    int  entry_clears = 0;
    int  rise_clears  = 0;
    int  fall_clears  = 0;

    logic [COLUMNS-1:0] trip_at_edge = '0;

    always @(posedge clk) begin
        last_rise    = $realtime;
        readout_edge = rst_n && parked;
        trip_at_edge = trip;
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
        if (rst_n === 1'b1 && $realtime != last_rise)
            fail($sformatf("an output changed %0.1f ns after the rising edge, expected changes only at the edge",
                           $realtime - last_rise));

    real reset_start = 0.0;
    real azi_fall    = -1.0;
    real azm_fall    = -1.0;
    real azo_fall    = -1.0;

    always @(negedge rst_n) reset_start = $realtime;
    always @(negedge azi) azi_fall = $realtime;
    always @(negedge azm) azm_fall = $realtime;
    always @(negedge azo) azo_fall = $realtime;

    // ------------------------------------------------------------------------
    // Checker
    // ------------------------------------------------------------------------
    // Outputs are sampled 0.25 ns before each rising edge, after the latch
    // decisions (up to 24.5 ns after the falling edge) and the stimulus (1 ns
    // after it) have settled.
    real                  dv [COLUMNS];
    real                  ramp_dv [COLUMNS];
    int                   codes [1:8][COLUMNS];
    int                   frame_number   = 0;
    int                   code_frames    = 0;
    int                   sr_rst_low     = 0;
    int                   hold_clocks    = 0;
    int                   clear_clocks   = 0;
    int                   trip_rises [COLUMNS];
    real                  decided_dv [COLUMNS];
    logic                 valid_expected = 1'b0;
    logic [8*COLUMNS-1:0] dout_before    = '0;
    logic [8*COLUMNS-1:0] readout;
    logic [COLUMNS-1:0]   trip_before    = '0;
    logic [COLUMNS-1:0]   trip_expected  = '0;

    task automatic check_clock;
        int         code;
        bit         in_ramp;
        logic [7:0] parked_gray;
        logic [7:0] column_code;
        logic       sr_rst_expected;

        // Reset. The model's latches clear TRIP one trip delay after SR_RST
        // rises, so TRIP is judged only once reset has lasted half a clock.
        if (rst_n !== 1'b1) begin
            if (gray !== 8'd0 || azi !== 1'b1 || azm !== 1'b1 || azo !== 1'b1 || sr_rst !== 1'b1 ||
                (trip !== '0 && $realtime - reset_start >= T_CLOCK / 2) || dout !== '0 || done !== 1'b0 ||
                valid !== 1'b0)
                fail($sformatf("in reset: gray %b azi %b azm %b azo %b sr_rst %b trip %b dout %h done %b valid %b, expected clamps and sr_rst high, the rest low",
                               gray, azi, azm, azo, sr_rst, trip, dout, done, valid));
            valid_expected = 1'b0;
            dout_before    = '0;
            trip_before    = trip;
            trip_expected  = '0;
            return;
        end

        // Parked by hold. SR_RST is high in the first 16 clocks after hold is
        // taken or full moves, and each latch then keeps its first trip at
        // the parked code.
        if (parked) begin
            parked_gray     = full_parked ? 8'b1000_0000 : 8'd0;
            sr_rst_expected = clear_age < CLEAR_CLOCKS;
            code            = full_parked ? 255 : 0;
            for (int column = 0; column < COLUMNS; column++)
                trip_expected[column] = !sr_rst_expected &&
                                        (trip_expected[column] || real'(level(code)) > decided_dv[column]);

            if (gray !== parked_gray)
                fail($sformatf("hold (full %b): gray %b, expected %b", full_parked, gray, parked_gray));
            if (azi !== 1'b0 || azm !== 1'b0 || azo !== 1'b0)
                fail($sformatf("hold: azi %b azm %b azo %b, expected clamps low", azi, azm, azo));
            if (sr_rst !== sr_rst_expected || done !== 1'b0)
                fail($sformatf("hold clock %0d after a clear start (full %b): sr_rst %b done %b, expected %b, 0",
                               clear_age, full_parked, sr_rst, done, sr_rst_expected));
            if (trip !== trip_expected)
                fail($sformatf("hold at code %0d: trip %b, expected %b", code, trip, trip_expected));
            if (gray === parked_gray && !close(ramp, ramp_of(code)))
                fail($sformatf("hold: ramp %0.6f V, expected %0.6f V", ramp, ramp_of(code)));
            hold_clocks++;
            if (sr_rst === 1'b1)
                clear_clocks++;
            for (int column = 0; column < COLUMNS; column++)
                if (trip[column] === 1'b1 && trip_before[column] === 1'b0)
                    trip_rises[column]++;
        end

        // parked by reset until the first rising edge after its release
        else if (frame_clock < 0) begin
            if (gray !== 8'd0 || azi !== 1'b1 || azm !== 1'b1 || azo !== 1'b1 || sr_rst !== 1'b1 || trip !== '0 ||
                done !== 1'b0)
                fail($sformatf("after reset: gray %b azi %b azm %b azo %b sr_rst %b trip %b done %b, expected clamps and sr_rst high, the rest low",
                               gray, azi, azm, azo, sr_rst, trip, done));
            trip_expected = '0;
        end

        // frame table
        else begin
            in_ramp = frame_clock >= RAMP_FIRST && frame_clock <= RAMP_LAST;
            code    = in_ramp ? frame_clock - RAMP_FIRST : 0;

            if (frame_clock == 0) begin
                frame_number++;
                sr_rst_low = 0;
            end
            if (frame_clock == RAMP_FIRST)
                foreach (dv[column])
                    ramp_dv[column] = dv[column];

            if (azi !== (frame_clock < AUTOZERO_CLOCKS - 2))
                fail($sformatf("clock %0d: azi %b, expected %b", frame_clock, azi, frame_clock < AUTOZERO_CLOCKS - 2));
            if (azm !== (frame_clock < AUTOZERO_CLOCKS - 1))
                fail($sformatf("clock %0d: azm %b, expected %b", frame_clock, azm, frame_clock < AUTOZERO_CLOCKS - 1));
            if (azo !== (frame_clock < AUTOZERO_CLOCKS))
                fail($sformatf("clock %0d: azo %b, expected %b", frame_clock, azo, frame_clock < AUTOZERO_CLOCKS));
            if (sr_rst !== !in_ramp)
                fail($sformatf("clock %0d: sr_rst %b, expected %b", frame_clock, sr_rst, !in_ramp));
            if (sr_rst === 1'b0)
                sr_rst_low++;
            if (gray !== gray_of(code))
                fail($sformatf("clock %0d: gray %b, expected %b (code %0d)", frame_clock, gray, gray_of(code), code));
            else if (!close(ramp, ramp_of(code)))
                fail($sformatf("clock %0d: ramp %0.6f V, expected %0.6f V (code %0d)", frame_clock, ramp, ramp_of(code), code));
            if (done !== (frame_clock > LOAD_CLOCK))
                fail($sformatf("clock %0d: done %b, expected %b", frame_clock, done, frame_clock > LOAD_CLOCK));

            // Latch decisions. A column stays low while L(c) <= dV, as the
            // transfer function of the datasheet (section 3.2) counts it.
            for (int column = 0; column < COLUMNS; column++) begin
                trip_expected[column] = in_ramp && real'(level(code)) > ramp_dv[column];
                if (trip[column] !== trip_expected[column])
                    fail($sformatf("clock %0d: trip of column %0d is %b, expected %b (code %0d, dV %0.1f LSB)", frame_clock,
                                   column, trip[column], trip_expected[column], code, ramp_dv[column]));
            end

            // clamp release order
            if (frame_clock == AUTOZERO_CLOCKS) begin
                if (azo_fall != last_rise)
                    fail($sformatf("azo fell at %0.1f ns, expected %0.1f ns", azo_fall, last_rise));
                if (azm_fall != last_rise - T_CLOCK)
                    fail($sformatf("azm fell at %0.1f ns, expected %0.1f ns, one clock before azo", azm_fall, last_rise - T_CLOCK));
                if (azi_fall != last_rise - 2 * T_CLOCK)
                    fail($sformatf("azi fell at %0.1f ns, expected %0.1f ns, one clock before azm", azi_fall, last_rise - 2 * T_CLOCK));
            end

            // conversion, read in each done clock
            if (frame_clock == DONE_FIRST) begin
                if (sr_rst_low != RAMP_CLOCKS)
                    fail($sformatf("sr_rst low for %0d clocks, expected %0d", sr_rst_low, RAMP_CLOCKS));
                code_frames++;
                valid_expected = 1'b1;
            end
            if (frame_clock >= DONE_FIRST)
                for (int column = 0; column < COLUMNS; column++) begin
                    column_code = dout[8*column +: 8];
                    if (frame_clock == DONE_FIRST && code_frames <= 8)
                        codes[code_frames][column] = column_code;
                    if (column_code !== 8'(expected_code(ramp_dv[column])))
                        fail($sformatf("frame %0d, done clock %0d: column %0d (dV %0.1f LSB) reads %0d, expected %0d",
                                       frame_number, frame_clock - DONE_FIRST, column, ramp_dv[column], column_code,
                                       expected_code(ramp_dv[column])));
                end
        end

        // DOUT and valid. DOUT takes TRIP at every edge that finds the
        // sequencer parked, and the readout stays after release until the
        // next load.
        if (readout_edge) begin
            readout = '0;
            for (int column = 0; column < COLUMNS; column++)
                readout[8*column] = trip_at_edge[column];
            if (dout !== readout)
                fail($sformatf("hold: dout %h, expected %h from trip %b", dout, readout, trip_at_edge));
            valid_expected = 1'b0;
        end
        else if (frame_clock != DONE_FIRST && dout !== dout_before)
            fail($sformatf("dout changed from %h to %h away from the load, expected no change", dout_before, dout));
        if (valid !== valid_expected)
            fail($sformatf("valid %b, expected %b", valid, valid_expected));
        dout_before = dout;
        trip_before = trip;
    endtask

    // The pixels that the latches decide on, taken before the stimulus moves
    always @(negedge clk) begin
        foreach (dv[column])
            decided_dv[column] = dv[column];
        #(T_CLOCK / 2 - 0.25);
        check_clock();
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Inputs change 1 ns after a falling edge, clear of both clock edges.
    typedef enum {RESET_LEVEL, IN_ORDER, REVERSED} pixel_order_t;

    task automatic set_pixels(input pixel_order_t order);
        for (int column = 0; column < COLUMNS; column++) begin
            case (order)
                RESET_LEVEL: dv[column] = 0.0;
                IN_ORDER:    dv[column] = steps[column];
                REVERSED:    dv[column] = steps[COLUMNS - 1 - column];
            endcase
            pix[column] = V_RESET - dv[column] * LSB;
        end
    endtask

    task automatic set_step(input int column, input real step);
        dv[column]  = step;
        pix[column] = V_RESET - step * LSB;
    endtask

    task automatic wait_clock(input int clock);
        do @(negedge clk); while (frame_clock != clock);
    endtask

    // Returns at the falling edge of the first clock in hold, and checks the
    // frame clock at which the hold was taken.
    task automatic wait_parked(input int clock, input string phase);
        do @(negedge clk); while (!parked);
        if (entry_clock != clock)
            fail($sformatf("%s: hold taken after frame clock %0d, expected %0d", phase, entry_clock, clock));
    endtask

    // Tester sweep of one column from its no-trip side, one LSB a clock. The
    // latch decides on a step at the next falling edge and DOUT shows it
    // after the rising edge that follows, so each reading belongs to the
    // step set two falling edges earlier.
    task automatic find_trip(input int column, input real first, input int steps, input real expected,
                             input string phase);
        real  step;
        real  point;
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
                set_step(column, first - clock);
            @(negedge clk);
        end

        point = (last_zero + first_one) / 2.0;
        if (!zero_seen || !one_seen)
            fail($sformatf("%s: no trip point, readings of 0 %b and of 1 %b", phase, zero_seen, one_seen));
        else if (point < expected - 0.5 || point > expected + 0.5)
            fail($sformatf("%s: trip point %0.1f LSB, expected %0.1f LSB", phase, point, expected));
    endtask

    task automatic clear_rises;
        foreach (trip_rises[column])
            trip_rises[column] = 0;
    endtask

    // TRIP and DOUT bit 0 of every column at the end of a hold phase. The
    // columns in rose_once must have tripped exactly once in it, the others
    // never.
    task automatic check_phase(input string phase, input logic [COLUMNS-1:0] expected, input logic [COLUMNS-1:0] rose_once);
        logic [COLUMNS-1:0] readout_bits;
        for (int column = 0; column < COLUMNS; column++)
            readout_bits[column] = dout[8*column];
        if (trip !== expected || readout_bits !== expected)
            fail($sformatf("%s: trip %b, DOUT bit 0 %b, expected %b", phase, trip, readout_bits, expected));
        for (int column = 0; column < COLUMNS; column++)
            if (trip_rises[column] != int'(rose_once[column]))
                fail($sformatf("%s: trip of column %0d rose %0d times, expected %0d", phase, column,
                               trip_rises[column], rose_once[column]));
        clear_rises();
    endtask

    // TRIP and DOUT through a clear, from the falling edge of its first
    // clock. DOUT shows each TRIP one clock later, and the task returns once
    // it shows the first decision after the clear.
    task automatic check_clear(input string phase);
        logic [COLUMNS-1:0] readout_bits;
        for (int clock = 0; clock <= CLEAR_CLOCKS; clock++) begin
            #(T_CLOCK / 4 + 1);
            for (int column = 0; column < COLUMNS; column++)
                readout_bits[column] = dout[8*column];
            if ((clock < CLEAR_CLOCKS && trip !== '0) || (clock > 0 && readout_bits !== '0))
                fail($sformatf("%s, clock %0d of the clear: trip %b, DOUT bit 0 %b, expected low", phase, clock,
                               trip, readout_bits));
            @(negedge clk);
        end
    endtask

    // The pixels step one and a half clocks after AZO falls and return to
    // their reset level in the done phase.
    task automatic convert(input pixel_order_t order);
        wait_clock(AUTOZERO_CLOCKS + 1);
        #1 set_pixels(order);
        wait_clock(DONE_FIRST);
        #1 set_pixels(RESET_LEVEL);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        set_pixels(RESET_LEVEL);

        for (int column = 0; column < COLUMNS; column++)
            if (expected_code(steps[column]) != table_codes[column])
                fail($sformatf("bench: dV %0.1f LSB gives code %0d from L(c), expected %0d as tabled",
                               steps[column], expected_code(steps[column]), table_codes[column]));

        // power-up reset, asserted from time 0
        @(negedge clk);
        #(T_CLOCK / 4) check_known("one clock into reset");
        @(negedge clk);
        #1 rst_n = 1'b1;
        #1 check_known("after reset release");

        // frames 1 and 2 alike
        convert(IN_ORDER);
        convert(IN_ORDER);

        // Frame 3 is cut after code 100 by hold at zero, then held at full
        // scale and at zero again. Columns 4 and 5 have tripped in the ramp,
        // and only column 5 trips again at code 0.
        wait_clock(AUTOZERO_CLOCKS + 1);
        #1 set_pixels(REVERSED);
        wait_clock(RAMP_FIRST + 100);
        #1;
        clear_rises();
        hold = 1'b1;
        wait_parked(RAMP_FIRST + 100, "hold in the ramp");
        check_clear("hold from the ramp at code 0");
        check_phase("hold from the ramp at code 0", 6'b100000, 6'b100000);
        find_trip(4, 3.5, 8, 0.0, "code 0 sweep of column 4");
        check_phase("code 0 sweep", 6'b110000, 6'b010000);
        #1 full = 1'b1;
        @(negedge clk);
        check_clear("hold at code 255");
        find_trip(0, 517.5, 12, 508.0, "code 255 sweep of column 0");
        check_phase("hold at code 255", 6'b111101, 6'b111101);
        #1 full = 1'b0;
        @(negedge clk);
        check_clear("hold back at code 0");
        check_phase("hold back at code 0", 6'b110000, 6'b110000);
        #1;
        set_pixels(RESET_LEVEL);
        hold = 1'b0;

        // frame 4 from a clean start
        convert(IN_ORDER);

        // frame 5 with hold requested in auto-zero clock 5
        wait_clock(5);
        #1;
        clear_rises();
        hold = 1'b1;
        wait_parked(AUTOZERO_CLOCKS, "hold requested in auto-zero clock 5");
        #1 set_pixels(IN_ORDER);
        check_clear("hold requested in auto-zero clock 5");
        check_phase("hold requested in auto-zero clock 5", 6'b000001, 6'b000001);
        #1 set_pixels(RESET_LEVEL);
        @(negedge clk);
        #1 hold = 1'b0;

        // frame 6 after it
        convert(IN_ORDER);

        // frame 7 with hold at full scale requested in auto-zero clock 30
        wait_clock(AUTOZERO_CLOCKS - 2);
        #1;
        clear_rises();
        hold = 1'b1;
        full = 1'b1;
        wait_parked(AUTOZERO_CLOCKS, "hold requested in auto-zero clock 30");
        check_clear("hold requested in auto-zero clock 30");
        check_phase("hold requested in auto-zero clock 30", 6'b111111, 6'b111111);
        #1;
        hold = 1'b0;
        full = 1'b0;

        // frame 8 after it
        convert(IN_ORDER);

        // Frame 9 is held in transfer for the trim. Column 0 is swept through
        // both trip points, column 1 never trips, column 2 trips as soon as
        // SR_RST falls and columns 3 to 5 trip only at code 255.
        wait_clock(AUTOZERO_CLOCKS + 1);
        #1;
        set_step(0, 3.5);
        set_step(1, 0.5);
        set_step(2, -5.0);
        for (int column = 3; column < COLUMNS; column++)
            set_step(column, 200.0);
        wait_clock(RAMP_FIRST - 8);
        #1;
        clear_rises();
        hold = 1'b1;
        repeat (CLEAR_CLOCKS) @(negedge clk);
        find_trip(0, 3.5, 8, 0.0, "trim at code 0");
        check_phase("trim at code 0", 6'b000101, 6'b000101);
        #1;
        set_step(0, 517.5);
        set_step(1, 510.5);
        full = 1'b1;
        repeat (CLEAR_CLOCKS) @(negedge clk);
        find_trip(0, 517.5, 12, 508.0, "trim at code 255");
        check_phase("trim at code 255", 6'b111101, 6'b111101);
        #1 set_pixels(RESET_LEVEL);
        @(negedge clk);
        #1;
        hold = 1'b0;
        full = 1'b0;

        // frame 10 after the trim
        convert(IN_ORDER);

        // frame 11 cut in the ramp by reset
        wait_clock(AUTOZERO_CLOCKS + 1);
        #1 set_pixels(REVERSED);
        wait_clock(RAMP_FIRST + 150);
        #1 rst_n = 1'b0;
        #(T_CLOCK) check_known("one clock into reset");
        set_pixels(RESET_LEVEL);
        @(negedge clk);
        #1 rst_n = 1'b1;
        #1 check_known("after reset release");

        // frame 12 after the reset
        convert(IN_ORDER);

        // frame 13 released from reset with hold high
        wait_clock(DONE_FIRST + 1);
        #1;
        rst_n = 1'b0;
        hold  = 1'b1;
        repeat (2) @(negedge clk);
        #1;
        clear_rises();
        rst_n = 1'b1;
        wait_parked(AUTOZERO_CLOCKS, "reset released with hold high");
        #1 set_pixels(IN_ORDER);
        check_clear("reset released with hold high");
        check_phase("reset released with hold high", 6'b000001, 6'b000001);
        #1 set_pixels(RESET_LEVEL);
        @(negedge clk);
        #1 hold = 1'b0;

        // frame 14 after it
        convert(IN_ORDER);
        @(negedge clk);
        #(T_CLOCK / 2);

        // frame agreement and coverage of the hold test
        if (code_frames != 8)
            fail($sformatf("%0d frames converted, expected 8", code_frames));
        else
            for (int column = 0; column < COLUMNS; column++)
                if (codes[2][column] != codes[1][column])
                    fail($sformatf("column %0d reads %0d in frame 2, expected %0d as in frame 1",
                                   column, codes[2][column], codes[1][column]));
        if (entry_clears != 5 || rise_clears != 2 || fall_clears != 1)
            fail($sformatf("clears started in hold by %0d entries, %0d rises and %0d falls of full, expected 5, 2 and 1",
                           entry_clears, rise_clears, fall_clears));
        if (clear_clocks != CLEAR_CLOCKS * 8)
            fail($sformatf("SR_RST high for %0d of %0d clocks in hold, expected %0d", clear_clocks, hold_clocks,
                           CLEAR_CLOCKS * 8));

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

    initial begin
        #(20 * FRAME_CLOCKS * T_CLOCK);
        $fatal(1, "logic_bench: the stimulus did not finish");
    end

endmodule
