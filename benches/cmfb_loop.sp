* ---------------------------------------------------------------------------
* cmfb_loop.sp  common-mode feedback loop gain and phase margin
* ---------------------------------------------------------------------------
* Blackman's relation at the output nodes: a common-mode current injected
* there sees Zcl = Zol/(1 + T), and Zol is the same impedance with the sink
* gates held at AC ground (CBRK), so T = Zol/Zcl - 1 with no cut in the loop.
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
VX XD 0 0.25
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

* common-mode injection and the AC ground for the open-loop run
IINP 0 OUTP dc 0 ac 1
IINN 0 OUTN dc 0 ac 1
CBRK XDUT.XLOAD.NG 0 1e-21

.control
* at the quadrant point, then at rest (the calibration state)
ac dec 40 100 1g
let zcl = (v(outp) + v(outn)) / 2
alter CBRK capacitance = 1
ac dec 40 100 1g
let zol = (v(outp) + v(outn)) / 2
let loop = zol / ac1.zcl - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_hz when loop_db = 0 fall = 1
meas ac loop_phase find loop_deg at = fc_hz
meas ac dc_gain_db find loop_db at = 1k
let margin_full = 180 + loop_phase
let ugf_full = fc_hz / 1e6
let gain_full = dc_gain_db
set mfull = "$&margin_full"
set ufull = "$&ugf_full"
set gfull = "$&gain_full"

alter VX dc = 0
alter VY dc = 0
alter CBRK capacitance = 1e-21
ac dec 40 100 1g
let zcl = (v(outp) + v(outn)) / 2
alter CBRK capacitance = 1
ac dec 40 100 1g
let zol = (v(outp) + v(outn)) / 2
let loop = zol / ac3.zcl - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_rest when loop_db = 0 fall = 1
meas ac phase_rest find loop_deg at = fc_rest
let margin_rest = 180 + phase_rest

let phase_margin_deg = margin_rest
if $mfull < margin_rest
  let phase_margin_deg = $mfull
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "cmfb_margin_full_deg = $mfull"
echo "cmfb_margin_rest_deg = $&margin_rest"
echo "cmfb_ugf_mhz = $ufull"
echo "cmfb_gain_db = $gfull"
.endc
.end
