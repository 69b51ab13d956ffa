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

* injection at each follower output, AC ground at its gate for the open-loop run
IINS 0 XDUT.XCORE.SA dc 0 ac 0
CBRK XDUT.XCORE.FA 0 1e-21
IINR 0 XDUT.XCORE.SR dc 0 ac 0
CBRR XDUT.XCORE.FR 0 1e-21

.control
* both followers at the quadrant point, then at rest (the calibration state)
set measured = 1
foreach state quad rest

  * signal follower A
  alter IINS ac = 1
  ac dec 40 100 1g
  set closed = $curplot
  let zcl = v(xdut.xcore.sa)
  alter CBRK capacitance = 1
  ac dec 40 100 1g
  let loop = v(xdut.xcore.sa) / {$closed}.zcl - 1
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let fc_signal_{$state} = 0
  meas ac fc_signal_{$state} when loop_db = 0 fall = 1
  meas ac phase_signal_{$state} find loop_deg at = fc_signal_{$state}
  meas ac gain_signal_{$state} find loop_db at = 1k
  let crossing = fc_signal_{$state}
  if crossing > 0
    let margin = 180 + phase_signal_{$state}
    let ugf = crossing / 1e6
    let gain = gain_signal_{$state}
    set margin_signal_{$state} = "$&margin"
    set ugf_{$state} = "$&ugf"
    set gain_{$state} = "$&gain"
  else
    set measured = 0
    echo "follower_loop: no unity-gain crossing of the signal follower at $state"
  end
  alter CBRK capacitance = 1e-21
  alter IINS ac = 0

  * replica follower, which carries only the VCN and K replicas
  alter IINR ac = 1
  ac dec 40 100 1g
  set closed = $curplot
  let zcl = v(xdut.xcore.sr)
  alter CBRR capacitance = 1
  ac dec 40 100 1g
  let loop = v(xdut.xcore.sr) / {$closed}.zcl - 1
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let fc_replica_{$state} = 0
  meas ac fc_replica_{$state} when loop_db = 0 fall = 1
  meas ac phase_replica_{$state} find loop_deg at = fc_replica_{$state}
  let crossing = fc_replica_{$state}
  if crossing > 0
    let margin = 180 + phase_replica_{$state}
    set margin_replica_{$state} = "$&margin"
  else
    set measured = 0
    echo "follower_loop: no unity-gain crossing of the replica follower at $state"
  end
  alter CBRR capacitance = 1e-21
  alter IINR ac = 0

  alter VX dc = 0
  alter VY dc = 0
end

* A meas that finds no crossing keeps the value it had, so every crossing
* above starts at zero and no margin is printed unless all four were found.
if $measured
  compose margins values $margin_signal_quad $margin_signal_rest $margin_replica_quad $margin_replica_rest
  let phase_margin_deg = vecmin(margins)
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "follower_margin_signal_quad_deg = $margin_signal_quad"
  echo "follower_margin_signal_rest_deg = $margin_signal_rest"
  echo "follower_margin_replica_quad_deg = $margin_replica_quad"
  echo "follower_margin_replica_rest_deg = $margin_replica_rest"
  echo "follower_ugf_mhz = $ugf_quad"
  echo "follower_gain_db = $gain_quad"
end
.endc
.end
