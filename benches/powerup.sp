* ---------------------------------------------------------------------------
* powerup.sp  output settling after the supply ramp and after EN rises
* ---------------------------------------------------------------------------
* The logic is held in reset, so CAL sits at its reset level (high) and
* follows the supply. TRIM is held at 000000 and at 111111, the two ends of
* the code, where the differential output carries the whole DAC current and
* so shows the start of the DAC reference (at the reset code 100000 it is
* balanced). Each code gets a supply-ramp record and an EN-restart record,
* and the post script takes the DAC step from their final values. A third
* record holds EN low for 16 us with the supply up, and the supply current
* over its last 6 us is the standby current.
* IBIAS comes from its own rail, so i(VDD) does not count it.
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
* CLK follows the supply (gain 1) in the settling records, so the latch
* sits in reset, and is low (gain 0) in the standby record, where the
* resolved latch leaks a little more. Held low, the latch evaluates two
* equal inputs from the operating point that starts a record, and with
* steps longer than about 10 ns the trapezoidal rule keeps it on that
* unstable balance point, where it draws 18 uA at tt that no real latch
* would. The standby record therefore keeps a 10 ns step limit, and the
* settling records, with the latch in reset, run at 50 ns.
ECLK CLKS 0 VDD 0 1
RCLK CLKS CLK 1k

* CAL at its reset level, following the supply
ECAL CAL 0 VDD 0 1

* TRIM as from a logic output: a high bit follows the supply, through 1 kOhm.
* The gains are set to 0 (code 000000) or 1 (code 111111) in .control.
ET5 TS5 0 VDD 0 0
ET4 TS4 0 VDD 0 0
ET3 TS3 0 VDD 0 0
ET2 TS2 0 VDD 0 0
ET1 TS1 0 VDD 0 0
ET0 TS0 0 VDD 0 0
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

.save v(outp) v(outn) i(vdd) v(trim5) v(trim0)

.control
set wr_singlescale
set wr_vecnames

foreach code 000000 111111
  if $code = 000000
    let high = 0
  else
    let high = 1
  end
  alter ET5 gain = $&high
  alter ET4 gain = $&high
  alter ET3 gain = $&high
  alter ET2 gain = $&high
  alter ET1 gain = $&high
  alter ET0 gain = $&high

  * supply ramp, 0 to VDD in 2 us, EN with it
  alter ECLK gain = 1
  alter @VDD[pwl] = [ 0 0 2u $&vdd_c ]
  alter @VEN[pwl] = [ 0 0 2u $&vdd_c ]
  tran 10n 30u 0 50n
  * the TRIM pins must carry the code at the end of the ramp record
  let last = length(time) - 1
  let trim_hi = v(trim5)[last]
  let trim_lo = v(trim0)[last]
  if abs(trim_hi - high * vdd_c) > 0.05 or abs(trim_lo - high * vdd_c) > 0.05
    echo "TRIM is not at $code"
    quit 1
  end
  let vdiff = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let isupply = -i(vdd)
  wrdata settle_supply_{$code}.txt vdiff vcm isupply
  destroy all

  * standby, EN low with the supply up and the latch evaluating
  alter ECLK gain = 0
  alter @VDD[pwl] = [ 0 $&vdd_c 16u $&vdd_c ]
  alter @VEN[pwl] = [ 0 0 16u 0 ]
  tran 10n 16u 0 10n
  let vdiff = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let isupply = -i(vdd)
  wrdata standby_{$code}.txt vdiff vcm isupply
  destroy all

  * EN restart with the supply up: EN low until 16 us
  alter ECLK gain = 1
  alter @VDD[pwl] = [ 0 $&vdd_c 46u $&vdd_c ]
  alter @VEN[pwl] = [ 0 0 15.99u 0 16u $&vdd_c ]
  tran 10n 46u 0 50n
  let vdiff = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let isupply = -i(vdd)
  wrdata settle_enable_{$code}.txt vdiff vcm isupply
  destroy all
end

echo "supply 2e-06" > events.txt
echo "enable 1.6e-05" >> events.txt
echo "standby 1e-05 1.59e-05" >> events.txt
.endc
.end
