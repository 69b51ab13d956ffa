..
   ---------------------------------------------------------------------------
   design_notes.rst  design failures met while building whamult
   ---------------------------------------------------------------------------

====================
whamult design notes
====================

Each entry below is a failure met while the first transistor-level cut was
built, with its cause and the fix that is now in the sources. Figures are
from the schematic at the corner named.

1. Full scale below 400 mV at ss_hot
====================================

With the planned quad of W/L 5/8 the transfer bench gave 310 mV at ss_hot
and 600 mV at tt. The follower gain was 0.85 as planned, but the drain
cascodes let the drains move by 12 mV at full scale, which takes about 15 %
of the product back, so Af·Lc came out near 0.62 instead of 0.78. The quad
was widened to W/L 7/8, which gives 418 mV at ss_hot and 772 mV at tt. The
DC current rises with it, so the DAC reference ratio was reset to keep
25 nA a unit at tt.

2. Common-mode loop starved at ss_cold
======================================

The first CMFB pair (pfet_01v8_lvt W/L 10/1) needed 0.81 V of VSG at
ss_cold, 1.7 V, which left its tail current sources 30 to 90 mV of VSD. The
tails fell into triode, the pair lost its current and both outputs rose to
1.54 V. The pair was widened to W/L 40/1 so that it runs near VT, and the
tails were made four times wider at the same current, so their VDSAT is
near 0.1 V.

3. Narrow K replica off by 20 %
===============================

A K replica drawn at W 1.25 (a quarter of a quad device) carried about 20 %
less than a quarter of the device current, so the CMFB tails that copy it
were short, the pair had to unbalance and the output common mode sat 85 mV
above VOCM. The replica is now a full W/L 7/8 copy of one quad device with
a cascode of the same density as the drain cascodes, and the CMFB error is
under 40 mV at tt.

4. Mirror cascode in triode
===========================

The first VBPC diode (pfet_01v8_lvt W/L 1/4 at 5 uA) stood 1.26 V below
VDD, so the mirror cascodes' sources sat 30 mV above their drains and the
output side carried no current. The diode is now W/L 2/1, 0.74 V below VDD
at tt, which leaves the mirror devices about 0.2 V of VSD.

5. Each clock edge counted twice by the logic
=============================================

With an adc_bridge band between 0.4 and 0.6 of VDD every clock edge passed
through X, and Icarus counts both 0 to X and X to 1 as rising edges. The
search ended after 7 cycles instead of 14. Both thresholds are now at half
the supply.

6. Second analysis refused by d_cosim
=====================================

A DC sweep of the trim code after the calibration transient was refused
with "This VVP simulation has already run and can not be reused", and the
run was void. The static sweep now runs inside the same transient, with
the code stepped once a microsecond from bench sources that take over TRIM
and CAL after the third calibration.

7. Static sweep four codes early
================================

The bench expression ``time - {tsweep + 2u}`` was expanded without
parentheses, so the stepped code ran four codes ahead of the times at which
it was read, and the static sweep disagreed with the search by three codes.
The parameter is now bracketed and the two codes agree within one step.

8. Linearity at ss_cold and ff_hot
==================================

The transfer bench misses the 2 % linearity limit at two corners. Before
the follower change of item 9, y gave 5.79 % and x 3.09 % at ss_cold, and
y gave 2.55 % at ff_hot. At ss_cold
the full scale is 0.94 V, so each output swings 0.47 V about a common mode
that the CMFB holds 80 mV above VOCM. A DC sweep of the core alone shows
that the quad's difference current is linear within 0.2 %, and that the
PMOS output side delivers only 83 % of its input current as OUTP moves,
because the mirror devices sit at the edge of saturation with 0.15 V of
VSD. At ff_hot the followers themselves compress: SB - SA is 2.55 %
non-linear in y. The shunt's VGS, which sets the follower's drain, is
lowest at ff_hot, so the follower's VDS runs out as its source rises to
the top of its swing. The mirror cascodes also leave saturation there,
because the lvt \|VT\| falls to 0.17 V. Three changes were tried on the schematic and
taken back:

=====  ============================================  ===========================================
Try    Change                                        Result
=====  ============================================  ===========================================
1      mirror cascodes W/L 50/0.5 to 100/1           ss_cold y 5.43 %, x 3.57 %; tt y 1.03 %
2      VBPC diode W/L 2/1 to 1/1 (more mirror VSD)   ss_cold y 7.0 % (core alone); tt 0.55 %
3      sinks W/L 40/2.5 to 64/4                      ss_cold y 5.85 % (core alone); CMFB 53 deg
=====  ============================================  ===========================================

None closes the corner, so the rows stay open. The remedy has to lower the
swing that ss_cold asks for (the K spread from −40 to 125 C is 2.3 to 1 at
a fixed R) or lift the mirror's compliance, for example with the NMOS
follower that the plan names as the alternative to lvt mirrors.

9. x feedthrough over 50 samples at ss_cold
===========================================

The 8 fixed-seed samples of the calibrate bench met the 2 % feedthrough
limit, but the 50-sample run of ``make offset-sigma`` at ss_cold put 13 of
50 samples above it, the worst at 5.6 % of FS. The x feedthrough is the
follower pair's offset against 250 mV of y, and the followers were drawn at
W/L 4/1, which gives about 3.9 mV of pair offset sigma, 1.6 % of FS. The
followers (and the replica follower) are now W/L 16/4, about 1 mV sigma.

The larger follower loads the follower source with about 0.35 pF more, which
brought the source pole down to the loop's unity-gain frequency and took the
follower phase margin to -6 deg at tt. The compensation capacitor at each
follower drain was raised from 50 fF to 1.8 pF, which puts the unity gain
near 30 MHz with 58 to 64 deg of margin at the four corners. The same
50-sample run then gave 1.60 % of FS worst for the x feedthrough, with
every sample inside the limit. The longer follower has more body effect,
so Af fell from 0.75 to 0.71 at ff_hot, and the y linearity there from
2.55 % to 3.00 %.

10. Output window at ss_cold and ff_hot
=======================================

Item 8 left the linearity open at ss_cold and ff_hot. With the outputs held
at 0.8 V the quad's difference current is linear within 0.3 % at ss_cold, so
the error was made at the output nodes, which swing about ±0.6 V each on
1.7 V there. The output stage was redesigned. The tries below are from the
transfer bench on the schematic, at the four corners, each row one run.

=====  ===============================================  ================================================
Try    Change                                           Result (x / y linearity, % FS)
=====  ===============================================  ================================================
1      PMOS sources from VBPT return about 70 % of      tt 0.46 / 0.40, ff_hot 0.29 / 0.91 and ss_hot met,
       each drain's DC current to the mirror input;     but ss_cold 6.4 / 6.2: with the sinks' output
       long sinks (W/L 24/4)                            conductance gone, FS at ss_cold rose from 1.01 V
                                                        to 1.38 V and no longer fitted the window
2      Try 1 with a level-shifted follower (the shunt   ss_cold 4.0 / 5.6, ff_hot 0.70 / 1.71. Af rose from
       gate at 0.7 of the follower drain), loads cut    0.71 to 0.83 at ff_hot. The degenerated CMFB pair
       to 88 kOhm and VBPC from a cascode replica       could not absorb the y-squared common-mode
                                                        current, the common mode sat 85 mV high at
                                                        ss_cold, and the mirror input cascode was in
                                                        triode at ff_hot (VSG of 0.19 V)
3      Try 2 without the input cascode, without         0.45 / 0.47 tt, 1.48 / 1.90 ss_cold, 0.20 / 0.22
       degeneration, sinks W/L 70/5, tails 160/2,       ss_hot, 0.61 / 0.94 ff_hot; headroom 53 mV or more
       bypass capacitors across the sense resistors,    and common-mode error 9 mV or less at every
       loads 91 kOhm                                    corner; CMFB phase margin 50 deg worst
=====  ===============================================  ================================================

Try 3 is in the sources, with one later change. The drawn quad is made of
two 3.5 um halves a device, and the kit's model gives those about 2 % less
current than one 7 um device, so the extracted core lost 2 % of full scale
(411 to 402 mV at ss_hot). The schematic now lists the halves as the layout
draws them, and the loads were raised to 93 kOhm. The linearity limit is met at every corner, but the
y error at ss_cold (1.90 %) is above the 1.5 % aimed at. At ss_cold the
output mirror gives 0.91 of its input current at the bottom of the swing and
0.88 at the top, where the output device and its cascode share 0.29 V, and
the sinks add the rest at the bottom. Lower loads would narrow the swing but
take full scale at ss_hot below its 400 mV limit (410 mV now), and a longer
mirror device raises full scale at ss_cold by as much as it gains.

11. Wide-swing input cascode at ff_hot
======================================

The mirror's input cascode needs the mirror device's VSG to exceed its own
saturation voltage plus the mirror device's VSD. At ff_hot the pfet_01v8_lvt
mirror device runs at 6 uA with a VSG of 0.19 V, so the input cascode sat at
30 mV of VSD. The input side is now a plain diode. Its VSD is the VSG
(0.19 to 0.74 V) while the output device holds about 0.14 V, which costs 9 %
of the mirror gain at ss_cold and 3 % at ff_hot. The loss is the same on both
sides and is not a source of offset.

12. Degenerated common-mode pair and the y-squared current
==========================================================

The quad's total current grows as K·y²/2, about 5 uA at ss_cold for
y = 250 mV. Once the DC return took most of the standing current, the sinks
had to take that 5 uA on top of about 10 uA, and a pair degenerated by 10 to
30 kOhm needed 60 to 90 mV of input to do so. The degeneration was removed.
The sink gates then carried 25 pF with sinks of W/L 112/8, and the
common-mode loop kept only 21 to 25 deg of margin. With sinks of W/L 70/5,
tails at half the density and 0.3 pF across each sense resistor, the margin
is 51.7 to 56.8 deg at the quadrant point and 48.0 to 48.9 deg at rest
(cmfb_loop, extracted core, four corners). The sink ratio centres the common
mode at the ends of the swing, where the window is tight, within 13 mV, and
leaves it 20 to 30 mV below VOCM at rest. Larger bypass capacitors gave 2 to
4 deg more but cost 100 kHz of bandwidth at ss_cold, and smaller sinks
moved the error to the ends of the swing.

16. Replica follower margin
===========================

The follower loop bench measured only follower A. The replica follower,
which carries the follower current alone and no quad current, has a slower
shunt, and its loop kept 46.7 to 48.4 deg with the same 1.8 pF. A second
30 x 30 um capacitor at its drain gives 57.6 to 60.5 deg (follower_loop,
extracted core, four corners), and the bench now reports the smaller margin
of the two loops.

13. Trim step drifting with the corner
======================================

The unit current of the first trim DAC came from a pfet_01v8_lvt W/L 3/2
copy of the VBPT diode (80/2, eight fingers) and an NMOS mirror of W/L 2/4
into 0.75/4. Its ratio to the replica current ran from 2047 ppm at ss_cold to
2525 ppm at ff_hot in DC operating points of the whole circuit. Two causes
add up. The kit shifts the threshold of a device with the total width of its
instance, so mirrors of unequal instances drift with the process corner (an
NMOS of nf = 2 against one of nf = 30 at equal VDS is 2 % off at ss_cold and
ff_hot). The copy also sat at 0.3 to 1.1 V more VSD than its diode, and the
lvt device at L = 2 um moves by about 8 % per volt.

The reference now copies four identical fingers of the VBPT diode, with a
cascode whose gate is held two diode drops below VDD, so the copy's drain
follows VBPT. The NMOS division is made by instance count. The unit over
replica ratio is now 2181 to 2325 ppm (DC operating points, schematic, with
the core of 16 VBPT fingers). The step in the nominal calibrate runs is
0.62 % of FS at ss_cold, 0.68 % at tt and 0.89 % at ff_hot, because the full
scale itself falls against the replica current at 125 C.

14. Unit gates too slow to charge
=================================

Units of 90 um2 (a stack of three pfet_01v8 W/L 1.5/20) bring the current
sigma of a unit below 1 %, but together they load VBPD with about 45 pF. The
gate node rises with VDD at power-up, and a diode-connected reference of
eight units pulls it down with 0.3 uA, so in a transient of the whole
circuit at tt the units were still off 45 us after the supply ramp. An NMOS
follower now drives VBPD from the drain of the reference units, biased at
about the replica current, and 2.9 pF at that drain sets the loop's dominant
pole. Half of that capacitance goes to VDD, so the drain starts near
mid-rail. VBPD settles within 10 us of the ramp at tt, ss_hot and ff_hot,
and within 7 us after an EN restart.

15. Cascode bias stuck at zero current
======================================

The cascode gate of the reference copy comes from a stack of two lvt diodes.
Fed only from the NMOS reference, the stack has a stable state with no
current anywhere, and the power-up transient found it at tt: the copy carried
nothing and VBPD sat at the supply. A 1 MOhm res_high_po leak from the
cascode gate to VSS starts the loop. A resistor alone in place of the NMOS
feed was tried first, and it left the ratio of item 13 spread by 8.6 %,
because its current does not follow the replica.

17. Model gain short of a cross term
====================================

The first model held the six terms of the plan (gain, two cubic terms, two
feedthroughs and the offset) and was fitted to x and y lines at 0 and
±250 mV. At the held-out points its four-quadrant gain was off by up to
0.56 % at tt, 0.76 % at ff_hot and 2.0 % at ss_cold. The transistors' gain
falls by 4.2 % at x = y = 250 mV at ss_cold, against 1.8 % for the drops at
the two edges added together, and no sum of x³·y and x·y³ terms gives that.
The model now has a Cxy·x³·y³ term, and lines at ±125 mV were added to the
fit so that the cross term can be told from the two cubic terms. The gain
error is 0.03 to 0.17 % over the corners (model bench, extracted core).

18. Model sweeps falling back to gmin stepping
==============================================

Newton iteration rarely converged from one DC sweep point of the whole
circuit to the next, so almost every point went through gmin stepping, and
a model run took 2 min 16 s at tt. The model deck set
``.option klu noopiter``, and KLU gave the same outputs within 1 nV in about
55 % of the time. Note 39 returns the deck to Sparse. A schematic core takes about ten times longer than the
extracted one in the same deck, mostly in the trim sweep's operating points.

19. Logic testbench on the older Icarus
=======================================

The machine carries Icarus 13 (/usr/local/bin) and Icarus 12 (/usr/bin),
and the first logic testbench used array assignment patterns that Icarus 12
rejects. The benches were rewritten without them and pass on both versions,
so the result does not depend on which one PATH finds first.

20. Timing window of the calibrate bench
========================================

The timing diagram of the datasheet needs the first calibration window of
the calibrate transient, but the whole record of every run is about 10 MB.
A slice of each vector written by wrdata while it shares the transient's
scale gave garbage after the slice, because wrdata reads as many points as
the scale holds. The slices are now copied into a plot of their own with
their own time vector, and the bench writes timing.txt of about 1.2 MB.

21. Run times
=============

The figures below are wall-clock times of single ``signoff sim`` runs on
this machine, each ngspice run on one thread.

=====================  =======================  ==================================
Bench                  Time                     Notes
=====================  =======================  ==================================
model                  52 to 92 s a corner      extracted core, one core
logic                  8 s                      both Icarus benches
flow                   91 s                     ORFS to the final GDS, 2 threads
calibrate              about 4.5 min a run      extracted core, one core
=====================  =======================  ==================================

22. Relative interpreter path in the model bench
================================================

The first CI run on a fresh clone failed the model bench at every corner:
``.ci/run`` calls ``make test PYTHON=build/venv/bin/python``, and
model/run_model.tcl ran that relative path after changing to the run folder,
where it does not exist. The model rows and the follower fault then had no
value. The script now resolves a relative PYTHON against the project root
before it leaves it; the tt model bench gave the same figures afterwards.

23. DAC reference start-up seen only at the ends of the code
============================================================

The powerup bench held TRIM at the reset code 100000, where 32 units go to
OUTP and 31 and the half unit to OUTN, so the differential output stayed
balanced while the DAC reference was still off and the bench could not see
it start. A design review measured 9.15 us at ff_hot at code 000000 against
4.19 us at 100000. The bench now records the supply ramp and the EN restart
at 000000 and at 111111, with TRIM driven through 1 kOhm from sources that
follow the supply, and bands the differential output at 0.4 of the DAC step
taken from the final values of the two codes. On the reference as it was,
that gave 9.01 us at tt, 9.19 us at ss_cold, 11.95 us at ss_hot (a miss of
the 10 us row), 9.54 us at ff_hot and 8.41 us at ff_cold (extracted core).

Three causes added up, seen in the nodes of the ss_hot records:

- With EN low dbank rests 0.18 to 0.46 V above its operating level, and
  XNRM alone (I_K/60 into 2.9 pF, about 0.1 V/us) took 5 to 6 us to pull it
  down, while the units stayed off.
- Each unit is a stack of three 20 um pfets. Once VBPD reaches its level
  the units need about 2 us at ss_hot to carry their current (an ideal VBPD
  step gives 5.0 us of output settling there). The eight reference units
  are as slow, so the loop keeps pulling dbank down meanwhile, 0.1 to 0.2 V
  past its level, and the output overshoots by most of the DAC current.
- VBPD's sink (about 1.1 I_K) slewed the 45 pF of unit gates at about
  0.3 V/us from near the supply to its level.

The fix, in circuits/whamult_trim_dac.spice: 0.74 of the dbank capacitance
now goes to VBPT (XCDK), 0.18 to VDD and 0.08 to VSS. VBPT falls by 0.24 to
0.74 V as the bias starts, and it carries dbank with it to within about
0.1 V of its level, after an EN restart and after the supply ramp alike. The
kick needs no current and ends when VBPT settles. The VBPD sink (XNB) is
three times wider, about 3.3 I_K, which adds about 29 uA to the supply
current at tt (218.6 to 247.5 uA in the settled powerup record at 000000;
197.9 to 226.9 uA in the calibrate bench). Tried and left out, each at
ss_hot unless named:

=====  ===============================================  ================================================
Try    Change                                           Result (settle_us)
=====  ===============================================  ================================================
1      kick alone, sink as it was                       10.15 (ss_hot), 9.07 (ff_hot)
2      kick, dbank capacitance halved                   12.3: the loop rings with a 4 us period
3      kick, 1 us RC on the gate of XNRM                10.7: the RC's own tail and the loop's
4      kick, sink twice as wide                         9.16
5      try 4, and a ninth unit that senses the units'   4.9 after the ramp in the first sizing, which
       start and injects current into dbank until       then held a second stable point with the
       they carry                                       injection on; the others let go late (7.4 to
                                                        21)
6      try 4, injection timed by an RC from EN          8.65, but 7.45 at tt, a timer that follows no
                                                        corner
=====  ===============================================  ================================================

The powerup bench now gives, with the core extracted (``signoff sim
signoff/whamult.toml powerup --corner C``, runs in build/w/powerup_C):

=========  ===========  ===========  ===========  ===========  ========  =========
Corner     supply       supply       EN restart   EN restart   DAC step  settle_us
           000000 (us)  111111 (us)  000000 (us)  111111 (us)  (mV)
=========  ===========  ===========  ===========  ===========  ========  =========
tt         6.03         4.65         6.21         6.00         5.37      6.21
ss_cold    4.08         4.18         4.32         4.55         7.35      4.55
ss_hot     8.56         8.24         8.76         8.14         3.30      8.76
ff_hot     7.60         5.77         7.13         5.53         3.84      7.60
ff_cold    4.00         4.23         3.97         4.14         8.23      4.23
=========  ===========  ===========  ===========  ===========  ========  =========

ss_hot keeps 1.2 us of margin; the units' own start (about 5 us there) is
most of it. The calibration at tt still ends at 011111 in 14 cycles, with
0.17 % FS residual and no restart change.

24. Start-up stack drawing current with EN low
==============================================

With EN low the bias block leaves only leakage, but the DAC reference's
start-up stack (XPSA, XPSB into the 1 MOhm leak XRL) still drew VDD less two
lvt diode drops through it: 0.83 of the 0.84 uA of supply current with EN
low at tt, and about 1.4 uA at ff_hot. whamult_trim_dac now has an EN port
and a pfet (XPSE) at the top of the stack, opened by EN low through a local
inverter. The leak then holds the cascode gate at VSS, which leaves the
cascode on for the next start. The powerup bench prints standby_current_ua,
the mean supply current over 10 to 15.9 us of the EN-restart records (EN
low from 0 to 16 us, VDD up, IBIAS on its own rail), and checks that it no
longer moves in that window: the operating point that starts those records
can leave the latch drawing about 100 uA for the first 4 to 6 us at ff_hot.
The project row standby_current holds it under 1 uA at tt, where it is now
9.3 nA. (Since note 36 the figure comes from a standby record of its own.)

25. Calibrate run time at five corners
======================================

With the fifth corner the calibrate bench runs 45 times, and at about
4.5 minutes a run it alone took 25 minutes of the 8-core budget. Three
causes were found in a sample run at tt (ngspice time points counted in
2 us bins). Every run held the 1 MHz clock through the 10 us reset hold,
where the latch decides at each edge for nothing. The 20 ns step limit set
a floor of 50 points a microsecond in every quiet stretch. The static sweep
of all 64 codes and the EN restart sat in every mismatch run, though only
rows without samples read them.

The clock is now held low through each reset hold and the neighbour
check, the step limit is 100 ns, and mismatch runs stop after the second
calibration and the neighbour check, skipping the three quadrant points
that only the total error reads. Run one after the other on the same
loaded machine, a mismatch run at tt took 134 s with the 20 ns limit and
100 s with 100 ns, with the same test point voltages to within 1 uV. The
old deck took 166 to 186 s a mismatch run under the same load. The code sweep is now the DC bench trim_sweep, one sweep of a decoded
code source, about 30 s a run. The search is compared inside calibrate with
the two codes on either side of the one in use.

26. Wider followers raise full scale
====================================

The x feedthrough of sample 31 at ss_cold reached 2.11 % of FS in 50
samples of the static feedthrough bench (extracted core, followers of W/L
16/4). Doubling the follower width at the same length raised full scale at
tt from 789 to 821 mV (transfer, schematic core). The wider follower needs
less VGS, the quad's sources rise and its overdrive falls, and K rises as
the mobility degradation eases. At ff_cold that would add about 50 mV to a
swing that already fills the window. The followers are now W/L 24/6 and
their PMOS sources 24/4, so both keep their W/L. Full scale at tt stays at
795 mV, and over 50 samples the largest x feedthrough is 0.92 % of FS at
ss_cold (sigma 0.23 % against 0.47 % before) and 0.91 % at ff_hot
(feedthrough bench, extracted core).

27. Output window at ff_cold
============================

At ff_cold the transfer bench gave 1321 mV of full scale, 2.66 % (x) and
3.23 % (y) of linearity error, 17 mV of headroom and 24 mV of common-mode
error, with the outputs between 0.141 and 1.463 V (transfer, ff_cold,
nominal, extracted core). With both outputs held at 0.8 V the core's
difference current is straight within 0.43 % of full scale, so the rest of
the error is made between the drains and the outputs.

Each output is its load current times R, and the load current is the drain
current less the DC return and the mirror's loss, less the sink current and
plus the trim DAC current. The error therefore splits exactly into one term
a device, each taken as its own deviation from a straight line. The shares below are
at the worst point (x = y = +250 mV, OUTP at 1.461 V, OUTN at 0.141 V) of
the transfer bench's sweeps, run in a scratch copy that saves every device
current (transfer sweeps, ff_cold, nominal, schematic core, which at DC
differs from the extracted one only in capacitance).

=====================================  ==========  ==========
Device                                 x (% FS)    y (% FS)
=====================================  ==========  ==========
quad and followers (drain currents)    −0.39       +0.28
DC return XPXA, XPXB                   −0.09       +0.14
mirror outputs XPOA, XPOB              −1.34       −2.22
output cascodes XPCOA, XPCOB           through YA  through YA
sinks XNSP, XNSN                       −0.80       −1.38
trim DAC units                         −0.05       −0.05
CMFB pair and tails                    0           0
total, as the bench gives it           −2.66       −3.23
=====================================  ==========  ==========

The mirror outputs lose current because YA rises by 110 mV over the swing.
The lvt cascode at L = 0.5 raises its VSG by about 65 mV as its current
goes from 5.4 to 19.5 uA, and its DIBL adds about 45 mV. XPOA's VSD then
falls from 0.26 to 0.15 V, where an lvt device at L = 2 carries 10 % less
than at its diode's VSD, so the mirror gain falls from 0.95 to 0.90 across
the swing. At the top the cascode keeps 18 mV of margin. At the bottom the sinks
have 0.14 V, and their output conductance rises from 0.9 to 4.6 uS.

The y error is larger because the quad's common-mode current grows with y
squared. At x = +250 mV the mirror input current is 13.7 uA at the ends of
the y sweep and 9.8 uA at y = 0. The K replica sits at SR, where y is zero,
so the DC return does not follow, and the standing current of the mirrors
and sinks, with their conductance, changes along the sweep. The common
mode follows the same current, 6 mV above VOCM at the ends and 27 mV below
it at y = 0. The followers' gain is 0.84 at the quadrant points.

Made ideal one at a time in the scratch copy, each device moves the error
to the others, because the full scale rises with the output impedance:
ideal sinks give 1431 mV and 3.41 % (x), an ideal mirror 1433 mV and
4.04 / 3.91 %, and YA held still 1379 mV and 2.44 / 2.31 %. The stage must
therefore remove the error without letting the full scale grow at ff_cold,
while ss_hot stays above 400 mV.

The new stage
-------------

The changes, in the order of their effect at ff_cold, are listed below.

- The DC return comes from its own replica: one quad half at SA and one at
  SB, gates at XMID, with a cascode at the drain cascodes' density and a
  diode XPR (W/L 320/2). The pair carries half a drain's common-mode
  current, y-squared part included, and XPXA and XPXB (448/2, 1.4 times
  XPR) return 70 % of it at every corner. The K replica still sets VBPT for
  the CMFB tails and the trim DAC, which must not follow y.
- The output cascodes are pfet_01v8 at W/L 400/1. The regular-VT device has
  a small fraction of the lvt device's DIBL (from 0.2 to 1.4 V of VSD, a
  W/L 200/2 device gains 3 % of current against 18 % for the lvt one, at
  13 uA, ff_cold), so YA moves 55 mV over the ff_cold swing.
- VBPC comes from a pfet_01v8 replica (W/L 10/1 at 5 uA, 17 to 34 times the
  cascode's density) under 72 to 91 mV in XRC (l = 17). The density step
  adds a VSG difference that grows with temperature, so XPOA holds 0.19 V
  of VSD at rest at −40 C and 0.27 V at 125 C, where the mirror gain sets
  the full scale.
- The sinks are nfet_01v8_lvt at W/L 56/2 with diodes of 80/2. Their output
  conductance follows the standing current, so it loads the outputs by
  31 % at ff_cold and 9 % at ss_hot. That narrows the full-scale spread from
  3.2 to 2.9, and the loads were raised to l = 208 to keep ss_hot above
  400 mV. Of the sinks compared, lvt at L = 2 has the least curvature: over
  ±0.66 V about 0.8 V at 11 uA the non-linear part of the pair's difference
  current is 0.77 % of the standing current for a slope of 44 %/V, against
  0.93 % for 14.7 %/V with the former nfet_01v8 at 70/5 (DC sweep of single
  devices, ff_cold, schematic).

Three tries were recorded, each on the transfer bench at the five corners
(nominal, schematic core, with the bench's probe copies matching the
devices). Sizes for each try were first explored at ff_cold in the scratch
copy. Try 1 had the DC return replica with XPXA and XPXB at 240/2, the
regular-VT cascodes and a VBPC replica of W/L 20/1 under l = 21, with the
former load. Try 2 added XPXA and XPXB at 480/2 with XPR at 320/2, sinks of
nfet_01v8 at 28/2 with diodes of 40/2, loads of l = 200 and the VBPC replica
of W/L 10/1 under l = 12. Try 3 is the stage above.

=====  =========  ========  ========  ========  =============
Try    Corner     FS (mV)   x (% FS)  y (% FS)  Headroom (mV)
=====  =========  ========  ========  ========  =============
1      tt         797       0.41      0.07      108
1      ss_cold    1221      1.05      0.72      64
1      ss_hot     412       0.26      0.26      120
1      ff_hot     417       0.91      0.27      **36**
1      ff_cold    1349      **2.66**  **2.42**  **30**
2      tt         782       0.47      0.20      105
2      ss_cold    1173      1.17      0.96      64
2      ss_hot     413       0.27      0.23      120
2      ff_hot     422       0.97      0.33      51
2      ff_cold    1294      **2.04**  1.95      61
3      tt         763       0.31      0.22      119
3      ss_cold    1110      0.66      0.74      61
3      ss_hot     416       0.15      0.23      120
3      ff_hot     436       0.57      0.14      66
3      ff_cold    1217      0.91      1.09      78
=====  =========  ========  ========  ========  =============

In try 1 the mirror outputs' shares fell to 0.14 % (x) and 0.31 % (y), but
the stiffer output raised the ff_cold full scale to 1349 mV. The bottom of
the swing fell to 0.10 V, where the sinks' shares rose to 1.84 % and
2.06 %, the cascode kept 30 mV at the top, and at ff_hot the DC return
sources kept 36 mV on the mirror's smaller VSG. In try 2 the sinks'
conductance brought ff_cold back to 1294 mV, but with the bottom of the
swing at 0.13 V the sinks' shares were still 1.17 % and 1.53 %. The lvt
sinks of try 3 give nearly twice the linear conductance of try 2's sinks
for less curvature (0.77 % against 1.27 % of the standing current in the
single-device sweep above). The shares quoted here are from the transfer
sweeps at ff_cold (nominal, schematic core).

The shares of try 3 at the same point (transfer sweeps, ff_cold, nominal,
schematic core) are −0.46 / +0.23 % for the quad and followers,
−0.15 / −0.12 % for the DC return, −0.07 / −0.27 % for the mirror outputs,
−0.21 / −0.92 % for the sinks and −0.02 / −0.02 % for the trim DAC (x / y).
Most of the sinks' y share comes from the 30 % of the y-squared current
that the return leaves in the standing current.

The four benches gave the figures below with try 3 (nominal, extracted
core). The headroom is set by the CMFB tails at ss_cold and by XPCOA at the
top of the ff_cold swing.

=========  ========  ========  ========  ========  ==============  =======  ========
Corner     FS (mV)   x (% FS)  y (% FS)  Headroom  BW x / y        CMFB PM  Follower
                                         (mV)      (kHz)           (deg)    PM (deg)
=========  ========  ========  ========  ========  ==============  =======  ========
tt         763       0.31      0.22      119       675 / 667       71.2     54.6
ss_cold    1109      0.66      0.74      60        660 / 654       72.0     54.3
ss_hot     416       0.15      0.23      119       696 / 684       72.6     57.0
ff_hot     436       0.57      0.14      66        697 / 690       71.5     56.5
ff_cold    1217      0.90      1.09      77        661 / 655       70.9     54.2
=========  ========  ========  ========  ========  ==============  =======  ========

The replica follower keeps 54.2 to 57.0 deg, against 57.6 deg worst before
(follower_loop, extracted core). The DC return pair's gates add about
0.5 pF at XMID, which the K replica couples to SR. From the former circuit
the pair alone takes 4.6 deg, and 0.4 pF at XMID alone takes 3.3 deg
(follower_loop, ss_cold, nominal, schematic).

The calibration still converges with the new stage. At ff_cold it ends at
code 31 after 14 cycles with a residual offset of 0.15 % FS, a total error
of 0.29 % FS and no change of code on restart (calibrate, ff_cold, nominal,
extracted core). At tt the supply current is 213 uA against 198 uA before,
the 15 uA being the DC return replica's (calibrate, tt, nominal, extracted
core). The outputs settle within 8.4 us of power-up at ss_cold, 7.6 us at
ff_cold and 4.3 us at tt (powerup, nominal, extracted core).

The figures above were taken with the former followers (W/L 16/4 and 12/2).
With the larger followers of note 26 the ``.ci/run`` of 2026-12-24 gives
0.98 / 1.15 % at ff_cold, headroom of 61.8 mV at worst (ss_cold) and a
replica follower margin of 48.2 deg at worst (ss_hot), where the larger
follower's gate adds capacitance to the replica loop (transfer and
follower_loop, nominal, extracted core).

28. Calibrate time step at the project's tolerance
==================================================

The first CI run with five corners took 1590 s for the sign-off rows alone,
because under full load a mismatch run of calibrate took about 2.5 minutes
and a nominal one about 5. At the project's reltol of 1e-4 the transient
took 11786 time points in a mismatch sample at tt, and 6095 at 1e-3. The
codes were the same and the test points and neighbour reads moved by at
most 5 uV (tt nominal, tt sample 1, extracted core), against a residual
limit of about 11 mV there. The calibrate deck now sets reltol = 1e-3 for
its own transient. Every other bench keeps 1e-4, and the calibrate bench
is listed first so that its long runs start before the short benches.

29. Follower fault no longer seen by the model's gain
=====================================================

With the DC return replica at the follower outputs, the planted fault that
draws the SA follower's source at a quarter of its width moved the model's
gain error only to 0.5 to 1.9 %, against the 3 % limit, in the first CI
run with five corners. The starved follower now lets x through to the
output, and the fit takes most of it into the feedthrough term (FEED_X of
−1.0 to −2.0 V/V against zero in the healthy part) and the y cubic term
(−9.2 V/V^4 against −0.08 at tt). The model's grid linearity moved from
0.2 to 0.9 % of FS to 1.6 to 5.8 %, over its 2 % limit at four corners
(model bench, extracted core), so the fault is now aimed at
model_grid_linearity.

30. DC return without room at fs, 1.7 V, 125 C
==============================================

At fs, 1.7 V, 125 C with low resistors and capacitors the former core gave
361.4 mV of full scale and 10.9 mV of headroom (transfer, nominal,
extracted core). The return sources XPXA and XPXB sat between the mirror
inputs PA, PB and VDD, so their whole VSD was the mirror diode's VSG. The
lvt mirror diodes of W/L 200/2 carry 4 to 8 uA there, and their VSG falls
to 126.5 mV at rest and 104.7 mV at x = y = +250 mV. The table below gives
each output-side device at that point (scratch operating point of the
transfer deck, fs, 1.7 V, 125 C, low passives, nominal, schematic core,
VOUT 362.4 mV).

==========================  ==================  ==========================
Device                      VSD − VDSAT (mV)    Note
==========================  ==================  ==========================
XPXB, DC return             10.7                VSD 104.7, VDSAT 94.0
XPOA, mirror output         143.4
XPOB, mirror output         198.7
XPCOA, output cascode       415.9
XPCOB, output cascode       746.7
XMCA, drain cascode         923.6
XNSN, XNSP, sinks           536, 899
XPT1, CMFB tail             478.8
==========================  ==================  ==========================

With so little VSD the return sources' output conductance took part of the
signal. Of the quad's 5.63 uA of difference current the mirrors received
4.52 uA and the return sources 1.11 uA (19.7 %), so full scale fell with
the mirror diode's VSG. The same pair ran at gm/I of 14.4 (12.66 uA),
which made it the largest offset sensitivity of the circuit (note 32).

31. DC return between the drain cascodes
========================================

The return now enters between two stacked drain cascodes. The lower pair
XMCA, XMCB keeps the whole drain current and its gm against the quad's
conductance, the return sources XPXA, XPXB feed the node QA, QB between
them, and the upper pair XMUA, XMUB (gate VCU, 0.2 V above VCN through XRU)
carries the remaining 30 % to the mirrors. The return sources keep about
1 V of VSD, so they run in strong inversion at L = 8 with gm/I of 6 to 7.6.
Three tries were made, counted from the first circuit with this topology.

Try 1 used return sources of W/L 28/8 against a replica diode XPR of 20/8
and an XRU of l = 35. At sf, 1.7 V, −40 C the diode's VSG reached 1.15 V,
which left the replica cascode XMCR 37 mV of VDS (scratch operating point,
nominal, schematic core). The transfer bench was not run.

Try 2 widened the return to W/L 70/8 against 50/8 (the same 1.4 ratio, 70 %
of each drain's common-mode current) and lengthened XRU to l = 40. The
diode's VSG falls so that XMCR keeps at least 89 mV above VDSAT at sf,
1.7 V, −40 C, and the upper cascodes at least 131 mV. The table gives the
transfer bench at the crossings tried (nominal, extracted core unless
marked).

=======================  =========  ============  ============  ========  ========
Crossing                 FS (mV)    Lin x (% FS)  Lin y (% FS)  HR (mV)   CM (mV)
=======================  =========  ============  ============  ========  ========
fs, 1.7 V, 125 C, low    441.9      0.28          0.21          83.6      30.8
ff_cold (schematic)      1249.6     0.94          1.14          61.9      19.8
ff, 1.7 V, −40 C, low    968.4      0.52          0.48          76.4      23.5
sf, 1.7 V, −40 C, low    913.8      0.56          0.36          37.3      13.9
sf, 1.7 V, −40 C, high   1193.6     0.71          0.80          20.2      6.0
=======================  =========  ============  ============  ========  ========

At fs, 1.7 V, 125 C the return sources keep 645 mV above VDSAT and take
0.008 uA of the 5.51 uA difference current (0.14 %), and full scale rises
from 361.4 to 441.9 mV. The ff_cold window holds (0.98 / 1.15 % and
61.8 mV before). The headroom at sf, 1.7 V, −40 C is the load's CMFB tails
(20.2 mV there, note 33), every core device keeps at least 89 mV. The
bandwidth at fs, 1.7 V, 125 C, low passives is 686.6 kHz in x and
650.7 kHz in y (bandwidth, fs_low_hot, nominal).

The common-mode error at rest grew from 14.3 to 30.8 mV at fs, 1.7 V,
125 C. XMCA now works at 0.2 V of VDS while the K replica cascode XMCK and
the return replica cascode XMCR keep theirs near 1 V and 0.7 V, and the
drain level DA sits 9 mV below KD and 7 mV below RR (scratch operating
point, schematic core). The quad then carries 5 % less than the K replica
says and the return takes 72.5 % instead of 70 %, so the mirrors deliver
15 % less DC current than the sinks copied from the K replica expect.
L = 1 for the whole cascode family moved DA against KD only from 9 to
7.4 mV, and cascoding the replicas the same way leaves no room under the
replica diode at sf, 1.7 V, −40 C, so the error is kept. It stays within
the 20 to 30 mV at rest seen at the sign-off corners before.

32. Offset split by device
==========================

``make offset-split`` moves the threshold of one transistor at a time by
+1 mV (BSIM4 ``delvto``) in the calibration state (x = y = 0, reset code)
and records the change of V(OUTP) − V(OUTN), at tt, 1.8 V, −40 C and
125 C with nominal devices and the schematic core. The table gives the
larger devices of each pair for the former return (the core of commit
8dd1f77) and the present one (commit 4ab2894), in mV at the output per mV
of threshold, from runs of 2026-12-25. The sign of the
partner device is opposite, and every device not listed moves the output
by less than 0.25 mV/mV.

========================  ==============  ==============  ==============  ==============
Device                    former −40 C    former 125 C    present −40 C   present 125 C
========================  ==============  ==============  ==============  ==============
XPXB, DC return           +28.51          +17.40          +9.16           +6.21
XNSP, sink                +19.59          +11.86          +18.55          +10.95
XPOB, mirror output       −12.72          −7.94           −11.96          −7.27
XPB, mirror diode         +12.12          +7.43           +11.69          +7.08
XMCB, drain cascode       +7.95           +4.83           +8.32           +5.10
XM2A, quad half           +1.81           +1.14           +1.76           +1.11
XPCOB, output cascode     −0.25           −0.10           −0.22           −0.09
XMUB, upper cascode       ..              ..              +0.21           +0.14
========================  ==============  ==============  ==============  ==============

For the pfet_01v8_lvt devices a threshold step moves the output less than
the same step at the gate, because the kit's model does not shift the
whole gate drive with ``delvto``. A 1 mV source in series with the gate
gave −30.67 and −18.69 mV/mV for the former XPXB (the same figures as the
design review) and −12.03 mV/mV for the present one at −40 C. The nfet
figures agree within 1 %. The split is per mV of threshold, which is what
mismatch and drift move, and the return sources now fall below the sinks,
the mirror devices and their own former figure by a factor of 3.1 (−40 C)
and 2.8 (125 C). The ratio of the −40 C to the 125 C figure is 1.6 to 1.7
for every device, so the untrimmed offset's temperature law is now set by
the sinks and mirrors together, not by the return alone.

33. CMFB tails short of VSD at sf, 1.7 V, −40 C
===============================================

At the crossing sf_low_cold the CMFB pair (pfet_01v8_lvt, W/L 60/1) needed
0.80 V of VSG, because the lvt threshold is highest there, so the common
source S1 sat at 1.600 V and the tails XPT1 and XPT2 kept only 19.6 mV
above VDSAT against the 50 mV limit.

The pair is now W/L 120/0.5, the same gate area, so its matching and its
load on VMID and VOCM are unchanged. It needs 0.70 V of VSG at
sf_low_cold, S1 falls to 1.488 V and the tails keep 132 mV (173 mV at
ss_cold). The tails and their copy of the K replica are unchanged. Other
pairs were tried in scratch copies of the same deck. A body tied to S1 in
its own n-well gave the tails 44 mV at W/L 60/1 and 83 mV at 120/1, and
W/L 240/1 gave 80 mV with four times the gate capacitance.

The bench figures before and after the change are given below (signoff sim
with --schematic, nominal devices, runs/recorded.toml for the crossings and
signoff/whamult.toml for the others), with the former DC return of note 30
in the core. Headroom is the transfer bench's
minimum over all devices, which after the change is set by the output
cascode XPCOA (96.4 mV at sf_low_cold).

===========  =======  ========  ========  ========  ============  =======
Corner       Pair     Headroom  CM error  FS        Linearity     CMFB PM
                      (mV)      (mV)      (mV)      x / y (% FS)  (deg)
===========  =======  ========  ========  ========  ============  =======
sf_low_cold  60/1     19.6      8.9       1173.7    0.83 / 0.87   73.2
sf_low_cold  120/0.5  96.4      13.0      1172.4    0.86 / 0.91   72.9
ss_cold      60/1     62.3      9.1       1116.6    0.71 / 0.78
ss_cold      120/0.5  91.8      13.0      1116.2    0.72 / 0.79
ff_cold      60/1     70.5      15.7      1225.2    0.99 / 1.16
ff_cold      120/0.5  72.0      15.8      1225.0    1.00 / 1.17
tt           60/1     119.8     18.4      765.8     0.33 / 0.23
tt           120/0.5  119.8     17.7      765.7     0.33 / 0.23
ff_low_hot   60/1     68.6      19.6      511.9     0.54 / 0.21
ff_low_hot   120/0.5  68.6      18.6      511.9     0.54 / 0.21
ff_hot       60/1                                                 71.4
ff_hot       120/0.5                                              70.6
ss_hot       60/1                                                 72.7
ss_hot       120/0.5                                              71.6
===========  =======  ========  ========  ========  ============  =======

With their VSD back, the tails carry their full copy of the replica
current (16.5 uA against 14.8 uA each at sf_low_cold). The pair must then
steer the extra current into the dummy diode, so the output common mode at
the quadrant points falls from 8.9 mV above VOCM to 3.9 mV below it. The
bottom of the swing falls with it (0.214 to 0.202 V), which costs up to
0.04 % FS of linearity and 1.3 mV of full scale at sf_low_cold. In a
scratch copy with XP2's gate held 12.8 mV above VOCM, the new pair gives
0.83 / 0.88 % and 1173.7 mV again, so the loss comes from the common-mode
level and not from the pair itself. The CMFB loop gains 2.7 dB and its
crossover moves from 4.1 to 5.7 MHz at sf_low_cold, for at most 1.1 deg
of margin.

34. Restart miss in one of 50 samples
=====================================

In ``make offset-sigma`` at ss_cold, sample 37 ended its first calibration
at 011011 and its restart at 100000. The output had settled (30 mV at code
100000, against 0.58 % of FS a step) and the comparator decided high on
the falling edge of CLK, as in the first search. On the next rising edge
the SR latch of whamult_latch lost its state: the transient took one step
of 2.1 ns across the precharge, and the solution at its end had Q low with
both latch inputs high. The logic read COMP low on that edge and kept the
MSB. The same deck with a maximum step of 1 ns keeps Q high through the
precharge and ends both calibrations at 011011, so the latch is sound and
the miss belongs to the bench's step control. The calibrate bench is left
as it is for now, because a 1 ns step over the whole transient takes four
times as long, and the miss stays listed in signoff/pending.

The ``.ci/run`` of 2026-12-25 (commit 5eb5e28) missed the same row at
ff_cold, sample 1, by 1 LSB: the first search ended at 100000 and the
restart at 011111. There the static null lies between 100000 (−4.8 mV)
and 100001 (+2.8 mV), and the restart's MSB decision follows the
full-scale test point (+1.25 V at ff_cold) by 2.5 us, so an output still
5 mV from its final value at that decision is enough. The settling of the
output after the restart, with the slower VBPR node of the present return
as the first suspect, has not been analysed yet (see note 35).

35. Restart tie after the full-scale point
==========================================

A scratch copy of the ff_cold, sample 1 deck that saves the core's internal
nodes shows that VBPR, QA and QB settle within 2 us of CAL rising and are
not the cause. With CAL high and the code at 100000 the output settles to
−0.73 mV, and the comparator's threshold lies within 50 uV of it: the first
search saw −0.73 mV at its MSB decision and kept the bit, the restart saw
−0.68 mV and cleared it. The restart's MSB decision came 3 us after CAL
rose from the +1.26 V full-scale point, and the output pole (about 0.3 us
at ff_cold with the high capacitors) leaves 1.26 V · exp(−10), about
50 uV, of that step. Any finite settling loses such a tie now and then, so
the remedy is to make the tail small against the ties that the samples can
produce.

The logic now waits two rising edges after the release before the first
trial is judged, so the decisions fall on edges 4, 6 … 14 and the code is
latched on edge 15. The MSB decision then comes 4 us after CAL rises, and
the tail falls to about 2 uV at ff_cold and 5 uV with a 320 ns pole. The
latency is 15 cycles against the limit of 16. The same sample then ends
both calibrations at 100000, and sample 2 at 100011 (calibrate, ff_cold,
2 samples, extracted core). The logic bench, the reset test and the
last-bit fault follow the new edge numbers, and the calibrate and
live-input benches hold their inputs and clock one cycle longer.
``make live-input`` still returns the quiet code in every case at tt and
ss_cold, and ``make offset-sigma`` changes no code on restart in any of its
100 samples. The calibrate runs of ``make crossings`` were not run again
with the new logic, so their recorded figures are those of the 14-cycle
search.

36. CI run time
===============

The ``.ci/run`` of 2026-12-25 on commit 1fa8ef8 ended SIGNOFF PASS on both
configurations but took 3193 s on 8 cores, against a budget of 25 minutes.
The spec group took 2392 s and the faults group 744 s. Summed over their
runs, the benches of the spec group took (run folder times, same run):

==============  =====  ==========  ===========
Bench           Runs   Total (s)   Longest (s)
==============  =====  ==========  ===========
calibrate       45     11789       554
transfer        5      2702        641
powerup         5      1384        312
trim_sweep      5      701         185
model           5      1367        363
three loops     15     270         33
==============  =====  ==========  ===========

About 18200 s of simulation on 8 cores cannot end in 25 minutes. The
calibrate bench holds two thirds of it, and 40 of its 45 runs are the
mismatch samples that the rows with 8 samples at five corners ask for.

A mismatch run simulates 65.5 us. In the ff_cold, sample 1 deck it took
6418 time points before the extra settling cycle. Each clock edge during a
search costs about 60 points, most of them in the StrongARM latch's
regeneration, against about 20 for an edge outside the searches, so the two
searches hold about two thirds of the points. The netlist holds 617
transistors, 301 of them in the trim DAC, whose units are separate
instances so that each draws its own mismatch. The device evaluations take
two thirds of the run time, about 2.6 ms an iteration at 6.2 iterations a
point. A run alone on the machine takes about 215 s, and about 1.4 times as
long with eight runs at once. Neither trapezoidal against Gear integration
(12 % faster, with more points) nor the KLU solver (far slower through the
supply ramp) changes this much.

The DC benches are slow for another reason. Every point of the transfer
sweeps falls back to dynamic gmin stepping and takes 1.5 to 2 s. The decks
run in ngspice's HSPICE compatibility mode (ngbehavior=hsa, as signoff sets
it), in which a DC sweep solves every point from scratch rather than from
the previous point, and the operating point from scratch fails within the
100 iterations of itl1. An 11-point sweep of x at y = 0.25 V takes 4443
Newton iterations in that mode and 679 without it, where gmin stepping is
needed at the first point only, with the same outputs to within 2 uV
(scratch runs at tt on the extracted core). The mode is the sign-off's
setting for every deck, so the benches keep it. From scratch,
the operating point at x = 0.1 V, y = 0.25 V converges when the return
diode XPR is a regular-VT device or carries no junction areas, and fails
when it is the lvt device with its drawn junctions, at any length from 4
to 8 um. Node sets at the rest point's voltages remove the gmin stepping
at rest but slow the points near full scale. The model fits and
trim_sweep pay the same cost.

No bench was shortened. The runs were made cheaper where the bench itself
cost time, and each change was checked against the bench it replaced
(scratch decks and single-corner runs on the extracted core; counts are
Newton iterations and time points of one run alone).

- The calibrate bench drove CLK with 5 ns edges and the logic's outputs
  with 2 ns edges. The routed logic gives 0.05 to 0.1 ns at its CLK pin
  (a sky130_fd_sc_hd__buf_2 drives it in the constraints) and 0.33 ns at
  CAL into 20 fF at the slow corner, so the bench now uses 0.2 and 0.3 ns.
  A slow edge held the latch's input inverter and the DAC's steering
  switches in their high-gain region for tens of short steps. Over the
  first 27 us of the ff_cold, sample 2 deck the iterations fell from 22916
  to 13205.
- The charge tolerance of the step control is 1e-13 C in calibrate, ten
  times ngspice's default, so the fF nodes of the latch and the switches no
  longer set the step after every edge. Over the same 27 us the time points
  fell from 3608 to 1933. With both changes the whole deck took 24081
  iterations and 4452 points against 50623 and 8365, and 97 s against
  143 s. The ss_hot runs (nominal and 8 samples) kept every code, and every
  test point and neighbour moved by 2 uV at most. At 1e-12 C, 7 of the 8
  ss_hot samples stopped with "time reversal in Icarus Shim VPI" and one
  code changed, so 1e-13 C is kept with that margin only.
- The gated clock was a pulse source times a gate, and the pulse source
  set a breakpoint at each of its edges through the holds, each followed by
  a dozen short steps. The clock is now a set of pulse trains with a count.
  Mismatch runs also stop it through their test points, from a cycle after
  the first code is latched until 2 us before the second release, and the
  nominal run at each corner keeps it running there. The tt runs (nominal
  and 8 samples) kept every code and moved every point by 1.5 uV at most,
  and at ff_cold (nominal and 8 samples) every code held and the largest
  change was 1 uV at x = 0, y = +250 mV, the running clock's share.
  The ff_cold, sample 2 deck now takes 21366 iterations and 3484 points,
  87 s alone.
- powerup ran every record at a 10 ns step limit, because its EN records
  start on the latch's unstable balance point (CLK low, equal inputs),
  where the trapezoidal rule holds it at longer steps: with 50 ns the
  record read 18.4 uA of standby current at tt against 9 nA. The settling
  records now hold CLK high, the latch in reset, and run at 50 ns. Their
  settling times moved by 61 ns at most (EN restart, ff_hot), the slower
  with CLK high. The standby current comes from a record of its own with
  CLK low and 10 ns steps, 9.04 nA at tt against 9.06 nA.
- The DC benches (transfer, trim_sweep and the model's transistor runs) go
  straight to gmin stepping at every point (noopiter), since Newton from
  scratch does not converge even in 2000 iterations, and factor with KLU.
  The 11-point sweep above took 3118 iterations and 9.9 s against 4443 and
  17.1 s, with the same printed outputs. The transfer run at tt gave the same figures,
  with every sweep point within 1 nV.
- The model's transistor runs are eleven decks of 16 to 18 points (two fit
  lines each, the held-out lines in two, the output pole with the second,
  and the trim sweep in four) that run at once, because every DC point is
  solved from scratch anyway. The model run at tt wrote the same files,
  byte for byte, in 39 s against 244 s in the .ci/run of commit 691360a.

Other settings were tried and left out. Restoring trtol to 7 (ngspice
lowers it to 1 in any deck with XSPICE devices) stopped 4 of 8 ss_hot
samples with the same time reversal. Device bypass moved the untrimmed
offset by 230 uV. Gear integration took as long as the trapezoidal rule.
A larger gmin (1e-10) lets Newton converge from scratch but moves the
output by 200 uV. The transfer sweeps keep their 10 mV step, because every
other point alone reads the linearity about 6 % lower, which would judge
the row less strictly.

The ``.ci/run`` of 2026-12-25 on commit 2b710b2, on a fresh clone with an
empty HOME, ended SIGNOFF PASS on both configurations in 1364 s on 8 cores
(spec group 1104 s, faults group 220 s), within the 25-minute budget.
Against the .ci/run of commit 691360a (the same circuits), every one of
the 45 calibrate runs ended on the same codes. Every test point after
calibration agreed to within 1.2 uV, apart from the six-digit rounding
(10 uV) of the full-scale and quadrant points, and every neighbour to
within 1 uV. The untrimmed offset, read 50 ns before the release while the
output still settles from power-up, moved by up to 17 uV (ff_cold,
sample 8, of 41 mV). The DC benches agreed to within 1e-7 of each figure. The benches took (run folder times, the model's the wall time of
its eleven decks):

==============  =====  ==========  ===========
Bench           Runs   Total (s)   Longest (s)
==============  =====  ==========  ===========
calibrate       45     4466        322
transfer        5      1370        471
powerup         5      1295        290
trim_sweep      5      375         107
model           5      444         116
three loops     15     240         33
==============  =====  ==========  ===========

A second ``.ci/run``, on a fresh clone of commit 2059a06 with the same
benches, ended SIGNOFF PASS in 1074 s (spec 868 s, faults 171 s), and every
bench took about a fifth less time than above, so the machine's own speed
moves the total by that much. The margin is therefore between 2 and 7
minutes. The faults group is set by the follower fault, whose model runs
signoff starts two corners at a time.

37. Offset drift after a change of temperature
==============================================

The drift bench (benches/drift.sp) finds the best code at −40 C with the
search of the logic, one operating point a trial, and holds it at 125 C,
then does the same from 125 C to −40 C and from 27 C to both ends, all in
one deck, so each mismatch sample keeps its draw. At 125 C and 27 C the
search starts from the −40 C code and steps toward the null, since the code
moves by a step at most. That takes 15 operating points a run against 26
for three full searches, with the same codes in every sample of tt (drift
bench, 8 samples, extracted core), because the CI time of the first cut
was over budget (design note 38). With the former trim, a
current-steering DAC into the outputs whose unit was I_K/480, a code found
at −40 C left up to 1.19 % of FS at 125 C (drift bench, 8 samples a corner,
extracted core, commit 1ee8efd). The worst samples are given below in % of
FS at the temperature of use.

=========  ===================  ===================
Corner     −40 → 125 C          125 → −40 C
=========  ===================  ===================
tt         1.19 (sample 8)      0.38 (sample 2)
ss_cold    1.09 (sample 8)      0.57 (sample 2)
ss_hot     0.89 (sample 8)      0.51 (sample 8)
ff_hot     0.48 (sample 8)      0.66 (sample 8)
ff_cold    0.64 (sample 2)      0.81 (sample 8)
=========  ===================  ===================

Sample 8 at tt needs code 38 at −40 C and code 37 at 125 C. Its untrimmed
offset is six steps at both ends, but the step moved by a different factor
than the offset. The table gives the larger device of each pair from the
offset split (``make offset-split``, tt, 1.8 V, nominal, schematic core, runs
of 2026-12-25), with the sigma of each device's threshold from the kit's
mismatch coefficient (A_VT/sqrt(2WL)) and its share of the offset in steps
per sigma at each end. The former step was 5.995 mV at −40 C and 4.397 mV at
125 C at the output (drift bench, tt, nominal).

======================  ==========  ==============  =====  ===============  ==================
Device                  Sigma (mV)  mV/mV −40/125   Ratio  Steps −40/125    Drift (steps/sigma)
======================  ==========  ==============  =====  ===============  ==================
XNSP, sink              0.37        18.55 / 10.95   1.69   1.14 / 0.92      0.22
XMCB, drain cascode     0.87        8.32 / 5.10     1.63   1.21 / 1.01      0.20
XPOB, mirror output     0.39        11.96 / 7.27    1.65   0.77 / 0.64      0.13
XPB, mirror diode       0.39        11.69 / 7.08    1.65   0.75 / 0.62      0.13
XPXB, DC return         0.33        9.16 / 6.21     1.47   0.50 / 0.46      0.04
XM2A, quad half         0.74        1.76 / 1.11     1.59   0.22 / 0.19      0.03
======================  ==========  ==============  =====  ===============  ==================

Summed over every device of the core and the load, the offset is 2.95 steps
(one sigma) at −40 C and 2.45 at 125 C, and the code moves by 0.51 steps
(one sigma) between the two. Every large share is a threshold mismatch that
reaches the output through a transconductance: the sinks' and the mirrors'
in weak and moderate inversion, and the quad's drain conductance behind the
drain cascodes. Their sensitivities fall by 1.63 to 1.69 from −40 to 125 C.
The former unit fell by only 1.36, because I_K = K(Vov − VDS0/2)VDS0 keeps
part of its current as the quad's overdrive grows with the falling
threshold. The dominant share therefore scales with the transconductance of
the sinks and mirrors, which is their standing current over the slope
factor times U_T, and not with I_K.

The trim now acts as a threshold. The DAC's units steer into the gates of
the output sinks, each of which is fed from the common-mode node NG through
its own res_high_po of about 3.7 kΩ, so one step moves the two sink gates
apart by twice 0.16 mV. The unit is IBIAS/240 (41.7 nA), copied from the
VBP diode of the bias cell, so the step is IBIAS times the kit's poly
(within 9 % from −40 to 125 C) times the sinks' transconductance. At tt the
step falls by 1.66 from −40 to 125 C (6.18 and 3.73 mV), against the
devices' 1.63 to 1.69, and the same sum gives 0.10 steps (one sigma) of
code movement. Most of what is left comes from the DC return pair, whose
strong inversion gives it a ratio of 1.47. Eight return copies from the
DAC's divider take half of the DAC's 64.5 units from each sink gate to VSS,
so only the steered difference flows in the gate resistors and the CMFB pair
keeps its balance (8.8 against 10.3 µA in XP2 at tt, 2.3 µA without the
return). The VBPD slew device XNB is resized to keep its 42 µA with the
larger reference.

A first cut copied all of IBIAS (unit 83 nA) into 2.7 kΩ gate resistors and
gave steps of 0.73 to 0.95 % of FS over the corners (trim_sweep, nominal),
too coarse for the residual row. The present values give the steps below
(trim_sweep, nominal, extracted core, scratch runs of 2026-12-25), against
the former ones of the .ci/run of commit 2b710b2.

=========  ==============  ===========
Corner     Former (% FS)   Now (% FS)
=========  ==============  ===========
tt         0.65            0.62
ss_cold    0.57            0.64
ss_hot     0.77            0.52
ff_hot     0.80            0.59
ff_cold    0.57            0.72
=========  ==============  ===========

With the new trim the worst drift of 8 samples is 0.43 / 0.48 % of FS at tt
(−40 → 125 C and back), 0.35 / 0.33 % at ss_cold, 0.33 / 0.25 % at ss_hot,
0.31 / 0.27 % at ff_hot and 0.51 / 0.40 % at ff_cold (drift
bench, extracted core, scratch runs of 2026-12-25, with the CMFB diodes and
loads of the former circuit, which the next paragraph changes). The code moves by one
step at most, and only where the null lies near the middle of two codes.
In the .ci/run of commit 2c1b7ba, three of the 40 drift runs (ff_cold
samples 2 and 4, ff_hot sample 1) solved one operating point at 125 C only
through ngspice's transient fallback, after gmin and source stepping
failed. Each such point lies on the straight line of its neighbouring codes
to within 0.1 mV, and each hold repeats its search point exactly.
The calibrate bench at tt (nominal, extracted core) gives code 31, a
residual of 0.16 % of FS and 237.7 µA of supply current against 232.3 µA
before. The CMFB phase margin at tt falls from 71.0 to 66.1 deg, because
the gate resistors and the DAC's switch capacitance add a pole in the loop.

The outputs no longer carry the DAC's current (about 2 µA at tt), so the
sinks carry that much less, the CMFB pair moved further from balance (XP2
8.8 µA against 10.3 µA before) and the output common mode sat 40 mV below
VOCM at tt (transfer, tt, nominal, extracted core). The CMFB diodes XND1 and
XND2 are now W/L 90/2 instead of 80/2, which puts the pair back near its
former split and the common-mode error at 29 mV. The sinks' smaller
standing current also lowers their output conductance, so full scale rose:
the transfer bench at the 40 crossings gave 1272.7 mV and 50.9 mV of
headroom at ff, 1.7 V, −40 C, high passives, against 1249.6 mV and 61.7 mV
before. The loads are now l = 204 instead of 208 (97 kΩ at tt), which
brings that crossing back to 1255.0 mV and 59.7 mV, and full scale at its
lowest crossing (ss, 1.7 V, 125 C, low passives) to 418.1 mV against
422.7 mV before (``make crossings``, transfer part, extracted core,
2026-12-25).

38. Calibration logic outgrowing its die
========================================

RECAL adds a 20-bit interval counter to the logic (RECAL_INTERVAL = 2^20),
which grows from 18 to 38 flip-flops and from 965 to 2092 µm² of placed
cells. At the flow's placement density of 0.45 the cells no longer fit the
60 × 60 µm core of the former 80 × 80 µm die, so the die is now
100 × 100 µm with an 80 × 80 µm core (33 % utilisation). The search starts
from the count alone and RECAL reaches only the counter, so a RECAL edge
near a clock edge can move one interval by a cycle but never start half a
search. The cosim wrapper of the transistor benches sets the interval to
64 cycles, because a transistor run cannot reach 2^20. With 256 cycles the
nominal calibrate run grew from about 100 to 374 us of simulated time, the
longest nominal run of the .ci/run to 608 s, and the whole .ci/run of
commit 2c1b7ba to 1966 s on 8 cores (SIGNOFF PASS on both configurations),
over the 25-minute budget. With 64 cycles the RECAL search adds about 82 us
to the nominal run, in which CAL is low and the clock runs with the
comparator idle until the search starts.

The .ci/run of 2026-12-25 on commit e8a464a, with the interval at 64 cycles
and the drift bench at 15 operating points a run, ended SIGNOFF PASS on both
configurations in 1915 s on 8 cores (spec 1289 s, faults 589 s), still over
the 25-minute budget. The spec group kept all 8 cores busy to its end, with
4847 s of simulation in calibrate, 1428 s in transfer, 1104 s in powerup,
858 s in drift and 559 s in trim_sweep (run folder times). In the faults
group the model bench of the follower fault (a follower source at a
quarter of its width) ran one trim-sweep deck at ff_hot for about ten
minutes, because most of its operating points failed gmin and source
stepping and were solved by ngspice's transient fallback. With the trim
into the outputs the same fault took 171 to 220 s for the whole group. The
three drift runs of the same .ci/run that met the fallback (note 37) point
to the same weakness of the operating point from scratch with the trim at
the sink gates. Note 39 removes the fallback.

39. Operating points through the transient fallback
===================================================

With the trim at the sink gates, gmin and source stepping failed at some
operating points of the decks that set ``.option klu noopiter``, and ngspice
solved them by its transient fallback: two trim codes of trim_sweep at
ff_hot, drift at ff_cold sample 4 and ff_hot sample 1, most decks of the
model bench at ff_hot, and most codes of the follower fault's model trim
sweep at ff_hot (note 38). The same points converge by gmin stepping when
the matrix is factored by Sparse, so those three decks now set
``.option noopiter`` alone. transfer, which met no fallback, keeps KLU.

The figures were compared before and after in scratch runs of 2026-12-26
(extracted core). trim_sweep at ff_hot prints the same figures, with every
output within 0.4 µV, in 32 s against 44 s. drift prints the same figures at
five corners and 8 samples (full scale within 4 µV), in 568 against 427
CPU-s. The model bench is unchanged at four corners. At ff_hot the points
that had fallen back were a few microvolts off, so the nominal feedthrough
terms fall from 8e-7 to 2e-10, C3x moves from −0.058 to −0.059, Cxy from
−3.06 to −3.04 and THD from −68.46 to −68.45 dBc, in half the CPU time.

The .ci/run of 2026-12-26 on commit cf3f404 ended SIGNOFF PASS on both
configurations with no fallback note, in 1100 s of wall time and 8120 s of
CPU time on 8 cores (spec 837 s, faults 231 s). The run of the commit
before, on the same machine, took 1259 s and 8203 s (spec 809 s, faults
417 s).
