// ---------------------------------------------------------------------------
// whamult_model_tb.sv  grid, THD and calibration runs of the model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module whamult_model_tb #(
    parameter int  PART        = 0,         // 0 grid, 1 THD, 2 residual sweep, 3 re-search

    // fitted model, overridden by run_model.tcl
    parameter real GAIN        = 12.8,
    parameter real CUBIC_X     = 0.0,
    parameter real CUBIC_Y     = 0.0,
    parameter real CUBIC_XY    = 0.0,
    parameter real FEED_X      = 0.0,
    parameter real FEED_Y      = 0.0,
    parameter real OFFSET      = 0.0,
    parameter real TAU_NS      = 250.0,
    parameter real DAC_STEP    = 5.6e-3,
    parameter real DAC_HALF    = 2.8e-3
);

    localparam real SPAN       = 0.25;      // V
    localparam int  GRID_STEPS = 20;        // grid lines from -SPAN to +SPAN
    localparam real SETTLE_TAU = 40.0;      // dwell a grid point, time constants

    localparam real THD_FREQ   = 1.0e3;     // Hz
    localparam real THD_Y      = 0.2;       // V
    localparam int  THD_POINTS = 1000;      // samples a period

    localparam int  SWEEP_PER_STEP = 4;     // untrimmed offsets a DAC step
    localparam int  SWEEP_POINTS   = 64 * SWEEP_PER_STEP;
    localparam real CLOCK_NS       = 1000.0;
    localparam real RELEASE_NS     = 2250.0;
    localparam real READ_NS        = 30000.0;

    localparam int  RECAL_INTERVAL = 256;   // cycles, a short interval for the record
    localparam int  RECAL_CYCLES   = RECAL_INTERVAL + 64;

    localparam real STEP_NS    = 5.0;       // input update, as the model's step
    localparam real PI         = 3.14159265358979323846;

    integer file;

    generate

        // ------------------------------------------------------------ grid
        if (PART == 0) begin : grid
            real x;
            real y;
            real out;
            logic comp;

            whamult_model #(
                .GAIN(GAIN), .CUBIC_X(CUBIC_X), .CUBIC_Y(CUBIC_Y), .CUBIC_XY(CUBIC_XY),
                .FEED_X(FEED_X), .FEED_Y(FEED_Y), .OFFSET(OFFSET), .TAU_NS(TAU_NS),
                .DAC_STEP(DAC_STEP), .DAC_HALF(DAC_HALF)
            ) model (
                .x(x), .y(y), .CLK(1'b0), .CAL(1'b0), .TRIM(6'b100000), .out(out), .COMP(comp)
            );

            initial begin
                x = 0.0;
                y = 0.0;
                file = $fopen("grid.txt", "w");
                $fdisplay(file, "x y out");
                for (int row = 0; row <= GRID_STEPS; row++) begin
                    for (int column = 0; column <= GRID_STEPS; column++) begin
                        x = SPAN * (2.0 * column / GRID_STEPS - 1.0);
                        y = SPAN * (2.0 * row / GRID_STEPS - 1.0);
                        #(SETTLE_TAU * TAU_NS);
                        $fdisplay(file, "%.6f %.6f %.12e", x, y, out);
                    end
                end
                $fclose(file);
                $finish;
            end
        end

        // ------------------------------------------------------------ THD
        // x is a 1 kHz sine, y held. The first period lets the pole settle and
        // the second is sampled, 1 ns after each model step to avoid a race.
        else if (PART == 1) begin : thd
            real x;
            real out;
            logic comp;
            real period_ns;

            whamult_model #(
                .GAIN(GAIN), .CUBIC_X(CUBIC_X), .CUBIC_Y(CUBIC_Y), .CUBIC_XY(CUBIC_XY),
                .FEED_X(FEED_X), .FEED_Y(FEED_Y), .OFFSET(OFFSET), .TAU_NS(TAU_NS),
                .DAC_STEP(DAC_STEP), .DAC_HALF(DAC_HALF)
            ) model (
                .x(x), .y(THD_Y), .CLK(1'b0), .CAL(1'b0), .TRIM(6'b100000), .out(out), .COMP(comp)
            );

            initial x = 0.0;

            always #(STEP_NS)
                x = SPAN * $sin(2.0 * PI * THD_FREQ * $realtime * 1.0e-9);

            initial begin
                period_ns = 1.0e9 / THD_FREQ;
                file = $fopen("thd.txt", "w");
                $fdisplay(file, "time out");
                #(period_ns + 1.0);
                for (int sample = 0; sample < THD_POINTS; sample++) begin
                    $fdisplay(file, "%.9e %.12e", $realtime * 1.0e-9, out);
                    #(period_ns / THD_POINTS);
                end
                $fclose(file);
                $finish;
            end
        end

        // ------------------------------------------------------------ residual sweep
        // One model and one search per untrimmed offset, all on one clock.
        // The offsets run in quarter steps over the range that the DAC can
        // null, centred in each quarter so that no trial lands on a tie.
        else if (PART == 2) begin : residual
            logic clk;
            logic rst_n;

            initial begin
                clk = 1'b0;
                #(CLOCK_NS / 2);
                forever begin
                    clk = 1'b1;
                    #(CLOCK_NS / 2);
                    clk = 1'b0;
                    #(CLOCK_NS / 2);
                end
            end

            initial begin
                rst_n = 1'b0;
                #(RELEASE_NS) rst_n = 1'b1;
            end

            for (genvar point = 0; point < SWEEP_POINTS; point++) begin : sweep
                localparam real UNTRIMMED = DAC_STEP * ((point + 0.5) / SWEEP_PER_STEP - 32.0);

                real out;
                logic comp;
                logic [5:0] trim;
                logic cal;
                logic cal_done;

                whamult_model #(
                    .GAIN(GAIN), .CUBIC_X(CUBIC_X), .CUBIC_Y(CUBIC_Y), .CUBIC_XY(CUBIC_XY),
                    .FEED_X(FEED_X), .FEED_Y(FEED_Y), .OFFSET(UNTRIMMED), .TAU_NS(TAU_NS),
                    .DAC_STEP(DAC_STEP), .DAC_HALF(DAC_HALF)
                ) model (
                    .x(0.0), .y(0.0), .CLK(clk), .CAL(cal), .TRIM(trim), .out(out), .COMP(comp)
                );

                whamult_cal search (
                    .CLK(clk), .RST_N(rst_n), .EN(1'b1), .RECAL(1'b0), .COMP(comp),
                    .TRIM(trim), .CAL(cal), .CAL_DONE(cal_done)
                );

                initial
                    #(READ_NS) $fdisplay(file, "%.12e %0d %0d %.12e", UNTRIMMED, trim, cal_done, out);
            end

            initial begin
                file = $fopen("residual.txt", "w");
                $fdisplay(file, "offset code done out");
                #(READ_NS + 1.0);
                $fclose(file);
                $finish;
            end
        end

        // ------------------------------------------------------------ re-search
        // The fitted model with RECAL high from the release: the first search
        // and the re-search that follows it, with the code and CAL_DONE of
        // each read as CAL falls.
        else begin : recal
            logic clk;
            logic rst_n;
            real out;
            logic comp;
            logic [5:0] trim;
            logic cal;
            logic cal_done;
            int   searches;

            whamult_model #(
                .GAIN(GAIN), .CUBIC_X(CUBIC_X), .CUBIC_Y(CUBIC_Y), .CUBIC_XY(CUBIC_XY),
                .FEED_X(FEED_X), .FEED_Y(FEED_Y), .OFFSET(OFFSET), .TAU_NS(TAU_NS),
                .DAC_STEP(DAC_STEP), .DAC_HALF(DAC_HALF)
            ) model (
                .x(0.0), .y(0.0), .CLK(clk), .CAL(cal), .TRIM(trim), .out(out), .COMP(comp)
            );

            whamult_cal #(
                .RECAL_INTERVAL(RECAL_INTERVAL)
            ) search (
                .CLK(clk), .RST_N(rst_n), .EN(1'b1), .RECAL(1'b1), .COMP(comp),
                .TRIM(trim), .CAL(cal), .CAL_DONE(cal_done)
            );

            initial begin
                clk = 1'b0;
                #(CLOCK_NS / 2);
                forever begin
                    clk = 1'b1;
                    #(CLOCK_NS / 2);
                    clk = 1'b0;
                    #(CLOCK_NS / 2);
                end
            end

            initial begin
                searches = 0;
                rst_n    = 1'b0;
                file = $fopen("recal.txt", "w");
                $fdisplay(file, "search code done");
                #(RELEASE_NS) rst_n = 1'b1;
            end

            // CAL_DONE rises on the edge on which CAL falls, so the row is
            // read 1 ns later to avoid the race.
            always @(negedge cal) begin
                #(1.0);
                searches++;
                $fdisplay(file, "%0d %0d %0d", searches, trim, cal_done);
            end

            // Ends by cycle count, whether or not the re-search came. The
            // count covers the first search, the interval and the re-search.
            initial begin
                repeat (RECAL_CYCLES) @(posedge clk);
                $fclose(file);
                $finish;
            end
        end

    endgenerate

endmodule
