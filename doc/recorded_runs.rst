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
schematic. Misses are kept. Sections 1 and 2 were run on the former output
stage and trim DAC reference (the circuits before the DC return replica and
the DAC's EN port) and were not run again on this revision. Sections 3 and
4 were run on this revision.

1. Live input during calibration
================================

``make live-input`` calibrates six times in one transient: from power-up
with quiet inputs, then with x and y held at each of the four ±250 mV
points, then with a 100 kHz, 250 mV sine on both inputs. The codes are
compared with the quiet one. Nominal devices, no mismatch samples.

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
against the residual before the steps. Nominal devices.

=========  =====================  =============================
Corner     Residual (% FS)        Largest change (% FS)
=========  =====================  =============================
tt         0.170                  0.023
ss_cold    0.156                  0.020
ss_hot     0.196                  0.024
ff_hot     0.217                  0.028
=========  =====================  =============================

Every change is under the 0.3 % of FS that the plan allows.

3. Crossings
============

``make crossings`` runs each block's shortest bench at the crossings that
the specification's ranges allow: ff at 1.7 V and 125 C (ff_low_hot), ss at
1.9 V and 125 C with low resistors and capacitors (ss_high_hot), and tt, sf
and fs at 1.7 V and −40 C with high resistors and capacitors (tt_low_cold,
sf_low_cold, fs_low_cold). ff at 1.7 V and −40 C is now the sign-off corner
ff_cold. For the circuit of this revision only the transfer bench was run
at the crossings (``signoff sim runs/recorded.toml transfer``, nominal
devices). The other benches of the target were not run on it.

=====================  ==========  ===========  ===========  ===========  ===========
Figure                 ff_low_hot  ss_high_hot  tt_low_cold  sf_low_cold  fs_low_cold
=====================  ==========  ===========  ===========  ===========  ===========
fullscale (mV)         515         421          1176         1179         1165
linearity x (% FS)     0.54        0.15         0.81         0.83         0.79
linearity y (% FS)     0.21        0.23         0.93         0.88         0.97
headroom (mV)          69          123          89           **19**       69
common-mode error (mV) 19          22           13           7            15
=====================  ==========  ===========  ===========  ===========  ===========

The linearity rows hold at every crossing, where the former output stage
missed them at tt, sf and fs at 1.7 V and −40 C (2.26, 2.06 and 2.57 % of
FS in y). The headroom row misses at sf_low_cold, in bold, and stays open in
signoff/pending (crossings_sf_low_cold).

4. Offset and feedthrough spread
================================

``make offset-sigma`` runs the calibrate and trim_sweep benches over 50
fixed-seed mismatch samples at ss_cold and at ff_hot, where the follower
offset and the trim step are largest. It was not run on the circuit of this
revision. The static feedthrough bench (benches/feedthrough.sp, the trim at
100000 and CAL low) gives the feedthrough of either input over the same 50
samples in a few seconds a run, because the trim adds the same current at
every input. The table gives its largest values (``signoff sim
runs/recorded.toml feedthrough --samples 50``).

====================================  ==================  =========  =========
Figure (% FS, largest of 50)          ss_cold, followers  ss_cold    ff_hot
                                      16/4 and 12/2
====================================  ==================  =========  =========
feedthrough of x                      **2.11**            0.97       1.03
feedthrough of y                      1.62                1.33       1.30
sigma of the offset at code 100000    2.67                3.17       3.77
====================================  ==================  =========  =========

The first column is the former core with the former output stage. The
other two are this revision. The x feedthrough is the follower pair's
offset against 250 mV of y, and its sigma fell from 0.47 to 0.25 % of FS at
ss_cold with the larger followers (design note 26).
