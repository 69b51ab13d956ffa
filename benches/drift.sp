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
* compatibility mode, so each goes straight to gmin stepping. Sparse, not
* KLU, for the reason given in trim_sweep.
.option noopiter

.control
shell rm -f drift.txt

* At -40 C the search is the logic's: a set bit raises OUTP, so a trial that
* leaves the output below zero keeps its bit. Both codes around the null are
* always among its trials, except code 0, which is tried when the search
* ends there.
option temp = -40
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
  echo "search -40 $trial $&vout" >> drift.txt
  if abs(vout) < $least
    let least = abs(vout)
    set least = "$&least"
    set best = $trial
  end
  if vout < 0
    set code = $trial
  end
end
set best_cold = $best

* At 125 C and 27 C the search starts from the code found at -40 C and steps
* toward the null until the output changes sign, because the code moves by
* a step or two at most. Its first trial is the -40 C code held at 125 C.
foreach start 125 27
  option temp = $start
  set trial = $best_cold
  set best = $best_cold
  set least = 1e3
  set below = 2
  foreach count 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64
    alter VCODE dc = $trial
    op
    let vout = v(outp) - v(outn)
    echo "search $start $trial $&vout" >> drift.txt
    if $count = 1
      if $start = 125
        echo "hold -40 125 $trial $&vout" >> drift.txt
      end
    end
    if abs(vout) < $least
      let least = abs(vout)
      set least = "$&least"
      set best = $trial
    end
    let side = vout lt 0
    set side = "$&side"
    if $count > 1
      if $side <> $below
        break
      end
    end
    set below = $side
    let next = $trial + 2 * $side - 1
    if next < 0
      break
    end
    if next > 63
      break
    end
    set trial = "$&next"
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

* the other codes held at the other temperatures
option temp = -40
alter VCODE dc = $best_hot
op
let vout = v(outp) - v(outn)
echo "hold 125 -40 $best_hot $&vout" >> drift.txt

alter VCODE dc = $best_room
op
let vout = v(outp) - v(outn)
echo "hold 27 -40 $best_room $&vout" >> drift.txt

option temp = 125
alter VCODE dc = $best_room
op
let vout = v(outp) - v(outn)
echo "hold 27 125 $best_room $&vout" >> drift.txt
.endc
.end
