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
warms, provided IBIAS keeps the value it had during the search. RECAL repeats
the search at a fixed interval while the part runs.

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

The present revision (the trim at the sink gates with its unit from IBIAS,
RECAL, 97 kΩ loads) ended SIGNOFF PASS on both configurations in a
`.ci/run` on a fresh clone of commit cf3f404 (2026-12-26): whamult.toml with
spec 36 of 36 (837 s) and faults 4 of 4 (231 s), and whamult_core.toml
with DRC, LVS, extraction and the dummy-gate fault. The whole `.ci/run`
took 1100 s of wall time and 8120 s of CPU time (user and system, children
included) on 8 cores. On the same machine the run of the commit before,
whose model, trim sweep and drift decks still used KLU, took 1259 s and
8203 s (design note 39). The table below gives the figures of the run of
cf3f404 (nominal at each corner, mismatch figures the worst of 8 fixed-seed
samples a corner).

The view column says what was simulated. In a bench marked extracted, the
core is the netlist extracted from layout/whamult_core.tcl (capacitance
only) and every other cell is its schematic. The calibrate bench runs the
whole circuit on transistors with the logic in d_cosim (Icarus). Model
figures come from the real-number model fitted to the transistors
(extracted core) at each corner.

| Row | Limit | Result | Bench, corner | View |
|---|---|---|---|---|
| Full scale | ≥ 400 mV | 418 mV (ss_hot) to 1255 mV (ff_cold), 778 mV at tt | transfer, all corners | extracted |
| Residual offset | ≤ 1.5 % FS | 0.53 % FS worst | calibrate, ff_hot sample 2 | extracted |
| Untrimmed offset (printed, at the reset code 100000 with the half unit on SGP) | none | 3.95 % FS worst | calibrate, ss_hot sample 8 | extracted |
| Linearity, x | ≤ 2 % FS | 0.23 % at tt, 0.90 % worst | transfer, ff_cold | extracted |
| Linearity, y | ≤ 2 % FS | 0.16 % at tt, 1.10 % worst | transfer, ff_cold | extracted |
| Feedthrough, x | ≤ 2 % FS | 0.85 % FS worst | calibrate, ss_hot sample 1 | extracted |
| Feedthrough, y | ≤ 2 % FS | 0.56 % FS worst | calibrate, ff_hot sample 3 | extracted |
| Bandwidth, 2 pF (x, y) | ≥ 500 kHz | 667 / 642 kHz worst | bandwidth, ss_cold (x) and tt (y) | extracted |
| Calibration latency | ≤ 16 cycles | 15 cycles | calibrate, all corners | extracted |
| Supply current (VDD only; the 10 µA of IBIAS comes from its own bench rail) | ≤ 400 µA | 238 µA | calibrate, tt | extracted |
| Supply current with EN low (project row) | ≤ 1 µA at tt | 8.2 nA | powerup, tt | extracted |
| Total error, 8 points | ≤ 5 % FS | 0.32 % at tt, 0.35 % worst | calibrate, ff_cold | extracted |
| Restart code change | 0 LSB | 0 LSB, nominal and every sample, in noiseless transients (device noise can move the restart code of a part whose null lies near a decision level by one LSB) | calibrate, all corners | extracted |
| Search against its neighbour codes (project row) | ≤ 1 LSB | 1 LSB | calibrate, tt sample 8 | extracted |
| Trim code clear of the ends (project row) | 1 to 62 | 29 to 39 | calibrate, all corners and samples | extracted |
| Residual after −40 → 125 C, code held (project row) | ≤ 1.0 % FS | 0.51 % FS worst | drift, ff_cold sample 5 | extracted |
| Residual after 125 → −40 C, code held (project row) | ≤ 1.0 % FS | 0.48 % FS worst | drift, tt sample 6 | extracted |
| RECAL search code against the first, live inputs (project row) | 0 LSB | 0 LSB | calibrate, all corners | extracted |
| CAL_DONE low during the RECAL search (project row) | 0 | 0 | calibrate, all corners | extracted |
| RECAL search code, logic against the model (project row) | 0 LSB | 0 LSB | model, all corners | model |
| CMFB phase margin (at rest and at the quadrant point) | ≥ 45 deg | 67.4 deg | cmfb_loop, ff_cold | extracted |
| Follower phase margin (both followers, at rest and at the quadrant point) | ≥ 45 deg | 47.0 deg | follower_loop, ss_hot | extracted |
| Power-up settling, trim at 000000 and 111111 | ≤ 10 µs | 6.5 µs | powerup, ff_hot | extracted |
| Output headroom (project row) | ≥ 50 mV | 59.7 mV | transfer, ff_cold | extracted |
| Largest DAC step (printed) | none | 0.52 % FS (ss_hot) to 0.71 % FS (ff_cold) | trim_sweep, all corners | extracted |
| Model gain against the transistors (36 held-out points) | ≤ 3 % | 0.12 % worst | model, ff_cold | model |
| Model grid linearity (project row) | ≤ 2 % FS | 0.89 % FS worst | model, ff_cold | model |
| Logic testbench failures | 0 | 0 | logic (Icarus, RTL) | RTL |
| Unknown outputs after reset | 0 | 0 | logic (Icarus, RTL) | RTL |
| Routing and antenna violations of the logic | 0 | 0 and 0 | flow (sky130hd) | routed logic |
| Setup / hold slack, slow view, 5 % derate | ≥ 0 ns | 8.23 / 0.73 ns | flow | routed logic |
| Setup / hold slack, fast view, 5 % derate | ≥ 0 ns | 9.32 / 0.17 ns | flow | routed logic |
| Residual offset, stretch | ≤ 0.5 % FS | 0.53 % FS worst (not met, gates nothing) | calibrate, ff_hot sample 2 | extracted |
| Drift rows, aim (stretch) | ≤ 0.75 % FS | 0.51 % FS worst | drift, ff_cold sample 5 | extracted |
| THD, stretch | ≤ −50 dBc | −49.8 dBc worst (not met, gates nothing) | model, ff_cold | model |

The drawn core (209.0 × 284.8 µm) passes DRC in both decks and matches its
schematic. The five planted faults are caught: the swapped comparator inputs
by function_typical, the dummies with their gates on signal nets by lvs, a
follower current source at a quarter of its width by model_grid_linearity,
the last decision taken on the wrong comparator sense by logic_bench, and
the RECAL interval counter never cleared after a search by logic_bench.

The runs kept out of CI are in doc/recorded_runs.rst. The transfer bench
at all 40 crossings of process, supply, temperature and passives holds full
scale (418.1 mV at worst, at ss, 1.7 V, 125 C, low passives), headroom
(59.7 mV at worst) and both linearity rows (0.90 / 1.10 % at worst) with
the trim at the sink gates (`make crossings`, transfer part, extracted
core). Bandwidth, both loop margins, power-up and calibrate held at the
seven crossings of the other benches with the former trim into the
outputs, and were not run again. Over 50 mismatch samples at ss_cold and
ff_hot (`make offset-sigma`, commit 1fa8ef8, former trim) every binding row
held, and the restart changed no code in any sample. `make drift-sigma`
gives 0.54 % of FS at worst for both drift rows over 50 samples at ss_cold
and ff_hot, with best codes from 21 to 42.
`make offset-split` gives the untrimmed offset's sensitivity to each
device's threshold at −40 and 125 C. The trim step's spread over the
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
`make offset-split`, `make offset-sigma` and `make drift-sigma` (50
mismatch samples at ss_cold and ff_hot); JOBS
sets how many simulations run at once.
