* ---------------------------------------------------------------------------
* calibrate.sp  whole circuit from power-up, calibrations and test points
* ---------------------------------------------------------------------------
* The logic runs in d_cosim (Icarus) behind bridges. After the second
* calibration the bench steps TRIM to the codes on either side of the one in
* use, so the search can be compared with its static neighbours. d_cosim
* cannot run a second analysis, so the check stays inside the one transient.
* Mismatch runs (MC_MM_SWITCH = 1) stop after that check, because the EN
* restart, the third calibration and the RECAL search feed only rows without
* samples.
.csparam vdd_c = {vdd}
.param thold = 10u
.param trel1 = {2u + thold + 0.25u}
.param tpulse = {MC_MM_SWITCH > 0.5 ? 43.5u : 50.5u}
.param trel2 = {tpulse + 0.75u}
.param tquiet = {trel2 + 14.75u}
.param tcheck = {trel2 + 18u}
.param tenlo = 72.5u
.param tenhi = 74.5u
.param trel3 = {tenhi + thold + 0.25u}
.param trecal = {trel3 + 16u}
.param nrecal = 64
.param tstop = {MC_MM_SWITCH > 0.5 ? tcheck + 3.25u : trecal + (nrecal + 18) * 1u}
.csparam trel1_c = {trel1}
.csparam tstop_c = {tstop}
.csparam tcheck_c = {tcheck}
.csparam mismatch_c = {MC_MM_SWITCH}
.csparam trecal_c = {trecal}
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

* 1 MHz clock, rising edges at 0.5 us + k us, 0.2 ns edges as from the
* sky130_fd_sc_hd__buf_2 that drives CLK in the flow's constraints (its
* transition is 0.05 to 0.1 ns at the logic's pin).
* The clock is held low through each reset hold and the neighbour check,
* where the logic makes no decision, because every edge costs the solver a
* cluster of short steps. It starts 2 us before each release. Mismatch runs
* also hold it low through their test points, from the edge after the one
* that latches the first code (15 edges after the release); the nominal run
* at each corner keeps it running there. The trains are pulse sources with a count, because a source that
* keeps running behind a gate still sets a breakpoint at each of its edges.
.param tclk1 = {trel1 - 1.75u}
.param nclk1 = {floor(((MC_MM_SWITCH > 0.5 ? trel1 + 15.75u : tquiet + 0.2u) - tclk1) / 1u) + 1}
.param tclk2 = {MC_MM_SWITCH > 0.5 ? trel2 - 1.75u : 1}
.param nclk2 = {floor((tquiet + 0.2u - (trel2 - 1.75u)) / 1u) + 1}
.param tclk3 = {trel3 - 1.25u}
VCLK1 CLKA 0 PULSE(0 {vdd} {tclk1} 0.2n 0.2n 499.8n 1u {nclk1})
VCLK2 CLKB CLKA PULSE(0 {vdd} {tclk2} 0.2n 0.2n 499.8n 1u {nclk2})
VCLK3 CLKS CLKB PULSE(0 {vdd} {tclk3} 0.2n 0.2n 499.8n 1u)
RCLK CLKS CLK 1k

* reset: released after the hold time, a short pulse after the test points,
* and held again through the EN restart
VRSTS RSTS 0 PWL(0 0 {trel1} 0 {trel1 + 10n} {vdd} {tpulse} {vdd} {tpulse + 10n} 0
+ {trel2} 0 {trel2 + 10n} {vdd} {tenlo} {vdd} {tenlo + 10n} 0 {trel3} 0
+ {trel3 + 10n} {vdd})
RRST RSTS RST_N 1k

* test points, 2.5 us each from 28 us: origin, half axes, full scale, then
* the other three quadrants, which mismatch runs skip by holding full scale.
* Full scale stays on through the second calibration, drops to zero for the
* neighbour check and returns for the EN restart. y goes to -250 mV for the
* RECAL search.
.func quadrant(level) {MC_MM_SWITCH > 0.5 ? 0.25 : level}
VX XD 0 PWL(0 0 30.5u 0 30.6u 0.25 33u 0.25 33.1u -0.25 35.5u -0.25 35.6u 0
+ 40.5u 0 40.6u 0.25 43u 0.25 43.1u {quadrant(-0.25)} 45.5u {quadrant(-0.25)}
+ 45.6u 0.25 48u 0.25 48.1u {quadrant(-0.25)} 50.5u {quadrant(-0.25)} 50.6u 0.25
+ {tquiet} 0.25 {tquiet + 0.1u} 0 {tcheck + 3.2u} 0 {tcheck + 3.3u} 0.25)
VY YD 0 PWL(0 0 35.5u 0 35.6u 0.25 38u 0.25 38.1u -0.25 40.5u -0.25 40.6u 0.25
+ 43u 0.25 43.1u {quadrant(-0.25)} 48u {quadrant(-0.25)} 48.1u 0.25
+ {tquiet} 0.25 {tquiet + 0.1u} 0 {tcheck + 3.2u} 0 {tcheck + 3.3u} 0.25
+ {trecal} 0.25 {trecal + 0.1u} -0.25)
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
* RECAL rises 16 us after the third release, and the logic's cosim wrapper
* starts a search 64 cycles later. The inputs sit at x = +250 mV,
* y = -250 mV from the same time, which is how a 50 Hz signal near its peak
* looks over one search.
VRECALS RECALS 0 PWL(0 0 {trecal} 0 {trecal + 10n} {MC_MM_SWITCH > 0.5 ? 0 : vdd})
RRECAL RECALS RECAL 1k
AIN [CLK RST_N EN COMP RECAL] [DCLK DRSTN DEN DCOMP DRECAL] tologic
.model tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n
+ fall_delay=1n)
* no unknown band: a rising clock through X would count as two edges
* d_cosim maps each vector most significant bit first
ACAL [DRECAL DCOMP DEN DRSTN DCLK] [DDONE DCAL DT5 DT4 DT3 DT2 DT1 DT0] search
.model search d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/whamult_cal_cosim.vvp"]
* The logic's outputs switch in 0.3 ns, as the routed logic gives them (CAL
* into 20 fF: 0.33 ns at the slow corner, flow report 6_finish).
AOUT [DT0 DT1 DT2 DT3 DT4 DT5 DCAL DDONE] [TD0 TD1 TD2 TD3 TD4 TD5 CALD
+ CAL_DONE] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.3n t_fall=0.3n)

* neighbour check
* The code in use is decoded from the logic's outputs. WM and WP blend in the
* code one below and one above it with 2 ns edges, 1.5 us each, and are zero
* everywhere else, so the logic alone drives TRIM. Both reach the pins through
* 1 kOhm, as from a logic output.
VWM WM 0 PWL(0 0 {tcheck} 0 {tcheck + 2n} 1 {tcheck + 1.5u} 1 {tcheck + 1.5u + 2n} 0)
VWP WP 0 PWL(0 0 {tcheck + 1.5u} 0 {tcheck + 1.5u + 2n} 1 {tcheck + 3u} 1
+ {tcheck + 3u + 2n} 0)
BCODE CODE 0 V = (V(TD5) > {vdd/2} ? 32 : 0) + (V(TD4) > {vdd/2} ? 16 : 0)
+ + (V(TD3) > {vdd/2} ? 8 : 0) + (V(TD2) > {vdd/2} ? 4 : 0)
+ + (V(TD1) > {vdd/2} ? 2 : 0) + (V(TD0) > {vdd/2} ? 1 : 0)
BBELOW BELOW 0 V = max(V(CODE) - 1, 0)
BABOVE ABOVE 0 V = min(V(CODE) + 1, 63)
.func bit(code, weight) {floor(code / weight + 1e-3) - 2 * floor(code / (2 * weight) + 1e-3)}
BT5 TS5 0 V = (1 - V(WM) - V(WP)) * V(TD5) + {vdd} * (V(WM) * bit(V(BELOW), 32) + V(WP) * bit(V(ABOVE), 32))
BT4 TS4 0 V = (1 - V(WM) - V(WP)) * V(TD4) + {vdd} * (V(WM) * bit(V(BELOW), 16) + V(WP) * bit(V(ABOVE), 16))
BT3 TS3 0 V = (1 - V(WM) - V(WP)) * V(TD3) + {vdd} * (V(WM) * bit(V(BELOW), 8) + V(WP) * bit(V(ABOVE), 8))
BT2 TS2 0 V = (1 - V(WM) - V(WP)) * V(TD2) + {vdd} * (V(WM) * bit(V(BELOW), 4) + V(WP) * bit(V(ABOVE), 4))
BT1 TS1 0 V = (1 - V(WM) - V(WP)) * V(TD1) + {vdd} * (V(WM) * bit(V(BELOW), 2) + V(WP) * bit(V(ABOVE), 2))
BT0 TS0 0 V = (1 - V(WM) - V(WP)) * V(TD0) + {vdd} * (V(WM) * bit(V(BELOW), 1) + V(WP) * bit(V(ABOVE), 1))
RT5 TS5 TRIM5 1k
RT4 TS4 TRIM4 1k
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k
RCAL CALD CAL 1k

* The transient runs at reltol 1e-3, ten times the project's setting, which
* halves its time points. Every code agreed with a run at 1e-4, and every
* test point and neighbour read to within 5 uV (tt, nominal and sample 1).
* The charge tolerance of the step control is 1e-13 C, ten times ngspice's
* default, so the fF nodes of the latch and the DAC switches no longer set
* the step after every edge; it halves the run time again. Every code
* agreed with a run at 1e-14, every test point and neighbour read to within
* 2 uV (ss_hot, nominal and 8 samples, against the bench with 5 ns clock
* and 2 ns logic edges at the default tolerance).
.options reltol=1e-3 chgtol=1e-13

.save v(outp) v(outn) v(rst_n) v(cal_done) v(cal) v(trim5) v(trim4) v(trim3)
+ v(trim2) v(trim1) v(trim0) i(vdd) v(comp) v(clk) v(recal)

.control
tran 5n $&tstop_c 0 100n
let vout = v(outp) - v(outn)
let half = vdd_c / 2

* calibrations
let tuntrim = trel1_c - 50n
meas tran vuntrim find vout at = $&tuntrim
meas tran trel_1 when v(rst_n) = $&half rise = 1
meas tran trel_2 when v(rst_n) = $&half rise = 2
meas tran tdone_1 when v(cal_done) = $&half rise = 1
meas tran tdone_2 when v(cal_done) = $&half rise = 2
if mismatch_c < 0.5
  meas tran tdone_3 when v(cal_done) = $&half rise = 3
  set runs = ( 1 2 3 )
else
  set runs = ( 1 2 )
end
echo "clock_period 1e-06" > codes.txt
foreach n $runs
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
    meas tran trel_3 when v(rst_n) = $&half rise = 3
    echo "code third $&code" >> codes.txt
    echo "calibration third $&trel_3 $&tdone_3" >> codes.txt
  end
end

* RECAL search, CAL_DONE held through it
if mismatch_c < 0.5
  meas tran tcal_on when v(cal) = $&half rise = 1 td = $&trecal_c
  meas tran tcal_off when v(cal) = $&half fall = 1 td = $&trecal_c
  let tread = tcal_off + 200n
  let code = 0
  foreach bit 5 4 3 2 1 0
    meas tran bitv find v(trim$bit) at = $&tread
    let code = 2 * code + (bitv gt half)
  end
  meas tran done_low min v(cal_done) from = $&tcal_on to = $&tread
  let held = done_low gt half
  echo "code recal $&code" >> codes.txt
  echo "calibration recal $&tcal_on $&tcal_off" >> codes.txt
  echo "done_held recal $&held" >> codes.txt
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
echo "point 0.25 0.25 $&vpoint" >> points.txt
if mismatch_c < 0.5
  meas tran vpoint find vout at = 45.45u
  echo "point -0.25 -0.25 $&vpoint" >> points.txt
  meas tran vpoint find vout at = 47.95u
  echo "point 0.25 -0.25 $&vpoint" >> points.txt
  meas tran vpoint find vout at = 50.45u
  echo "point -0.25 0.25 $&vpoint" >> points.txt
end

* supply current in normal operation, at the origin point
meas tran iavg avg i(vdd) from = 28.5u to = 30.4u
let supply_current_ua = -iavg * 1e6
echo "supply_current_ua = $&supply_current_ua"

* neighbour check, inputs shorted, CAL low
let tread = tcheck_c - 50n
meas tran vnear find vout at = $&tread
echo "neighbour 0 $&vnear" > neighbours.txt
let tread = tcheck_c + 1.45u
meas tran vnear find vout at = $&tread
echo "neighbour -1 $&vnear" >> neighbours.txt
let tread = tcheck_c + 2.95u
meas tran vnear find vout at = $&tread
echo "neighbour 1 $&vnear" >> neighbours.txt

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
