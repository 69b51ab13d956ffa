// ---------------------------------------------------------------------------
// whamult_cal_cosim.sv  calibration logic wrapped for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// One input vector and one output vector, so the port order survives every
// d_cosim back end.
module whamult_cal_cosim (
    input  logic [4:0] din,
    output logic [7:0] dout
);

    logic [5:0] trim;
    logic       cal;
    logic       cal_done;

    // a short interval, so that a transistor run reaches a search
    whamult_cal #(
        .RECAL_INTERVAL (64)
    ) calibration (
        .CLK      (din[0]),
        .RST_N    (din[1]),
        .EN       (din[2]),
        .COMP     (din[3]),
        .RECAL    (din[4]),
        .TRIM     (trim),
        .CAL      (cal),
        .CAL_DONE (cal_done)
    );

    // Drive dout by its own assignment. Icarus merges a vector that is wired
    // straight to a child's output ports, and the d_cosim shim then misses
    // every change after time zero.
    assign dout = {cal_done, cal, trim};

endmodule
