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
schematic. The figures are from the runs made on 2026-12-24 with the sources
of the commit that adds this page. Misses are kept.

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
the specification's ranges allow: ff at 1.7 V and 125 C (ff_low_hot), ff at
1.7 V and −40 C with high resistors and capacitors (ff_low_cold), and ss at
1.9 V and 125 C with low resistors and capacitors (ss_high_hot). The rows are
the specification's. Nominal devices.

=======================  ===========  ===========  ===========
Figure                   ff_low_hot   ff_low_cold  ss_high_hot
=======================  ===========  ===========  ===========
fullscale (mV)           515          1321         413
linearity x (% FS)       0.56         **2.66**     0.18
linearity y (% FS)       0.85         **3.23**     0.23
headroom (mV)            54           **17**       119
f3dB x / y (kHz)         617 / 618    704 / 699    735 / 745
CMFB margin (deg)        48.2         47.7         48.0
follower margin (deg)    61.6         57.7         60.3
power-up settling (us)   4.3          7.9          5.3
residual (% FS)          0.22         0.16         0.20
total error (% FS)       0.46         0.24         0.41
=======================  ===========  ===========  ===========

Every block works at the three crossings. The linearity rows and the
headroom row miss at ff_low_cold, in bold: full scale reaches 1321 mV, and
the outputs swing 0.14 to 1.46 V on 1.7 V, so the output cascodes hold
13 to 17 mV of VDS − VDSAT at the top. The case stays open in signoff/pending
(crossings_ff_low_cold).

4. Offset spread
================

``make offset-sigma`` runs the calibrate bench over 50 fixed-seed mismatch
samples at ff_hot, the corner with the largest trim step.

The table gives the spread over the 50 samples (tools/offset_sigma.py on the
run's values.csv).

===============================  ==============
Figure                           50 samples
===============================  ==============
untrimmed offset, RMS            3.08 % FS
untrimmed offset, largest        6.79 % FS
residual offset, largest         0.69 % FS
feedthrough of x, largest        **2.09 % FS**
feedthrough of y, largest        1.51 % FS
largest step of the sweep        1.01 % FS
trim codes                       24 to 37
===============================  ==============

The range of ±20 % of FS covers about 6.5 sigma of the untrimmed offset,
and the largest step of any sample is 1.01 % of FS, so the residual stays
under 0.7 % of FS. Three samples miss a limit, and the eight samples of CI
contain none of them:

- sample 31: feedthrough of x 2.09 % of FS, against the 2 % limit. It is
  the follower pair's offset against 250 mV of y (design note 9).
- sample 39: the first calibration ended on code 32 and the two restarts on
  31. The first code left +0.48 steps, so the output at the last trial was
  within 0.02 of a step of zero, and the later calibrations decided that
  trial the other way. The restart row's 0 LSB has no margin for such a
  part. Its cause (settling after power-up against settling after a reset)
  was not investigated further.
- samples 20 and 40: residual of 0.69 and 0.59 % of FS, above the 0.5 %
  stretch row, which gates nothing.
