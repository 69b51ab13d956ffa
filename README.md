<!-- ------------------------------------------------------------------------
     README.md  whamult self-calibrating analog multiplier
     ------------------------------------------------------------------------ -->

# whamult

whamult is a self-calibrating four-quadrant analog multiplier for SKY130
(sky130A, 1.8 V devices), built for the power channel of an energy-metering
and motor-monitoring chip. It forms the product of a voltage-channel input x
and a current-channel input y, each fully differential up to ±250 mV, as a
differential output voltage. The multiplying element is a Type I
linear-region quad: four triode nfet_01v8_lvt devices carry x on their gates,
flipped voltage followers move their sources by ±y/2, and NMOS cascodes hold
their drains. PMOS sources copied from a replica of two quad halves at the
follower outputs return 70 % of each drain's common-mode current, y-squared
part included, between a lower and an upper pair of drain cascodes, where
they keep about 1 V of VSD in strong inversion, so the mirrors and sinks carry
little more than the signal and keep their saturation margin over the full
output swing.
At start-up a 6-bit successive-approximation search in SystemVerilog drives
a segmented current-steering trim DAC until a comparator sees the output
offset nulled. The DAC steers into the gates of the output sinks, so the
trim is a threshold shift, as the offset is, and the code holds when the die
warms. RECAL repeats the search at a fixed interval while the part runs.

## 1. Block diagram

```
 XP XN ──┬─ series gates ──────────────► triode quad gates ─────┐
         └─ averager (XMID) ─ shunt gates during CAL            │
 YP YN ──┬─ series gates ──► flipped voltage followers ─► quad sources
         └─ averager (YMID) ─ shunt gates, VCN replica          │
                                 NMOS cascodes hold the drains ▼
        DC return replica ─► VBPR ─► DC return sources ─► QA QB between the cascodes
                                                         PMOS mirrors 1:1, cascoded
        K replica ─► VBPT ─► CMFB tails
        97k loads to the sensed mid-point, CMFB, NMOS sinks ───► OUTP OUTN
        sink gates SGP SGN, 3.7k each from the CMFB node ──▲
        trim DAC: 3 segments of 16 units, 8-4-2-1 units, half unit ─► SGP SGN
 OUTP OUTN ─► preamplifier ─► StrongARM latch ─► COMP ─► SAR logic (rtl/)
 SAR logic ─► TRIM[5:0], CAL, CAL_DONE          IBIAS ─► bias block, VBP ─► DAC reference
 RECAL ─► SAR logic: a new search every RECAL_INTERVAL cycles
```

| Cell | File | Contents |
|---|---|---|
| whamult_core (drawn, layout/whamult_core.tcl) | circuits/whamult_core.spice | quad, level-shifted followers, cascodes, VCN, K and DC return replicas, DC return sources, PMOS mirrors |
| whamult_load | circuits/whamult_load.spice | res_high_po loads, CMFB amplifier, NMOS sinks and their gate resistors |
| whamult_trim_dac | circuits/whamult_trim_dac.spice | reference from VBP (IBIAS), segment decoder, 63 units and a half unit with steering switches into the sink gates, common-current return |
| whamult_preamp | circuits/whamult_preamp.spice | resistively loaded preamplifier |
| whamult_latch | circuits/whamult_latch.spice | StrongARM latch and SR latch |
| whamult_cal_switch | circuits/whamult_cal_switch.spice | series gates, averagers, shunt gates |
| whamult_bias | circuits/whamult_bias.spice | bias lines and VOCM from IBIAS |
| whamult (top) | circuits/whamult.spice | instances of the cells above |
| whamult_cal | rtl/whamult_cal.sv | successive-approximation search, RECAL interval counter |
| whamult_model | model/whamult.sv | real-number model of the analog part |

The datasheet (doc/datasheet.rst) gives the pins, the conditions, the
operating levels, the calibration procedure with its timing, the electrical
characteristics over the corners, the layouts and the use of the
real-number model (model/whamult.sv). doc/design_review.rst holds the
reviews of the plan and of the design, and doc/design_notes.rst the design
failures met so far, with the recorded runs of section 3.

## 2. Results

The present revision (the DC return between the drain cascodes, the
shorter CMFB pair and two settling cycles before the first trial) ended
SIGNOFF PASS on both configurations in a `.ci/run` on a fresh clone of
commit 2b710b2 (2026-12-25): whamult.toml with spec 31 of 31 (1104 s) and
faults 3 of 3 (220 s), and whamult_core.toml with DRC, LVS, extraction and
the dummy-gate fault. The whole `.ci/run` took 1364 s on 8 cores, within
the 25-minute budget. A second `.ci/run` on a fresh clone of commit 2059a06
(documents and recorded runs changed only) ended SIGNOFF PASS in 1074 s
(spec 868 s, faults 171 s), every bench about a fifth quicker on the same
machine. The benches reached it with real logic edges, a
looser charge tolerance and a clock that stops where the logic decides
nothing in calibrate, direct gmin stepping with KLU in the DC benches, and
the model's transistor runs split into decks that run at once; none was
shortened, every code agrees with the former runs, and every output
reading to within 17 µV (design note 36). The table below gives the
figures of the run of commit 2b710b2 (nominal at each corner, mismatch figures the worst of 8 fixed-seed samples
a corner).

The view column
says what was simulated. In a bench marked extracted, the core is the
netlist extracted from layout/whamult_core.tcl (capacitance only) and every
other cell is its schematic. The calibrate bench runs the whole circuit on
transistors with the logic in d_cosim (Icarus). Mismatch figures are the
worst of 8 fixed-seed samples at each of the five corners. Model figures
come from the real-number model fitted to the transistors (extracted core)
at each corner.

| Row | Limit | Result | Bench, corner | View |
|---|---|---|---|---|
| Full scale | ≥ 400 mV | 423 mV (ss_hot) to 1250 mV (ff_cold), 781 mV at tt | transfer, all corners | extracted |
| Residual offset | ≤ 1.5 % FS | 0.60 % FS worst | calibrate, ss_hot sample 8 | extracted |
| Untrimmed offset (printed, at the reset code 100000 with the half unit on OUTN) | none | 3.96 % FS worst | calibrate, ss_hot sample 8 | extracted |
| Linearity, x | ≤ 2 % FS | 0.23 % at tt, 0.94 % worst | transfer, ff_cold | extracted |
| Linearity, y | ≤ 2 % FS | 0.13 % at tt, 1.14 % worst | transfer, ff_cold | extracted |
| Feedthrough, x | ≤ 2 % FS | 0.85 % FS worst | calibrate, ss_hot sample 1 | extracted |
| Feedthrough, y | ≤ 2 % FS | 0.79 % FS worst | calibrate, ss_cold sample 8 | extracted |
| Bandwidth, 2 pF (x, y) | ≥ 500 kHz | 653 / 632 kHz worst | bandwidth, ss_cold (x) and ff_cold (y) | extracted |
| Calibration latency | ≤ 16 cycles | 15 cycles | calibrate, all corners | extracted |
| Supply current (VDD only; the 10 µA of IBIAS comes from its own bench rail) | ≤ 400 µA | 232 µA | calibrate, tt | extracted |
| Supply current with EN low (project row) | ≤ 1 µA at tt | 9.0 nA | powerup, tt | extracted |
| Total error, 8 points | ≤ 5 % FS | 0.31 % at tt, 0.37 % worst | calibrate, ff_hot | extracted |
| Restart code change | 0 LSB | 0 LSB, nominal and every sample | calibrate, all corners | extracted |
| Search against its neighbour codes (project row) | ≤ 1 LSB | 1 LSB | calibrate, tt sample 7 | extracted |
| Trim code clear of the ends (project row) | 1 to 62 | 30 to 38 | calibrate, all corners and samples | extracted |
| CMFB phase margin (at rest and at the quadrant point) | ≥ 45 deg | 69.9 deg | cmfb_loop, ff_hot | extracted |
| Follower phase margin (both followers, at rest and at the quadrant point) | ≥ 45 deg | 47.0 deg | follower_loop, ss_hot | extracted |
| Power-up settling, trim at 000000 and 111111 | ≤ 10 µs | 9.0 µs | powerup, ss_hot | extracted |
| Output headroom (project row) | ≥ 50 mV | 61.7 mV | transfer, ff_cold | extracted |
| Largest DAC step (printed) | none | 0.57 % FS (ff_cold) to 0.80 % FS (ff_hot) | trim_sweep, all corners | extracted |
| Model gain against the transistors (36 held-out points) | ≤ 3 % | 0.13 % worst | model, ff_cold | model |
| Model grid linearity (project row) | ≤ 2 % FS | 0.91 % FS worst | model, ff_cold | model |
| Logic testbench failures | 0 | 0 | logic (Icarus, RTL) | RTL |
| Unknown outputs after reset | 0 | 0 | logic (Icarus, RTL) | RTL |
| Routing and antenna violations of the logic | 0 | 0 and 0 | flow (sky130hd) | routed logic |
| Setup / hold slack, slow view, 5 % derate | ≥ 0 ns | 9.05 / 0.79 ns | flow | routed logic |
| Setup / hold slack, fast view, 5 % derate | ≥ 0 ns | 9.63 / 0.18 ns | flow | routed logic |
| Residual offset, stretch | ≤ 0.5 % FS | 0.60 % FS worst (not met, gates nothing) | calibrate, ss_hot sample 8 | extracted |
| THD, stretch | ≤ −50 dBc | −49.3 dBc worst (not met, gates nothing) | model, ff_cold | model |

The drawn core (209.0 × 284.8 µm) passes DRC in both decks and matches its
schematic. The four planted faults are caught: the swapped comparator inputs
by function_typical, the dummies with their gates on signal nets by lvs, a
follower current source at a quarter of its width by model_grid_linearity,
and the last decision taken on the wrong comparator sense by logic_bench.

The runs kept out of CI are in doc/recorded_runs.rst. The transfer bench
at all 40 crossings of process, supply, temperature and passives holds full
scale (422.7 mV at worst, at ss, 1.7 V, 125 C, low passives), headroom
(61.7 mV at worst) and both linearity rows (0.94 / 1.14 % at worst), and
bandwidth, both loop margins, power-up and calibrate hold at the seven
crossings of the other benches (`make crossings`, extracted core). Over
50 mismatch samples at ss_cold and ff_hot (`make offset-sigma`, commit
1fa8ef8) every binding row holds, and the restart changes no code in any
sample.
`make offset-split` gives the untrimmed offset's sensitivity to each
device's threshold at −40 and 125 C, and `make drift-sigma` runs the drift
bench over 50 samples at ss_cold and ff_hot. The trim step's spread over the
corners and the missed stretch rows are listed with their reasons in
signoff/pending, which CI prints.

## 3. Set-up

The project needs the sign-off command `signoff`, installed on the machine.
It is the project's sign-off: only a last line of SIGNOFF PASS is signed
off. It also needs Magic (with the PDK's sky130A.magicrc) for the core
layout, ngspice with XSPICE d_cosim, Icarus Verilog, Tcl (tclsh), the
OpenROAD flow scripts at $FLOW_HOME with Yosys and OpenROAD for the logic,
Python 3 with NumPy, and pytest (installed by .ci/run).

The whole-circuit calibration at the typical corner, with its figures:

    make calibrate

The tests (the Python measurement tests, then `signoff run` on each
configuration in signoff/):

    make test

.ci/run does the same from a clean build with an empty HOME, prints
signoff/pending and its own run time. `make layout` draws the core into
build/layout. `make model`, `make logic` and `make flow` run one bench each
(the model at tt). `make plots` (with matplotlib) redraws the datasheet
curves and `make table RUN=...` writes the datasheet's table from the last
`signoff run`; `make flow-image` draws the routed logic with KLayout.
`make layout-image` redraws the core's plot from the current GDS.
The recorded runs are `make live-input`, `make cm-step`, `make crossings`,
`make offset-split` and `make offset-sigma` (50 mismatch samples at ss_cold
and ff_hot); JOBS
sets how many simulations run at once.
