// ---------------------------------------------------------------------------
// whamult_cal_tb.sv  self-checking calibration logic testbench
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// ---------------------------------------------------------------- one case
// A model and logic pair with its own reset and enable. RESTART picks the
// sequence: 0 one search, 1 RST_N pulse between edges mid-search, 2 RST_N
// pulse across the last decision edge, 3 RST_N pulse after CAL_DONE, 4 EN
// low mid-search, 5 EN low after CAL_DONE, 6 EN low at the release of
// RST_N, 7 logic alone with a pseudo-random COMP over four searches.
module whamult_cal_case #(
    parameter real OFFSET      = 0.0,
    parameter int  RESTART     = 0,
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

    whamult_cal dut (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .EN       (EN),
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
            default: return "random COMP";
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

    // one search from the release of reset, probed after each rising edge
    task automatic watch_search();
        int          done_edge;
        int          cal_edge;
        bit          start_ok;
        logic [5:0]  decided;

        search++;
        start_ok  = 1'b1;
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
            if (cal_edge == 0 && CAL !== 1'b1)
                cal_edge = edge_count;
            if (done_edge == 0 && CAL_DONE !== 1'b0) begin
                done_edge = edge_count;
                code      = TRIM;
                moved     = 1'b0;
                holding   = 1'b1;
            end
        end
        holding = 1'b0;

        check(start_ok, $sformatf("search %0d does not start from 100000", search));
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
        watch_search();
        check_code(TAIL_STEPS);
        check_same(settled_code());
    endtask

    initial begin
        search   = 0;
        holding  = 1'b0;
        moved    = 1'b0;
        reset_ns = 0.0;
        lfsr     = 16'hace1;
        RST_N    = 1'b0;
        EN       = (RESTART == 6) ? 1'b0 : 1'b1;
        #(RELEASE_NS);

        case (RESTART)
            0: begin
                RST_N = 1'b1;
                watch_search();
                check_code(0.0);
            end

            1: restart_search(7, PERIOD_NS / 5.0, 1'b0, PULSE_NS);

            2: restart_search(13, PERIOD_NS - PULSE_NS / 2.0, 1'b0, PULSE_NS);

            3, 5: begin
                RST_N = 1'b1;
                watch_search();
                check_code(0.0);
                first_code = code;
                #(PERIOD_NS / 5.0);
                hold_reset(RESTART == 5, (RESTART == 5) ? ENABLE_NS : PULSE_NS);
                watch_search();
                check_code(TAIL_STEPS);
                check_same(first_code);
            end

            4: restart_search(5, PERIOD_NS / 5.0, 1'b1, ENABLE_NS);

            6: begin
                RST_N = 1'b1;
                EN    = 1'b0;
                hold_reset(1'b1, ENABLE_NS);
                watch_search();
                check_code(TAIL_STEPS);
                check_same(settled_code());
            end

            7: begin
                RST_N = 1'b1;
                repeat (4) begin
                    watch_search();
                    hold_reset(1'b0, PULSE_NS);
                end
            end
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
    localparam int  CASES        = SWEEP_CASES + 7;
    localparam int  LIMIT_CYCLES = 120;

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

    // Restarts sit half a step from every decision, more than the tail that
    // reset leaves, so each must return the settled search's code.
    function automatic real restart_offset(input int restart);
        case (restart)
            1:       return 10.5;
            2:       return -6.5;
            3:       return 21.5;
            4:       return -17.5;
            5:       return 2.5;
            6:       return -0.5;
            default: return 0.0;
        endcase
    endfunction

    for (genvar r = 1; r <= 7; r++) begin : restart
        whamult_cal_case #(
            .OFFSET      (restart_offset(r) * DAC_STEP),
            .RESTART     (r),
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
