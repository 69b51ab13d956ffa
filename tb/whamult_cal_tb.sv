// ---------------------------------------------------------------------------
// whamult_cal_tb.sv  self-checking calibration logic testbench
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// ---------------------------------------------------------------- one case
// A model and logic pair with its own reset, enable and RECAL. RESTART picks
// the sequence: 0 one search, 1 RST_N pulse between edges mid-search, 2 RST_N
// pulse across the last decision edge, 3 RST_N pulse after CAL_DONE, 4 EN
// low mid-search, 5 EN low after CAL_DONE, 6 EN low at the release of
// RST_N, 7 logic alone with a pseudo-random COMP over four searches.
// RECAL sequences: 8 RECAL rises in the first search, 9 RECAL falls in the
// first search, 10 RECAL rises after CAL_DONE and falls in a re-search, 11
// RECAL falls while counting, 12 RECAL falls in the last cycles of a count,
// 13 RST_N pulses while counting and mid re-search, 14 EN low likewise.
module whamult_cal_case #(
    parameter real OFFSET      = 0.0,
    parameter int  RESTART     = 0,
    parameter int  INTERVAL    = 64,
    parameter real PERIOD_NS   = 1000.0,
    parameter real TAU_NS      = 320.0,
    parameter real DAC_STEP    = 5.6e-3,
    parameter real DAC_HALF    = 2.8e-3,
    parameter real COMP_OFFSET = 0.0,
    parameter real STEP_NS     = 5.0
) (
    input logic CLK
);

    localparam real RELEASE_NS  = 2250.0;
    localparam real PULSE_NS    = 100.0;
    localparam real ENABLE_NS   = 3000.0;
    localparam real PROBE_NS    = 50.0;
    localparam int  HOLD_CYCLES = 6;

    logic       RST_N;
    logic       EN;
    logic       RECAL;
    logic       COMP;
    logic       model_comp;
    logic       random_comp;
    logic [5:0] TRIM;
    logic       CAL;
    logic       CAL_DONE;
    real        out;

    logic [15:0] lfsr;
    logic [5:0]  first_code;
    logic [5:0]  code;
    real         reset_ns;
    real         msb_ns;
    bit          holding;
    bit          moved;
    int          search;
    int          clock_edges = 0;
    int          end_edge;
    int          from_edge;
    int          start_edge;

    whamult_model #(
        .OFFSET      (OFFSET),
        .TAU_NS      (TAU_NS),
        .DAC_STEP    (DAC_STEP),
        .DAC_HALF    (DAC_HALF),
        .COMP_OFFSET (COMP_OFFSET),
        .STEP_NS     (STEP_NS)
    ) model (
        .x    (0.0),
        .y    (0.0),
        .CLK  (CLK),
        .CAL  (CAL),
        .TRIM (TRIM),
        .out  (out),
        .COMP (model_comp)
    );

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

    assign COMP = (RESTART == 7) ? random_comp : model_comp;

    // pseudo-random comparator, new bit on each falling edge
    always @(negedge CLK) begin
        lfsr        <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        random_comp <= lfsr[0];
    end

    always @(TRIM or CAL or CAL_DONE)
        if (holding)
            moved = 1'b1;

    // rising edges since time zero, read only at falling edges
    always @(posedge CLK)
        clock_edges++;

    // ------------------------------------------------------------ RECAL plan
    // RECAL levels planned ahead, each set 200 ns after the falling edge that
    // follows the rising edge named, so mid-cycle and clear of the probes
    localparam int PLANS = 8;

    int   plan_edge  [PLANS];
    logic plan_level [PLANS];
    int   plans = 0;

    task automatic plan_recal(input int after_edge, input logic level);
        plan_edge[plans]  = after_edge;
        plan_level[plans] = level;
        plans++;
    endtask

    always @(negedge CLK)
        for (int p = 0; p < plans; p++)
            if (plan_edge[p] == clock_edges)
                RECAL <= #(PERIOD_NS / 5.0) plan_level[p];

    // from a falling-edge probe, RECAL set 200 ns later
    task automatic set_recal(input logic level);
        #(PERIOD_NS / 5.0);
        RECAL = level;
    endtask

    // ------------------------------------------------------------ reference
    function automatic real settled(input int trial);
        return OFFSET + DAC_STEP * ($itor(trial) - 32.0);
    endfunction

    // Worst remainder of earlier code changes at the decision of one bit.
    // The change 2^j steps old is 1.5 periods less one model step old at its
    // own decision, because the model can take a new code one step late.
    function automatic real remainder(input int bit_index, input real tail_steps,
                                      input real tail_ns);
        real sum;
        sum = tail_steps * $exp(-(tail_ns + 2.0 * PERIOD_NS * (5 - bit_index)) / TAU_NS);
        for (int j = bit_index; j <= 4; j++)
            sum += (2.0 ** j) * $exp(-(1.5 * PERIOD_NS - STEP_NS
                                        + 2.0 * PERIOD_NS * (j - bit_index)) / TAU_NS);
        return sum * DAC_STEP;
    endfunction

    // codes that a search on this output can end on
    function automatic logic [63:0] allowed_codes(input real tail_steps, input real tail_ns);
        logic [63:0] reach;
        logic [63:0] next;
        real         margin;
        real         spread;
        int          trial;

        reach = 64'd1;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            spread = remainder(bit_index, tail_steps, tail_ns);
            next   = 64'd0;
            for (int prefix = 0; prefix < 64; prefix++)
                if (reach[prefix]) begin
                    trial  = prefix | (1 << bit_index);
                    margin = settled(trial) - COMP_OFFSET;
                    if (margin + spread > 0.0)
                        next[prefix] = 1'b1;
                    if (margin - spread <= 0.0)
                        next[trial] = 1'b1;
                end
            reach = next;
        end
        return reach;
    endfunction

    function automatic string code_list(input logic [63:0] codes);
        string text;
        text = "";
        for (int c = 0; c < 64; c++)
            if (codes[c])
                text = {text, (text == "") ? "" : " ", $sformatf("%06b", c[5:0])};
        return text;
    endfunction

    function automatic string label();
        string kind;
        case (RESTART)
            0: return $sformatf("offset %+.2f LSB", OFFSET / DAC_STEP);
            1: kind = "RST_N pulse mid-search";
            2: kind = "RST_N pulse across edge 14";
            3: kind = "RST_N pulse after CAL_DONE";
            4: kind = "EN low mid-search";
            5: kind = "EN low after CAL_DONE";
            6: kind = "EN low at RST_N release";
            7: return "random COMP";
            8: kind = "RECAL rise in the first search";
            9: kind = "RECAL fall in the first search";
            10: kind = "RECAL rise after CAL_DONE, fall in a re-search";
            11: kind = "RECAL fall while counting";
            12: kind = "RECAL fall at the end of a count";
            13: kind = "RST_N pulse with RECAL high";
            default: kind = "EN low with RECAL high";
        endcase
        return $sformatf("offset %+.2f LSB, %s", OFFSET / DAC_STEP, kind);
    endfunction

    // ------------------------------------------------------------ checks
    task automatic check(input bit ok, input string name);
        if (!ok)
            whamult_cal_tb.fail($sformatf("%s: %s", label(), name));
    endtask

    // reset asserted for a time, outputs probed every PROBE_NS while held
    task automatic hold_reset(input bit by_enable, input real length_ns);
        bit ok;
        ok = 1'b1;
        if (by_enable)
            EN = 1'b0;
        else
            RST_N = 1'b0;
        reset_ns = $realtime;
        for (real held = 0.0; held < length_ns; held += PROBE_NS) begin
            #(PROBE_NS);
            if (TRIM !== 6'b100000 || CAL !== 1'b1 || CAL_DONE !== 1'b0)
                ok = 1'b0;
        end
        check(ok, $sformatf("held in reset by %s, TRIM %06b CAL %b CAL_DONE %b",
                            by_enable ? "EN" : "RST_N", TRIM, CAL, CAL_DONE));
        if (by_enable)
            EN = 1'b1;
        else
            RST_N = 1'b1;
    endtask

    // One search, probed after each rising edge, from the release of reset or,
    // for a re-search, from the edge on which CAL rose. A re-search keeps
    // CAL_DONE high throughout.
    task automatic watch_search(input bit again);
        int          done_edge;
        int          cal_edge;
        bit          start_ok;
        bit          done_ok;
        logic [5:0]  decided;

        search++;
        start_ok  = 1'b1;
        done_ok   = 1'b1;
        done_edge = 0;
        cal_edge  = 0;
        decided   = 6'bx;
        code      = 6'bx;
        for (int edge_count = 1; edge_count <= 15 + HOLD_CYCLES; edge_count++) begin
            @(posedge CLK);
            if (edge_count >= 4 && edge_count <= 14 && edge_count % 2 == 0)
                decided[(14 - edge_count) / 2] = ~COMP;
            @(negedge CLK);
            if (edge_count == 3)
                msb_ns = $realtime;
            if (edge_count <= 3 && TRIM !== 6'b100000)
                start_ok = 1'b0;
            if (again && CAL_DONE !== 1'b1)
                done_ok = 1'b0;
            if (cal_edge == 0 && CAL !== 1'b1) begin
                cal_edge = edge_count;
                end_edge = clock_edges;
            end
            if (done_edge == 0 && (again ? cal_edge != 0 : CAL_DONE !== 1'b0)) begin
                done_edge = edge_count;
                code      = TRIM;
                moved     = 1'b0;
                holding   = 1'b1;
            end
        end
        holding = 1'b0;

        check(start_ok, $sformatf("search %0d does not start from 100000", search));
        if (again) begin
            check(cal_edge == 15,
                  $sformatf("re-search %0d lowers CAL on edge %0d, not 15", search, cal_edge));
            check(done_ok, $sformatf("CAL_DONE falls in re-search %0d", search));
        end else
            check(done_edge == 15 && cal_edge == 15,
                  $sformatf("search %0d raises CAL_DONE on edge %0d and lowers CAL on edge %0d, not 15",
                            search, done_edge, cal_edge));
        check(done_edge != 0 && !moved && CAL === 1'b0 && CAL_DONE === 1'b1 && TRIM === code,
              $sformatf("search %0d outputs not held after CAL_DONE", search));
        check(code === decided,
              $sformatf("search %0d latches %06b against comparator decisions %06b",
                        search, code, decided));
    endtask

    // latched code against the searches that the model output allows
    task automatic check_code(input real tail_steps);
        logic [63:0] allowed;
        allowed = allowed_codes(tail_steps, msb_ns - reset_ns - STEP_NS);

        // beyond the DAC range only the end code can null the output best
        if (settled(0) > COMP_OFFSET)
            allowed = 64'd1;
        else if (settled(63) + DAC_STEP <= COMP_OFFSET)
            allowed = 64'd1 << 63;

        // A decision whose settled output lies within the remainder of the
        // earlier code changes may go either way, so the search may end on
        // exactly the codes that such decisions reach.
        check(!$isunknown(code) && allowed[code],
              $sformatf("search %0d latches %06b, allowed %s", search, code, code_list(allowed)));
    endtask

    // a restart returns the code of an undisturbed search
    task automatic check_same(input logic [5:0] reference);
        check(code === reference,
              $sformatf("search %0d after the restart latches %06b against %06b",
                        search, code, reference));
    endtask

    // Rising edges with the outputs held, until a search starts or the limit
    // passes. Gives the edge on which CAL rose, or 0.
    task automatic wait_search(input int limit, output int started);
        bit held;
        held    = 1'b1;
        started = 0;
        for (int count = 0; count < limit && started == 0; count++) begin
            @(negedge CLK);
            if (CAL === 1'b1) begin
                started  = clock_edges;
                reset_ns = $realtime - PERIOD_NS / 2.0;
                check(TRIM === 6'b100000 && CAL_DONE === 1'b1,
                      $sformatf("re-search %0d starts with TRIM %06b CAL_DONE %b",
                                search + 1, TRIM, CAL_DONE));
            end else if (CAL !== 1'b0 || CAL_DONE !== 1'b1 || TRIM !== code)
                held = 1'b0;
        end
        check(held, $sformatf("outputs not held after search %0d", search));
    endtask

    // a re-search exactly INTERVAL rising edges after a given edge
    task automatic check_interval(input int started, input int after_edge, input string cause);
        string name;
        if (started == 0)
            name = $sformatf("no re-search %0d cycles after %s", INTERVAL, cause);
        else
            name = $sformatf("re-search %0d starts %0d cycles after %s, not %0d",
                             search + 1, started - after_edge, cause, INTERVAL);
        check(started == after_edge + INTERVAL, name);
    endtask

    task automatic check_none(input int started, input string cause);
        check(started == 0,
              $sformatf("re-search %0d starts %0d cycles after search %0d, %s",
                        search + 1, started - end_edge, search, cause));
    endtask

    function automatic logic [5:0] settled_code();
        logic [63:0] allowed;
        allowed = allowed_codes(0.0, 0.0);
        for (int c = 0; c < 64; c++)
            if (allowed[c])
                return c[5:0];
        return 6'bx;
    endfunction

    // ------------------------------------------------------------ sequence
    // the output can lie anywhere in the DAC range plus the half unit when
    // reset moves TRIM back to 100000
    localparam real TAIL_STEPS = 32.0 + DAC_HALF / DAC_STEP;

    // restart after some rising edges of a running search
    task automatic restart_search(input int edges, input real delay_ns,
                                  input bit by_enable, input real length_ns);
        RST_N = 1'b1;
        repeat (edges) @(posedge CLK);
        #(delay_ns);
        hold_reset(by_enable, length_ns);
        watch_search(1'b0);
        check_code(TAIL_STEPS);
        check_same(settled_code());
    endtask

    // one re-search after the wait for it, the code against the first search
    task automatic watch_research();
        watch_search(1'b1);
        check_code(TAIL_STEPS);
        check_same(first_code);
    endtask

    // RECAL high through reset and every search, interrupted while counting
    // and mid re-search by RST_N or EN
    task automatic reset_with_recal(input bit by_enable, input real length_ns);
        RST_N = 1'b1;
        watch_search(1'b0);
        check_code(0.0);
        first_code = code;

        wait_search(INTERVAL / 2, start_edge);
        check_none(start_edge, "half an interval");
        #(PERIOD_NS / 5.0);
        hold_reset(by_enable, length_ns);
        watch_search(1'b0);
        check_code(TAIL_STEPS);
        check_same(first_code);

        wait_search(INTERVAL + 16, start_edge);
        check_interval(start_edge, end_edge, "a search that followed a reset");
        repeat (6)
            @(negedge CLK);
        #(PERIOD_NS / 5.0);
        hold_reset(by_enable, length_ns);
        watch_search(1'b0);
        check_code(TAIL_STEPS);
        check_same(first_code);

        wait_search(INTERVAL + 16, start_edge);
        check_interval(start_edge, end_edge, "a search that followed a reset");
        watch_research();
    endtask

    initial begin
        search   = 0;
        holding  = 1'b0;
        moved    = 1'b0;
        reset_ns = 0.0;
        lfsr     = 16'hace1;
        RST_N    = 1'b0;
        EN       = (RESTART == 6) ? 1'b0 : 1'b1;
        RECAL    = (RESTART == 9 || RESTART == 11 || RESTART >= 13) ? 1'b1 : 1'b0;
        #(RELEASE_NS);

        case (RESTART)
            0: begin
                RST_N = 1'b1;
                watch_search(1'b0);
                check_code(0.0);
            end

            1: restart_search(7, PERIOD_NS / 5.0, 1'b0, PULSE_NS);

            2: restart_search(13, PERIOD_NS - PULSE_NS / 2.0, 1'b0, PULSE_NS);

            3, 5: begin
                RST_N = 1'b1;
                watch_search(1'b0);
                check_code(0.0);
                first_code = code;
                #(PERIOD_NS / 5.0);
                hold_reset(RESTART == 5, (RESTART == 5) ? ENABLE_NS : PULSE_NS);
                watch_search(1'b0);
                check_code(TAIL_STEPS);
                check_same(first_code);
            end

            4: restart_search(5, PERIOD_NS / 5.0, 1'b1, ENABLE_NS);

            6: begin
                RST_N = 1'b1;
                EN    = 1'b0;
                hold_reset(1'b1, ENABLE_NS);
                watch_search(1'b0);
                check_code(TAIL_STEPS);
                check_same(settled_code());
            end

            7: begin
                RST_N = 1'b1;
                repeat (4) begin
                    watch_search(1'b0);
                    hold_reset(1'b0, PULSE_NS);
                end
            end

            8: begin
                RST_N = 1'b1;
                plan_recal(clock_edges + 7, 1'b1);
                watch_search(1'b0);
                check_code(0.0);
                first_code = code;
                repeat (2) begin
                    from_edge = end_edge;
                    wait_search(INTERVAL + 16, start_edge);
                    check_interval(start_edge, from_edge, "the end of the last search");
                    watch_research();
                end
            end

            9: begin
                RST_N = 1'b1;
                plan_recal(clock_edges + 9, 1'b0);
                watch_search(1'b0);
                check_code(0.0);
                wait_search(2 * INTERVAL, start_edge);
                check_none(start_edge, "RECAL low since the first search");
            end

            10: begin
                RST_N = 1'b1;
                watch_search(1'b0);
                check_code(0.0);
                first_code = code;
                wait_search(10, start_edge);
                check_none(start_edge, "RECAL low throughout");

                // RECAL falls in the re-search
                set_recal(1'b1);
                from_edge = clock_edges;
                wait_search(INTERVAL + 16, start_edge);
                check_interval(start_edge, from_edge, "the rise of RECAL");
                plan_recal(clock_edges + 5, 1'b0);
                watch_research();
                wait_search(INTERVAL + 16, start_edge);
                check_none(start_edge, "RECAL low since the last re-search");

                // RECAL low pulse inside the re-search
                set_recal(1'b1);
                from_edge = clock_edges;
                wait_search(INTERVAL + 16, start_edge);
                check_interval(start_edge, from_edge, "the rise of RECAL");
                plan_recal(clock_edges + 3, 1'b0);
                plan_recal(clock_edges + 9, 1'b1);
                watch_research();
                from_edge = end_edge;
                wait_search(INTERVAL + 16, start_edge);
                check_interval(start_edge, from_edge, "the end of the last search");
                watch_research();
            end

            11: begin
                RST_N = 1'b1;
                watch_search(1'b0);
                check_code(0.0);
                first_code = code;

                // RECAL low for some cycles while counting
                wait_search(INTERVAL / 2, start_edge);
                check_none(start_edge, "half an interval");
                set_recal(1'b0);
                wait_search(INTERVAL + 16, start_edge);
                check_none(start_edge, "RECAL low while counting");
                set_recal(1'b1);
                from_edge = clock_edges;
                wait_search(INTERVAL + 16, start_edge);
                check_interval(start_edge, from_edge, "the rise of RECAL");
                watch_research();

                // RECAL low for one rising edge while counting
                wait_search(INTERVAL / 2, start_edge);
                check_none(start_edge, "half an interval");
                set_recal(1'b0);
                plan_recal(clock_edges + 1, 1'b1);
                from_edge = clock_edges + 1;
                wait_search(INTERVAL + 16, start_edge);
                check_interval(start_edge, from_edge, "the rise of RECAL");
                watch_research();
            end

            12: begin
                RST_N = 1'b1;
                watch_search(1'b0);
                check_code(0.0);
                first_code = code;

                // A search starts from the count alone, so RECAL falling
                // after the count's last but one edge still gives one.
                set_recal(1'b1);
                from_edge = clock_edges;
                plan_recal(from_edge + INTERVAL - 1, 1'b0);
                wait_search(INTERVAL + 16, start_edge);
                check_interval(start_edge, from_edge, "the rise of RECAL");
                watch_research();
                wait_search(INTERVAL + 16, start_edge);
                check_none(start_edge, "RECAL low since the last count");

                set_recal(1'b1);
                plan_recal(clock_edges + INTERVAL - 2, 1'b0);
                wait_search(INTERVAL + 16, start_edge);
                check_none(start_edge, "RECAL low before the count's last but one edge");
            end

            13: reset_with_recal(1'b0, PULSE_NS);

            14: reset_with_recal(1'b1, ENABLE_NS);
        endcase

        whamult_cal_tb.case_done();
    end

endmodule

// ---------------------------------------------------------------- top
module whamult_cal_tb;

    localparam real PERIOD_NS    = 1000.0;
    localparam real TAU_NS       = 320.0;
    localparam real DAC_STEP     = 5.6e-3;
    localparam real DAC_HALF     = 2.8e-3;
    localparam real COMP_OFFSET  = 0.0;
    localparam real STEP_NS      = 5.0;
    localparam int  QUARTERS     = 136;
    localparam int  SWEEP_CASES  = 2 * QUARTERS + 1;
    localparam int  RESTARTS     = 14;
    localparam int  CASES        = SWEEP_CASES + RESTARTS;
    localparam int  LIMIT_CYCLES = 700;

    logic CLK = 1'b0;
    int   failures = 0;
    int   finished = 0;

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    task automatic fail(input string name);
        failures++;
        $display("failed: %s", name);
    endtask

    task automatic case_done();
        finished++;
    endtask

    // offset sweep in quarter steps to two steps beyond each end
    for (genvar i = 0; i < SWEEP_CASES; i++) begin : sweep
        whamult_cal_case #(
            .OFFSET      ((i - QUARTERS) * DAC_STEP / 4.0),
            .RESTART     (0),
            .PERIOD_NS   (PERIOD_NS),
            .TAU_NS      (TAU_NS),
            .DAC_STEP    (DAC_STEP),
            .DAC_HALF    (DAC_HALF),
            .COMP_OFFSET (COMP_OFFSET),
            .STEP_NS     (STEP_NS)
        ) pair (
            .CLK (CLK)
        );
    end

    // Restarts and re-searches sit half a step from every decision, more than
    // the tail that reset or the last code leaves, so each must return the
    // settled search's code.
    function automatic real restart_offset(input int restart);
        case (restart)
            1:       return 10.5;
            2:       return -6.5;
            3:       return 21.5;
            4:       return -17.5;
            5:       return 2.5;
            6:       return -0.5;
            8:       return 13.5;
            9:       return -9.5;
            10:      return 4.5;
            11:      return -24.5;
            12:      return 30.5;
            13:      return -3.5;
            14:      return 18.5;
            default: return 0.0;
        endcase
    endfunction

    // the wrapper's interval once, otherwise shorter ones, one of them odd
    function automatic int recal_interval(input int restart);
        case (restart)
            8:       return 256;
            12:      return 45;
            default: return 64;
        endcase
    endfunction

    for (genvar r = 1; r <= RESTARTS; r++) begin : restart
        whamult_cal_case #(
            .OFFSET      (restart_offset(r) * DAC_STEP),
            .RESTART     (r),
            .INTERVAL    (recal_interval(r)),
            .PERIOD_NS   (PERIOD_NS),
            .TAU_NS      (TAU_NS),
            .DAC_STEP    (DAC_STEP),
            .DAC_HALF    (DAC_HALF),
            .COMP_OFFSET (COMP_OFFSET),
            .STEP_NS     (STEP_NS)
        ) pair (
            .CLK (CLK)
        );
    end

    // end by cycle count
    initial begin
        for (int cycle = 0; cycle < LIMIT_CYCLES && finished < CASES; cycle++)
            @(posedge CLK);
        if (finished != CASES)
            fail($sformatf("%0d of %0d cases unfinished after %0d cycles",
                           CASES - finished, CASES, LIMIT_CYCLES));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
