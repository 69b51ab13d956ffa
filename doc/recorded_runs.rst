..
   ---------------------------------------------------------------------------
   recorded_runs.rst  runs kept out of CI and their results
   ---------------------------------------------------------------------------

=====================
whamult recorded runs
=====================

The runs below are too long for CI or lie outside its corners. Each is a
make target over runs/recorded.toml or signoff/whamult.toml, with the core
extracted from layout/whamult_core.tcl and every other cell from its
schematic. Misses are kept. Every section was run on this revision, with
the DC return between the drain cascodes. Sections 1, 2 and 4 were also run
with the 15-cycle search, and sections 1 and 2 with the 0.2 ns clock and
0.3 ns logic edges that the calibrate bench now uses (5 ns and 2 ns
before).

1. Live input during calibration
================================

``make live-input`` calibrates six times in one transient: from power-up
with quiet inputs, then with x and y held at each of the four ±250 mV
points, then with a 100 kHz, 250 mV sine on both inputs. The codes are
compared with the quiet one. Nominal devices, no mismatch samples. The
table is from the run of 2026-12-25 on commit 2b710b2, which took 9
minutes for both corners beside ``make cm-step``. The run on commit 1fa8ef8,
with 5 ns clock and 2 ns logic edges, gave the same codes.

=========  ==========  ====================  ====================
Corner     Quiet code  Codes of the 5 cases  Largest change (LSB)
=========  ==========  ====================  ====================
tt         31          31 31 31 31 31        0
ss_cold    31          31 31 31 31 31        0
=========  ==========  ====================  ====================

2. Common-mode steps after calibration
======================================

``make cm-step`` calibrates from power-up at the datasheet common modes and
then steps the x, the y and both pin common modes by +30 mV and −30 mV, 3 us
each, with x = y = 0. The table gives the largest change of the output
against the residual before the steps. Nominal devices. The table is from
the run of 2026-12-25 on commit 2b710b2, with the bench's 0.2 ns clock and
0.3 ns logic edges.

=========  =====================  =============================
Corner     Residual (% FS)        Largest change (% FS)
=========  =====================  =============================
tt         0.163                  0.024
ss_cold    0.146                  0.017
ss_hot     0.189                  0.034
ff_hot     0.197                  0.033
=========  =====================  =============================

Every change is under the 0.3 % of FS that the plan allows.

3. Crossings
============

``make crossings`` runs the transfer bench at the 40 crossings of process
(tt, ss, ff, sf, fs), supply (1.7, 1.9 V), temperature (−40, 125 C) and
passives (low, high), from the configuration that runs/crossings.tcl
writes, and the other benches at seven crossings of runs/recorded.toml.
Every run has nominal devices and the core extracted. The tables below are
from the run of 2026-12-25 on commit 4ab2894 (the DC return between the
drain cascodes and the shorter CMFB pair), and the first two are written by
tools/crossings_table.py from the run folders. Crossings are named
process_supply_temperature_passives.

================  ===============  ==================  ==================  =============  ======================  =========
Crossing          Full scale (mV)  Linearity x (% FS)  Linearity y (% FS)  Headroom (mV)  Common-mode error (mV)  Core
================  ===============  ==================  ==================  =============  ======================  =========
tt_1v7_cold_low   917.7            0.53                0.41                80.0           22.3                    extracted
tt_1v7_cold_high  1194.0           0.72                0.87                90.6           17.9                    extracted
tt_1v7_hot_low    445.5            0.07                0.29                81.1           29.7                    extracted
tt_1v7_hot_high   598.0            0.06                0.10                129.4          25.1                    extracted
tt_1v9_cold_low   926.5            0.50                0.39                82.2           28.0                    extracted
tt_1v9_cold_high  1208.6           0.51                0.66                93.2           23.0                    extracted
tt_1v9_hot_low    448.3            0.06                0.28                87.5           34.5                    extracted
tt_1v9_hot_high   602.5            0.05                0.09                127.4          29.3                    extracted
ss_1v7_cold_low   867.7            0.54                0.34                82.3           21.4                    extracted
ss_1v7_cold_high  1137.0           0.60                0.70                93.1           17.1                    extracted
ss_1v7_hot_low    422.7            0.07                0.35                73.2           29.3                    extracted
ss_1v7_hot_high   569.3            0.06                0.15                113.4          24.8                    extracted
ss_1v9_cold_low   875.8            0.52                0.34                85.3           27.6                    extracted
ss_1v9_cold_high  1149.6           0.47                0.57                95.6           22.8                    extracted
ss_1v9_hot_low    425.3            0.07                0.33                79.5           34.2                    extracted
ss_1v9_hot_high   573.4            0.05                0.14                110.7          29.2                    extracted
ff_1v7_cold_low   968.4            0.52                0.49                76.4           22.9                    extracted
ff_1v7_cold_high  1249.6           0.94                1.14                61.7           18.3                    extracted
ff_1v7_hot_low    468.7            0.09                0.20                89.0           29.7                    extracted
ff_1v7_hot_high   627.6            0.08                0.03                115.0          25.0                    extracted
ff_1v9_cold_low   977.9            0.48                0.45                78.7           28.2                    extracted
ff_1v9_cold_high  1267.4           0.58                0.78                90.4           23.0                    extracted
ff_1v9_hot_low    471.7            0.08                0.20                95.6           34.3                    extracted
ff_1v9_hot_high   632.5            0.06                0.02                119.4          29.0                    extracted
sf_1v7_cold_low   913.5            0.57                0.36                85.8           19.3                    extracted
sf_1v7_cold_high  1192.3           0.75                0.84                88.8           15.0                    extracted
sf_1v7_hot_low    441.5            0.08                0.21                69.3           27.9                    extracted
sf_1v7_hot_high   594.4            0.08                0.05                89.4           23.6                    extracted
sf_1v9_cold_low   922.9            0.54                0.35                91.2           26.1                    extracted
sf_1v9_cold_high  1208.0           0.55                0.64                103.0          21.6                    extracted
sf_1v9_hot_low    444.4            0.08                0.21                72.7           33.0                    extracted
sf_1v9_hot_high   599.0            0.06                0.05                93.5           28.2                    extracted
fs_1v7_cold_low   909.0            0.59                0.52                63.9           26.0                    extracted
fs_1v7_cold_high  1188.9           0.68                0.89                71.9           20.9                    extracted
fs_1v7_hot_low    441.9            0.28                0.21                83.6           28.3                    extracted
fs_1v7_hot_high   595.4            0.17                0.06                109.2          24.0                    extracted
fs_1v9_cold_low   926.9            0.44                0.43                71.8           29.3                    extracted
fs_1v9_cold_high  1205.0           0.46                0.69                81.8           23.8                    extracted
fs_1v9_hot_low    444.5            0.28                0.19                89.9           32.9                    extracted
fs_1v9_hot_high   600.1            0.15                0.05                106.6          28.0                    extracted
================  ===============  ==================  ==================  =============  ======================  =========

The worst of each figure over the 40 crossings is given below.

======================  =====  ================
Figure                  Worst  Crossing
======================  =====  ================
Full scale (mV)         422.7  ss_1v7_hot_low
Linearity x (% FS)      0.94   ff_1v7_cold_high
Linearity y (% FS)      1.14   ff_1v7_cold_high
Headroom (mV)           61.7   ff_1v7_cold_high
Common-mode error (mV)  34.5   tt_1v9_hot_low
======================  =====  ================

Every figure meets its limit.

The former core (commit c9f34fc) missed full scale at fs, 125 C, low
passives (361.4 and 364.4 mV) and headroom at fs, 125 C (10.9 to 18.7 mV)
and at sf, 1.7 V, −40 C (34.9 and 18.9 mV). The common-mode error has no
limit. It is largest at rest on 1.9 V at 125 C, where the output common
mode sits up to 34.5 mV below VOCM (design note 31).

The other benches were run at the crossings below: ff at 1.7 V, 125 C
(ff_low_hot), ss at 1.9 V, 125 C with low passives (ss_high_hot), tt, sf
and fs at 1.7 V, −40 C with high passives (tt_low_cold, sf_low_cold,
fs_low_cold), and sf and fs at 1.7 V, 125 C with low passives (sf_low_hot,
fs_low_hot). Every row holds at each.

==========================  ==========  ===========  ===========  ===========  ===========  ==========  ==========
Figure                      ff_low_hot  ss_high_hot  tt_low_cold  sf_low_cold  fs_low_cold  sf_low_hot  fs_low_hot
==========================  ==========  ===========  ===========  ===========  ===========  ==========  ==========
bandwidth x / y (kHz)       593 / 565   683 / 641    653 / 632    650 / 633    644 / 614    683 / 643   687 / 651
CMFB margin (deg)           70.5        70.1         72.6         72.8         72.4         70.5        71.0
follower margin (deg)       51.2        46.3         50.7         50.3         49.3         48.1        47.2
power-up settling (us)      7.40        8.71         4.64         5.18         4.70         8.71        8.35
largest DAC step (% FS)     0.81        0.81         0.57         0.57         0.54         0.78        0.78
trim code                   31          31           31           31           31           31          31
residual offset (% FS)      0.199       0.198        0.145        0.145        0.136        0.191       0.193
total error (% FS)          0.38        0.37         0.27         0.27         0.25         0.36        0.36
supply current (uA)         206         188          286          286          260          188         189
==========================  ==========  ===========  ===========  ===========  ===========  ==========  ==========

Calibration takes 14 cycles and the restart changes no code at every one
of these crossings. The follower margin is the smallest of the signal and
replica followers at rest and at the quadrant point.

4. Offset and feedthrough spread
================================

``make offset-sigma`` runs the calibrate and trim_sweep benches over 50
fixed-seed mismatch samples at ss_cold and at ff_hot, where the follower
offset and the trim step are largest, and tools/offset_sigma.py sums them
up. The table gives its figures from the run of 2026-12-25 on commit
1fa8ef8 (the circuit of section 3 with the 15-cycle search, core
extracted). The whole target took 103 minutes on 8 cores.

=======================================  =========  =========
Figure (50 samples)                      ss_cold    ff_hot
=======================================  =========  =========
untrimmed offset, RMS (% FS)             2.31       2.64
untrimmed offset, largest (% FS)         5.57       6.30
residual offset, largest (% FS)          0.32       0.58
feedthrough of x, largest (% FS)         0.87       0.93
feedthrough of y, largest (% FS)         0.89       0.83
trim code                                23 to 41   24 to 39
search against its neighbours (LSB)      1          1
largest DAC step (% FS)                  0.66       0.90
restart code change, largest (LSB)       0          0
=======================================  =========  =========

Every binding row holds over the 50 samples at both corners, and the
restart changes no code in any sample. The residual's stretch row
(0.5 % FS) is missed in 4 of 50 samples at ff_hot (0.58 % at worst) and
gates nothing.

The run of the same target on commit 7ac761a, with the 14-cycle search and
the same samples, missed the restart row at ss_cold, sample 37, by 5 LSB.
There the SR latch of whamult_latch lost its state on a rising edge of CLK
inside one time step of 2.1 ns that spanned the precharge, and the same
deck with a maximum step of 1 ns kept it (design note 34). With the
decisions one cycle later the sample ends both calibrations on the same
code, so the step control no longer meets that edge, but the calibrate
bench keeps its step and the hazard is not removed. The other figures of
that run agree with the table.

With the former return the static feedthrough bench gave a sigma of the
offset at code 100000 of 3.17 % of FS at ss_cold and 3.77 % at ff_hot
(``signoff sim runs/recorded.toml feedthrough --samples 50``, former
circuit), against the RMS of 2.31 and 2.64 % above. The samples are drawn
afresh for each circuit, so the two sets compare as spreads, not sample by
sample.
