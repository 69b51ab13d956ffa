* ---------------------------------------------------------------------------
* calibrate.sp  whole circuit from power-up, three calibrations, test points
* ---------------------------------------------------------------------------
* The logic runs in d_cosim (Icarus) behind bridges. After the third
* calibration VSEL hands TRIM and CAL to bench sources for a static sweep of
* every code with the inputs shorted, 1 us a code. d_cosim cannot run a
* second analysis, so the sweep stays inside the one transient.
.csparam vdd_c = {vdd}
.param thold = 10u
.param trel1 = {2u + thold + 0.25u}
.param trel2 = 51.25u
.param tenlo = 65u
.param tenhi = 67u
.param trel3 = {tenhi + thold + 0.25u}
.param tsweep = {trel3 + 14u}
.param tstop = {tsweep + 66u}
.csparam trel1_c = {trel1}
.csparam tstop_c = {tstop}
.csparam tsweep_c = {tsweep}
.include circuits/whamult_core.spice
.include circuits/whamult_load.spice
.include circuits/whamult_trim_dac.spice
.include circuits/whamult_preamp.spice
.include circuits/whamult_latch.spice
.include circuits/whamult_cal_switch.spice
.include circuits/whamult_bias.spice
.include circuits/whamult.spice

* supply ramp, EN restart
VDD VDD 0 PWL(0 0 2u {vdd})
VENS ENS 0 PWL(0 0 2u {vdd} {tenlo} {vdd} {tenlo + 10n} 0 {tenhi} 0
+ {tenhi + 10n} {vdd})
REN ENS EN 1k

* bias current from its own bench rail, off the supply meter
VIBS IBS 0 {vdd}
IBIAS IBS IBIAS 10u

* 1 MHz clock, rising edges at 0.5 us + k us
* The clock stops, while low, when the static sweep starts: the sweep needs
* no decisions, and each edge would cost the solver a cluster of short steps.
VCLKR CLKR 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
BCLKS CLKS 0 V = V(CLKR) * (time < {tsweep} ? 1 : 0)
RCLK CLKS CLK 1k

* reset: released after the hold time, a short pulse after the last test
* point, and held again through the EN restart
VRSTS RSTS 0 PWL(0 0 {trel1} 0 {trel1 + 10n} {vdd} 50.5u {vdd} {50.5u + 10n} 0
+ {trel2} 0 {trel2 + 10n} {vdd} {tenlo} {vdd} {tenlo + 10n} 0 {trel3} 0
+ {trel3 + 10n} {vdd})
RRST RSTS RST_N 1k

* test points, 2.5 us each from 28 us: origin, half axes, quadrants, FS last
VX XD 0 PWL(0 0 30.5u 0 30.6u 0.25 33u 0.25 33.1u -0.25 35.5u -0.25 35.6u 0
+ 40.5u 0 40.6u -0.25 43u -0.25 43.1u 0.25 45.5u 0.25 45.6u -0.25 48u -0.25
+ 48.1u 0.25)
VY YD 0 PWL(0 0 35.5u 0 35.6u 0.25 38u 0.25 38.1u -0.25 45.5u -0.25
+ 45.6u 0.25)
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

* calibration logic
AIN [CLK RST_N EN COMP] [DCLK DRSTN DEN DCOMP] tologic
.model tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n
+ fall_delay=1n)
* no unknown band: a rising clock through X would count as two edges
* d_cosim maps each vector most significant bit first
ACAL [DCOMP DEN DRSTN DCLK] [DDONE DCAL DT5 DT4 DT3 DT2 DT1 DT0] search
.model search d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/whamult_cal_cosim.vvp"]
AOUT [DT0 DT1 DT2 DT3 DT4 DT5 DCAL DDONE] [TD0 TD1 TD2 TD3 TD4 TD5 CALD
+ CAL_DONE] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=2n t_fall=2n)

* static trim sweep: code 0 for 3 us, then one code a microsecond
* Each bit is a pulse train with 2 ns edges, and the bench selector blends it
* with the logic output. Both reach the pins through 1 kOhm, as from a logic
* output, so the DAC's gate decoders see real edges and source impedance.
VSEL SEL 0 PWL(0 0 {tsweep} 0 {tsweep + 10n} 1)
VS5 SW5 0 PULSE(0 {vdd} {tsweep + 34u} 2n 2n {32u - 2n} 64u)
VS4 SW4 0 PULSE(0 {vdd} {tsweep + 18u} 2n 2n {16u - 2n} 32u)
VS3 SW3 0 PULSE(0 {vdd} {tsweep + 10u} 2n 2n {8u - 2n} 16u)
VS2 SW2 0 PULSE(0 {vdd} {tsweep + 6u} 2n 2n {4u - 2n} 8u)
VS1 SW1 0 PULSE(0 {vdd} {tsweep + 4u} 2n 2n {2u - 2n} 4u)
VS0 SW0 0 PULSE(0 {vdd} {tsweep + 3u} 2n 2n {1u - 2n} 2u)
BT5 TS5 0 V = V(SEL)*V(SW5) + (1 - V(SEL))*V(TD5)
BT4 TS4 0 V = V(SEL)*V(SW4) + (1 - V(SEL))*V(TD4)
BT3 TS3 0 V = V(SEL)*V(SW3) + (1 - V(SEL))*V(TD3)
BT2 TS2 0 V = V(SEL)*V(SW2) + (1 - V(SEL))*V(TD2)
BT1 TS1 0 V = V(SEL)*V(SW1) + (1 - V(SEL))*V(TD1)
BT0 TS0 0 V = V(SEL)*V(SW0) + (1 - V(SEL))*V(TD0)
BCAL CALS 0 V = V(SEL)*{vdd} + (1 - V(SEL))*V(CALD)
RT5 TS5 TRIM5 1k
RT4 TS4 TRIM4 1k
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k
RCAL CALS CAL 1k

.save v(outp) v(outn) v(rst_n) v(cal_done) v(cal) v(trim5) v(trim4) v(trim3)
+ v(trim2) v(trim1) v(trim0) i(vdd) v(comp) v(clk)

.control
tran 5n $&tstop_c 0 20n
let vout = v(outp) - v(outn)
let half = vdd_c / 2

* calibrations
let tuntrim = trel1_c - 50n
meas tran vuntrim find vout at = $&tuntrim
meas tran trel_1 when v(rst_n) = $&half rise = 1
meas tran trel_2 when v(rst_n) = $&half rise = 2
meas tran trel_3 when v(rst_n) = $&half rise = 3
meas tran tdone_1 when v(cal_done) = $&half rise = 1
meas tran tdone_2 when v(cal_done) = $&half rise = 2
meas tran tdone_3 when v(cal_done) = $&half rise = 3
echo "clock_period 1e-06" > codes.txt
foreach n 1 2 3
  let tread = tdone_$n + 200n
  let code = 0
  foreach bit 5 4 3 2 1 0
    meas tran bitv find v(trim$bit) at = $&tread
    let code = 2 * code + (bitv gt half)
  end
  if $n = 1
    echo "code first $&code" >> codes.txt
    echo "calibration first $&trel_1 $&tdone_1" >> codes.txt
  end
  if $n = 2
    echo "code second $&code" >> codes.txt
    echo "calibration second $&trel_2 $&tdone_2" >> codes.txt
  end
  if $n = 3
    echo "code third $&code" >> codes.txt
    echo "calibration third $&trel_3 $&tdone_3" >> codes.txt
  end
end

* test points
echo "untrimmed 0 0 $&vuntrim" > points.txt
meas tran vpoint find vout at = 30.45u
echo "point 0 0 $&vpoint" >> points.txt
meas tran vpoint find vout at = 32.95u
echo "point 0.25 0 $&vpoint" >> points.txt
meas tran vpoint find vout at = 35.45u
echo "point -0.25 0 $&vpoint" >> points.txt
meas tran vpoint find vout at = 37.95u
echo "point 0 0.25 $&vpoint" >> points.txt
meas tran vpoint find vout at = 40.45u
echo "point 0 -0.25 $&vpoint" >> points.txt
meas tran vpoint find vout at = 42.95u
echo "point -0.25 -0.25 $&vpoint" >> points.txt
meas tran vpoint find vout at = 45.45u
echo "point 0.25 -0.25 $&vpoint" >> points.txt
meas tran vpoint find vout at = 47.95u
echo "point -0.25 0.25 $&vpoint" >> points.txt
meas tran vpoint find vout at = 50.45u
echo "point 0.25 0.25 $&vpoint" >> points.txt

* supply current in normal operation, at the origin point
meas tran iavg avg i(vdd) from = 28.5u to = 30.4u
let supply_current_ua = -iavg * 1e6
echo "supply_current_ua = $&supply_current_ua"

* static sweep of every code, inputs shorted
let tread = tsweep_c + 2.98u
meas tran vcode find vout at = $&tread
echo "0 $&vcode" > trim_sweep.txt
let code = 1
while code < 64
  let tread = tsweep_c + 2.98u + code * 1u
  meas tran vcode find vout at = $&tread
  echo "$&code $&vcode" >> trim_sweep.txt
  let code = code + 1
end

* first calibration window for the datasheet's timing diagram
* The window is copied into a plot of its own, because wrdata reads past
* the end of a sliced vector that shares the transient's scale.
let tfrom = trel_1 - 2u
let tto = tdone_1 + 3u
let ifrom = floor(mean(time lt tfrom) * length(time))
let ito = floor(mean(time lt tto) * length(time))
setplot new
let time_window = tran1.time[tran1.ifrom, tran1.ito]
let rst_n = tran1.v(rst_n)[tran1.ifrom, tran1.ito]
let clk = tran1.v(clk)[tran1.ifrom, tran1.ito]
let cal = tran1.v(cal)[tran1.ifrom, tran1.ito]
let comp = tran1.v(comp)[tran1.ifrom, tran1.ito]
let cal_done = tran1.v(cal_done)[tran1.ifrom, tran1.ito]
let trim5 = tran1.v(trim5)[tran1.ifrom, tran1.ito]
let trim4 = tran1.v(trim4)[tran1.ifrom, tran1.ito]
let trim3 = tran1.v(trim3)[tran1.ifrom, tran1.ito]
let trim2 = tran1.v(trim2)[tran1.ifrom, tran1.ito]
let trim1 = tran1.v(trim1)[tran1.ifrom, tran1.ito]
let trim0 = tran1.v(trim0)[tran1.ifrom, tran1.ito]
let vout = tran1.vout[tran1.ifrom, tran1.ito]
setscale time_window
set wr_singlescale
set wr_vecnames
wrdata timing.txt rst_n clk cal comp cal_done trim5 trim4 trim3 trim2 trim1 trim0 vout
.endc
.end
