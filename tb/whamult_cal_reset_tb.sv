// ---------------------------------------------------------------------------
// whamult_cal_reset_tb.sv  unknown outputs of the calibration logic after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// ---------------------------------------------------------------- one case
// The logic alone with its own clock. SCENARIO picks the sequence:
//   0..4   power-up from unknown outputs and RECAL, reset once
//   5..8   a search interrupted at several points, by RST_N or EN, with the
//          clock running or stopped at each point
//   9..12  the same with RECAL high, at points of the interval count and of
//          the re-search that follows it
module whamult_cal_reset_case #(
    parameter int SCENARIO = 0
);

    localparam real PERIOD_NS = 1000.0;
    localparam real HOLD_NS   = 2300.0;
    localparam int  INTERVAL  = 8;

    logic       CLK;
    logic       RST_N;
    logic       EN;
    logic       RECAL;
    logic       COMP;
    logic [5:0] TRIM;
    logic       CAL;
    logic       CAL_DONE;

    bit          running;
    bit          comp_unknown;
    int          edge_count;
    logic [15:0] lfsr;

    whamult_cal #(
        .RECAL_INTERVAL (INTERVAL)
    ) dut (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .EN       (EN),
        .RECAL    (RECAL),
        .COMP     (COMP),
        .TRIM     (TRIM),
        .CAL      (CAL),
        .CAL_DONE (CAL_DONE)
    );

    // clock that can stop at either level
    always #(PERIOD_NS / 2.0)
        if (running)
            CLK = ~CLK;

    // comparator, known or unknown, new value on each falling edge
    always @(negedge CLK) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        COMP <= comp_unknown ? 1'bx : lfsr[0];
    end

    // ------------------------------------------------------------ probes
    task automatic probe(input string point);
        logic [7:0] outputs;
        int         unknown;
        outputs = {TRIM, CAL, CAL_DONE};
        unknown = 0;
        for (int b = 0; b < 8; b++)
            if ($isunknown(outputs[b]))
                unknown++;
        whamult_cal_reset_tb.record(unknown,
            $sformatf("scenario %0d, %s: TRIM %06b CAL %b CAL_DONE %b",
                      SCENARIO, point, TRIM, CAL, CAL_DONE));
    endtask

    // rising edges since the last release
    always @(posedge CLK)
        edge_count++;

    // Reset with COMP unknown, probed just after assertion, at the end of the
    // hold and at four points after the release, all before edge 4 could
    // take COMP in. The next search then gets its own COMP.
    task automatic reset_by(input bit by_enable, input string point, input bit next_unknown);
        comp_unknown = 1'b1;
        COMP         = 1'bx;
        if (by_enable)
            EN = 1'b0;
        else
            RST_N = 1'b0;
        #1;
        probe({point, ", asserted"});
        #(HOLD_NS - 1.0);
        probe({point, ", held"});
        if (by_enable)
            EN = 1'b1;
        else
            RST_N = 1'b1;
        edge_count   = 0;
        comp_unknown = next_unknown;
        #(PERIOD_NS / 4.0);
        for (int k = 0; k < 4; k++) begin
            probe($sformatf("%s, %0.0f ns after release", point, PERIOD_NS * (0.25 + 0.5 * k)));
            #(PERIOD_NS / 2.0);
        end
    endtask

    // Reset points of a search: rising edges after the release, delay, COMP.
    // With RECAL high the points move into the re-search, which starts
    // INTERVAL edges after the first search ends on edge 15, and point 0
    // falls inside the count.
    localparam int POINTS = 7;
    localparam bit AGAIN  = SCENARIO >= 9;

    function automatic int point_edges(input int index);
        int base;
        base = AGAIN ? 15 + INTERVAL : 0;
        case (index)
            0:       return AGAIN ? 15 + INTERVAL / 2 : 4;
            1:       return base + 6;
            2:       return base + 8;
            3, 4:    return base + 14;
            default: return base + 17;
        endcase
    endfunction

    function automatic real point_delay(input int index);
        case (index)
            1:       return 0.0;
            2, 6:    return 700.0;
            default: return 200.0;
        endcase
    endfunction

    // COMP unknown in the search up to the point
    function automatic bit point_comp(input int index);
        return index % 2 == 0;
    endfunction

    // Run a search to a point, then reset there with the clock running or
    // stopped at its level. A zero delay resets on the rising edge itself.
    task automatic interrupt(input int index, input bit by_enable, input bit stop);
        string point;
        wait (edge_count == point_edges(index));
        #(point_delay(index));
        running = !stop;
        point = $sformatf("%s at edge %0d + %0.0f ns, clock %s, COMP %s",
                          by_enable ? "EN" : "RST_N", point_edges(index), point_delay(index),
                          stop ? "stopped" : "running", point_comp(index) ? "unknown" : "known");
        reset_by(by_enable, point, (index < POINTS - 1) ? point_comp(index + 1) : 1'b1);
        running = 1'b1;
    endtask

    // ------------------------------------------------------------ sequence
    initial begin
        CLK          = 1'b0;
        RST_N        = 1'bx;
        EN           = 1'b1;
        RECAL        = (SCENARIO <= 4) ? 1'bx : AGAIN;
        COMP         = 1'bx;
        running      = 1'b0;
        comp_unknown = 1'b1;
        lfsr         = 16'h1d0f + SCENARIO;
        #(PERIOD_NS);

        case (SCENARIO)
            0: reset_by(1'b0, "power-up, clock stopped low", 1'b1);

            1: begin
                CLK = 1'b1;
                reset_by(1'b0, "power-up, clock stopped high", 1'b1);
            end

            2: begin
                running = 1'b1;
                EN      = 1'bx;
                reset_by(1'b0, "power-up, clock running, EN unknown", 1'b1);
            end

            3: begin
                running = 1'b1;
                RST_N   = 1'b1;
                EN      = 1'bx;
                reset_by(1'b1, "power-up, clock running, RST_N high", 1'b1);
            end

            4: begin
                CLK = 1'bx;
                reset_by(1'b0, "power-up, clock unknown", 1'b1);
            end

            5, 6, 7, 8: begin
                // by RST_N (5, 7) or EN (6, 8), clock running (5, 6) or stopped
                running = 1'b1;
                reset_by(1'b0, "power-up", point_comp(0));
                for (int index = 0; index < POINTS; index++)
                    interrupt(index, SCENARIO % 2 == 0, SCENARIO >= 7);
            end

            9, 10, 11, 12: begin
                // by RST_N (9, 11) or EN (10, 12), clock running (9, 10) or stopped
                running = 1'b1;
                reset_by(1'b0, "power-up", point_comp(0));
                for (int index = 0; index < POINTS; index++)
                    interrupt(index, SCENARIO % 2 == 0, SCENARIO >= 11);
            end
        endcase

        whamult_cal_reset_tb.case_done();
    end

endmodule

// ---------------------------------------------------------------- top
module whamult_cal_reset_tb;

    localparam int SCENARIOS    = 13;
    localparam int LIMIT_CYCLES = 500;

    int  unknowns = 0;
    int  probes   = 0;
    int  finished = 0;
    bit  tick     = 1'b0;

    always #500 tick = ~tick;

    task automatic record(input int unknown, input string point);
        probes++;
        unknowns += unknown;
        if (unknown != 0)
            $display("unknown: %0d output bits, %s", unknown, point);
    endtask

    task automatic case_done();
        finished++;
    endtask

    for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
        whamult_cal_reset_case #(.SCENARIO(s)) run ();
    end

    // End by cycle count. An unfinished scenario leaves the figure unprinted.
    initial begin
        for (int cycle = 0; cycle < LIMIT_CYCLES && finished < SCENARIOS; cycle++)
            @(posedge tick);
        if (finished != SCENARIOS)
            $display("error: %0d of %0d scenarios unfinished after %0d cycles",
                     SCENARIOS - finished, SCENARIOS, LIMIT_CYCLES);
        else begin
            $display("reset probes: %0d", probes);
            $display("reset_unknowns = %0d", unknowns);
        end
        $finish;
    end

endmodule
