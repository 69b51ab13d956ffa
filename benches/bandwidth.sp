* ---------------------------------------------------------------------------
* bandwidth.sp  small-signal bandwidth from x and from y into 2 pF
* ---------------------------------------------------------------------------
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
VX XD 0 0.25 ac 1
VY YD 0 0.25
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
* x path, y held at +250 mV
ac dec 40 1k 100meg
let gain_db = db(v(outp) - v(outn))
meas ac ref_db find gain_db at = 1k
let cut_db = ref_db - 3
meas ac f3db_x when gain_db = $&cut_db fall = 1

* y path, x held at +250 mV
alter VX ac = 0
alter VY ac = 1
ac dec 40 1k 100meg
let gain_db = db(v(outp) - v(outn))
meas ac ref_y_db find gain_db at = 1k
let cut_db = ref_y_db - 3
meas ac f3db_y when gain_db = $&cut_db fall = 1

let f3db_x_khz = ac1.f3db_x / 1e3
let f3db_y_khz = f3db_y / 1e3
echo "f3db_x_khz = $&f3db_x_khz"
echo "f3db_y_khz = $&f3db_y_khz"
.endc
.end
