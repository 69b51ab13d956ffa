* ---------------------------------------------------------------------------
* drift.sp  residual offset after a change of temperature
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

* trim code from one source, calibration off
VCAL CAL 0 0
VCODE CODE 0 32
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

* Every operating point is solved from scratch in the sign-off's HSPICE
* compatibility mode, so each goes straight to gmin stepping (see trim_sweep).
.option klu noopiter

.control
shell rm -f drift.txt

* Each search is the logic's: a set bit raises OUTP, so a trial that leaves
* the output below zero keeps its bit. The code nearest zero of all those
* tried is the one held. Both codes around the null are always among the
* trials, except code 0, which is tried when the search ends there.
foreach start -40 125 27
  option temp = $start
  set code = 0
  set best = 32
  set least = 1e3
  foreach weight 32 16 8 4 2 1 0
    let trial = $code + $weight
    if $weight = 0
      if $code > 0
        break
      end
    end
    set trial = "$&trial"
    alter VCODE dc = $trial
    op
    let vout = v(outp) - v(outn)
    echo "search $start $trial $&vout" >> drift.txt
    if abs(vout) < $least
      let least = abs(vout)
      set least = "$&least"
      set best = $trial
    end
    if vout < 0
      set code = $trial
    end
  end
  if $start = -40
    set best_cold = $best
  end
  if $start = 125
    set best_hot = $best
  end
  if $start = 27
    set best_room = $best
  end
end

* full scale at each end, at the code found there
foreach end -40 125
  option temp = $end
  set code = $best_cold
  if $end = 125
    set code = $best_hot
  end
  alter VCODE dc = $code
  alter VX dc = 0.25
  alter VY dc = 0.25
  op
  let vout = v(outp) - v(outn)
  echo "fullscale $end $code $&vout" >> drift.txt
  alter VX dc = 0
  alter VY dc = 0
end

* each code held at the other temperatures
foreach held -40 125 27
  set code = $best_cold
  if $held = 125
    set code = $best_hot
  end
  if $held = 27
    set code = $best_room
  end
  foreach end -40 125
    if $held <> $end
      option temp = $end
      alter VCODE dc = $code
      op
      let vout = v(outp) - v(outn)
      echo "hold $held $end $code $&vout" >> drift.txt
    end
  end
end
.endc
.end
