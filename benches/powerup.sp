* ---------------------------------------------------------------------------
* powerup.sp  output settling after the supply ramp and after EN rises
* ---------------------------------------------------------------------------
* The logic is held in reset here, so CAL and TRIM sit at their reset levels
* (CAL high, TRIM 100000), which follow the supply as the logic's outputs do.
.csparam vdd_c = {vdd}
.include circuits/whamult_core.spice
.include circuits/whamult_load.spice
.include circuits/whamult_trim_dac.spice
.include circuits/whamult_preamp.spice
.include circuits/whamult_latch.spice
.include circuits/whamult_cal_switch.spice
.include circuits/whamult_bias.spice
.include circuits/whamult.spice

* supplies and bias
VDD VDD 0 PWL(0 0 2u {vdd})
VEN EN 0 PWL(0 0 2u {vdd})
* bias current from its own bench rail, off the supply meter
VIBS IBS 0 {vdd}
IBIAS IBS IBIAS 10u
VCLK CLK 0 0

* reset levels of the logic
ECAL CAL 0 VDD 0 1
ET5 TRIM5 0 VDD 0 1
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
set wr_singlescale
set wr_vecnames

* supply ramp, 0 to VDD in 2 us
tran 10n 30u 0 10n
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata settle_supply.txt vdiff vcm

* EN restart with the supply up: EN low until 2 us
alter @VDD[pwl] = [ 0 $&vdd_c 30u $&vdd_c ]
alter @VEN[pwl] = [ 0 0 1.99u 0 2u $&vdd_c ]
tran 10n 30u 0 10n
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata settle_enable.txt vdiff vcm

echo "supply 2e-06" > events.txt
echo "enable 2e-06" >> events.txt
.endc
.end
