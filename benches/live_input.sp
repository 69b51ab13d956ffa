* ---------------------------------------------------------------------------
* live_input.sp  calibration with live signals on the inputs
* ---------------------------------------------------------------------------
* Six calibrations in one transient: the first from power-up with quiet
* inputs, four with x and y held at the quadrant points (a 50 Hz input
* barely moves in 15 us), and one with a 100 kHz, 250 mV sine on both.
* Each code is compared with the quiet one.
.csparam vdd_c = {vdd}
.param trel1 = 12.25u
.param tcase = 17u
.param tsine = {trel1 + 15u + 4*tcase}
.param tstop = {trel1 + 15u + 5*tcase + 1u}
.csparam trel1_c = {trel1}
.csparam tcase_c = {tcase}
.csparam tstop_c = {tstop}
.include circuits/whamult_core.spice
.include circuits/whamult_load.spice
.include circuits/whamult_trim_dac.spice
.include circuits/whamult_preamp.spice
.include circuits/whamult_latch.spice
.include circuits/whamult_cal_switch.spice
.include circuits/whamult_bias.spice
.include circuits/whamult.spice

* supply ramp
VDD VDD 0 PWL(0 0 2u {vdd})
VENS ENS 0 PWL(0 0 2u {vdd})
REN ENS EN 1k

* bias current from its own bench rail
VIBS IBS 0 {vdd}
IBIAS IBS IBIAS 10u

* 1 MHz clock, rising edges at 0.5 us + k us, 0.2 ns edges as in calibrate.sp
VCLKS CLKS 0 PULSE(0 {vdd} 0.5u 0.2n 0.2n 499.8n 1u)
RCLK CLKS CLK 1k

* reset: released at trel1, then a short pulse ahead of each case
VRSTS RSTS 0 PULSE({vdd} 0 {trel1 + 15.75u} 10n 10n {0.25u - 10n} {tcase})
VRSTQ RSTQ 0 PWL(0 0 {trel1} 0 {trel1 + 10n} {vdd})
BRST RSTB 0 V = min(V(RSTS), V(RSTQ))
RRST RSTB RST_N 1k

* inputs: quadrant points held through each case, then the sine
VX XD 0 PWL(0 0 {trel1 + 15u} 0 {trel1 + 15u + 10n} 0.25
+ {trel1 + 15u + 2*tcase} 0.25 {trel1 + 15u + 2*tcase + 10n} -0.25
+ {tsine} -0.25 {tsine + 10n} 0)
VY YD 0 PWL(0 0 {trel1 + 15u} 0 {trel1 + 15u + 10n} 0.25
+ {trel1 + 15u + tcase} 0.25 {trel1 + 15u + tcase + 10n} -0.25
+ {trel1 + 15u + 2*tcase} -0.25 {trel1 + 15u + 2*tcase + 10n} 0.25
+ {trel1 + 15u + 3*tcase} 0.25 {trel1 + 15u + 3*tcase + 10n} -0.25
+ {tsine} -0.25 {tsine + 10n} 0)
VSN SN 0 SIN(0 0.25 100k {tsine})
BXP XPS 0 V = 1.30 + (V(XD) + V(SN))/2
BXN XNS 0 V = 1.30 - (V(XD) + V(SN))/2
BYP YPS 0 V = 1.00 + (V(YD) + V(SN))/2
BYN YNS 0 V = 1.00 - (V(YD) + V(SN))/2
RXP XPS XP 1k
RXN XNS XN 1k
RYP YPS YP 1k
RYN YNS YN 1k

XDUT VDD 0 XP XN YP YN IBIAS CLK EN OUTP OUTN COMP TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 CAL whamult

* next stage
CLP OUTP 0 2p
CLN OUTN 0 2p

* calibration logic
VRECAL RECAL 0 0
AIN [CLK RST_N EN COMP RECAL] [DCLK DRSTN DEN DCOMP DRECAL] tologic
.model tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n
+ fall_delay=1n)
* no unknown band: a rising clock through X would count as two edges
* d_cosim maps each vector most significant bit first
ACAL [DRECAL DCOMP DEN DRSTN DCLK] [DDONE DCAL DT5 DT4 DT3 DT2 DT1 DT0] search
.model search d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/whamult_cal_cosim.vvp"]
AOUT [DT0 DT1 DT2 DT3 DT4 DT5 DCAL DDONE] [TD0 TD1 TD2 TD3 TD4 TD5 CALD
+ CAL_DONE] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.3n t_fall=0.3n)

* logic outputs reach the pins through 1 kOhm
RT5 TD5 TRIM5 1k
RT4 TD4 TRIM4 1k
RT3 TD3 TRIM3 1k
RT2 TD2 TRIM2 1k
RT1 TD1 TRIM1 1k
RT0 TD0 TRIM0 1k
RCAL CALD CAL 1k

.save v(outp) v(outn) v(rst_n) v(cal_done) v(trim5) v(trim4) v(trim3)
+ v(trim2) v(trim1) v(trim0)

.control
tran 5n $&tstop_c 0 20n
let half = vdd_c / 2
let worst = 0
let found = 0
let tprevious = 0
let n = 1
while n <= 6
  meas tran tdone when v(cal_done) = $&half rise = $&n
  * a failed measure keeps its old value, so each time must be new
  if tdone > tprevious
    let found = found + 1
  end
  let tprevious = tdone
  let tread = tdone + 200n
  let code = 0
  foreach bit 5 4 3 2 1 0
    meas tran bitv find v(trim$bit) at = $&tread
    let code = 2 * code + (bitv gt half)
  end
  if n = 1
    let quiet = code
  end
  let change = abs(code - quiet)
  if change > worst
    let worst = change
  end
  echo "code_case$&n = $&code"
  let n = n + 1
end
if found = 6
  echo "live_code_change_lsb = $&worst"
else
  echo "live_input: $&found of 6 calibrations finished"
end
.endc
.end
