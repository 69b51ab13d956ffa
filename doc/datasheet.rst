..
   ---------------------------------------------------------------------------
   datasheet.rst  whamult four-quadrant multiplier datasheet
   ---------------------------------------------------------------------------

=================
whamult datasheet
=================

1. Description
==============

whamult forms the product of two fully differential voltages, x and y, each
up to ±250 mV, and gives a differential output voltage proportional to x·y.
Four triode nfet_01v8_lvt devices carry x on their gates. Flipped voltage
followers driven by y set their sources, NMOS cascodes hold their drains,
and PMOS sources copied from a replica of one quad device return about
70 % of each drain's standing current. The rest, with the difference of the
two drain currents, is mirrored into two 93 kΩ res_high_po loads whose
mid-point is held at VOCM by common-mode feedback. At start-up the inputs
are shorted to their own common modes and a 6-bit successive-approximation
search trims the output offset with a segmented current-steering DAC whose
unit is a fixed fraction of the replica current. A half-weight unit moves
across when calibration ends, so the search's end point is centred on the
null. The supply is 1.7 to 1.9 V and the temperature range
is −40 to 125 C.

2. Pins
=======

The pins of the top level (circuits/whamult.spice) and of the calibration
logic (rtl/whamult_cal.sv) are listed below.

=============  =========  ==========================================================
Pin            Direction  Function
=============  =========  ==========================================================
VDD, VSS       supply     1.7 to 1.9 V
XP, XN         input      x, common mode 1.30 V, ±250 mV differential
YP, YN         input      y, common mode 1.00 V, ±250 mV differential
IBIAS          input      bias current, 10 µA into the pin
EN             input      high to operate; low powers the bias down and resets the logic
CLK            input      1 MHz calibration clock
RST_N          input      logic reset, active low (logic only)
OUTP, OUTN     output     differential output, common mode near 0.47·VDD
COMP           output     comparator decision, high when OUTP > OUTN
TRIM[5:0]      logic      trim code from the logic to the DAC
CAL            logic      high during calibration: inputs shorted, comparator on
CAL_DONE       output     high once the trim code is latched (logic only)
=============  =========  ==========================================================

3. Operating levels
===================

The pin common modes are applied unchanged at every corner. The internal
levels below are DC operating points of the schematic at x = y = 0, at tt
(ss_cold and ff_hot in brackets).

======================  =======================  ==========================================
Node                    Value                    Set by
======================  =======================  ==========================================
x common mode           1.30 V                   pins; averager mid-point during CAL
y common mode           1.00 V                   pins; averager mid-point during CAL
triode sources          0.36 V (0.33, 0.40)      flipped voltage followers
triode drains           0.53 V (0.49, 0.58)      NMOS cascodes, gate from the VCN replica
mirror inputs           1.34 V (1.01, 1.72)      lvt diodes
output common mode      0.81 V (0.77, 0.86)      CMFB against VOCM = 0.47·VDD
======================  =======================  ==========================================

The common mode sits 20 to 30 mV below VOCM at rest and within 13 mV of it
at the ends of the swing, where the output window is tightest.

4. Calibration procedure
========================

Calibration runs at every release of RST_N and takes 14 cycles of CLK:

1. Hold RST_N low while VDD, IBIAS and EN come up, and for 10 µs after all
   three are valid. Hold it low in the same way for 10 µs after every rising
   edge of EN, because EN low powers the bias down.
2. Release RST_N while CLK is low, so the release meets the logic's
   recovery time before the next rising edge. CAL is high, the inputs are shorted to their averagers and
   TRIM starts at 100000. The inputs may carry a live signal: with x and y
   held at any of the four ±250 mV points, or carrying a 100 kHz, 250 mV
   sine, the search returns the quiet-input code (``make live-input``, tt and
   ss_cold, extracted core, nominal).
3. After one settling cycle each bit takes two cycles. The code changes on a
   rising edge of CLK, the comparator decides on the falling edge 1.5 µs
   later, and the bit is kept or cleared on the next rising edge.
4. On the 14th rising edge the code is latched, CAL falls and CAL_DONE
   rises. The output is valid about 2 µs later.

The 10 µs hold time covers the settling that the powerup bench measures
from the end of the supply ramp and from the rising edge of EN (section 5).

5. Transfer curves
==================

The DC transfer curves below are from the transfer bench with the core
extracted, in a ``signoff sim`` of signoff/whamult.toml at tt and ss_cold
made with the sources whose figures the README lists. ``make plots``
redraws them from the last ``signoff run``.

.. image:: plots/transfer_tt.png

At ss_cold each output swings about ±0.6 V on 1.7 V, and the error of
1.4 to 1.8 % of FS is made at the ends of the swing.

.. image:: plots/transfer_ss_cold.png

6. Layout
=========

The core (quad, followers, cascodes, replicas, mirrors and DC return
sources) is drawn by layout/whamult_core.tcl from the PDK's device
generators and is 172.5 × 251.5 µm. The quad and its replica form one
common-centroid row with dummies at both ends, and the followers, shunts,
cascodes, mirrors and return sources are common-centroid or interdigitated
groups with dummies. Every other cell is simulated from its schematic.

.. image:: plots/whamult_core_layout.png
