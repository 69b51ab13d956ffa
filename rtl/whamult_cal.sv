// ---------------------------------------------------------------------------
// whamult_cal.sv  successive-approximation offset calibration
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module whamult_cal #(
    parameter int unsigned RECAL_INTERVAL = 2**20
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       RECAL,
    input  logic       COMP,
    output logic [5:0] TRIM,
    output logic       CAL,
    output logic       CAL_DONE
);

    localparam int unsigned              INTERVAL_BITS = $clog2(RECAL_INTERVAL);
    localparam logic [INTERVAL_BITS-1:0] INTERVAL_LAST = RECAL_INTERVAL - 1;

    // EN low holds the search in reset, just as RST_N low does
    logic                     clear_n;
    logic [3:0]               cycle;
    logic [5:0]               trial;
    logic                     decide;
    logic                     finish;
    logic                     idle;
    logic                     again;
    logic [INTERVAL_BITS-1:0] interval;

    assign clear_n = RST_N & EN;

    // Two edges of settling before the first trial is judged, because a
    // restart can follow a full-scale output within one clock period.
    // Decisions on edges 4, 6 ... 14, the code latched on edge 15.
    assign decide = (cycle >= 4'd3) && cycle[0] && (trial != 6'b000000);
    assign finish = (cycle == 4'd14);

    // RECAL reaches only the interval counter, and a search starts from the
    // count alone. An asynchronous RECAL edge near a clock edge can then move
    // one interval by a cycle, but never start half a search.
    assign idle  = CAL_DONE & ~CAL;
    assign again = idle & (interval == INTERVAL_LAST);

    // interval counter
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n)
            interval <= '0;
        else
            interval <= (RECAL && idle && !again) ? interval + 1'b1 : '0;
    end

    // search
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            cycle    <= 4'd0;
            trial    <= 6'b100000;
            TRIM     <= 6'b100000;
            CAL      <= 1'b1;
            CAL_DONE <= 1'b0;
        end else if (again) begin
            // CAL_DONE stays high, since the code in use stays valid
            cycle <= 4'd0;
            trial <= 6'b100000;
            TRIM  <= 6'b100000;
            CAL   <= 1'b1;
        end else if (CAL) begin
            cycle <= cycle + 4'd1;

            // a set bit raises OUTP, so COMP high clears the trial bit
            if (decide) begin
                TRIM  <= (COMP ? (TRIM & ~trial) : TRIM) | (trial >> 1);
                trial <= trial >> 1;
            end

            if (finish) begin
                CAL      <= 1'b0;
                CAL_DONE <= 1'b1;
            end
        end
    end

endmodule
