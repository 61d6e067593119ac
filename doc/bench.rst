Characterisation with kelsize bench
===================================

``kelsize bench`` runs the benches of a sign-off configuration at every corner, supply and
temperature and turns what the runs leave into tables and plots. Running the benches is the
job of ``signoff sim``, so the command calls it once per bench and reads its output. It does
not simulate anything itself. It reads each run's log and what ``signoff sim`` printed, and
holds the row values against the ``values.csv`` that signoff sim writes, so both readings of a
run agree.

.. code-block:: sh

   kelsize bench build/column_buffer_v2 --vdd 1.35,1.5,1.65 --temps -10,27,85
   kelsize bench build/column_buffer --schematic --benches step,loop -j 4

The configuration is the one of the build folder unless ``--config`` names another, and its
cell's schematic must lie in the build folder. v2 in build/column_buffer_v2 takes
signoff/column_buffer.toml, v3 in build/column_buffer takes signoff/column_buffer_v3.toml,
and a folder of any other name takes ``signoff/<build folder>.toml``. Each bench runs at the
points of its rows (loads, supply ramps and output currents included) at the five locked
corners, or at ``--corners``. ``--vdd`` and ``--temps`` replace the supplies and temperatures of the rows, so
the track bench, whose rows are taken at 1.35 V, also runs at 1.5 V and 1.65 V. Mismatch
samples are left out (``kelsize mc`` runs them). The default netlist is the extracted one, as
sign-off judges it, and ``--schematic`` takes the schematic instead. While a bench runs, the
command prints every 10 s how many of its runs have finished. ``--no-plots`` leaves the plots out, and
``--reuse`` reads the runs that the last call left without running them again.

Outputs
-------

Everything goes to ``build/bench/<build folder>/`` (or ``--out``).

========================  ==============================================================
File                      Contents
========================  ==============================================================
``BENCH.csv``             every figure that the bench printed at every point, one line per
                          point and printed value
``summary.md``            worst value of each row with its point and margin, the worst of
                          each row at each corner, the budgets of ``predictions.json``
                          beside the benches, and the least and greatest of every figure
``step_rise.png``,        OUT, INP and both class-B currents at the slowest point of each
``step_fall.png``         edge
``loop.png``              loop gain and phase at 50, 100 and 200 pF, at the corner, supply,
                          temperature and input level of the least phase margin
``track.png``             OUT - INP over the input range, one line per corner, one panel
                          per supply and temperature
``iq.png``                quiescent current against temperature, one line per corner, the
                          larger of the two supply ramps
``runs/``                 signoff's run folders and what it printed for each bench
========================  ==============================================================

The column ``n`` of a CSV counts the values that one run printed under the same name. The loop
benches print theirs at INP = 0.75 V, 0.2 V and 1.3 V in that order, and the other benches
print each figure once. A margin is positive when the row is met and is given in the row's
unit. A row is judged at the points of its ``at``, with the supplies and temperatures of
``--vdd`` and ``--temps`` in place of its own, as ``signoff sim`` judges it. With
``--vdd 1.35,1.5,1.65`` the tracking and class-B rows, which the specification takes at
1.35 V, are therefore judged at all three supplies.

The step, loop and track benches write the raw files that the plots read (``step.raw``,
``loop_<INP>.raw``, ``track.raw``). Before the loop plot is drawn, the phase margin is worked
out again from each raw file of the worst run, and the file whose margin lies within 0.5 deg
of the printed one gives the input level. The track plot checks that the largest
\|OUT - INP\| of each raw file is within 1% of the printed ``err_mv``. A disagreement stops
the command.

Failures
--------

The command stops with one error line that names the bad points, and writes no table, when

- a run failed (signoff sim prints an ngspice error for it, or its log has an error line, a
  timestep that became too small or an aborted simulation),
- a figure that the deck echoes is missing from a run, or another printed name appears in
  some runs and not in others,
- a line of the form ``name = ...`` does not hold one finite number (``iq_ua = 99 uA`` is
  refused),
- a run folder does not name a known corner and its parameters, two folders hold one point,
  or a point of the sweep has no run,
- a run lies at a point that was not asked for (a corner or sample left from an earlier
  call), or signoff sim printed a point twice or printed one that has no folder,
- signoff sim exits with an error or its text lacks the closing line that names the run
  folder, also when ``--reuse`` reads it again.
- a row value that signoff sim wrote to ``spec/values.csv`` differs from the figure read from
  the run's log, or the table is missing or does not read.

A missing raw file or vector stops the plots in the same way. A failed call removes nothing,
so the tables of the last good call stay, and the run folders stay for ``--reuse`` once the
cause is found. The tables of a good call replace only the files of the same names.

Figures at the 45 points
------------------------

The v2 column gives the sign-off of the extracted v2 block with its node-1 loads
(``signoff run signoff/column_buffer.toml``, 2026-12-25), at the points of each row: the
tracking and class-B rows at 1.35 V, the others at all three supplies. The v3 column gives
``kelsize bench build/column_buffer --schematic --vdd 1.35,1.5,1.65 --temps -10,27,85`` on the
schematic of v3 rev F (2026-12-25), the worst point of each row from its ``summary.md``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - v2, extracted
     - v3 rev F, schematic
   * - quiescent_current
     - at most 6 uA
     - 5.06 uA (ff, 85 C, 1.65 V)
     - 5.86 uA (ff, 85 C, 1.65 V)
   * - startup_tracking
     - at most 10 mV
     - 46.6 mV (fs, 85 C, 1.35 V), missed
     - 6.55 mV (fs, 85 C, 1.35 V)
   * - settling_rise
     - at most 2 us
     - 6.70 us read at ss, -10 C, 1.65 V, missed; not the worst (see below)
     - 6.02 us (fs, 27 C, 1.35 V), missed
   * - settling_fall
     - at most 2 us
     - 4.56 us read at ff, 85 C, 1.65 V, missed; not the worst (see below)
     - 6.08 us (fs, -10 C, 1.35 V), missed
   * - phase_margin
     - at least 40 deg
     - 58.3 deg (sf, 50 pF, -10 C, 1.65 V)
     - 40.7 deg (sf, 50 pF, -10 C, 1.35 V)
   * - dc_loop_gain
     - at least 60 dB
     - 20.8 dB (fs, 50 pF, 85 C, 1.35 V), missed
     - 47.6 dB (ff, 100 pF, 85 C, 1.35 V), missed
   * - classb_n_quiescent
     - at most 50 nA
     - 0.033 nA (sf, 85 C, 1.35 V)
     - 1.34 nA (sf, 85 C, 1.65 V)
   * - classb_p_quiescent
     - at most 50 nA
     - 7.30 nA (fs, 85 C, 1.35 V)
     - 28.6 nA (fs, 85 C, 1.65 V)
   * - tracking
     - at most 10 mV
     - 47.1 mV (fs, 85 C, 1.35 V), missed
     - 6.27 mV (fs, 85 C, 1.35 V)
   * - body_forward_bias
     - at most 400 mV
     - 327 mV (sf, -10 C, 1.65 V)
     - 325 mV (ff, 85 C, 1.35 V)
   * - large_signal_turnons
     - at most 1
     - 11 (ff, 200 pF, 85 C, 1.65 V), 7 of 90 points over, missed
     - 3 (ff, 200 pF, -10 C, 1.65 V), 56 of 90 over, missed
   * - large_signal_ringing
     - at most 11 mV
     - 11.03 mV (ss, 200 pF, -10 C, 1.35 V), 1 of 90 over, missed
     - 63.4 mV (fs, 200 pF, 27 C, 1.35 V), 35 of 90 over, missed
   * - phase_margin_loaded
     - at least 40 deg
     - 44.9 deg (fs, 2 uA sourced, 85 C, 1.65 V)
     - 22.0 deg (ss, 2 uA sourced, 85 C, 1.35 V), missed
   * - quiescent_current_50p
     - at most 6 uA
     - 5.00 uA (ff, 85 C, 1.65 V)
     - not run
   * - rest_current
     - at most 6 uA
     - 5.04 uA (ff, 85 C, 1.65 V)
     - not run
   * - rest_swing
     - at most 11 mV
     - 2.6 uV (fs, 85 C, 1.35 V)
     - not run

The settling figures of v2 are what the step bench reads, and they are not the worst settling
of the block. The bench gives each edge a 10 us hold and takes OUT 0.1 us before the next edge
as the final value, so it cannot read settling beyond 9.9 us, and where OUT is still moving at
the end of the hold it reads the time to come near a value that is not the final one. At fs,
85 C, 1.35 V the falling edge first comes near 0.2 V and then creeps towards its DC level,
which the static offset of that corner (row tracking) puts some 40 mV higher, so it settles
far later than the bench reads. Both rows stay missed.

The DC loop gain misses at every point. v2 without its node-1 loads (commit 3435722) meets the
60 dB, as the least of the three input levels, at 19 points: tt at -10 C and 27 C, ss and sf at
every temperature, each at 1.5 V and 1.65 V, and ff at -10 C (1.5 V and 1.65 V) and 27 C
(1.65 V). The loads take all 19 below it; doc/sizing.rst, "Loop with the class-AB pair carrying
current", gives the losses and their cause.

The last three rows hold the block at 50 pF, where its class-AB loop has the least margin:
the supply current at rest after the 1 us ramp of the supply bench, and the supply current and
the peak-to-peak swing of OUT from 100 us to 110 us after each edge of a 0.2 V to 1.3 V step
and back (the rest bench). With 40 mismatch samples at tt, 27 C, 1.65 V and 100 pF the rest
bench gives at most 4.48 uA and 1.4 uV (rows rest_current_mc and rest_swing_mc). Outside the
rows, the same benches were run with ``signoff sim`` at the 45 points at 100 pF and 200 pF (rest
bench with steps of up to 50 ns, with 40 mismatch samples at tt, 27 C, 1.65 V at each load) and at 200 pF (supply bench,
1 us ramp): at most 5.04 uA and 0.30 mV, 4.48 uA and 0.10 mV with mismatch, and 5.08 uA.
The step benches read the last 2 us or less of a 10 us hold, so they cannot show a block that
is still oscillating long after an edge; the rest bench holds each edge for 110 us.

The budgets of ``predictions.json`` stand beside the benches in ``summary.md``. For v2 the
quiescent current is predicted at 4.88 uA against 5.06 uA simulated at the same point (ff,
85 C, 1.65 V), the least phase margin at 54.2 deg against 58.3 deg (sf, -10 C, 1.65 V) and the
DC loop gain at 18.3 dB against 20.8 dB (fs, 85 C, 1.35 V), all from the sign-off above.
For v3 the peak currents and slews of the class-B edges
are given beside the step bench, least at ss, -10 C, 1.35 V in both (MN1 81.1 uA predicted
against 57.9 uA simulated, MP2 51.7 uA against 54.5 uA).

Run times
---------

On 8 cores shared with the crossing runs, the 45-point run of v2 with six benches (495 runs,
before the rest bench was added) took 656 s of wall time and 29 CPU minutes with ``-j 3``, and the run of v3 (nine benches)
692 s and 43 CPU minutes with ``-j 4``. The track bench takes most of it, since it runs at
three supplies here against one in sign-off. A run of the rest bench takes about 6 s of CPU
(534 s of user time for its 85 runs in sign-off, 2026-12-25, with ``signoff sim -j 4``).
