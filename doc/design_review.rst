..
   ---------------------------------------------------------------------------
   design_review.rst  plan review findings and where their tests stand
   ---------------------------------------------------------------------------

=====================
whamult design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. The table below keeps each
finding with its failing case, severity, fix, the test or run that covers it
and where that test stands. Figures are from the schematic, from the
``signoff run`` of signoff/whamult.toml recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 22 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A plain follower sink also carries the quad pair's current, so one
       follower cuts off near 100 mV of y at ss_cold and Af falls to
       0.4 to 0.65.
     - blocks linearity_y, function, fullscale
     - Flipped voltage followers in nfet_01v8_lvt, shunt nfet_01v8 W/L 30/1
       sized for about 70 uA.
     - transfer prints af_min and follower_min_ua at every corner;
       linearity_y; follower_stability.
     - Af 0.82 to 0.84 and follower current 10.5 to 11.4 uA at the four
       corners (the level shift of design note 10 takes about 3.5 uA);
       follower margin 57.6 deg worst, the replica follower at ss_cold.
       linearity_y met at the four corners.
   * - R2
     - pfet_01v8 \|VT\| of 1.05 to 1.18 V puts a plain mirror input below the
       drains, so the cascodes leave saturation.
     - blocks fullscale at ss_hot, linearity at ss_cold
     - pfet_01v8_lvt mirrors with wide-swing cascodes.
     - transfer prints headroom_min_mv, the smallest VDS - VDSAT of the
       cascodes, mirror outputs and sinks at the four quadrant points; the
       crossing runs.
     - Met at the four corners: the project row headroom holds 50 mV with
       the tails, followers and DC return sources counted (51 mV worst, ff_hot).
       Missed at the ff_low_cold crossing (17 mV), listed in
       signoff/pending.
   * - R3
     - The full-scale window does not close: FS spans 3.2 to 1 over the
       corners, and raising R loses the bandwidth at ss_cold.
     - blocks fullscale or bandwidth
     - R = 100 kOhm, FVF and near-weak-inversion cascodes; the quad was
       widened to W/L 7/8 because Af·Lc came out at 0.62.
     - fullscale at ss_hot, bandwidth at every corner, linearity at ss_cold,
       transfer prints out_max_v and out_min_v.
     - fullscale met (410 mV worst, ss_hot), bandwidth met on the extracted
       core (README). The full-scale spread stays, so the ff_low_cold
       crossing misses linearity (section 5, G1).
   * - R4
     - Calibrating on internal copies of the common modes moves the trimmed
       offset by 1.0 to 1.3 % of FS at the corners.
     - blocks residual_offset at the corners
     - Shunt gates tie each side to a res_high_po averager across its own
       pins during CAL; VCN follows the y averager through a follower
       replica.
     - calibrate at every corner with the pins at the datasheet values; a
       run calibrating with a live 50 Hz sine; a run stepping the pin common
       modes by 30 mV.
     - residual_offset met (README). ``make live-input`` returns the quiet
       code with the inputs at the four quadrant points and with a 100 kHz
       sine, and ``make cm-step`` moves the residual by 0.028 % of FS at
       most (doc/recorded_runs.rst).
   * - R5
     - A decision 400 ns after the code change leaves 2.3 to 4.5 LSB of the
       previous step, which a binary search cannot undo.
     - blocks residual_offset and restart
     - Two clock cycles a bit after two settling cycles, 15 cycles in all
       (design note 35).
     - calibrate prints trim_code beside static_code from a static sweep of
       every code (project row search_static, at most 1 LSB); cal_latency;
       a logic bench with a 320 ns pole.
     - search_static met (1 LSB worst, 0 in most samples); cal_latency 15
       (.ci/run of 2026-12-25 on commit 1fa8ef8).
       The logic bench (tb/whamult_cal_tb.sv) sweeps the untrimmed offset
       in quarter steps over the DAC range and two steps past each end
       through the model with a 320 ns pole, and restarts by RST_N and EN:
       logic_bench met with no failure.
   * - R6
     - A DAC range of ±10 % of FS is about one sigma of the untrimmed
       offset.
     - blocks residual_offset
     - Range about ±20 % of FS (63 units of I_K/480, a step of 0.62 to
       0.89 % of FS), mirrors of 400 um2; the DC return leaves the mirrors
       and sinks a quarter of the standing current.
     - calibrate prints trim_code; project row trim_code_inside fails
       000000 and 111111; a 50-sample make target.
     - trim_code_inside met (README). ``make offset-sigma`` (50 samples at
       ff_hot) is in doc/recorded_runs.rst.
   * - R7
     - Releasing RST_N at the end of the supply ramp decides the MSB before
       the output has settled; a short reset after a full-scale point
       leaves a tail; EN had no effect on the logic.
     - blocks residual_offset at start-up; restart flaky
     - RST_N held low for the settling time that powerup measures; EN low
       holds the logic in reset. Two settling cycles after the release,
       since one left about 50 uV of the full-scale step at ff_cold, enough
       to flip a tie (design note 35).
     - calibrate starts from a supply ramp with RST_N released 10 us after
       it, and restarts by a short reset after the full-scale point;
       restart and restart_mismatch.
     - Met: restart change 0 LSB at every corner and sample (.ci/run of
       2026-12-25 on commit 1fa8ef8). Power-up
       settling rose to 8.6 us (ss_cold, after EN) because the DAC's VBPD
       node now carries the gates of 63 large units (design note 14).
   * - R8
     - A fault aimed at a mismatch row reruns 32 calibrations.
     - breaks the 30-minute CI aim
     - Faults aim at rows without samples.
     - the total time printed at the end of .ci/run.
     - The planted faults aim at function_typical (comparator inputs
       swapped), lvs of the drawn core (dummy gates on signal nets),
       model_grid_linearity (a follower source at a quarter of its width) and
       logic_bench (the last decision on the wrong comparator sense). The
       time of .ci/run is in the README.
   * - R9
     - The model had no dynamics, so the model's calibration records could
       not see settling.
     - degrades margin
     - The model takes the output pole and the DAC step of its corner.
     - the logic bench of R5.
     - model/whamult.sv takes TAU_NS from an AC run and DAC_STEP and
       DAC_HALF from the static trim sweep of its corner (model bench); the
       logic bench and the model's residual sweep run through that pole.
       Met.

2. Cases from the second review
===============================

Three further cases were found by reading the plan. Each held for the plan
as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Case
     - Fix
     - Status
   * - C1
     - Taking EN low and high again resets the logic and powers the bias
       down. The search starts at once while the bias settles, and a wrong
       MSB cannot be recovered.
     - The datasheet holds RST_N low for 10 us after every rising edge of
       EN. powerup measures settling from the rising edge of EN with VDD up,
       and calibrate makes a third calibration after an EN restart.
     - Fixed: settling after EN is 3.8 us worst (ss_cold); the third code
       equals the first at every corner and sample.
   * - C2
     - A DAC unit biased from IBIAS follows IBIAS while K moves from 206 to
       78 uA/V2, so no single setting covers both ends of the temperature
       range.
     - A replica of one quad device in whamult_core, at the quad's gate
       (XMID from the calibration switch), source and drain levels, sets
       VBPT, from which the DAC cell derives its unit.
     - Fixed, with a residual spread of the step over the corners (F2 of
       section 4).
   * - C3
     - With VDSAT of 0.1 V in the mirrors and sinks, their mismatch is 7.9 %
       of FS at ss_cold, so ±20 % covers only 2.5 sigma.
     - Size the mirrors and sinks for 5.7 % of FS at ss_cold.
     - Did not hold for the circuit as built: ``make offset-sigma`` (50
       samples at ss_cold, schematic) gives an untrimmed RMS of 4.56 % FS,
       under the 5.7 % asked for, with the mirrors and sinks at the plan's
       size. The same run found the x feedthrough case of design note 9.

3. Changes to the plan since the review
=======================================

The ports below differ from the plan. They were reviewed with the output
stage of section 5 (section 6).

=====================  ==================================================
Cell                   Change
=====================  ==================================================
whamult_core           adds XMID in and VBPT out (K replica); drops VBPD
whamult_load           takes VBPT in place of VBN for its CMFB tails
whamult_cal_switch     adds XMID out, the x averager mid-point
whamult_bias           no longer makes a DAC reference
whamult_trim_dac       takes VBPT and CAL; holds its own reference
=====================  ==================================================

4. Findings of the second review
================================

The second review read the circuit as first built and found the output
window and the residual budget short at the corners. The table gives each
finding with its fix, the run that covers it and where it stands. Figures are
from the runs named, with the core extracted unless the entry says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 20 20

   * - #
     - Failing case
     - Fix
     - Test or run
     - Status
   * - F1
     - The search ends one code below the crossing, so the residual spends
       up to a whole step.
     - A half-weight unit in the DAC goes to OUTN while CAL is high and to
       OUTP after it, which centres the end point.
     - calibrate prints residual_steps; residual_offset at every corner and
       sample; ``make offset-sigma``.
     - Fixed: residual_steps −0.24 to −0.25 in the nominal runs (schematic);
       residual figures in the README.
   * - F2
     - The step runs 0.58 to 1.08 % of FS over the corners.
     - The unit is I_K/480, copied from the K replica by identical devices
       and instance counts, so unit over replica holds within ±3 %.
     - calibrate prints dac_step_pct.
     - Partly fixed: 0.62 % at ss_cold, 0.68 % at tt, 0.81 % at ss_hot and
       0.89 % at ff_hot (nominal, schematic). Full scale itself falls against
       the replica current at 125 C, because the replica current follows
       K·(Vov − VDS0/2)·VDS0 and not K alone. Listed in signoff/pending.
   * - F3
     - The MSB carry of 32 single units against 31 spreads the MSB step
       from 0.49 to 1.61 % of FS.
     - Bits 5 and 4 drive three unary segments of 16 units; each unit is a
       stack of three pfet_01v8 W/L 1.5/20 (0.6 % current sigma).
     - calibrate prints dac_step_max_pct; the project's stretch row
       dac_step_largest; ``make offset-sigma`` at ff_hot.
     - Fixed: see the largest step of the 50-sample run in the README.
   * - F4
     - The CMFB tails sit in triode at ss_cold and the output common mode
       sits 87 mV high.
     - Tails at half the current density of a wider K replica diode, an
       undegenerated pair, and the quad's DC current returned to the mirror
       inputs (design notes 10 and 12).
     - transfer prints cm_error_mv (rest and quadrant points) and counts the
       tails in headroom_min_mv.
     - Fixed: common-mode error 13 mV or less at the quadrant points and 20
       to 30 mV below VOCM at rest; headroom of the tails above 50 mV.
   * - F5
     - The outputs swing 0.42 to 1.43 V at ss_cold with the mirrors at the
       edge of saturation.
     - DC return to the mirror inputs, long sinks, wide output cascodes and
       a cascode bias from a replica (design note 10).
     - linearity_x, linearity_y, the project row headroom (50 mV).
     - Fixed at the four corners (linearity 1.90 % worst). The crossing at
       ff, 1.7 V, −40 C misses (section 6, signoff/pending).
   * - F6
     - The fixed VBPC diode puts the mirrors in triode at ff_hot.
     - VBPC from a cascode replica 0.14 V below VDD (whamult_bias); the
       mirror input is a plain diode (design note 11).
     - headroom at ff_hot and at ff, 1.7 V, 125 C.
     - Fixed: 51 mV at ff_hot (the DC return sources) and 54 mV at the
       crossing.
   * - F7
     - The follower runs out of VDS at the top of the y swing at ff_hot.
     - The shunt gate takes 0.7 of the follower drain through a bypassed
       res_high_po divider.
     - af_min in transfer; linearity_y at ff_hot and at ff, 1.7 V, 125 C.
     - Fixed: Af 0.83 at ff_hot; linearity_y 1.00 % at ff_hot and 0.85 % at
       the crossing.
   * - F8
     - The calibrate bench drove TRIM and CAL with no source impedance.
     - Logic outputs and the sweep sources reach TRIM and CAL through
       1 kOhm, now with the 0.3 ns edges of the routed logic (2 ns at
       first).
     - the calibrate bench.
     - Fixed.
   * - F9
     - The datasheet claimed live-input calibration with no run to show it.
     - ``make live-input``.
     - codes at the four quadrant points and with a 100 kHz sine against the
       quiet code, tt and ss_cold.
     - Shown: the same code (31) in all six calibrations at both corners
       (nominal, no mismatch samples).

5. Findings on the changed design
=================================

The changed output stage and ports were reviewed by one reviewer who had no
part in them, with the specification, the plan, both earlier reviews and the
project. The reviewer ran transfer, bandwidth and own operating-point,
start-up, loop and mismatch decks (30 seeds at four corners). Calibrate,
powerup, live_input and cm_step were not run in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Status
   * - G1
     - At ff, 1.7 V, −40 C with high resistors full scale is 1321 mV and
       the outputs swing 0.14 to 1.46 V. Linearity is 2.66 % (x) and
       3.23 % (y), headroom 17 mV. Wider cascodes, sinks and a lower VOCM
       brought it no lower than 2.25 / 2.72 %.
     - None found within the window of 1.7 V. The full-scale spread of the
       K replica over temperature and the resistor corner sets the swing.
     - Open, listed in signoff/pending (crossings_ff_low_cold).
   * - G2
     - The K replica current follows K·(Vov − VDS0/2)·VDS0, so the step
       over FS spreads 1.37 times over the corners.
     - A unit from the difference of two replica currents at gate levels a
       fixed voltage apart would cancel VT.
     - Open, with F2.
   * - G3
     - The headroom figure left out the DC return sources, which hold
       51.5 mV at ff_hot, x = y = 250 mV.
     - Probe copies of XPXA and XPXB in transfer.
     - Fixed.
   * - G4
     - The common-mode error and the CMFB margin were read only at the
       quadrant point. At rest the common mode sits 20 to 31 mV low and the
       margin is 47.6 to 48.9 deg.
     - transfer adds the rest point to cm_error_mv; cmfb_loop reports the
       smaller margin of the two points.
     - Fixed in the benches; the margin at rest stays above 45 deg.
   * - G5
     - No bench covered the replica follower's loop: 46.5 to 51.1 deg.
     - The bench reports both followers; the replica got a second 1.8 pF
       capacitor (design note 16).
     - Fixed: 57.6 deg worst.

The reviewer found no wrong start-up state of VBPT, the DC return, the CMFB,
the followers or VBPC after supply ramps and EN toggles at four corners, no
starved mirror input (2.86 uA lowest over 120 samples), and an untrimmed RMS
of 2.8 to 3.3 % of FS over 30 samples at each corner, well inside the range.

6. Findings on the built design and on section 9 of the plan
=============================================================

The built design was measured by a reviewer who had no part in it, on the
extracted core at the corners and at the crossings of the specification's
ranges (H1 to H8). Section 9 of the plan was then reviewed by another
reviewer, by reading and short calculations (J1 to J5). The table keeps
each finding with its fix and where its test stands. H6 belongs to the
offset drift after a change of temperature and H7 to the model's cubic
terms, both of which are later work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Status
   * - H1
     - At 1.7 V, −40 C with high resistors linearity y misses at tt, sf,
       fs and ff (3.23 %, and 2.66 % for x at ff), where full scale is 1231
       to 1321 mV. The four corners hold only ss at cold.
     - The fifth corner ff_cold. A DC return replica at the follower
       outputs that follows the y-squared current, regular-VT output
       cascodes, a VBPC replica that tracks temperature, lvt sinks whose
       conductance narrows the full-scale spread (design note 27).
     - Met at five corners: 0.98 / 1.15 % at ff_cold, headroom 69 mV
       (transfer, nominal, extracted core). The crossings are in
       doc/recorded_runs.rst.
   * - H2
     - powerup held TRIM at 100000, where the DAC output is balanced, so
       the reference start-up was invisible (9.15 us at 000000, ff_hot).
     - powerup at 000000 and 111111 with a band of 0.4 step. A capacitive
       kick of dbank from VBPT and a wider VBPD sink (design note 23).
     - Met: 8.9 us worst, at ss_hot (powerup, nominal, extracted core).
   * - H3
     - x feedthrough 2.13 % FS in sample 31 at ss_cold and 2.09 % at
       ff_hot over 50 samples.
     - Followers 24/6 and their sources 24/4, at the former W/L, both
       interdigitated with the replica follower in the layout (design
       note 26).
     - Met: make offset-sigma on the circuit with the new DC return gives
       0.87 % (ss_cold) and 0.93 % (ff_hot) at most over 50 samples
       (doc/recorded_runs.rst, section 4).
   * - H4
     - The layout plot showed three compensation capacitors of four.
     - ``make layout-image`` draws the plot from the current GDS.
     - Fixed.
   * - H5
     - With EN low the DAC reference's start-up stack drew 1.6 uA.
     - A pfet opened by EN low at the top of the stack; the DAC has an EN
       port (design note 24).
     - Met: 9 nA at tt, the standby_current row. The hot corners' leakage
       is in the datasheet.
   * - H6
     - One calibration at −40 C leaves 1.43 % of FS at 125 C.
     - A trim unit that follows the offset's current, and RECAL.
     - Later work, not built in this revision.
   * - H7
     - The model's grid and THD read slightly better than the transistors.
     - Cubic terms fitted over the whole grid.
     - Later work, not built in this revision.
   * - H8
     - CI took 33 minutes on 8 cores, and a fifth corner adds a quarter.
     - Mismatch runs of calibrate stop after the second calibration and the
       neighbour check, the clock stops through the reset holds, the step
       limit is 100 ns, and the code sweep is a DC bench (design note 25).
     - The CI time is given in the README.
   * - J1 to J3
     - A steering pair can only lower the gain and its mismatch makes an
       offset that no trim follows. A range code chosen at calibration
       reads temperature.
     - Dropped. The output window carries the full-scale spread.
     - H1 above.
   * - J4
     - A RECAL search every 2^20 cycles lies beyond any transistor run.
     - The interval is a parameter of the logic (RECAL_INTERVAL, 2^20 in
       the product, 64 in the cosim wrapper of the transistor benches,
       64 and 256 in the logic bench).
     - calibrate runs one RECAL search with x = +250 mV, y = −250 mV at
       every corner (rows recal_code and recal_done_held), the logic bench
       checks the interval, RECAL edges in every state and resets inside a
       search, and the model bench runs the logic's RECAL against the model
       (row model_recal_code). A counter that is never cleared after a
       search is a planted fault caught by logic_bench.
   * - J5
     - At five corners calibrate alone takes 25 minutes of the 8-core
       budget.
     - As H8.
     - As H8.

7. Findings after the five-corner sign-off
==========================================

The design signed off at five corners was reviewed by held-out runs at the
crossings of the operating range and by one reviewer who had no part in it
(K1 to K5). The table keeps each finding with its fix and where its test
stands. Figures are from the extracted core unless said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Status
   * - K1
     - At fs, 1.7 V, 125 C with low passives full scale is 361.4 mV and
       headroom 10.9 mV. The return sources XPXA and XPXB have the mirror
       diode's VSG as their whole VSD and take about 17 % of the signal.
     - The return enters between a lower and an upper pair of drain
       cascodes, where its sources keep about 1 V of VSD (design notes 30
       and 31).
     - ``make crossings`` runs transfer at the 40 crossings (table in
       doc/recorded_runs.rst). Met at every crossing: full scale 422.7 mV
       at worst (ss, 1.7 V, 125 C, low passives), 441.9 mV at fs, 1.7 V,
       125 C, low passives, headroom 61.7 mV and linearity 0.94 / 1.14 %
       at worst (ff, 1.7 V, −40 C, high passives). Bandwidth, both loop
       margins, power-up and calibrate hold at the seven crossings of the
       other benches.
   * - K2
     - The return pair runs in weak inversion and is the largest offset
       sensitivity (30.7 mV at the output per mV at XPXB's gate at −40 C,
       18.7 mV at 125 C, tt, schematic).
     - Strong inversion at L = 8, gm/I of 6 to 7.6 (design note 31).
     - ``make offset-split`` gives the split by device at −40 and 125 C for
       the former and the present return (design note 32). XPXB falls
       from 28.5 to 9.2 mV per mV of threshold at −40 C and from 17.4 to
       6.2 at 125 C. Over 50 samples the RMS of the untrimmed offset is
       2.31 % of FS at ss_cold and 2.64 % at ff_hot (make offset-sigma).
       The shares that drift are the sinks', the drain cascodes' and the
       mirrors' transconductances, which fall by 1.63 to 1.69 from −40 to
       125 C against 1.36 for the former I_K/480 unit. The trim now shifts
       the sinks' gates (design note 37), and the drift bench's rows
       drift_cold_hot and drift_hot_cold judge it at five corners with 8
       samples.
   * - K3
     - transfer read full scale at the reset code, so the untrimmed offset
       counted (418.7 mV at ss_hot, 2.4 mV of it offset).
     - Full scale is the smaller of the output at x = y = +250 mV less the
       output at rest and the four-point gain part. transfer prints both.
     - Fixed in the bench, with tests of both orders and a missing or
       garbled rest point.
   * - K4
     - follower_loop measured the replica follower only at the quadrant
       point, 0.8 to 1.3 deg above its margin at rest.
     - Both followers are measured at rest and at the quadrant point, the
       smallest of the four margins as the figure.
     - Fixed. The replica at rest is the smallest at every corner, 47.0 deg
       worst at ss_hot (follower_loop, nominal, five corners).
   * - K5
     - At sf, 1.7 V, −40 C the CMFB tails keep 19 mV above VDSAT, because
       the lvt pair's VSG of 0.80 V puts its common source at 1.600 V.
     - The pair is W/L 120/0.5 at the same gate area, 0.70 V of VSG there
       (design note 33).
     - Met: the transfer bench's headroom at sf, 1.7 V, −40 C is 88.8 mV
       with high passives and 85.8 mV with low (make crossings). The
       crossings_sf_low_cold row has left signoff/pending.
   * - K6
     - Held-out runs showed four claims resting on unstated conditions: the
       2 pF output load, a source of 1 kΩ or less, a constant IBIAS and
       noiseless restarts.
     - The datasheet and README state each condition.
     - Documents only.
