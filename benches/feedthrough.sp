* ---------------------------------------------------------------------------
* feedthrough.sp  static feedthrough of x and y, mid-code trim
* ---------------------------------------------------------------------------
* The trim adds the same current at every input, so the feedthrough read here
* at the reset code equals the calibrate bench's after trim to well under a
* step's gain error, at a fraction of the cost of a calibration.
.include circuits/whamult_core.spice
.include circuits/whamult_load.spice
.include circuits/whamult_trim_dac.spice
.include circuits/whamult_preamp.spice
.include circuits/whamult_latch.spice
.include circuits/whamult_cal_switch.spice
.include circuits/whamult_bias.spice
.include circuits/whamult.spice

* supplies and bias
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
IBIAS VDD IBIAS 10u
VCLK CLK 0 0

* logic levels held by the bench: trim at mid-code, calibration off
VCAL CAL 0 0
VT5 TRIM5 0 {vdd}
VT4 TRIM4 0 0
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0

* inputs, 1k source impedance
VX XD 0 0
VY YD 0 0
BXP XPS 0 V = 1.30 + V(XD)/2
BXN XNS 0 V = 1.30 - V(XD)/2
BYP YPS 0 V = 1.00 + V(YD)/2
BYN YNS 0 V = 1.00 - V(YD)/2
RXP XPS XP 1k
RXN XNS XN 1k
RYP YPS YP 1k
RYN YNS YN 1k

XDUT VDD 0 XP XN YP YN IBIAS CLK EN OUTP OUTN COMP TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 CAL whamult

* next stage
CLP OUTP 0 2p
CLN OUTN 0 2p

.control
* x with y at zero: -250, 0 and +250 mV
dc VX -0.25 0.25 0.25
let vout = v(outp) - v(outn)
let ft_x = vecmax(abs(vout - vout[1]))
let origin = vout[1]

* y with x at zero
dc VY -0.25 0.25 0.25
let vout = v(outp) - v(outn)
let ft_y = vecmax(abs(vout - vout[1]))

* full scale
alter VX dc=0.25
alter VY dc=0.25
op
let fullscale = v(outp) - v(outn)
let feedthrough_x_pct = dc1.ft_x / fullscale * 100
let feedthrough_y_pct = dc2.ft_y / fullscale * 100
let offset_pct = dc1.origin / fullscale * 100
echo "feedthrough_x_pct = $&feedthrough_x_pct"
echo "feedthrough_y_pct = $&feedthrough_y_pct"
echo "offset_pct = $&offset_pct"
.endc
.end
