Mismatch with kelsize mc
========================

``kelsize mc`` runs the track, supply and step benches under mismatch samples and shows where
the offset and the class-B rest current come from. The samples are drawn and run by
``signoff sim --samples N --seed S``, as in sign-off, so each sample carries the same
mismatch in every bench (sample 70001 of the track bench is sample 70001 of the step bench).

.. code-block:: sh

   kelsize mc --runs 40 --seed 7 --vdd 1.35
   make mc-full

Sign-off samples only the track bench, so the configuration of kelsize mc
(``signoff/column_buffer_mc.toml``) adds stretch rows with samples for the supply and step
benches (``signoff/mc_rows.toml``). They repeat the locked limits of quiescent current and
settling and gate nothing. ``signoff/column_buffer_v3_mc.toml`` does the same for the v3
schematic (``kelsize mc build/column_buffer --schematic``). The runs go to the tt corner at 1.35 V and -10, 27 and 85 C unless
``--corners``, ``--vdd`` or ``--temps`` say otherwise, on the extracted netlist unless
``--schematic`` is given. The track bench prints the signed OUT - INP at 0.15 V, 0.75 V and
1.35 V (``offset_lo_mv``, ``offset_mid_mv``, ``offset_hi_mv``) beside the largest
\|OUT - INP\| of the sweep.

Outputs
-------

Everything goes to ``build/mc/<build folder>/`` (or ``--out``).

=======================  ===============================================================
File                     Contents
=======================  ===============================================================
``samples.csv``          every figure of every bench for every sample, one line a sample
``summary.md``           mean, sigma, worst sample and the number of samples that miss,
                         for each figure against its row, and the offset by device group
``offset.png``           histograms of OUT - INP at both ends and the middle
``classb.png``           histograms of both class-B rest currents, on a log scale
``worst_tracking.png``   OUT - INP over the input range for the five worst samples
``runs/``                signoff's run folders and what it printed for each bench
=======================  ===============================================================

Sigma is the sample standard deviation. A signed offset is held to the tracking row by its
magnitude. The nominal column gives the same figure from the run without mismatch, which
signoff sim makes beside the samples, so the systematic part can be read off.

The same errors stop the command as for ``kelsize bench`` (doc/bench.rst), and a point whose
samples signoff sim reports as failed, or a sample that has no run, stops it as well.

Offset by device group
----------------------

The input-referred offset sigma of each matched pair is its threshold sigma, from the kit's
``sw_mm_vth0`` parameter over the square root of the gate area, times the pair's gm over the
gm of the input pairs that conduct at that input level. The pairs add in power within a
group and the groups add in power to the total. The sizing's offset budget (the tracking_mc
figure of ``predictions.json``) is the same total, taken from the same function.

=================  =========================  =============================================
Group              Pairs                      Role
=================  =========================  =============================================
input pairs        M1/M2, M3/M4               n and p input pairs
folding sources    MF1/MF2, MG1/MG2           current sources of the folded cascodes
folding mirrors    M9/M11, M10/M14            nfet mirrors at the fold
summing branch     M12/M13                    pfet mirror that sets the top of the summing
                                              branch
=================  =========================  =============================================

v2 has no comparator copy on the DC path from the input to OUT. Its comparators copy the
summing sources but only set the class-B gates, so their mismatch moves the class-B rest
current and not the offset. For v3 the summary lists instead each matched pair of the v3
sizing's offset budget (doc/sizing_v3.rst), the sense and hand-over copies among them.

Results on the v2 block
-----------------------

``make mc`` (``kelsize mc --runs 40 --seed 7 --vdd 1.35``) ran on the extracted v2 block on
2026-12-25, before v2 had its node-1 loads (the block of commit cec74e7). Every figure below
comes from its ``summary.md``. It has not been run again on the block with the loads, whose
mismatch rows are given by its sign-off (doc/sizing.rst, "Loop with the class-AB pair carrying
current"; tracking_mc on signoff/pending).

.. list-table::
   :header-rows: 1

   * - Figure at tt, 1.35 V
     - -10 C
     - 27 C
     - 85 C
     - Row
   * - OUT - INP at 0.75 V, nominal, mean and sigma
     - 0.99, -1.78, 25.1 mV
     - 1.25, -1.03, 22.9 mV
     - 2.30, 0.57, 20.7 mV
     - tracking_mc, 10 mV
   * - OUT - INP at 0.15 V, sigma
     - 54.7 mV
     - 51.2 mV
     - 42.0 mV
     -
   * - OUT - INP at 1.35 V, sigma
     - 87.2 mV
     - 52.5 mV
     - 24.7 mV
     -
   * - largest \|OUT - INP\| of the sweep, worst sample
     - 397 mV (70006), 37 of 40 miss
     - 252 mV (70006), 37 of 40 miss
     - 108 mV (70007), 38 of 40 miss
     - tracking_mc, 10 mV
   * - class-B nfet rest current, worst sample
     - 0.00007 nA
     - 0.00098 nA
     - 0.020 nA
     - classb_n_quiescent_mc, 50 nA
   * - class-B pfet rest current, worst sample
     - 0.00043 nA
     - 0.011 nA
     - 0.435 nA
     - classb_p_quiescent_mc, 50 nA
   * - quiescent current, mean, sigma, worst
     - 2.98, 0.51, 4.24 uA
     - 3.29, 0.49, 4.46 uA
     - 3.85, 0.50, 5.08 uA
     - quiescent_current, 6 uA
   * - settling, worst rise and fall
     - 9.9 us and 9.9 us (70006)
     - 8.42 us and 6.36 us
     - 9.20 us and 5.51 us
     - settling rows, 2 us

The offset is almost all mismatch: the nominal runs sit within 7 mV over the range at 1.35 V,
while the samples spread by 20 mV to 25 mV sigma in the middle. The decomposition at tt, 27 C
puts 16.4 mV of the 19.0 mV at 0.75 V in the folding mirrors (M9/M11 and M10/M14), 7.0 mV in
the folding sources, 6.4 mV in the summing branch and 2.2 mV in the input pairs. At 0.15 V
the mirrors give 40 mV of 44.6 mV, since only the p pair conducts there and its gm is small
against the mirrors'. The mirrors are therefore the devices to enlarge, or to run at a lower
gm/ID, before anything else; the input pairs already meet their share.

The total of the model lies within the sigma of the samples by 1.08 to 1.20 times at 0.75 V
at the three temperatures, and by 1.15 to 1.44 times at 0.15 V. At 1.35 V, the top of a
1.35 V supply, the samples spread up to 3.5 times wider than the model (87 mV at -10 C),
because the loop gain that holds the offset down is small there (the output stage gives
about 10 dB at 1.3 V out of 1.35 V, see dc_loop_gain on signoff/pending), which the offset
model does not include. The worst samples show it
(worst_tracking.png): sample 70006 at -10 C holds OUT near 0 V below INP = 0.37 V and falls
400 mV short at the top, which also keeps its step from settling (9.9 us). The class-B rest
currents stay at 0.44 nA or less in all 120 sample runs, more than a hundred times under
50 nA.

A second run with 400 samples of the track bench at tt, 27 C, 1.35 V
(``kelsize mc --runs 400 --seed 7 --vdd 1.35 --temps 27 --benches track``) gives a sigma of
46.1 mV, 21.3 mV and 32.1 mV at 0.15 V, 0.75 V and 1.35 V against 44.6 mV, 19.0 mV and
27.1 mV from the model, 1.03 to 1.19 times. It also finds sample 70090 with 57.3 nA in the
class-B nfet at rest, over the 50 nA of classb_n_quiescent_mc, and 175 mV of tracking error
at 0.15 V. It is the only one of the 400 over the limit (the next two read 28.0 nA and
13.6 nA, both with more than 140 mV of error at the bottom), so a large offset near VSS is
what turns the class-B pull-down on. The 40 samples of the locked row pass, and the miss
stands on signoff/pending as a study of v2 (kelsize:v2_classb_n_mc_400).

tests/test_mc.py holds the model's total at tt, 27 C, 1.35 V and INP = 0.75 V against the
40 recorded samples (tests/cases/mc_offsets_tt_27.csv, cut from samples.csv by
tools/mc_offsets.py), and fails when the ratio leaves 0.7 to 1.4, so a factor of 2 either
way is caught.
