// ============================================================================
// model_sweep.sv  model conversions of a list of pixel steps
// ============================================================================
`timescale 1ns / 1ps

module model_sweep #(
    parameter int COLUMNS = 128
);

    localparam real LSB     = 1.0 / 512.0;
    localparam real V_RESET = 1.30;
    localparam real T_CLOCK = 50.0;

    logic                 clk = 1'b0;
    logic                 rst_n = 1'b0;
    logic [7:0]           gray;
    logic                 azi;
    logic                 azm;
    logic                 azo;
    logic                 sr_rst;
    logic [COLUMNS-1:0]   trip;
    logic [8*COLUMNS-1:0] dout;
    logic                 done;
    logic                 valid;
    real                  ramp;
    real                  pix [COLUMNS];

    real    steps [$];
    real    step_lsb;
    string  path;
    integer file;
    integer fields;
    integer first;
    integer column;

    slope_adc_model #(.COLUMNS(COLUMNS)) adc (
        .clk    (clk),
        .rst_n  (rst_n),
        .hold   (1'b0),
        .full   (1'b0),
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
    // Pixel steps in LSB, one a line
    // ------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("steps=%s", path))
            $fatal(1, "model_sweep: no +steps=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_sweep: cannot open %0s", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f\n", step_lsb);
            if (fields != 1)
                $fatal(1, "model_sweep: unreadable line %0d of %0s", steps.size() + 1, path);
            steps.push_back(step_lsb);
        end
        $fclose(file);
        if (steps.size() == 0)
            $fatal(1, "model_sweep: %0s holds no steps", path);
    end

    // ------------------------------------------------------------------------
    // Frames
    // ------------------------------------------------------------------------
    // The pixels hold their reset level through auto-zero and step one clock
    // after AZO falls, the earliest time that the frame allows.
    initial begin
        foreach (pix[c])
            pix[c] = V_RESET;
        #(3 * T_CLOCK) rst_n = 1'b1;

        for (first = 0; first < steps.size(); first += COLUMNS) begin
            @(negedge azo);
            @(posedge clk);
            #1;
            for (column = 0; column < COLUMNS; column++)
                if (first + column < steps.size())
                    pix[column] = V_RESET - steps[first + column] * LSB;

            @(posedge done);
            #1;
            for (column = 0; column < COLUMNS && first + column < steps.size(); column++)
                $display("conversion %0.6f %0d", steps[first + column], dout[8*column +: 8]);
            foreach (pix[c])
                pix[c] = V_RESET;
        end
        $display("sweep done %0d", steps.size());
        $finish;
    end

endmodule
