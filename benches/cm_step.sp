* ---------------------------------------------------------------------------
* cm_step.sp  residual after the pin common modes step by 30 mV
* ---------------------------------------------------------------------------
* One calibration from power-up at the datasheet common modes, then 3 us at
* each common-mode step with x = y = 0, then full scale.
.csparam vdd_c = {vdd}
.param trel1 = 12.25u
.param tstop = 51u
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

* reset released after the hold time
VRSTS RSTS 0 PWL(0 0 {trel1} 0 {trel1 + 10n} {vdd})
RRST RSTS RST_N 1k

* common-mode steps: x up, x down, y up, y down, both up, both down
VXC XC 0 PWL(0 0 30u 0 30.01u 0.03 33u 0.03 33.01u -0.03 36u -0.03 36.01u 0
+ 42u 0 42.01u 0.03 45u 0.03 45.01u -0.03 48u -0.03 48.01u 0)
VYC YC 0 PWL(0 0 36u 0 36.01u 0.03 39u 0.03 39.01u -0.03 42u -0.03 42.01u 0.03
+ 45u 0.03 45.01u -0.03 48u -0.03 48.01u 0)
* full scale last
VX XD 0 PWL(0 0 48u 0 48.01u 0.25)
BXP XPS 0 V = 1.30 + V(XC) + V(XD)/2
BXN XNS 0 V = 1.30 + V(XC) - V(XD)/2
BYP YPS 0 V = 1.00 + V(YC) + V(XD)/2
BYN YNS 0 V = 1.00 + V(YC) - V(XD)/2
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

.save v(outp) v(outn) v(cal_done)

.control
tran 5n $&tstop_c 0 20n
let half = vdd_c / 2
let vout = v(outp) - v(outn)
meas tran tdone when v(cal_done) = $&half rise = 1
meas tran vnominal find vout at = 29.9u
meas tran vfull find vout at = 50.9u
let worst = 0
foreach tread 32.9u 35.9u 38.9u 41.9u 44.9u 47.9u
  meas tran vstep find vout at = $tread
  let change = abs(vstep - vnominal)
  if change > worst
    let worst = change
  end
end
* the calibration must have finished before the first reading
if tdone < 29u
  let cm_step_change_pct = worst / vfull * 100
  let cm_step_residual_pct = abs(vnominal) / vfull * 100
  echo "cm_step_change_pct = $&cm_step_change_pct"
  echo "cm_step_residual_pct = $&cm_step_residual_pct"
else
  echo "cm_step: calibration did not finish before the steps"
end
.endc
.end
