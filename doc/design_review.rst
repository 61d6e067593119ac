Design review of the column buffer
==================================

The plan was reviewed before design work began. Each finding below gives the failing case
that was shown, its severity, what changed in the plan or the design, and the check that
covers it. Where the covering check is not built yet, the row names it and signoff/pending
holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop at tt, 27 C, 1.5 V, 50 pF: long weak-inversion mirrors give node 1 about
       57 MOhm, so A1 is 150 to 230 and the phase margin 6 to 30 degrees.
     - serious
     - Ratio A1^2 (gm_AB/gm1)(C1/CL) budgeted at 0.84 or less. The summing branch (M13,
       M14) is short (L = 0.5 um) to hold node 1 low, and the comparators take their gates
       from the mirror gates (nw, nz), never from node 1.
     - Row phase_margin at 50, 100 and 200 pF on the extracted block. The sizing test that
       predicts the ratio came with sizing as code; for v3 the phase margin is held against the
       loop bench in tests/test_v3_predictions.py (doc/sizing_v3.rst).
   * - R2
     - tracking_mc at tt, 1.35 V, INP near 0.15 V: a 20 um2 p input device alone gives
       2.9 mV of sigma, so 40 samples pass together only about one time in eight.
     - serious
     - Size each end of the input range on its own.
     - Row tracking_mc. The v0 input devices are smaller than the plan's 85 um2 (p) and
       27 um2 (n), so the row is expected to miss and stands on signoff/pending.
   * - R3
     - A reference that never starts passes a lone supply-current maximum.
     - serious
     - The supply bench ramps in 1 us and 1 ms and prints rest_err_mv for
       startup_tracking. The start-up device MS1 is turned off by MS2 once pb carries
       current, so it draws no static current.
     - Rows startup_tracking and quiescent_current, both ramps, every corner.
   * - R4
     - Delta(W/L) = 0 on the MN1 side: the loop can keep I(MN1) far under 6 uA, so
       quiescent_current need not fail.
     - serious
     - The fault names the class-B rest-current row of the patched side.
     - The [[fault]] entry delta_zero_mn1_side (MN1 side only), which must fail
       classb_n_quiescent. It is not caught by the v2 block, because the current-gain stage
       after the comparator keeps MN1 off on its own, and it stands on signoff/pending as a
       miss. The MP2 side has no entry yet.
   * - R5
     - sf, -10 C, 1.35 V, INP at 1.30 V: VDS of the n pair goes negative with p-mirror
       diode loads.
     - serious
     - Seen in a v0 probe (19 mV tracking error at sf, -10 C). Both pairs now fold into
       current sources MF1, MF2 and MG1, MG2 through cascodes MK1, MK2 and MJ1, MJ2, so
       each pair drain sits about 0.15 V from its rail.
     - Rows tracking and settling_rise at sf, -10 C, 1.35 V.
   * - R6
     - 1.65 V: the copy in each comparator sits near the far rail, so drain-voltage
       error (12% to 76%) eats the Delta allowance, and the class-B pfet leaks at its real
       rest VGS.
     - serious
     - The comparator copies MC1 to MC4 are cascoded from the class-AB stack voltages, so
       copy and reference see nearly the same VDS. The class-B gates are driven by
       inverters, so each rests exactly at its rail. MP2 has L = 2 um to hold its leakage.
     - Rows classb_n_quiescent, classb_p_quiescent and their mismatch rows.
   * - R7
     - 0.2 V to 1.3 V into 100 pF: slow class-B turn-on and overshoot at turn-off.
     - serious
     - A current-gain stage (MD, MA against MU) and an inverter follow each comparator.
       The v0 step run still shows overshoot at turn-off and repeated class-B turn-ons.
     - Rows settling_rise and settling_fall, and the turn-on counts printed by the step
       bench.
   * - R8
     - The literal eq. 1 stack spans 12 pA to 5.1 uA over the corners.
     - serious
     - Rail-referenced stacks (MB8R on MN2R, MB7R on MP1R) set the class-AB current.
     - The eq. 1 study of the v2 sizing report (doc/sizing.rst) and every row.
   * - R9
     - The quiescent-current count left out the gate stacks and the reference's rise at
       ff, 85 C.
     - minor
     - Every branch is counted.
     - Row quiescent_current and its stretch row.
   * - R10
     - Body forward bias is worst when cold.
     - minor
     - MR1 and MR2 are checked at ff, -10 C, 1.65 V.
     - Row body_forward_bias.
   * - R11
     - With 200 pF the output pole is near 100 Hz.
     - minor
     - The loop bench sweeps from 1 mHz and reads gain_db there.
     - Row dc_loop_gain.
   * - R12
     - Tables bounded by 1.5 V miss 1.65 V and forward VSB.
     - minor
     - Sweep VGS and VDS to 1.8 V and VSB from -0.45 V to 1.35 V.
     - The table tests (pending kelsize:lut).
   * - R13
     - The FOM at printed precision fails on rounding (552.7 against 553.4).
     - minor
     - Compare within the interval of each input's printed precision.
     - The FOM test (pending kelsize:fom_test).
   * - R14
     - iq could be read as the sum of all four supply pins.
     - minor
     - iq is I(VDD) + I(VDDB), as the locked row says.
     - Row quiescent_current (benches/supply.sp).
   * - R15
     - A swapped-edge prediction test passes when both edges are alike.
     - minor
     - Hold the predictions on a case with the class-B nfet at a quarter width too.
     - The prediction tests (pending kelsize:prediction_tests).
   * - R16
     - The fault slot of the CI budget was too short.
     - minor
     - The first landing times each bench on the extracted netlist.
     - doc/timing.rst.

Second review
-------------

A second reading of the plan and the specification brought two more cases. Each was run
on the v1 schematic where a bench could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Large-signal stability is never checked at 50 pF. The step bench uses 100 pF, the
       loop row is small-signal with class-B off, and the track row is DC. Run with
       benches/large_step.sp (steps to 0.2, 0.75 and 1.3 V): at tt, 27 C, 1.5 V, 50 pF the
       class-B devices turned on 679 times in one edge window and OUT kept swinging by
       256 mV; at ff, -10 C, 1.65 V, 225 turn-ons and 452 mV. At 200 pF (tt) there was one
       turn-on and 0.35 mV.
     - serious
     - The class-B lockout (ML1 to ML14 with the inverters MF1N/MF1P and MF2N/MF2P) holds the opposite side off for about a
       microsecond after any class-B event (doc/sizing.rst). On the schematic the same
       runs then gave one turn-on and under 0.4 mV at every point above. The turn-off
       budget of sizing as code must still hold at 50 pF.
     - Rows large_signal_turnons and large_signal_ringing of signoff/column_buffer.toml,
       at 50 and 200 pF. Both stand on signoff/pending.
   * - S2
     - The phase-margin budget counts only OUT and node 1, while the offset budget makes
       the mirror gates large. Take 50 pF, A1 = 30 dB and 0.15 uA in MP1 and MN2: a mirror
       pole near 4 Mrad/s leaves about 20 degrees with one pair on.
     - serious
     - The budget is part of sizing as code. v3 sizing as code (doc/sizing_v3.rst) counts
       every mirror and folding pole with offset-sized gates and comparator loads. The loop
       bench already sees every pole of the extracted block.
     - Row phase_margin (29.7 degrees at ff, -10 C, 1.5 V, 50 pF on the v1 block) and the
       sizing test that comes with sizing as code.
   * - S3
     - The stability budget pairs a ratio of 0.84 with 40 degrees. For two poles the phase
       margin is 90 - atan(ratio), so 0.84 gives 50 degrees and 40 degrees needs 1.19 or
       less (kelsize.equations, tests/test_equations.py).
     - minor
     - The budget keeps 0.84, which is the stricter of the two, so no bar is eased.
     - The stability functions of kelsize.equations and their tests.

Review of the class-B lockout
-----------------------------

The lockout added for S1 changes the class-B path, so its first version went to a
reviewer who had no part in it, with the requirements, the plan and the changed netlist. The
reviewer ran the benches at hot and fast corners. The fixes in the table were made after
that review and were checked only by the runs named there, not by a second review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - step, ff, 85 C, 1.65 V, 100 pF: leakage of ML7 and ML8 (0.42/0.35 um) beat the pull-down
       ML9 and held zn at 1.61 V at rest, so MP2 never fired. ts_rise was 3.45 us against
       1.62 us without the lockout (5.20 against 2.21 us at tt, 85 C, 1.5 V).
     - serious
     - ML7 and ML8 are 2 um long. The same run then gave 1.62 us with 131 uA of class-B
       current.
     - Row settling_rise at the hot corners.
   * - L2
     - step, ff, 85 C, 1.65 V, 100 pF, falling edge: ML2 pulls zp down while dn is still
       rising, so the hold pulls kn back and MN1 carries 9 uA instead of 180 uA. ts_fall
       was 2.32 us against 1.29 us without the lockout.
     - serious
     - The hold is now released by a light inverter (MF1N/MF1P, MF2N/MF2P) that follows kn
       faster than dn. This was not enough at that corner: the run still gives 2.32 us with
       29 uA, because kn only falls to 0.67 V there and both dn and ML2 sit half on. Still
       open. A sign-off run of the lockout without these inverters gave a better falling
       edge (44 instead of 45 points over 2 us) but one mismatch sample with 173 nA of
       class-B pfet rest current (tt, 27 C, sample 13), so the rest margin under mismatch
       is thin in both versions.
     - Row settling_fall (open on signoff/pending).
   * - L3
     - Two edges in quick succession at 100 pF, tt, 27 C, 1.5 V: a fall 1.5 us after a rise
       settles in 1.82 us against 1.30 us without the lockout, because the recovery of zp and
       zn takes 1.1 us to 1.6 us.
     - minor
     - None yet. The recovery must stay near 1 us at the slow corners. No bench covers
       back-to-back edges yet.
     - Not covered. Stands on signoff/pending as kelsize:back_to_back_edges.

Review of the v3 proposal
-------------------------

The proposal in doc/v3_plan.rst changes the class-B path, the output stage and the mirrors, so
it went to a reviewer who had no part in it, with the requirements, the original plan, the
locked limits and the proposal. The reviewer built a copy of the v2 netlist with every size
that the proposal states (and chose the few it leaves open), and ran the schematic only:
operating points, the loop bench, the step bench, and the track bench with 40 mismatch
samples of the kit's tt_mm models at 27 C and 1.35 V. The same mismatch method gave 110 mV
worst for v2, against 405 mV in sign-off, so it is a lower bound. v3 is not adopted. The
proposal is kept as written, and each fault below must be fixed in it before it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - tracking_mc at tt, 27 C, 1.35 V, 0.15 V: with M10/M14 and M12/M13 at 16 times the area,
       the folding sources MF1/MF2 (about 18 mV by hand), MG1/MG2 (8 mV) and the p input pair
       (4.1 mV) remain. The reviewer's copy gave 40.9 mV worst and 14.6 mV median, with 30 of
       40 samples over 10 mV.
     - serious
     - Lower the ratio of folding-source current to input-pair current and enlarge MF, MG and
       the p pair, or trim. No fix is known yet that fits the area.
     - The offset-by-pair table of sizing.md, which already names the folding sources; row
       tracking_mc (open on signoff/pending).
   * - V2
     - classb_n_quiescent at fs, 85 C, 1.35 V, 0.15 V: with the proportional drive the n-side
       comparator has no Delta of its own (MC1:M12 = MC2:M10 = 2:3), so only the holder
       (about 12 nA of comparator excess after the gain of ten) keeps MN1 off. 1.05 uA of rest
       current with no mismatch, and 10 of 40 mismatch samples over 50 nA (1.34 uA worst).
     - serious
     - Give the n side a Delta of its own, sized as the systematic term plus 4.5 sigma of the
       copies, and check the dead zone against settling.
     - The class-B margin table of sizing.md (Delta against 4.5 sigma); rows
       classb_n_quiescent and classb_n_quiescent_mc.
   * - V3
     - phase_margin at ff, -10 C, 1.65 V, 50 pF: the 16-times mirrors put about 1 pF on nw
       (eleven 1.68/8 um units), 50 times its allowance. 36.8 deg at 0.75 V and 19.4 deg at
       1.3 V with the class-B path removed, against 65.2 and 50.1 deg with v2 mirror units.
     - serious
     - Do not scale devices in the signal path by area. Budget every mirror pole with its
       gate capacitance, which the budgets of kelsize size already do for ny, nz and nw.
     - Row phase_margin; the loop budget of kelsize size.
   * - V4
     - phase_margin at fs, 85 C, 1.65 V, 50 pF: 31.1 deg in the proposal's own runs, and
       -5.7 deg at 0.75 V on the reviewer's copy with the mirror chain conducting at rest
       (41.1 deg with the class-B path removed). The proposal gives no fix.
     - serious
     - As V2: the chain must be off at rest at every corner.
     - Row phase_margin at fs, 85 C.
   * - V5
     - settling at ss, -10 C, 1.35 V, 100 pF: changes 1 and 2 were never run together. On the
       copy the class-AB unity-gain frequency is 103, 40 and 77 kHz at 0.75, 0.2 and 1.3 V
       (target 150 kHz), the phase margin at 1.3 V is 34.4 deg, and the step gives 6.33 us
       rise and 3.88 us fall.
     - moderate
     - Run the changes together before committing to them, and budget the unity-gain
       frequency at both ends of the input range.
     - Rows settling_rise and settling_fall.
   * - V6
     - quiescent_current at fs, 85 C, 1.65 V, 0.15 V: 6.35 uA with the chain on at rest,
       while the proposal checks only ff, 85 C, 1.65 V (4.63 uA there).
     - moderate
     - As V2, and check fs and sf at 85 C too. The budgets of kelsize size already take the
       largest current over all 45 points.
     - Row quiescent_current.
   * - V7
     - Area: change 3 takes the gate area of those mirrors from 12.7 um2 to 204 um2, the
       holders add 13.4 um2, and the lockout and the smaller output pair free about 50 um2,
       about 154 um2 more against 101 um2 of margin in the present floorplan.
     - moderate
     - Estimate the floorplan before sizing.
     - Row area.
   * - V8
     - tracking_mc: three sigma with 1.2 mV of systematic offset lets one of 40 samples fall
       outside 10 mV about 13% of the time at each temperature.
     - minor
     - Aim for about 2.2 mV of sigma.
     - targets.offset_sigmas of the specification (3 today).
   * - V9
     - The proposal calls MN2 at 0.42/2 um about W/L = 0.1 (it is 0.21) and counts 18 lockout
       devices and two inverters (v2 has 20 ML devices and the four MF inverter devices).
     - minor
     - Corrected in the next version of the proposal.
     - None needed.

The reviewer found the headroom of change 2 sound (MP1 at 0.42/4 um rests at a VSG of 0.319 V
at fs, 85 C, and MN2 at 0.42/2 um at a VGS of 0.387 V at sf, 85 C, both above 4 UT plus
0.15 V), agreed with the DC-gain arithmetic of change 5 (4.6 at 27 C and 3.1 at 85 C from the
output stage, R1 under 2.65 MOhm, gm1 of 119 uS for 50 dB), and got the 28 mV of M10/M14 by
hand. It did not check extracted netlists, start-up, overshoot at ff, -10 C, mismatch at
other temperatures and corners, the area of a real layout, or the FOM.

Review of the second v3 proposal
--------------------------------

The second proposal (doc/v3_plan.rst, last section) went to a reviewer who had no part in it,
with the requirements, the original plan, the locked limits, the proposal and the candidate
netlist. The reviewer ran the schematic only (no layout, nothing extracted): the benches of
``signoff sim`` at the corners named below, 30 mismatch samples at tt, -10 C, 1.35 V, and
decks of its own for a slow input ramp, two edges in quick succession, a DC load sweep, the
loop with the class-AB pair carrying current, and Delta = 0 on the MN1 side. The run folders
were kept outside the project. The proposal is not adopted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - large_step at 50 pF, fs, 85 C, 1.65 V: a sustained 2.8 MHz oscillation with MN1 and
       MP2 taking turns at 156 uA to 250 uA, 63 turn-ons and 252 mV peak-to-peak, still
       running 10 us after the edges. At tt, 85 C and fs, -10 C (same supply and load) 27 and
       26 turn-ons. The loop bench cannot see it: at that point the phase margin at 50 pF is
       81 degrees at rest but 27.5 degrees with 0.5 uA and 15.4 degrees with 2 uA sourced by
       MP1, class-B off in both.
     - serious
     - Keep the loop stable with the class-AB pair carrying current, for example the series
       R-C from node 1 to a rail of the plan; lower the class-B chain gain near its threshold.
     - Rows large_signal_turnons and large_signal_ringing (open on signoff/pending). No row
       takes the loop with output current yet.
   * - W2
     - track, tt, -10 C, 1.35 V, sample 21 of 30: 461 nA in MN1 and 4725 nA in MP2 at rest
       (limit 50 nA). Delta of 1/4 and holders of 9% to 12% of the branch current stand
       against weak-inversion comparator copies (0.7/0.5 um nfet and 0.42/2 um pfet units).
     - serious
     - Longer comparator and mirror devices, or a larger Delta, and the dead zone checked
       again afterwards.
     - Rows classb_n_quiescent_mc and classb_p_quiescent_mc (met by v2).
   * - W3
     - tracking_mc in the same run: 370.6 mV in sample 18, 25 of 30 samples over 10 mV.
       There M9 carries 111.6 nA while its copy M11 (the same three 0.7/0.5 um units) passes
       55.6 nA into nw, so the loop rails. The reviewer also noted that sign-off runs ngspice
       with ngbehavior=hsa, and that the same deck without it gives 4.48 mV, which was not
       explained.
     - serious
     - Larger mirror area at the plan's lengths. Any Monte Carlo run outside sign-off must
       use the same ngspice setting.
     - Row tracking_mc (open on signoff/pending).
   * - W4
     - loop, 50 pF, INP = 1.3 V, 1.35 V supply: 31.7 dB at ff, 85 C (limit 60 dB), 31.7 dB to
       34.8 dB at all six ff and fs points; at 0.2 V, 61.3 dB at fs, 85 C.
     - serious
     - Gain that survives 50 mV of headroom on MP1, as analysed in doc/sizing.rst.
     - Row dc_loop_gain (open on signoff/pending).
   * - W5
     - step, ss: 2.22 us at 27 C, 1.65 V, 2.17 us at -10 C, 1.65 V, and 2.03 us at sf, 85 C,
       1.65 V (limit 2 us); the rising edge is worst at the highest supply.
     - serious
     - With W1: the rising tail is left to the class-AB loop.
     - Row settling_rise (open on signoff/pending).
   * - W6
     - Delta = 0 on the MN1 side, track at 1.35 V, 85 C: 54.9 nA at fs against 50 nA, so the
       row catches the fault by 4.9 nA only; tt 15.5 nA, ss 25.6 nA, sf 10.8 nA, ff 2.4 nA, and
       under 0.001 nA at -10 C. The holders are a threshold after the comparator.
     - moderate
     - Keep the mismatch row as the second detector, and list the fault as a miss where it
       passes.
     - Fault delta_zero_mn1_side of signoff/column_buffer.toml.
   * - W7
     - Two edges in quick succession, ff, -10 C, 1.65 V, 50 pF (1.3 V at 2.0 us, 0.2 V at
       2.3 us): 12.8 uA through MN1 and MP2 at once, 137 mV of overshoot on the rising edges,
       and the return to 0.75 V takes 1.76 us with four turn-ons of each device.
     - moderate
     - Make the turn-off of one side a condition for the turn-on of the other.
     - Not covered. Stands on signoff/pending as kelsize:back_to_back_edges.
   * - W8
     - INP ramping from 0.15 V to 1.35 V in 12 us at fs, 85 C, 1.65 V, 50 pF: MP2 switches
       on seven times (22 uA peak) instead of conducting steadily, and OUT lags by 31 mV. In a
       DC load sweep MN1 starts at 21.6 mV of error and MP2 at about -18 mV; the class-AB pair
       sinks about 14 uA but sources only about 5 uA.
     - moderate
     - As W1.
     - Not covered; no bench ramps the input slowly.
   * - W9
     - The step and large-step benches count a turn-on when dn crosses VDD/2. With a
       proportional drive dn is a diode node and peaks at 0.81 V to 0.88 V, so at 1.65 V
       turnons_n reads 0 while MN1 peaks at 177 uA to 236 uA.
     - moderate
     - Count on the class-B currents with hysteresis (the reviewer used 2 uA on and 0.5 uA
       off) before any proportional drive is adopted.
     - Not covered; v2 keeps the on/off gates that the count was written for.
   * - W10
     - supply, sf, 85 C, 1.35 V, 1 us ramp, INP = 1.35 V: classb_p_na reads 349 nA while the
       signed mean over the window is -2.5 nA, because the bench averages the absolute value
       of a numerically ringing current. The proposal's extracted 19 uA per class-B device at
       fs, 85 C, 1.65 V came from this bench.
     - minor
     - Use the signed mean, or drop the figures, which no row reads.
     - Not covered.
   * - W11
     - quiescent_current on the schematic: 5.37 uA at ff, 85 C, 1.65 V against 6 uA, before
       routing.
     - minor
     - Find the extracted state with both class-B devices on first.
     - Row quiescent_current.

The reviewer found sound on the schematic: class-B rest current without mismatch at every
corner and both supplies (MN1 at most 0.35 nA, MP2 at most 10.5 nA), tracking 6.76 mV at fs,
85 C, 1.35 V, the quiescent current after 1 us and 1 ms ramps at 85 C (at most 5.37 uA,
startup_tracking at most 6.86 mV), the phase margin at rest at 50 pF at ff and fs (72.2 to
88.1 degrees), settling_fall (at most 1.61 us) and body forward bias (at most 76.6 mV). It did
not run anything extracted, start-up at ss, -10 C with a 1 ms ramp, the loop at 100 pF and
200 pF or at tt, ss and sf, mismatch at other temperatures and corners, large_step at 200 pF,
a step during a supply ramp, Delta = 0 on the MP2 side, the quarter-width MN1 fault, area, DRC
or LVS.

A third candidate with the same circuit and new sizes (doc/v3_plan.rst) was run against W1 and
W2 and the extracted limit cycle after a fast ramp. It removed the oscillation at tt, ss and ff
on the schematic (6.7 mV of ringing at worst, fs not run) and the limit cycle after the ramp
(4.93 uA extracted at fs, 85 C, 1.65 V), but one mismatch sample still gives 2158 nA in MP2,
and its holders hide Delta = 0 on the MN1 side entirely. It has not been reviewed. The loss
of phase margin under load (W1) was then measured on v2 as well: -4.77 degrees at worst with
2 uA sourced, extracted, now the project's row phase_margin_loaded on signoff/pending.

Review of the v3 front end
--------------------------

The v3 front end and class-AB loop (doc/v3.rst) went to a reviewer who had no part in the
design, with the statement of work, the locked limits, the plan and a one-page description
of the design. The reviewer ran operating points, the loop, loop_loaded, track, supply and
step benches with ``signoff sim --schematic`` and a 10-sample track run, on two revisions of
the netlist: the first hand sizes (rev A) and the sizes that the design had reached while the
review ran (rev B, attempt 5 in doc/v3.rst). Items F1 to F9 are on
rev B. F10 collects the rev A faults that rev B had already removed. F11 was found by the
project's own mismatch runs after the review. The same table holds the four findings of the
plan's own v3 review (D1 to D4), each with the run that covers it in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Plan review: n-pair headroom at INP = 1.35 V, sf, 85 C, with the pair's body on its
       source.
     - serious
     - Bodies on their rails (M1, M2 on VSS, M3, M4 on VDD), the folding sources sized for
       headroom at the hot corner as well (see F5).
     - Bench track_headroom of signoff/column_buffer_v3.toml at all five corners and three
       temperatures, 1.35 V (doc/v3.rst, Headroom), and tests/test_v3_netlist.py for the
       body pins.
   * - D2
     - Plan review: mirror and folding-node poles left out of the phase budget.
     - serious
     - Every node pole enters the hand budget (doc/v3.rst, Hand budget). The comparator
       copies still hang on nw and nz, whose poles sit at 1.6 MHz to 3.7 MHz by hand against
       a highest UGB of 356 kHz at 50 pF.
     - Row phase_margin at 405 points on the schematic, and the reviewer's poles from the
       operating point at ff, -10 C, 1.65 V, INP = 1.3 V, beside the hand poles (doc/v3.rst,
       Hand budget).
   * - D3
     - Plan review: the current budget did not close with the kit's gm/ID.
     - serious
     - The branch table is built from the tables at the worst point (doc/v3.rst).
     - Row quiescent_current at 90 points on the schematic. The budget still misses rule 1
       (F6).
   * - D4
     - Plan review: the rising edge's turn-off budget taken at the wrong corner.
     - minor
     - The v3 class-B path keeps MP2 at L = 2 um, where the largest rising current over the
       45 points is at ff, 85 C, 1.65 V (128.6 uA), not at fs, -10 C (the review of the
       class-B path, G1). The turn-off budget is worked at both (doc/v3.rst, Class-B path).
     - Step bench at all 45 points on the schematic, which holds both points. The budget is
       missed (kelsize:v3_class_b on signoff/pending).
   * - F1
     - ss, -10 C, 1.35 V, 100 pF: UGB 51.5 kHz at INP = 0.2 V, 81 kHz at 1.3 V, against the
       plan's 200 kHz; 29.9 kHz at 200 pF. gm1 is 2.36 uS to 3.03 uS and the class-AB current
       151 nA to 155 nA at that point, against the plan's 4.3 uS and 290 nA. Step bench there:
       8.68 us rise and 9.9 us fall.
     - serious
     - None in this step. The tails and the class-AB pair need more of the current (F6).
     - Loop bench on the schematic: 65.5 kHz at worst on the final sizes (doc/v3.rst,
       Figures). Listed on signoff/pending under kelsize:v3_front_end.
   * - F2
     - ss, -10 C, 1.35 V, INP = 1.3 V: DC loop gain 59.1 dB. The fast path alone gives
       27.7 dB and the slow path adds 31 dB.
     - serious
     - Not fixed. Cascodes on MSP and MSN were tried (doc/v3.rst, Attempts) and raised the
       gain at ni by only 1.4 dB, so the conductance at ni is not theirs.
     - Row dc_loop_gain on the schematic: 47.3 dB on the final sizes. Listed under
       kelsize:v3_front_end.
   * - F3
     - Slow-path crossover 22 kHz to 25 kHz at ss, -10 C, 1.35 V and 32 kHz at ff, 85 C,
       1.65 V, against UGBs of 29.9 kHz (200 pF) to 178 kHz; it costs 10 to 22 degrees at the
       UGB.
     - serious
     - Not fixed. Its range at the top of the input range (F9) and its crossover pull the
       transconductor MT two ways.
     - Row phase_margin: 41.5 degrees on the final sizes, whose bleed (F11) raised the
       integrator's gain. Listed under kelsize:v3_front_end.
   * - F4
     - tt, 27 C, 1.35 V: input-referred sigma 6.45 mV at INP = 0.15 V, 7.51 mV at 0.75 V and
       6.54 mV at 1.35 V from the operating point, against 2.2 mV; 4 of 10 mismatch samples
       over 10 mV (17.6 mV). Largest shares: M12 against MSP (one unit against three),
       MSI1 against MSI2, MF1 against MF2, M10 against MSN.
     - serious
     - Not fixed. Each of these pairs alone takes more than the budget.
     - Row tracking_mc on the schematic: 20 of 120 runs over 10 mV with seed 7 and 14 of 40
       with seed 11 at -10 C (doc/v3.rst, Figures). Listed under kelsize:v3_front_end.
   * - F5
     - sf, 85 C, 1.35 V, INP = 1.35 V: M1 VDS 0.101 V against 4 UT = 0.124 V, MF1 at 0.340 V
       of VSD against a vdsat of 0.151 V.
     - minor
     - MQ from 0.42/8 to 0.42/4 um, which lowers vbk by about 70 mV.
     - Bench track_headroom at every corner: n-pair VDS 0.15 V or more at INP = 1.35 V
       (doc/v3.rst, Headroom).
   * - F6
     - ff, 85 C, 1.65 V, INP = 0.75 V: 5.74 uA in all, of which 1.41 uA is the hand-over copy
       (MSE, MSI1, MSI2) and only 0.45 uA the tail, so the tail is smaller than three other
       groups, against rule 1.
     - serious (rule 1), minor (limit)
     - Not fixed.
     - Row quiescent_current (5.76 uA on the schematic). Listed under kelsize:v3_front_end.
   * - F7
     - ss, -10 C, 1.35 V, INP = 0.75 V: overdrive 0.053 V to 0.116 V for every copy but the
       hand-over copies (0.177 V); MG1 and MG2 at 0.043 V of VDS against a vdsat of 0.077 V.
     - serious
     - MRS from 0.42/2 to 1/2 um raises vbj, so MG keeps about 0.1 V of VDS (0.099 V by hand,
       0.089 V on the schematic at ss, -10 C, INP = 0.75 V). The unit currents are not raised,
       so the overdrive stays short of 0.15 V.
     - Hand budget at ss, -10 C, 1.35 V (doc/v3.rst, Headroom and overdrive). Listed under
       kelsize:v3_front_end.
   * - F8
     - ff, -10 C, 1.65 V, 50 pF, 2 uA sourced: loaded phase margin 39.0 degrees at INP =
       0.75 V.
     - minor
     - Not fixed. Four MP1 units with one MPD gave 36.9 degrees (doc/v3.rst, Attempts).
     - Row phase_margin_loaded on the schematic: 35.7 degrees on the final sizes. Listed under
       kelsize:v3_front_end.
   * - F9
     - INP = 1.35 V: ni falls to 0.14 V to 0.37 V and MT nearly turns off, so OUT sits 6.2 mV
       low at fs, 85 C, 1.35 V.
     - minor
     - Not fixed.
     - Row tracking (6.47 mV on the final sizes).
   * - F10
     - Rev A: MG about half the tail (181 nA against 170 nA at ff, -10 C), so MJ1 carried no
       current at INP = 0.15 V, tracking 17.4 mV; supply-bench limit cycles with the class-B
       pair firing (25.6 uA at tt, 85 C, 1.65 V) while ni wound down through the hold;
       loaded phase margin 6.2 degrees with 2 uA sunk.
     - serious
     - MBNP onto vgp and MG at two thirds of the tail; hold gates from the class-B chains in
       place of the lockout; MND at the same ratio to MN2 as MPD to MP1, both caps at 2/2 um.
     - Rows tracking, quiescent_current, startup_tracking and phase_margin_loaded on the
       schematic (doc/v3.rst, Attempts).
   * - F11
     - Track bench with mismatch, seed 7, rev B: at tt, -10 C, sample 70011 the DC sweep
       jumps at INP = 1.06 V to a second solution with OUT at 0.043 V, ni at VDD and MP2
       carrying 63.5 uA against MN2; sample 70039 at 85 C the same (63.9 uA). With the hold
       open ni has no DC path, so any ni that keeps a class-B chain driven is a solution.
     - serious
     - A bleed of four units in series on each side (MSB1 to MSB4, MSBN1 to MSBN4) puts about
       a twelfth of the sense current into ni past the hold, so ni always has a DC path. The
       two decks above then give 3.1 mV and 10.5 mV with MP2 under 0.4 nA. The bleed raises
       the integrator's gain and costs about 5 degrees of phase margin (doc/v3.rst, Attempts).
     - Rows tracking_mc and classb_p_quiescent_mc with seeds 7 and 11 on the schematic
       (doc/v3.rst, Figures).

Review of the v3 class-B path
-----------------------------

The class-B path that replaced the lockout (doc/v3.rst, Class-B path) was reviewed before it
was sized further, by a reviewer who had no part in it. The reviewer was given the statement
of work, the locked limits, "kelsize architecture" and the first sizes of the path (rev A
in doc/v3.rst), and ran the step, large_step, track and supply benches with ``signoff sim
--schematic`` at the worst corners, operating points at the points named below, and a
14-seed mismatch run of the track bench at tt, 85 C, 1.35 V. Its items are G1 to G9; the
fixes came in revs B to F of doc/v3.rst, and each item's status is on rev F, the sizes of
specs/column_buffer_v3_hand.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Rev A, large_step at 50 pF, -10 C, 1.65 V: the rise overshoots by 266 mV to 299 mV.
       MP2 still carries 73% of its peak when OUT reaches 1.3 V and turns off 136 ns to
       448 ns later; against a dead zone of about 15 mV the turn-off budget of "Stability
       and speed" misses by about 40 times. For MP2 at L = 2 um the largest rising current
       is at ff, not at fs.
     - major
     - Partly. MA2 from twenty units to ten and the cap on the class-AB pull-down (G2) end
       the rising overshoot on the step bench at 100 pF (rev C). The turn-off time is not
       shortened: the lag sits in the front end and the chains, as the budget in doc/v3.rst
       shows, and the overshoot at 50 pF stays (145 mV to 218 mV at ss, 85 C, 1.35 V on
       rev F).
     - Rows large_signal_turnons and large_signal_ringing, large_step at 40 points, and the
       step bench at 45 points (doc/v3.rst). Listed under kelsize:v3_class_b.
   * - G2
     - Rev A, step bench: the falls are carried by the class-AB MN2 (168 uA to 468 uA), not
       by MN1, and OUT runs to ground; MN1 at a quarter width barely changes the fall.
     - major
     - MNCAP, a bias copy in series with MN2 (rev C), made two devices on rev F, since one
       capped MN2 near 2 uA at ss and broke the loop with 2 uA sunk (loop_loaded, ss, 27 C,
       1.5 V, INP = 0.2 V).
     - Step bench: MN1 carries the fall (57.9 uA to 188 uA peak). The planted fault with MN1
       at a quarter width (doc/v3.rst, Planted faults).
   * - G3
     - Rev A, ss, -10 C, 1.35 V: near a rail target the comparator excess is 11% to 12% of
       the tail, against the 30% of rule 6, so the drive lets go 90 mV to 120 mV short at
       200 pF.
     - major
     - Not fixed. The cause was found on rev D: with four folding units against a tail of
       six, only F - T/2 = 1 unit of signal reaches ny or nz where one pair conducts, so the
       excess near a rail is about two thirds of a unit. Folding sources above the tail end
       it (rise at 1.35 V from 5 us to 6 us down to 2.3 us to 2.9 us) but cost the
       quiescent current row or, with a smaller tail, the settling at 1.65 V
       (doc/v3.rst, attempts on the folding).
     - Step bench at 45 points; the crawl of the rise at 1.35 V (doc/v3.rst). Listed under
       kelsize:v3_class_b.
   * - G4
     - Rev A, track bench, sf, 85 C, 1.35 V: classb_p 99 nA, from gp resting 56 mV to 90 mV
       above VSS and a gain of about 1500 to MP2.
     - major
     - A bleed of a quarter unit into dp (MBL2, pfet 0.42/16 um on vgp), rev B.
     - Row classb_p_quiescent at 15 points on the schematic (27.2 nA at worst on rev D and
       rev F, fs, 85 C).
   * - G5
     - Rev A, track bench with mismatch, tt, 85 C, 1.35 V: the pull-up comparator flips near
       INP = 1.35 V in 2 of 14 seeds (110.5 nA and 54 nA in MP2). A Delta of one unit in
       three is about 3.5 sigma of the copies' current mismatch (a pfet unit of 0.42/4 um
       mismatches by about 13%), not 4.5 sigma.
     - major
     - Not fixed. A Delta of 4.5 sigma needs larger units or two units in three, which costs
       quiescent current and settling (the two-unit Delta of doc/v3.rst, attempts).
     - Rows classb_n_quiescent_mc and classb_p_quiescent_mc, seeds 7 and 11 on rev F
       (doc/v3.rst).
   * - G6
     - Rev A: the body boosters lift bn and bp by only 3.7 mV and 15 mV.
     - moderate
     - Long MR1 and MR2 (rev B); then six MN1A units lifted bn 561 mV at ff, 85 C, 1.35 V
       on rev C, and four units are used from rev D.
     - Row body_forward_bias at 45 points (325 mV at worst on rev F, ff, 85 C, 1.35 V). The
       step bench prints each side (vbs_n_mv, vbs_p_mv) with a test of both orders.
   * - G7
     - Rev A: with Delta = 0 on the pull-up side MP2 carries only 32.5 nA at ss, -10 C;
       the fault shows at tt.
     - minor
     - None: the fault is judged at every corner.
     - The planted fault delta_zero_mp2_side on rev F (doc/v3.rst, Planted faults).
   * - G8
     - The hand budget leaves out the gp floor, the turn-off time against the dead zone, the
       class-AB share of an edge, the excess near the rails and Delta against sigma.
     - minor
     - doc/v3.rst, Class-B path, gives each of them by hand. ``kelsize size`` predicts the
       peak current and slew of each edge (predictions.json); the turn-off, the excess near
       the rails and the settling are now integrated in time by the v3 sizing (doc/sizing_v3.rst).
     - tests/test_v3_edges.py against the step bench at two points; the rest listed under
       kelsize:prediction_tests.
   * - G9
     - Rev A: the slow path's hold lets go while MP2 still carries 6 uA to 13 uA.
     - minor
     - Not fixed: a lower threshold on the detectors risks holding the integrator at rest.
     - Rows tracking and startup_tracking; listed under kelsize:v3_class_b.

The reviewer found these to hold on rev A: start-up at every corner of the supply bench, no
held state of the integrator after any driven state of the benches run, a quiescent current
of 5.91 uA at worst, a pull-down rest under 1.3 nA, Delta = 0 on the pull-down side seen at
1.3 uA to 1.5 uA, and a comparator excess of 46% to 66% of the tail at the start of a step.

Fault found after sign-off
--------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Fix and covering rows
   * - Extracted v2, 50 pF: a lasting 1 MHz oscillation after a fast supply ramp or full-swing step, 12 uA to 19 uA.
     - Node-1 loads copying MP1 and MN2 (plan rule 5); rows quiescent_current_50p, rest_current, rest_swing and their mismatch rows.
   * - Extracted v2: the node-1 loads take dc_loop_gain below 60 dB at 19 points that met it without them.
     - Not mended: four attempts each lost another row; the row stays on signoff/pending, which names the points.
