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
       predicts the ratio comes with sizing as code (pending kelsize:sizing).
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
     - The eq. 1 study of the sizing report (pending kelsize:sizing) and every row.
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
     - The budget is part of sizing as code, which is not built. Its description on
       signoff/pending (kelsize:sizing) holds the rule to count every mirror pole with
       offset-sized gates and comparator loads. The loop bench already sees every pole of
       the extracted block.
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
