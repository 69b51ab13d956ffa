* ---------------------------------------------------------------------------
* trim_sweep.sp  static output at every trim code, inputs at zero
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

* trim code from one swept source, calibration off
* Each bit is decoded from VCODE so that one DC sweep steps through every
* code.
VCAL CAL 0 0
VCODE CODE 0 0
.func bit(code, weight) {floor(code / weight + 1e-3) - 2 * floor(code / (2 * weight) + 1e-3)}
BT5 TS5 0 V = {vdd} * bit(V(CODE), 32)
BT4 TS4 0 V = {vdd} * bit(V(CODE), 16)
BT3 TS3 0 V = {vdd} * bit(V(CODE), 8)
BT2 TS2 0 V = {vdd} * bit(V(CODE), 4)
BT1 TS1 0 V = {vdd} * bit(V(CODE), 2)
BT0 TS0 0 V = {vdd} * bit(V(CODE), 1)
RT5 TS5 TRIM5 1k
RT4 TS4 TRIM4 1k
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k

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

* In the sign-off's HSPICE compatibility mode a DC sweep solves every point
* from scratch, where Newton alone does not converge within itl1, so each
* point goes straight to gmin stepping (noopiter). Sparse, not KLU, because
* with KLU gmin and source stepping fail at some trim codes and ngspice falls
* back to its transient operating point (two codes at ff_hot).
.option noopiter

.control
set wr_singlescale

* every code
dc VCODE 0 63 1
let vout = v(outp) - v(outn)
wrdata trim_sweep.txt vout

* full scale at the middle code
alter VCODE dc=32
alter VX dc=0.25
alter VY dc=0.25
op
let fullscale = v(outp) - v(outn)
echo "fullscale $&fullscale" > fullscale.txt
.endc
.end
