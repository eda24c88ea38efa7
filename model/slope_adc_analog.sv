// ============================================================================
// slope_adc_analog.sv  real-number model of the ramp and columns
// ============================================================================
`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Ramp generator
// ----------------------------------------------------------------------------
// RAMP(c) is a table of 256 levels. Without +ramp_levels=FILE the table is
// the ideal ramp, RAMP(0) + L(c) LSB. A file holds one line "code volts" a
// code, the level sampled at the falling edge of that code's clock.
module ramp_model (
    input  logic [7:0] gray,
    output real        ramp
);

    localparam real LSB    = 1.0 / 512.0;
    localparam real RAMP_0 = 0.30;

    real    level [0:255];
    bit     read  [0:255];
    string  path;
    integer file;
    integer code;
    integer count;
    integer fields;
    real    volts;

    function automatic real ideal_steps(input integer c);
        if (c <= 128)
            return c;
        else if (c <= 192)
            return 128 + 2 * (c - 128);
        else
            return 256 + 4 * (c - 192);
    endfunction

    initial begin
        for (int c = 0; c < 256; c++)
            level[c] = RAMP_0 + ideal_steps(c) * LSB;

        if ($value$plusargs("ramp_levels=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "ramp_model: cannot open %0s", path);
            count = 0;
            while (!$feof(file)) begin
                fields = $fscanf(file, "%d %f\n", code, volts);
                if (fields != 2)
                    $fatal(1, "ramp_model: unreadable line %0d of %0s", count + 1, path);
                if (code < 0 || code > 255)
                    $fatal(1, "ramp_model: code %0d out of range in %0s", code, path);
                if (read[code])
                    $fatal(1, "ramp_model: code %0d appears twice in %0s", code, path);
                level[code] = volts;
                read[code]  = 1'b1;
                count++;
            end
            $fclose(file);
            if (count != 256)
                $fatal(1, "ramp_model: %0s holds %0d levels, not 256", path, count);
        end
    end

    function automatic logic [7:0] binary_code(input logic [7:0] gray_code);
        logic [7:0] binary;
        binary[7] = gray_code[7];
        for (int bit_index = 6; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ gray_code[bit_index];
        return binary;
    endfunction

    // An unknown code gives an unknown ramp, 0 V, until reset.
    always @(gray)
        ramp = (^gray === 1'bx) ? 0.0 : level[binary_code(gray)];

endmodule

// ----------------------------------------------------------------------------
// Column comparator
// ----------------------------------------------------------------------------
// Auto-zero stores PIX and RAMP when AZI falls. The summed input x, referred
// to PIX, is
//
//     x = gain (RAMP - RAMP_az) - (PIX_az - PIX) - offset
//
// and the preamplifier output y follows it with one time constant tau,
//
//     y(t) = x + (y(t0) - x) exp(-(t - t0) / tau)
//
// The latch decides on the falling clock edge, tripping when y > 0, and the
// SR latch holds the first trip until SR_RST. TRIP rises trip_delay after
// the deciding edge.
module column_model (
    input  logic clk,
    input  logic azi,
    input  logic sr_rst,
    input  real  pix,
    input  real  ramp,
    output logic trip
);

    real gain;
    real offset;
    real tau;
    real trip_delay;

    real ramp_az;
    real pix_az;
    real x;
    real y;
    real t_last;
    real offset_mv;
    real tau_ns;
    real delay_ns;

    logic decided;

    initial begin
        gain       = 1.0;
        offset_mv  = 0.0;
        tau_ns     = 0.0;
        delay_ns   = 0.0;
        void'($value$plusargs("column_gain=%f", gain));
        void'($value$plusargs("column_offset_mv=%f", offset_mv));
        void'($value$plusargs("preamp_tau_ns=%f", tau_ns));
        void'($value$plusargs("trip_delay_ns=%f", delay_ns));
        offset     = 1e-3 * offset_mv;
        tau        = tau_ns;
        trip_delay = delay_ns;
        ramp_az    = 0.0;
        pix_az     = 0.0;
        x          = 0.0;
        y          = 0.0;
        t_last     = 0.0;
    end

    function automatic real settled(input real target, input real start, input real elapsed);
        if (tau <= 0.0)
            return target;
        return target + (start - target) * $exp(-elapsed / tau);
    endfunction

    // Bring y up to the present time under the input that held since t_last.
    task automatic advance;
        y      = settled(x, y, $realtime - t_last);
        t_last = $realtime;
    endtask

    // While AZI is high the gate is clamped, so the stored levels track.
    always @(ramp or pix or azi) begin
        advance();
        if (azi !== 1'b0) begin
            ramp_az = ramp;
            pix_az  = pix;
        end
        x = gain * (ramp - ramp_az) - (pix_az - pix) - offset;
        if (azi !== 1'b0)
            y = x;
    end

    always @(negedge clk or posedge sr_rst) begin
        if (sr_rst)
            decided <= 1'b0;
        else begin
            advance();
            if (y > 0.0)
                decided <= 1'b1;
        end
    end

    always @(decided)
        trip <= #(trip_delay) decided;

endmodule
