* ---------------------------------------------------------------------------
* follower_loop.sp  flipped voltage follower loop gain and phase margin
* ---------------------------------------------------------------------------
* Blackman's relation at the follower output SA: a current injected
* there sees Zcl = Zol/(1 + T), and Zol is the same impedance with the shunt
* gate held at AC ground (CBRK), so T = Zol/Zcl - 1 with no cut in the loop.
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

* injection at the follower output, AC ground for the open-loop run
IINS 0 XDUT.XCORE.SA dc 0 ac 1
CBRK XDUT.XCORE.FA 0 1e-21
IINR 0 XDUT.XCORE.SR dc 0 ac 0
CBRR XDUT.XCORE.FR 0 1e-21

.control
* signal follower A
ac dec 40 100 1g
let zcl = v(xdut.xcore.sa)
alter CBRK capacitance = 1
ac dec 40 100 1g
let zol = v(xdut.xcore.sa)
let loop = zol / ac1.zcl - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_hz when loop_db = 0 fall = 1
meas ac loop_phase find loop_deg at = fc_hz
meas ac dc_gain_db find loop_db at = 1k
let margin_signal = 180 + loop_phase
let ugf_mhz = fc_hz / 1e6
set msignal = "$&margin_signal"
set ugf = "$&ugf_mhz"
set gain = "$&dc_gain_db"

* replica follower, which carries only the VCN and K replicas
alter CBRK capacitance = 1e-21
alter IINS ac = 0
alter IINR ac = 1
ac dec 40 100 1g
let zcl = v(xdut.xcore.sr)
alter CBRR capacitance = 1
ac dec 40 100 1g
let zol = v(xdut.xcore.sr)
let loop = zol / ac3.zcl - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_replica when loop_db = 0 fall = 1
meas ac phase_replica find loop_deg at = fc_replica
let margin_replica = 180 + phase_replica

let phase_margin_deg = margin_replica
if $msignal < margin_replica
  let phase_margin_deg = $msignal
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "follower_margin_signal_deg = $msignal"
echo "follower_margin_replica_deg = $&margin_replica"
echo "follower_ugf_mhz = $ugf"
echo "follower_gain_db = $gain"
.endc
.end
