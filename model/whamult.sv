// ---------------------------------------------------------------------------
// whamult.sv  real-number model of the multiplier's analog part
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module whamult_model #(
    // transfer, out = GAIN x y + CUBIC_X x^3 y + CUBIC_Y x y^3
    //               + CUBIC_XY x^3 y^3
    //               + FEED_X x + FEED_Y y + OFFSET + trim
    parameter real GAIN        = 12.8,      // V/V^2
    parameter real CUBIC_X     = 0.0,       // V/V^4
    parameter real CUBIC_Y     = 0.0,       // V/V^4
    parameter real CUBIC_XY    = 0.0,       // V/V^6
    parameter real FEED_X      = 0.0,       // V/V
    parameter real FEED_Y      = 0.0,       // V/V
    parameter real OFFSET      = 0.0,       // V, code 32 with CAL high

    // output pole
    parameter real TAU_NS      = 250.0,

    // trim DAC, out moves by DAC_STEP a code; the half unit adds
    // DAC_HALF once CAL falls
    parameter real DAC_STEP    = 5.6e-3,    // V
    parameter real DAC_HALF    = 2.8e-3,    // V

    // comparator, COMP high when out exceeds COMP_OFFSET
    parameter real COMP_OFFSET = 0.0,       // V, referred to the output

    parameter real STEP_NS     = 5.0
) (
    input  real        x,                   // differential input, V
    input  real        y,                   // differential input, V
    input  logic       CLK,
    input  logic       CAL,
    input  logic [5:0] TRIM,
    output real        out,                 // differential output, V
    output logic       COMP
);

    real xi;
    real yi;
    real trim_v;
    real target;
    real decay;

    // the shunt gates hold both pairs at their common mode during CAL
    assign xi = CAL ? 0.0 : x;
    assign yi = CAL ? 0.0 : y;

    assign trim_v = DAC_STEP * ($itor(TRIM) - 32.0) + (CAL ? 0.0 : DAC_HALF);

    assign target = GAIN * xi * yi
                  + CUBIC_X * xi * xi * xi * yi
                  + CUBIC_Y * xi * yi * yi * yi
                  + CUBIC_XY * xi * xi * xi * yi * yi * yi
                  + FEED_X * xi
                  + FEED_Y * yi
                  + OFFSET
                  + trim_v;

    // first-order pole, exact for a target held over one step
    initial begin
        decay = $exp(-STEP_NS / TAU_NS);
        out   = OFFSET;
        COMP  = 1'b0;
    end

    always #(STEP_NS)
        out = target + (out - target) * decay;

    // latch decides on the falling clock edge and is reset while CAL is low
    always @(negedge CLK or negedge CAL)
        if (!CAL)
            COMP <= 1'b0;
        else
            COMP <= (out > COMP_OFFSET);

endmodule
