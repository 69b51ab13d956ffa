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
schematic. Misses are kept. Sections 1 to 3 and 5 were run with the trim at
the sink gates (design note 37). The rest of section 3 and section 4 were
run with the former trim into the outputs, with the DC return between the
drain cascodes, and section 4 also with the 15-cycle search.

1. Live input during calibration
================================

``make live-input`` calibrates six times in one transient: from power-up
with quiet inputs, then with x and y held at each of the four ±250 mV
points, then with a 100 kHz, 250 mV sine on both inputs. The codes are
compared with the quiet one. Nominal devices, no mismatch samples. The
table is from the run of 2026-12-25 on commit a7b6eb1, with the trim at the
sink gates. The runs on commits 2b710b2 (trim into the outputs) and 1fa8ef8
(5 ns clock and 2 ns logic edges) gave the same codes.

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
the run of 2026-12-25 on commit a7b6eb1, with the trim at the sink gates.

=========  =====================  =============================
Corner     Residual (% FS)        Largest change (% FS)
=========  =====================  =============================
tt         0.156                  0.009
ss_cold    0.163                  0.010
ss_hot     0.131                  0.007
ff_hot     0.146                  0.007
=========  =====================  =============================

The run on commit 2b710b2, with the trim into the outputs, gave changes of
0.017 to 0.034 % of FS. The cause of the smaller change was not analysed.

Every change is under the 0.3 % of FS that the plan allows.

3. Crossings
============

``make crossings`` runs the transfer bench at the 40 crossings of process
(tt, ss, ff, sf, fs), supply (1.7, 1.9 V), temperature (−40, 125 C) and
passives (low, high), from the configuration that runs/crossings.tcl
writes, and the other benches at seven crossings of runs/recorded.toml.
Every run has nominal devices and the core extracted. The first two tables
are from the transfer part of the target, run on 2026-12-25 with the trim
at the sink gates, the 90/2 CMFB diodes and the 97 kΩ loads (the circuits
of commit 705cc84), and are written by tools/crossings_table.py from the run
folders. Crossings are named process_supply_temperature_passives.

================  ===============  ==================  ==================  =============  ======================  =========
Crossing          Full scale (mV)  Linearity x (% FS)  Linearity y (% FS)  Headroom (mV)  Common-mode error (mV)  Core
================  ===============  ==================  ==================  =============  ======================  =========
tt_1v7_cold_low   914.6            0.52                0.43                80.0           25.4                    extracted
tt_1v7_cold_high  1198.1           0.69                0.84                90.6           20.4                    extracted
tt_1v7_hot_low    440.8            0.07                0.30                81.1           33.6                    extracted
tt_1v7_hot_high   594.0            0.06                0.11                129.4          28.2                    extracted
tt_1v9_cold_low   923.9            0.49                0.42                82.2           32.6                    extracted
tt_1v9_cold_high  1213.1           0.50                0.68                93.2           26.8                    extracted
tt_1v9_hot_low    443.7            0.06                0.29                87.5           39.8                    extracted
tt_1v9_hot_high   598.6            0.05                0.10                127.4          33.7                    extracted
ss_1v7_cold_low   864.2            0.53                0.37                82.3           24.7                    extracted
ss_1v7_cold_high  1139.8           0.58                0.69                93.1           19.8                    extracted
ss_1v7_hot_low    418.1            0.07                0.36                73.2           33.4                    extracted
ss_1v7_hot_high   565.1            0.06                0.16                113.4          28.2                    extracted
ss_1v9_cold_low   872.8            0.52                0.37                85.3           32.4                    extracted
ss_1v9_cold_high  1152.9           0.46                0.59                95.6           26.9                    extracted
ss_1v9_hot_low    420.8            0.07                0.35                79.5           39.7                    extracted
ss_1v9_hot_high   569.4            0.05                0.15                110.7          33.8                    extracted
ff_1v7_cold_low   965.9            0.51                0.50                76.4           25.8                    extracted
ff_1v7_cold_high  1255.0           0.90                1.10                59.7           20.6                    extracted
ff_1v7_hot_low    464.0            0.09                0.22                89.0           33.3                    extracted
ff_1v7_hot_high   623.6            0.08                0.05                115.0          27.8                    extracted
ff_1v9_cold_low   975.9            0.47                0.48                78.7           32.6                    extracted
ff_1v9_cold_high  1273.2           0.56                0.78                90.4           26.7                    extracted
ff_1v9_hot_low    467.0            0.08                0.21                95.6           39.3                    extracted
ff_1v9_hot_high   628.7            0.06                0.04                119.4          33.1                    extracted
sf_1v7_cold_low   910.4            0.56                0.39                85.8           22.1                    extracted
sf_1v7_cold_high  1196.2           0.72                0.81                87.6           17.3                    extracted
sf_1v7_hot_low    436.9            0.08                0.23                69.3           31.6                    extracted
sf_1v7_hot_high   590.4            0.08                0.07                89.4           26.6                    extracted
sf_1v9_cold_low   920.3            0.54                0.38                91.2           30.6                    extracted
sf_1v9_cold_high  1212.6           0.54                0.66                103.0          25.4                    extracted
sf_1v9_hot_low    439.9            0.08                0.23                72.7           38.1                    extracted
sf_1v9_hot_high   595.1            0.07                0.06                93.5           32.4                    extracted
fs_1v7_cold_low   905.3            0.58                0.54                64.0           29.6                    extracted
fs_1v7_cold_high  1191.9           0.65                0.86                71.9           23.7                    extracted
fs_1v7_hot_low    437.3            0.28                0.22                83.6           31.8                    extracted
fs_1v7_hot_high   591.3            0.17                0.08                109.2          26.8                    extracted
fs_1v9_cold_low   924.3            0.44                0.46                71.8           34.0                    extracted
fs_1v9_cold_high  1209.3           0.45                0.70                81.8           27.8                    extracted
fs_1v9_hot_low    440.0            0.28                0.21                89.9           37.7                    extracted
fs_1v9_hot_high   596.2            0.15                0.07                106.6          32.0                    extracted
================  ===============  ==================  ==================  =============  ======================  =========

The worst of each figure over the 40 crossings is given below.

======================  =====  ================
Figure                  Worst  Crossing
======================  =====  ================
Full scale (mV)         418.1  ss_1v7_hot_low
Linearity x (% FS)      0.90   ff_1v7_cold_high
Linearity y (% FS)      1.10   ff_1v7_cold_high
Headroom (mV)           59.7   ff_1v7_cold_high
Common-mode error (mV)  39.8   tt_1v9_hot_low
======================  =====  ================

Every figure meets its limit.

The same transfer runs on commit 4ab2894, with the trim into the outputs,
gave 422.7 mV at worst (ss_1v7_hot_low), 0.94 / 1.14 % and 61.7 mV
(ff_1v7_cold_high). With the trim at the sink gates and the former loads
they gave 425.7 mV, 0.99 / 1.20 % and 50.9 mV at the same crossings, which
the 97 kΩ loads corrected (design note 37). The former core (commit
c9f34fc) missed full scale at fs, 125 C, low passives (361.4 and 364.4 mV)
and headroom at fs, 125 C (10.9 to 18.7 mV) and at sf, 1.7 V, −40 C (34.9
and 18.9 mV). The common-mode error has no limit. It is largest at rest on
1.9 V at 125 C, where the output common mode sits up to 39.8 mV below VOCM
(design note 31).

The other benches were not run again with the trim at the sink gates. The
table below is from the run on commit 4ab2894, with the trim into the
outputs and the 14-cycle search, at the crossings below: ff at 1.7 V, 125 C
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

This section was not run again with the trim at the sink gates. Section 5
gives the code range of the present trim over 50 samples.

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

5. Drift over 50 samples
========================

``make drift-sigma`` runs the drift bench over 50 fixed-seed mismatch
samples at ss_cold and at ff_hot. The table gives the worst of each figure
and the range of the best codes, from the run of 2026-12-25 on commit
705cc84 (trim at the sink gates, core extracted), which took about
11 minutes on 8 cores.

=======================================  ====================  ====================
Figure (50 samples)                      ss_cold               ff_hot
=======================================  ====================  ====================
−40 → 125 C, largest (% FS)              0.54 (sample 25)      0.43 (sample 24)
125 → −40 C, largest (% FS)              0.53 (sample 26)      0.36 (sample 44)
27 → −40 C, largest (% FS)               0.45                  0.35
27 → 125 C, largest (% FS)               0.50                  0.39
best code at −40 C                       24 to 40              21 to 42
best code at 125 C                       24 to 39              22 to 42
=======================================  ====================  ====================

Both drift rows and their 0.75 % aims hold in every sample. The codes leave
21 codes of margin to either end of the range at worst, and the sigma of the
best code is 3.5 codes at ss_cold and 4.3 at ff_hot, so the range of 0 to
63 covers about 7 sigma of the untrimmed offset on either side at ff_hot.
