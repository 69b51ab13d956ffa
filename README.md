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
their drains. PMOS sources copied from a replica of one quad device return
most of the quad's standing current before the output mirrors, so the
mirrors and sinks keep their saturation margin over the full output swing.
At start-up a 6-bit successive-approximation search in SystemVerilog drives
a segmented current-steering trim DAC until a comparator sees the output
offset nulled.

## 1. Block diagram

```
 XP XN ──┬─ series gates ──────────────► triode quad gates ─────┐
         └─ averager (XMID) ─ shunt gates during CAL            │
 YP YN ──┬─ series gates ──► flipped voltage followers ─► quad sources
         └─ averager (YMID) ─ shunt gates, VCN replica          │
                                 NMOS cascodes hold the drains ▼
        K replica ─► VBPT ─► DC return sources   PMOS mirrors 1:1, cascoded out
                        └──► CMFB tails, DAC reference (I_K/480 a unit)
        93k loads to the sensed mid-point, CMFB, NMOS sinks ───► OUTP OUTN
        trim DAC: 3 segments of 16 units, 8-4-2-1 units, half unit ──▲
 OUTP OUTN ─► preamplifier ─► StrongARM latch ─► COMP ─► SAR logic (rtl/)
 SAR logic ─► TRIM[5:0], CAL, CAL_DONE          IBIAS ─► bias block
```

| Cell | File | Contents |
|---|---|---|
| whamult_core (drawn, layout/whamult_core.tcl) | circuits/whamult_core.spice | quad, level-shifted followers, cascodes, VCN and K replicas, DC return sources, PMOS mirrors |
| whamult_load | circuits/whamult_load.spice | res_high_po loads, CMFB amplifier, NMOS sinks |
| whamult_trim_dac | circuits/whamult_trim_dac.spice | reference from VBPT, segment decoder, 63 units and a half unit with steering switches |
| whamult_preamp | circuits/whamult_preamp.spice | resistively loaded preamplifier |
| whamult_latch | circuits/whamult_latch.spice | StrongARM latch and SR latch |
| whamult_cal_switch | circuits/whamult_cal_switch.spice | series gates, averagers, shunt gates |
| whamult_bias | circuits/whamult_bias.spice | bias lines and VOCM from IBIAS |
| whamult (top) | circuits/whamult.spice | instances of the cells above |
| whamult_cal | rtl/whamult_cal.sv | successive-approximation search |

The datasheet (doc/datasheet.rst) gives the pins, the operating levels, the
calibration procedure and the layout. doc/design_review.rst holds the
reviews of the plan and of the design, and doc/design_notes.rst the design
failures met so far, with the recorded runs of section 3.

## 2. Results

All figures below come from the schematic (no layout is drawn yet), from
the `signoff run` of signoff/whamult.toml that .ci/run made on a fresh clone
on 2026-12-23. The bench and corner of each figure are named. The calibrate bench runs the whole circuit on
transistors with the logic in d_cosim (Icarus). Mismatch figures are the
worst of 8 fixed-seed samples at each corner.

| Row | Limit | Result | Bench, corner |
|---|---|---|---|
| Full scale | ≥ 400 mV | 412 mV (ff_hot) to 1009 mV (ss_cold), 794 mV at tt | transfer, all corners |
| Residual offset | ≤ 1.5 % FS | 1.36 % FS worst | calibrate, ff_hot sample 7 |
| Untrimmed offset (printed, at the reset code 100000, half a step above the DAC centre) | none | 12.9 % FS worst | calibrate, ff_hot sample 5 |
| Linearity, x | ≤ 2 % FS | 0.71 % at tt; **3.80 % at ss_cold (not met)** | transfer |
| Linearity, y | ≤ 2 % FS | 1.22 % at tt; **6.06 % at ss_cold, 3.00 % at ff_hot (not met)** | transfer |
| Feedthrough, x | ≤ 2 % FS | 0.95 % FS worst | calibrate, ff_hot sample 5 |
| Feedthrough, y | ≤ 2 % FS | 1.51 % FS worst | calibrate, ff_hot sample 2 |
| Bandwidth, 2 pF | ≥ 500 kHz | 862 kHz worst (schematic, not yet extracted) | bandwidth, ff_hot |
| Calibration latency | ≤ 16 cycles | 14 cycles | calibrate, all corners |
| Supply current (VDD only; the 10 µA of IBIAS comes from its own bench rail) | ≤ 400 µA | 219 µA | calibrate, tt |
| Total error, 8 points | ≤ 5 % FS | 0.64 % at tt, 1.07 % worst | calibrate, ff_hot |
| Restart code change | 0 LSB | 0 LSB | calibrate, all corners and samples |
| CMFB phase margin | ≥ 45 deg | 62.5 deg | cmfb_loop, ss_hot |
| Follower phase margin | ≥ 45 deg | 58.0 deg | follower_loop, ss_cold |
| Power-up settling | ≤ 10 µs | 4.9 µs | powerup, ss_cold |

A 50-sample run at ss_cold (`make offset-sigma`, schematic) gives an
untrimmed RMS offset of 4.56 % FS and an x feedthrough of 1.60 % FS worst.

Rows not yet met or not yet built (the model, the logic bench, the flow,
the core layout and three planted faults) are listed with their reasons in
signoff/pending, which CI prints.

## 3. Set-up

The project needs the sign-off command `signoff`, installed on the machine.
It is the project's sign-off: only a last line of SIGNOFF PASS is signed
off. It also needs ngspice with XSPICE d_cosim, Icarus Verilog, Python 3
with NumPy, and pytest (installed by .ci/run).

The whole-circuit calibration at the typical corner, with its figures:

    make calibrate

The tests (the Python measurement tests, then `signoff run` on each
configuration in signoff/):

    make test

.ci/run does the same from a clean build with an empty HOME, prints
signoff/pending and its own run time (697 s on 8 cores for the run above).
`make plots` (with matplotlib) redraws the datasheet curves, and
`make offset-sigma` runs 50 mismatch samples of the calibration at ss_cold.
