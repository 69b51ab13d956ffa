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
and PMOS sources copied from a replica of two quad halves at the follower
outputs return 70 % of each drain's common-mode current between the lower
and an upper pair of drain cascodes. The rest, with the
difference of the two drain currents, is mirrored into two 97 kΩ
res_high_po loads (tt) whose mid-point is held at VOCM by common-mode
feedback. At start-up the inputs
are shorted to their own common modes and a 6-bit successive-approximation
search trims the output offset with a segmented current-steering DAC. Its
units (IBIAS/240 each) steer into the gates of the output sinks, which are
fed through 3.7 kΩ res_high_po resistors, so the trim shifts the sinks'
thresholds against each other. The untrimmed offset is threshold mismatch
of the sinks, mirrors and cascodes, so the code found at one temperature
still nulls the output at another, provided IBIAS keeps the value it had
during the search. A half-weight unit moves across when
calibration ends, so the search's end point is centred on the null, and
RECAL repeats the search at a fixed interval while the part runs. The supply
is 1.7 to 1.9 V and the temperature range is −40 to 125 C.

2. Block diagram
================

The signal path and the calibration loop are shown below. Every analog cell
is one SPICE subcircuit under circuits/, and the search is rtl/whamult_cal.sv.

::

   XP XN --+-- series gates ----------------> triode quad gates ---------+
           +-- averager (XMID), shunt gates during CAL                   |
   YP YN --+-- series gates --> flipped voltage followers --> quad sources
           +-- averager (YMID), shunt gates, VCN replica                 |
                                   NMOS cascodes hold the drains         v
          DC return replica --> VBPR --> DC return sources --> QA QB between the cascodes
                                                              PMOS mirrors 1:1, cascoded
          K replica --> VBPT --> CMFB tails
          97 kOhm loads to the sensed mid-point, CMFB, NMOS sinks --> OUTP OUTN
          sink gates SGP SGN, each 3.7 kOhm from the CMFB node --^
          trim DAC: 3 segments of 16 units, 8-4-2-1 units, half unit --> SGP SGN
          IBIAS --> VBP --> DAC reference (IBIAS/240 a unit)
   OUTP OUTN --> preamplifier --> StrongARM latch --> COMP --> search logic
   search logic --> TRIM[5:0], CAL, CAL_DONE        IBIAS --> bias cell
   RECAL --> search logic: a new search every RECAL_INTERVAL cycles

3. Pins
=======

The pins of the top level (circuits/whamult.spice) and of the calibration
logic (rtl/whamult_cal.sv) are listed below.

=============  =========  ==========================================================
Pin            Direction  Function
=============  =========  ==========================================================
VDD, VSS       supply     1.7 to 1.9 V
XP, XN         input      x, common mode 1.30 V, ±250 mV differential, 400 kΩ (tt) across the pair, 200 kΩ a leg to the averager
YP, YN         input      y, common mode 1.00 V, ±250 mV differential, 400 kΩ (tt) across the pair, 200 kΩ a leg to the averager
IBIAS          input      bias current, 10 µA into the pin
EN             input      high to operate; low powers the bias and the DAC reference down and resets the logic
CLK            input      1 MHz calibration clock, running while RECAL is high
RST_N          input      logic reset, active low (logic only)
RECAL          input      high to repeat the search every RECAL_INTERVAL cycles (logic only)
OUTP, OUTN     output     differential output, common mode near 0.47·VDD, each needs 2 pF to VSS for the CMFB loop's phase margin
COMP           output     comparator decision, high when OUTP > OUTN
TRIM[5:0]      logic      trim code from the logic to the DAC
CAL            logic      high during calibration: inputs shorted, comparator on
CAL_DONE       output     high once the trim code is latched (logic only)
=============  =========  ==========================================================

4. Conditions
=============

Every figure of this datasheet is taken under the conditions below unless
its row says otherwise.

=========================  ==================================================
Condition                  Value
=========================  ==================================================
VDD                        1.8 V (tt), 1.7 V (ss_cold, ss_hot, ff_cold), 1.9 V (ff_hot)
Temperature                27 C (tt), −40 C (ss_cold, ff_cold), 125 C (ss_hot, ff_hot)
Resistors and capacitors   typical (tt), high (ss_cold, ff_cold), low (ss_hot, ff_hot)
Mismatch                   8 fixed-seed samples a corner where a row says so
IBIAS                      10 µA into the pin, constant over temperature and time (a change after the search moves the residual, section 7)
Input common modes         x 1.30 V, y 1.00 V
Source impedance           1 kΩ at most on every input pin (a larger source divides x and y against the 400 kΩ input resistance, and a few kΩ take the smallest full scale, at ss_hot, below 400 mV)
Output load                2 pF to VSS on OUTP and on OUTN, plus the preamplifier (required, because with the preamplifier alone the CMFB loop's phase margin falls below 45 deg)
CLK                        1 MHz, 0.2 ns edges, through 1 kΩ, low through the reset holds, the neighbour check and the test points of mismatch runs
TRIM, CAL                  from the logic, 0.3 ns edges, through 1 kΩ
RST_N, EN, RECAL           10 ns edges, through 1 kΩ
RECAL                      low, except for the RECAL search of each nominal calibrate run
Core netlist               extracted from layout/whamult_core.tcl (C only)
Other cells                schematic, with estimated wire loads
=========================  ==================================================

5. Operating levels
===================

The pin common modes are applied unchanged at every corner. The internal
levels below are DC operating points of the schematic at x = y = 0, at tt
(ss_cold and ff_hot in brackets).

======================  =======================  ==========================================
Node                    Value                    Set by
======================  =======================  ==========================================
x common mode           1.30 V                   pins; averager mid-point during CAL
y common mode           1.00 V                   pins; averager mid-point during CAL
triode sources          0.37 V (0.33, 0.41)      flipped voltage followers
triode drains           0.53 V (0.49, 0.58)      NMOS cascodes, gate from the VCN replica
DC return nodes QA, QB  0.73 V (0.69, 0.78)      upper cascodes, gate VCU = VCN + 0.2 V
mirror inputs           1.34 V (1.01, 1.72)      lvt diodes
output common mode      0.82 V (0.78, 0.85)      CMFB against VOCM = 0.47·VDD
======================  =======================  ==========================================

The common mode sits 20 to 39 mV below VOCM at rest (transfer, nominal, at
the five corners). The quad drains work
at 0.2 V of cascode VDS while the K replica's cascode works near 1 V, so
the replica reads slightly more current than the drains carry and the
sinks take a little more than the mirrors deliver (design note 31).

6. Calibration procedure
========================

Calibration runs at every release of RST_N and takes 15 cycles of CLK:

1. Hold RST_N low while VDD, IBIAS and EN come up, and for 10 µs after all
   three are valid. Hold it low in the same way for 10 µs after every rising
   edge of EN, because EN low powers the bias down.
2. Release RST_N while CLK is low, so the release meets the logic's
   recovery time before the next rising edge. CAL is high, the inputs are shorted to their averagers and
   TRIM starts at 100000. The inputs may carry a live signal: with x and y
   held at any of the four ±250 mV points, or carrying a 100 kHz, 250 mV
   sine, the search returns the quiet-input code (``make live-input``, tt and
   ss_cold, extracted core, nominal).
3. After two settling cycles each bit takes two cycles. The code changes on a
   rising edge of CLK, the comparator decides on the falling edge 1.5 µs
   later, and the bit is kept or cleared on the next rising edge.
4. On the 15th rising edge the code is latched, CAL falls and CAL_DONE
   rises. The output is valid about 2 µs later.

The 10 µs hold time covers the settling that the powerup bench measures
from the end of the supply ramp and from the rising edge of EN (section 7),
with TRIM held at 000000 and at 111111, where the output carries the whole
DAC current and so shows the start of the DAC reference. The output settles
within 0.4 of a DAC step in 8.9 µs at worst (ss_hot, after EN, in the run
that the README lists).

RECAL keeps the code in step with the die temperature. While RECAL is high
and a code has been latched, the logic counts rising edges of CLK and starts
a new search every RECAL_INTERVAL of them (2^20 in the product, about 1.05 s
at 1 MHz). The search is the one above: CAL rises, the inputs are shorted
to their averagers, TRIM restarts at 100000 and the new code is latched 15
cycles later. CAL_DONE stays high throughout, because the code in use was
valid before the search and is valid after it. The count restarts from the
edge on which a search ends, and RECAL low holds it at zero. RST_N low or
EN low still reset the logic, the count included, and the next search is
the ordinary first one. CLK must therefore keep running while RECAL is
high.

===================================  ===========================================
Item                                 Value
===================================  ===========================================
Interval, RECAL held high            RECAL_INTERVAL + 15 cycles (1.048591 s)
CAL high                             15 cycles (15 µs)
Output invalid                       about 17 µs (CAL high and the settling after)
Signal removed                       14.3 ppm (15 µs in 1.048576 s), 16.2 ppm with the settling
First search after RECAL rises       RECAL_INTERVAL cycles after the first edge that sees it
===================================  ===========================================

Each search leaves the residual of a calibration made at the temperature of
that moment, so the offset of the mean power stays at the residual of
section 7 as the die warms, for 14.3 ppm of the signal.
The calibrate bench runs one RECAL search at every corner with the inputs
held at x = +250 mV, y = −250 mV, as a 50 Hz signal near its peak looks over
15 µs, with an interval of 64 cycles set in the logic's cosim wrapper.

The diagram below is the first calibration after the supply ramp in the
calibrate bench at tt (nominal devices, extracted core, logic in d_cosim).
The nominal offset is small, so the search clears the MSB, sets every lower
bit and ends at 011111. CAL_DONE rises on the 15th rising edge after the
release of RST_N, and the output then moves by the half unit.

.. image:: plots/calibration_timing_tt.png

7. Electrical characteristics
=============================

The table below gives every row of the specification and of the project
over the five corners of section 4. Typ is the tt figure of nominal
devices. Min and Max are taken over the corners and, where a row has
samples, over its mismatch samples too. A row judged on mismatch samples
alone has no nominal figure, so its Typ is left blank. Source names what was simulated:
the transistors with the core extracted, the extracted core alone, the
real-number model fitted at each corner (section 10), the RTL in Icarus, or
the routed calibration logic. The table is written by ``make table`` from
the values of the named run.

.. include:: electrical.rst

The two rows of the change of the trim code between two calibrations come
from noiseless transients. Device noise can move the last decision of a part
whose null lies near a decision level, so a restart of such a part can
return a code one LSB away.

Supply current with EN low. The standby_current row holds the supply
current with EN low under 1 µA at tt, where it is 8.2 nA. It is the mean of
the supply current over 10 to 15.9 µs of the powerup bench's standby
records, with VDD up, EN low since the start, CLK low (the latch evaluating,
which leaks a little more than in reset) and IBIAS on its own rail. At
the hot corners it is the leakage of the whole circuit at 125 C: 0.17 µA at
ss_hot and 5.3 µA at ff_hot. The cold corners draw 0.44 nA (ss_cold) and
1.2 nA (ff_cold). These figures are printed by the powerup runs of the
.ci/run named under the table, with the core extracted.

Offset after a change of temperature. The drift bench finds the best code
at one temperature with x = y = 0 and holds it at another, at the corner's
process, supply and passives, for each of 8 fixed-seed samples (core
extracted). The table gives the worst sample's residual in % of FS at the
temperature of use, from the drift runs of the .ci/run named under the
table above. The first two columns are the drift rows (at most 1.0 % FS,
aim 0.75 %), and the last two calibrate at 27 C and run at either end.

=========  =============  =============  ============  ============
Corner     −40 → 125 C    125 → −40 C    27 → −40 C    27 → 125 C
=========  =============  =============  ============  ============
tt         0.43           0.48           0.29          0.43
ss_cold    0.35           0.33           0.33          0.35
ss_hot     0.33           0.25           0.22          0.33
ff_hot     0.31           0.27           0.25          0.30
ff_cold    0.51           0.40           0.40          0.36
=========  =============  =============  ============  ============

The best code moves by one step at most between −40 and 125 C, and only in
samples whose null lies near the middle of two codes, so each figure is
mostly the half step of the code in use. Over 50 samples at ss_cold and
ff_hot the worst is 0.54 % of FS (``make drift-sigma``). With RECAL
(section 6) the code is found again at the temperature of use, so the offset
returns to the residual of a calibration made there.

The drift bench holds IBIAS at 10 µA at both temperatures, and these figures
hold only for an IBIAS that keeps the value it had during the search. A DAC
unit is IBIAS/240 and the sinks' transconductance follows IBIAS, so the
correction that a code applies scales with IBIAS while the offset that it
cancels barely moves. A change of IBIAS after the search therefore moves the
residual, most in parts whose code lies several steps from mid-range. Where
the bias is not constant over temperature and time, RECAL searches again at
the bias of the moment.


8. Transfer curves
==================

The DC transfer curves below are from the transfer bench with the core
extracted, in the ``signoff run`` of ``.ci/run`` whose figures the README
lists, at tt and at ff_cold. ``make plots`` redraws them from the last
``signoff run``.

.. image:: plots/transfer_tt.png

ff_cold has the largest full scale on the lowest supply. Each output swings
from 0.15 to 1.41 V on 1.7 V there, and the linearity error is 0.90 % of FS
for x and 1.10 % for y. Most of the y error is made in the sinks at the
bottom of the swing (design note 27).

.. image:: plots/transfer_ff_cold.png

9. Layout
=========

The core (quad, followers, cascodes, replicas, mirrors and DC return
sources) is drawn by layout/whamult_core.tcl from the PDK's device
generators and is 209.0 × 284.8 µm. The quad and its replicas form one
common-centroid row with dummies at both ends, and the followers, shunts,
cascodes, mirrors and return sources are common-centroid or interdigitated
groups with dummies. Every other cell is simulated from its schematic.

.. image:: plots/whamult_core_layout.png

The calibration logic is placed and routed by flow/run_flow.tcl through the
PDK's stock OpenROAD flow on sky130hd (38 flip-flops, 20 of them the RECAL
interval counter, and 2092 µm² of placed cells on a 100 × 100 µm die). It routes with no DRC or antenna violation and meets setup
and hold at the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V)
Liberty views with a 5 % derate on a 1 MHz clock. These are the PDK's
nearest views to the operating range, because it has none at 125 C. The
plot below is from ``make flow-image``.

.. image:: plots/whamult_cal_layout.png

10. Real-number model
=====================

model/whamult.sv (module whamult_model) models the analog part for system
simulation and for the records that are too long for transistors. Its output
is

   out = G·x·y + C3x·x³·y + C3y·x·y³ + Cxy·x³·y³ + Fx·x + Fy·y + Vos + trim

followed by a first-order pole of time constant TAU_NS, where trim is
DAC_STEP·(TRIM − 32) plus DAC_HALF once CAL falls. While CAL is high both
inputs read zero, as the shunt gates hold them at their common modes. COMP
is set on the falling edge of CLK when out exceeds COMP_OFFSET and is
cleared while CAL is low. The x³·y³ term is kept because the transistors'
gain falls faster at the corners of the input square than along its edges
(4.2 % at x = y = 250 mV at ss_cold).

The model bench (model/run_model.tcl) fits the parameters at each corner
from DC sweeps of the whole circuit (x and y lines at 0, ±125 and ±250 mV),
one AC run from x to the output with the calibration load, and the static
trim sweep, all with the core extracted. It then compares the four-quadrant
gain of the model and of the transistors at 36 held-out points
(\|x\|, \|y\| of 100, 150 and 200 mV). The fitted values of the nominal
devices are listed below, from the model bench in the run named under the
table of section 7. Fx and Fy fit to 1e-9 or less, because nominal devices
have no mismatch, and Vos to 0.6 to 2.4 mV. An input offset of either input
appears at the output as feedthrough of the other (Fx = G·Vos,y and
Fy = G·Vos,x), so the model carries the input offsets in Fx and Fy, and
Vos holds what is left at x = y = 0.

=========  =========  =======  =======  =======  ======  ========  ========
Corner     G (V/V²)   C3x      C3y      Cxy      TAU_NS  DAC_STEP  DAC_HALF
=========  =========  =======  =======  =======  ======  ========  ========
tt         12.52      −0.488   −0.038   −10.6    232.2   4.79 mV   2.38 mV
ss_cold    18.59      −0.628   −1.62    −54.6    238.1   7.33 mV   3.62 mV
ss_hot     6.63       −0.028   1.14     −2.64    223.2   2.19 mV   1.09 mV
ff_hot     7.44       −0.059   0.82     −3.04    226.3   2.73 mV   1.36 mV
ff_cold    20.64      −0.401   −2.43    −95.2    238.3   8.93 mV   4.41 mV
=========  =========  =======  =======  =======  ======  ========  ========

C3x and C3y are in V/V⁴ and Cxy in V/V⁶. With these values the model gives
the figures below. The gain error is against the transistors at the
held-out points, and the grid linearity is taken over every x and y line of
a 21 × 21 grid to ±250 mV. The residual is the worst after a calibration by
rtl/whamult_cal.sv through the model's pole, with the untrimmed offset swept
in quarter steps over the range that the DAC can null. THD is for x a 1 kHz,
250 mV sine at y = 200 mV.

=========  ===============  ==================  ================  ========
Corner     Gain error (%)   Grid linearity      Residual (% FS)   THD (dBc)
                            (% FS)
=========  ===============  ==================  ================  ========
tt         0.011            0.20                0.23              −58.8
ss_cold    0.053            0.59                0.24              −52.4
ss_hot     0.008            0.31                0.20              −70.1
ff_hot     0.015            0.18                0.22              −68.4
ff_cold    0.12             0.89                0.27              −49.8
=========  ===============  ==================  ================  ========

The THD stretch row (below −50 dBc) is missed at ff_cold, where the
compression of x at full scale gives the third harmonic. The model's
residual has no comparator offset and no mismatch, so it shows the search
and the settling alone. The calibrate bench gives the residual on
transistors (section 7).

The model bench also runs rtl/whamult_cal.sv against the model with RECAL
high and an interval of 256 cycles, and the model_recal_code row holds the
code of the RECAL search equal to the first at every corner.

To use the model, instantiate whamult_model with the parameters of the
corner, drive x and y as differential volts and connect CLK, CAL and TRIM to
rtl/whamult_cal.sv. STEP_NS (5 ns) is the update step of the pole.
tb/whamult_cal_tb.sv is an example, with the pole at 320 ns.

