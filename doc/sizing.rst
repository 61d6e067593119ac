Column buffer sizing
====================

This page covers v2. v3 is sized from targets with no device sizes in its specification
(doc/sizing_v3.rst).

The sizes in specs/column_buffer_v2.toml (v1 sizes plus the class-B lockout of v2) were chosen by
hand calculation and then corrected with short ngspice runs of the schematic. ``kelsize size``
also works out every budget of the block from the device tables at all 45 points, searches
the sizes that the specification leaves free (see Search), and writes ``predictions.json`` and
``sizing.md`` beside the netlist. A budget that no size meets stops the command unless its row
stands on signoff/pending, where it is printed with its measured figure.
This page gives the reasoning for each group, in the order of the budgets: stability,
headroom, offset, class-B rest current, speed, current, body bias and area. Operating-point
numbers below are from an ngspice operating point of the rendered schematic at tt, 27 C,
1.5 V with INP at 0.75 V (the deck of tests/test_op.py, with every device printed).

Circuit
-------

The block is the dual push-pull buffer of "Dual push-pull high-speed rail-to-rail CMOS
buffer amplifier for flat-panel displays" (Section II), moved to 1.5 V. The table names the
groups of the template (templates/column_buffer.spice.j2).

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Function
   * - Reference
     - MB1 to MB4, R0, start-up MS1 to MS4
     - Beta multiplier in weak inversion, I0 = n UT ln(4) / R0. MS1 injects into nb until
       MS2 pulls su high. MS4 is a gate capacitor that keeps su low through a 1 us ramp.
   * - Input stage
     - M1 to M4, tails MB5, MB6
     - Complementary pairs on 150 nA tails (MB5 has two unit copies)
   * - Folded summing
     - MF1, MF2, MG1, MG2, cascodes MK1, MK2, MJ1, MJ2, diodes M9, M10
     - Both pairs fold into current sources, so each pair drain sits about 0.15 V from its
       rail. ny carries I0 - I(M1) + I(M3) and nz carries I0 - I(M2) + I(M4).
   * - Cross mirror and summing branch
     - M11, M11C, M12, M13, M14
     - ny is copied to the pfet diode nw. M13 (copy of nw) and M14 (copy of nz) drive node 1
   * - Class-AB
     - MB7, MB8, stacks MB8R on MN2R and MB7R on MP1R, output MP1, MN2
     - Floating class-AB control with rail-referenced stacks
   * - Node-1 loads
     - MPD, MPD2 and their cap MPC; MND, MND2 and their cap MNC
     - Diodes at g1p and g1n that copy MP1 and MN2, so node 1's conductance follows the
       class-AB current and the loop holds while the pair carries current
   * - Class-B
     - MC1 to MC4 with cascodes, MD, MA, MU, inverters MI, outputs MN1, MP2
     - Current comparators, current gain, rail-to-rail gate drive
   * - Class-B lockout
     - ML1 to ML14, MF1N, MF1P, MF2N, MF2P
     - After any class-B event the side that is not driving is held off for about a
       microsecond, so a turn-off overshoot cannot fire the opposite device
   * - Boosters
     - MN1A, MR1, MP2A, MR2
     - Forward-bias the body of MN1 (p-well in deep n-well) and MP2 (own n-well) while
       the device is on

Mirror ratios are set by repeating one unit instance (`count`), because the kit's models
are binned by width. A 6.6 um device next to a 2 um reference gave 1.8 times the current
instead of 3.3 times.

Budgets from the tables
-----------------------

The budgets are the topology written as code (``src/kelsize/buffer_model.py``). At each
corner, supply and temperature the reference current is solved from the beta multiplier with
the resistor table, every branch is copied through its mirrors with the device tables at the
width of each instance, and the floating class-AB control is balanced so that MP1 and MN2
carry the same current. The stage figures then follow:

* quiescent current as the sum of the branches drawn from VDD, the largest over the supply
  bench's input levels,
* the loop gain as a function of frequency, with node 1 as its two real nodes (g1p, g1n)
  joined by the floating pair, the mirror poles ny, nw and nz on their half paths, and the
  output stage into the load. The unity-gain frequency and phase margin are read off it at
  50, 100 and 200 pF and at 0.2, 0.75 and 1.3 V,
* settling of each edge, integrated in time (below),
* offset sigma at 0.15, 0.75 and 1.35 V from the Pelgrom coefficients in the kit's
  ``models_global.spice`` (5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt),
  every matched pair referred to the input by its gm,
* class-B rest current as the leakage of MN1 and MP2 with their gates at the rail.

The settling of both edges is integrated in time, with both class-B chains in one set of
equations. The state is OUT, the swing of each chain node towards turning its side on, and the
node-1 drive of the class-AB pair. In a proportional chain (the current-gain source MU1 wired
as a diode, as in the v3 candidates) each chain node is a copy into a diode with a holder.
In the on/off chain of v2 the comparator node (gn, gp) is a diode, the current-gain copy (MA1,
MA2) is compared at kn or kp with its bias source (MU1, MU2), and an inverter (MI1, MI2) drives
the class-B gate; every current is read from the tables at the node's own drain voltage. The
class-B lockout of v2 is left out, so the budget lets an overshoot fire the opposite side, which
the block does not. Each chain node charges with what its copy or comparison delivers. The
comparator node takes the excess of its pull copy over its hold copy, and both copies
follow the folded currents of both pairs at the actual inputs (INP at its final level, INN at
OUT, each tail at its common mode), so the full steering of the first microsecond is counted,
and so is the end of it: near 1.3 V at 1.35 V the p pair has no headroom, the n pair alone
drives the pull-up comparator, and MP2 turns off short of the target. The class-AB pair
follows the error through the node-1 pole and, being in weak inversion, gives
2 I sinh(gm x / 2 I) for a gate swing x, which has the small-signal slope of the loop and grows
far past the rest current in large signal, up to what its device gives fully on. The settling time, overshoot, peak
current and turn-ons are read off the trajectory (30 us, 3000 samples) at 100 pF and 50 pF.

The wiring capacitance of g1p, g1n, ny, nz and nw and of the class-B chain nodes (gn, gp, kn,
kp, dn and dp) comes from ``specs/column_buffer_v2.routing.toml``, which ``tools/routing_caps.py``
writes from the last extracted netlist of v2 (79 fF on node 1, 37 fF to 44 fF on the mirror
gates, and 19 fF to 65 fF on the chain nodes). The targets table of the specification names
the limits file, the tables, the stack form, the step, the settling band, the input levels and
the number of sigmas that the 40 mismatch samples need.

The table compares the predictions of ``kelsize size`` with the sign-off of the extracted v2
with its node-1 loads (``signoff run signoff/column_buffer.toml`` on 2026-12-25, the netlist and
layout of the commit that added the loads).

.. list-table::
   :header-rows: 1

   * - Row
     - Measured worst (extracted)
     - Predicted at that point
     - Predicted worst
   * - quiescent_current
     - 5.06 uA at ff, 85 C, 1.65 V
     - 4.88 uA
     - 4.88 uA at the same point
   * - phase_margin
     - 58.3 deg at sf, -10 C, 1.65 V, 50 pF
     - 54.2 deg
     - 54.2 deg at the same point
   * - dc_loop_gain
     - 20.8 dB at fs, 85 C, 1.35 V
     - 18.3 dB
     - 18.3 dB at the same point
   * - classb_n_quiescent
     - 0.033 nA at sf, 85 C
     - 0.033 nA
     - 0.033 nA at the same point
   * - classb_p_quiescent
     - 7.3 nA at fs, 85 C
     - 7.35 nA
     - 7.35 nA at the same point
   * - settling_rise
     - 6.70 us read at ss, -10 C, 1.65 V (not the worst; the step bench reads at most 9.9 us and
       takes OUT at the end of a 10 us hold as final, doc/bench.rst)
     - 7.89 us (240 mV of overshoot)
     - 10.3 us at fs, 85 C, 1.35 V (3.47 us measured there)
   * - settling_fall
     - 4.56 us read at ff, 85 C, 1.65 V (not the worst: at fs, 85 C, 1.35 V the fall still
       creeps towards its offset level at the end of the hold, doc/bench.rst)
     - 5.96 us (20 mV of overshoot)
     - 9.07 us at fs, 27 C, 1.5 V (3.13 us measured there)
   * - tracking_mc
     - 347 mV worst, 25.5 mV median, 68 mV at the 90th percentile of 120 samples
     - sigma 46 mV at 1.35 V
     - 139 mV (3 sigma plus 1.2 mV)

The settling rows are predicted by the time-integrated budget of the on/off chain, which
replaced a summed budget (turn-on, slew to the dead zone, chain turn-off, then the small-signal
class-AB loop).

Current, phase margin, DC gain and class-B rest current are predicted within 4%, 3 dB or
5 degrees at the measured worst point. Settling is predicted within 0.38 to 2.97 times of the
extracted figure at all 45 points for the rise and 0.33 to 2.9 times for the fall, pessimistic
at 34 and 37 of the 45 points, and the logarithms of prediction and measurement correlate by
+0.53 and +0.60 over the 45 points. The worst points still differ: the budget puts the slowest
rise at fs, 85 C, 1.35 V, where the block takes 3.47 us, because it has MP2 turn off early
there and leaves the rest to an MP1 that rests at a VSG of 0.17 V. It leaves out the lockout
and the body boost of MN1 and MP2.

The summed budget also got the sense of a size change wrong. With MP1 at 0.42/4 um (and MP1R
at 0.42/2 um), the run on the headroom of MP1 in doc/v3_plan.rst, it predicted the worst rise to fall from
24 us to 12 us, while the schematic step bench at ss, -10 C, 1.35 V went from 4.67 us to 8.58 us.
The integrated budget predicts 8.31 us to 13.2 us at that point (17.2 us at worst), which
``tests/test_sizing.py`` holds.

``tests/test_op.py`` holds the budgets against ngspice on the schematic at tt, 27 C, 1.5 V:
quiescent current within 20% (3.07 uA predicted against 3.03 uA), class-AB current within 40%
(43 nA against 53 nA), the current of each node-1 load within 40% (1.15 nA against 1.45 nA at
g1p, 2.54 nA against 3.27 nA at g1n), and at 0.75 V and 50 pF the unity-gain frequency within
25% (143 kHz against 127 kHz) and the phase margin within 10 degrees (75.3 against 78.5
degrees).

``sizing.md`` also splits the offset sigma by matched pair. For v2 at tt, 27 C, 1.35 V the
mirrors M9/M11 and M10/M14 (three 0.7/0.5 um units in weak inversion) give 28 mV each at
0.15 V, where only the p pair works, against 3.4 mV from the p input pair itself. The total is
45 mV at 0.15 V, 19 mV at 0.75 V and 27 mV at 1.35 V, so the mirrors, not the input devices,
are the ones to enlarge.

The report also lists the quiescent current by branch at the worst point (4.88 uA at ff,
85 C, 1.65 V, of which 1.58 uA in the folding sources and 0.97 uA in the comparators), and the
Delta of each comparator against 4.5 sigma of its copies' mismatch. For v2 the copies are
small weak-inversion devices, so 4.5 sigma is 130% of the current, and Delta (37% and 29%)
covers only a quarter of it. The comparators can therefore flip at rest in a mismatch sample,
and the class-B rest rows still pass only because the current-gain stage (MA against MU) holds
the class-B gate with a threshold of its own. The margin figures have not yet been compared
with a Monte Carlo run of the comparators.

With 45 points spread over one process for each corner and temperature, the budgets take
about 30 s on 8 cores and 87 s on two, most of it in the integrated settling (doc/timing.rst).

The time-integrated settling of the proportional drive was held against the extracted step
bench of the third v3 candidate (doc/v3_plan.rst), 27 points at tt, ss and ff, with the
budgets of this commit and the routing of the v2 extraction:

.. list-table::
   :header-rows: 1

   * - Point
     - Rise, measured / predicted
     - Fall, measured / predicted
     - Peak MN1 / MP2 current, measured / predicted
   * - tt, 27 C, 1.5 V
     - 1.44 / 2.90 us
     - 1.45 / 2.93 us
     - 122 / 119 uA, 134 / 170 uA
   * - tt, 27 C, 1.35 V
     - 5.96 / 12.7 us
     - 1.75 / 2.07 us
     - 110 / 115 uA, 100 / 122 uA
   * - ss, -10 C, 1.65 V
     - 3.22 / 4.16 us
     - 3.62 / 3.28 us
     - 103 / 96 uA, 136 / 147 uA
   * - ss, -10 C, 1.35 V
     - 5.63 / 10.7 us
     - 2.46 / 2.60 us
     - 83 / 86 uA, 81 / 98 uA
   * - ff, 85 C, 1.35 V
     - 5.78 / 2.58 us
     - 1.05 / 1.50 us
     - 156 / 157 uA, 120 / 145 uA

Over the 27 points the predicted peak currents are 0.90 to 1.27 times the measured ones, and
the budget finds the slow rise at 1.35 V that the bench measures (5.6 us to 6.1 us at every
such point), where the p chain stops short and MP1 closes the rest with 50 mV of headroom.
The predicted rise is 0.45 to 2.8 times the measured one (2.8 at tt, 85 C, 1.5 V and 0.45 at
ff, 85 C, 1.35 V), because the class-AB pair is modelled as one sinh with the small-signal
slope, which is least true in triode near the rail. The predicted fall is 0.81 to 2.1 times
the measured one, pessimistic at 23 of the 27 points.

Loop with the class-AB pair carrying current
--------------------------------------------

The locked phase margin is taken at rest, where the class-AB pair carries 30 nA to 60 nA.
Inside the dead zone the pair alone carries whatever current the load asks for, and in weak
inversion its gm grows with that current. If node 1 kept the conductance it has at rest, the
unity-gain frequency would rise with that current while the node-1 pole stays, and at 50 pF
the loop would lose its margin. The loaded loop bench (``benches/loop_loaded.sp``) holds
2 uA sourced or sunk at OUT with 50 pF, and the project's row phase_margin_loaded asks for 40
degrees there. The rest bench (``benches/rest.sp``) and the supply bench at 50 pF hold the
consequence: a block whose loop is unstable with current in the class-AB pair can be kicked
into a lasting oscillation, which keeps that current flowing and draws far more than 6 uA.

v2 therefore gives node 1 loads that follow the class-AB current (kelsize architecture,
"Version 3", rule 5). MPD over MPD2 (two 0.42/6 um pfets on one gate) is a diode at g1p that
copies MP1 (two 1/2 um) at about a 29th of its current, and MND over MND2 (two 0.42/8 um
nfets) is one at g1n that copies MN2 (two 0.5/2 um) at about a 19th. Each sits on a copy of
the reference current in series (MPC, MNC, 2/2 um, about 140 nA at tt), so a load cannot take
more than that from node 1 when its output device is driven hard. The six devices add 20 um2
of gate.

The budget at tt, 27 C, 1.5 V, INP = 0.75 V, 50 pF (``kelsize size``, tables and the routing of
the extraction): gm1 is 5.4 uS and node 1 has 0.24 uS to its rails from M13, M14 and the
floating pair, with 144 fF on both halves. At rest the pair carries 43 nA, the loads 1.1 nA and
2.5 nA, and the loop crosses at 130 kHz with 61 degrees. With 2 uA sourced, MP1 rises to a VSG
of 0.72 V and a gm of 13.3 uS. Without the loads that would put the crossing near
5.4 uS x 13.3 uS / (0.24 uS x 2 pi x 50 pF) = 950 kHz with node 1's pole at
0.24 uS / (2 pi x 144 fF) = 265 kHz, far below it. The g1p load then carries 52 nA and adds
0.28 uS, so node 1 has 0.52 uS: the crossing falls to about 440 kHz and the pole rises to about
575 kHz, and the budget gives 44.5 degrees (419 kHz). The ratio of the copies sets the trade.
A stronger copy holds the loop better under load but lowers node 1's resistance at rest (DC
gain) and takes more current where MP1 works in triode near VDD, which the loop must make up
at the input pair (the tracking error at INP = 1.35 V). The sizes above give 44.9 degrees
under load and 8.76 mV of tracking error at tt, 85 C, 1.35 V, where the row allows 10 mV.

Sign-off of the extracted block with the loads (``signoff run signoff/column_buffer.toml``,
2026-12-25, the layout of this commit):

* phase_margin_loaded 44.9 degrees at worst (fs, 85 C, 1.65 V, 2 uA sourced), all 270 values
  over 40, where the budget predicts 41.8 degrees at worst (fs, -10 C, 1.35 V);
* phase_margin at rest 58.3 degrees at worst (sf), every one of the 405 values over 40;
* after the 1 us supply ramp into 50 pF at most 5.00 uA, and 100 us after each edge of a
  full-swing step into 50 pF at most 5.04 uA with a peak-to-peak swing of 2.6 uV; with 40
  mismatch samples at tt, 27 C, 1.65 V, 100 pF at most 4.48 uA and 1.4 uV;
* large_signal_ringing 11.03 mV at worst (ss, -10 C, 1.35 V, 200 pF; 3.66 mV at 50 pF);
* the DC loop gain falls by 2.0 dB to 10.2 dB against the block without the loads (7.6 dB at
  the median point), to 20.8 dB at worst, and misses at 249 of the 405 values.

At 100 pF and 200 pF the rest bench and the supply bench (1 us ramp, 200 pF) were also run
with ``signoff sim`` at the 45 points, outside the rows; see doc/bench.rst.

The loads cost the 60 dB of dc_loop_gain at 19 points where v2 without them meets it. Taken
as the row takes it, the least of INP = 0.2, 0.75 and 1.3 V, v2 without the loads (commit
3435722) meets 60 dB at tt at -10 C and 27 C, at ss and sf at -10 C, 27 C and 85 C, each at
1.5 V and 1.65 V, and at ff at -10 C (1.5 V and 1.65 V) and 27 C (1.65 V). With the loads none
of the 45 points meets it: the 19 read 55.7 dB to 59.0 dB against 60.1 dB to 62.6 dB. There
the loads cost 2.6 dB to 4.6 dB at INP = 0.2 V, 3.3 dB to 5.9 dB at 0.75 V and 5.7 dB to
10.0 dB at 1.3 V (``signoff sim`` of the loop bench at 100 pF on both extracted netlists,
2026-12-25; the DC gain is the same at each load). The cost is largest at 1.3 V, where only the
n pair works: on the schematic at tt, 27 C, 1.5 V (operating point) the summing branch carries
about half its current at 0.75 V (59 nA against 104 nA in each unit of M13), so node 1 has less
conductance of its own, and the class-AB pair rests at about 1.6 times its current (42 nA
against 27 nA in each unit of MP1), so the copies carry more. The loop at 1.3 V also needs a
conductance at rest: without the loads its margin at 50 pF is 29.6 degrees (ff, -10 C, 1.5 V,
INP = 1.3 V; loop bench on the extracted netlist of commit 3435722). No sizing of the output
pair or of the loads, and no load that draws nothing at rest, has given the 60 dB back at these
points and kept every row that holds there: a g1n load that draws nothing at rest gives it back
with both margins when MN2 is made weaker, but then adds class-B turn-ons after large steps at
50 pF. The row stands on signoff/pending with the runs.

A series R-C from each half of node 1 to a rail, as the plan allows, was tried on the
schematic with the resistor table and the MOS capacitance of the kit. With 750 um of
res_xhigh_po_0p35 (about 5.5 MOhm) and a 14/14 um MOS capacitor (about 1.46 pF) on each half,
the loaded margin reached 44.4 degrees (ss, -10 C, 1.65 V) and the margin at rest stayed at
43.2 degrees or more, but the window is narrow (650 um to 900 um of resistor) and closed to
35.9 degrees once the wiring of the v2 extraction was added. The zero near 20 kHz also keeps a
memory of each slew (the capacitor node drains through the resistor with a time constant of
about 8 us), so the rise at ss, 1.35 V slowed from 4.67 us to 7.91 us. The two resistors and
capacitors need about 2040 um2 of drawn cells. A passive network cannot follow the 200-fold
spread of output gm over load that the rest and loaded cases span, which the diode loads do.

Search
------

The specification names its free sizes in a ``[search]`` table, each with the values it may
take, for example ``"MI2P.w" = [0.42, 1, 2]`` or ``"MN1.count" = [4, 6, 8]``. The search starts
from the sizes of ``[devices]`` and evaluates the block at every point, takes the worst point
of each row as the probe points, and then tries each value of each free size in turn with the
others held, keeping the value with the least total shortfall against the limits. A row's
shortfall is its worst value past the limit moved inward by the margin of the targets
(``margins``), relative to that bound, and in log ratio for the current rows. Ties go to the
least quiescent current, and the value already held wins a tie of both. Passes repeat until
nothing changes (at most three), and the result is evaluated at every point. If a point outside
the probes is then the worst and makes the shortfall larger, it joins the probes and the
search runs again (at most three rounds). The steps are printed while the search runs, and
``sizing.md`` lists each free size with its value in the specification, the value chosen and
the values tried.

A candidate that the budgets cannot evaluate (a bias with no solution, a size outside the
tables) is skipped with its reason. A free size whose every value fails stops the command.

Eq. 1 study
-----------

``sizing.md`` lists the class-AB current of both stack forms at every point with OUT at
mid-step. For the v2 devices the rail-referenced stacks give 26 nA to 83 nA over the 45
points (a ratio of 3.2), while the literal stack of the reference paper (MB7 and MB8 as
diodes in series across the supply, same devices) gives 0.0014 nA at ss, -10 C, 1.35 V and
1060 nA at fs, 85 C, 1.65 V (a ratio of 7.8e5). This is the spread that made the plan choose
the rail-referenced form.

v3 candidates on the schematic
------------------------------

Four changes were tried on the schematic at tt, ss and ff (all supplies and temperatures) and
at fs for the loop, before any of them goes through a design review. Figures are worst
values on the schematic, with no mismatch and no extraction.

.. list-table::
   :header-rows: 1

   * - Block
     - Settling rise / fall
     - Phase margin, 50 pF
     - DC gain
   * - v2
     - 4.67 / 2.33 us
     - 47.9 deg (ff, -10 C, 1.5 V)
     - 24.8 dB (fs, 85 C, 1.35 V)
   * - A: class-AB current four times, M13 and M14 doubled, M14 at L = 0.35 um, R0 65 um
     - 3.55 / 3.58 us
     - 51.3 deg
     - 32.3 dB
   * - B: lockout and inverters removed, the comparator excess mirrored to the class-B gate
     - 2.89 / 1.65 us
     - 24.7 deg (fs, 85 C, 1.65 V)
     - 10.2 dB
   * - A and B, with stronger rest holders on the class-B gates
     - 2.71 / 2.16 us
     - 31.1 deg (fs, 85 C, 1.65 V)
     - 32.3 dB

A fifth attempt changed sizes only. With MP1 at 0.42/4 um and MN2 at 0.42/2 um (one instance
each, stacks scaled to match) node 1 loses three quarters of its gate capacitance and MP1 rests
at a higher VSG, which leaves M13 more VSD at fs, 85 C. The budgets predicted 49 degrees of
phase margin after extraction (32 for v2) and 29 dB of DC gain (20 for v2). On the schematic
the phase margin rose to 72 degrees at ff (47.9 for v2) and the DC gain to 31.7 dB, but at
ss, 1.35 V the rise took 7.99 us (4.67 us for v2) and the fall 7.53 us, because the small MP1
cannot finish the edge in triode. The summed settling budget of that time did not see this,
since it counted only the class-B device in the slew; the time-integrated budget that replaced
it counts MP1 at its full drive.

The same sizes were then laid out (150 devices, 51.7 x 68.7 um, 3553 um2) and run extracted
with ``signoff sim`` at all five corners. The phase margin met 40 degrees at all 405 loop points
(worst 50.7 degrees at ff, -10 C, 1.5 V, 50 pF, where the budgets had predicted 49.4 degrees
at ff, -10 C, 1.65 V), the DC gain rose to 31.7 dB at worst (114 failing points down to 78),
the large-signal ringing fell from 223 mV to 14.4 mV at worst, and the step bench read the
slowest rise as 7.05 us against 9.66 us and the slowest fall as 6.62 us against 5.16 us (read in
its 10 us hold, so not the worst settling; doc/bench.rst), the turn-on count missed at
64 of 90 points against 19, and at ff, -10 C, 1.5 V the block did not come to rest after the
1 ms supply ramp (OUT 1.67 V away from INP, and a supply current of -175 uA during the rest).
So the sizes break the quiescent_current row, which v2 meets, and were not adopted.

The proportional drive of B turns the class-B devices off without firing the other side and
keeps the body forward bias near 65 mV, but it holds the class-B gates partly on at fs, 85 C
and costs phase margin there. None of the candidates reaches 2 us on the schematic, where v2
already settles three times faster than after extraction, and none changes the DC gain at
1.3 V from a 1.35 V supply. There MP1 has 50 mV of VSD, so the output stage gives
(1 - exp(-VSD/UT)) / (n exp(-VSD/UT)), about 4.5 at 27 C and 3 at 85 C, and 60 dB needs about
50 dB before the output. With node 1 near 60 fF after extraction and its pole above 1 MHz, R1
must stay under about 2.7 MOhm, and 50 dB would then need a gm1 near 120 uS, which the
current budget cannot give. The DC gain row therefore needs a topology with a slow high-gain
path (such as a low-bandwidth integrator that trims node 1), and v3 is not adopted yet.

Stability
---------

The loop has the output pole and node 1 (g1p, g1n). With A1 = gm1 R1 the ratio of the
unity-gain frequency to the node-1 pole is A1^2 (gm_AB / gm1)(C1 / CL). The budgets solve node 1
as two nodes joined by the floating pair, with M13, M14 and the node-1 loads to the rails and
the gates, drains and wiring on each half. At tt, 27 C, 1.5 V and INP = 0.75 V they give
R1 = 4.5 MOhm (A1 = 24), C1 = 144 fF and 61 degrees at 50 pF (section "Loop with the class-AB
pair carrying current"); the schematic's loop bench gives 78.5 degrees there without wiring
(``tests/test_op.py``). The comparators take their gates from the mirror gates nw and nz,
never from node 1.

Headroom
--------

At 1.35 V and INP = 1.35 V only the n pair works. With the folded summing its drain na is
held at vbk + VSG(MK1), about 0.12 V below VDD, so VDS(M1) is VGS(M1) - 0.12 V, about
0.3 V. The cascode gate vbk comes from MQ, a 0.42/8 um diode at about 30 nA, whose VSG
exceeds that of MK1 (20/0.5 um at about 0.5 uA) by about 0.12 V. MF1 and MF2 (four
2/2 um units each, 560 nA) therefore keep about 4 UT of VSD. The n side mirrors this with
MR (0.42/8 um) and MJ1, MJ2 (10/0.5 um).

Offset
------

The n input devices are 5/2 um (10 um2) and the p devices 10/2 um (20 um2). With the
kit's mismatch of about 7.3 mV um (n) and 12.9 mV um (p) this is 2.3 mV and 2.9 mV of
sigma for the pair alone, which is short of the 2 mV per end of the plan, so
tracking_mc is expected to miss in v0 and stands on signoff/pending. The systematic offset
comes from the VDS difference between M12 and M13. Both are 0.42/2 um so that M12's VSG
(0.56 V) is close to the VSD of M13 (0.40 V); the operating point gives 1.2 mV.

Class-B rest current
--------------------

Each comparator copy carries (1 - delta) of its opposite, with delta = 1/3 set by counts
(MC1 two units against MC2 three units, MC4 two against MC3 three). The copies are
cascoded from vbp and vbn, so copy and reference see nearly the same VDS and the
drain-voltage term of the plan is small. At rest the comparator node sits within about
UT ln(3) of its rail, MD and MA carry only leakage, MU holds kn at VDD (kp at VSS) and the
inverters hold the class-B gates exactly at their rails. MN1 (0.84/0.5 um) leaks under
0.1 nA. MP2 is 5/2 um twice because pfet_01v8_lvt leaks about 3 nA per um at L = 2 um at
fs, 85 C, against 134 nA per um at L = 0.5 um, so MP2 stays near 30 nA at its worst.

Speed
-----

A 1.1 V step into 100 pF in about 1 us needs about 110 uA. MN1 at 0.84/0.5 um with its
gate at VDD gives 150 uA at tt and MP2 gives 90 uA; the boosters raise both while they
are on. The comparator excess is amplified ten times by MA against MU (four 2/2 um units,
about 0.5 uA), so kn and kp swing in tens of nanoseconds and the turn-off overshoot stays
under the dead zone of about 14 mV on the falling edge. The rising edge is slower, because
near 1.3 V only the n pair drives the comparators, and MP1 then finishes the edge in
triode.

The class-B path needs about 40 ns to turn off. At 50 pF the slew rate reaches 2.4 V/us
(tt) to 4.4 V/us (ff, -10 C), so the overshoot is 100 mV to 180 mV, far above the dead
zone, and without further measures the opposite device fires and a limit cycle follows
(second review S1). A larger dead zone or a faster path did not absorb that much overshoot
in the v1 study, so a lockout was added. Any class-B activity pulls zp low (ML1 from kp, ML2
from dn) and zn high (ML7 from kn, ML8 from dp). While zp is low, ML5 and ML6 hold kn high,
so MN1 stays off unless it is already driving, and zn does the same for MP2 through ML11
and ML12. zp and zn recover through ML3 and ML9 (bias copies of a few tens of nA) into the
gate capacitors ML4 and ML10 (2.5/2 um) in about 1.1 us to 1.6 us at tt. A side also
trips its own lockout once its gate has switched (ML2 from dn, ML8 from dp, current-limited
by ML13 and ML14), which stops it firing again on the same edge. The hold of a side is
released by the light inverters MF1N/MF1P and MF2N/MF2P, which follow kn and kp faster than the heavy
class-B gates do, so that a side does not hold itself off while it turns on. ML7 and ML8
are 2 um long, because at 0.35 um their leakage at ff, 85 C held zn high at rest and kept
MP2 off for good. The overshoot is then removed by the class-AB loop. Note that a second large step
within the recovery time is handled by the class-AB path alone.

Current
-------

I0 is about 150 nA (R0 = 50 um of res_xhigh_po_0p35). The branches drawn from VDD at
tt, 27 C are: reference 0.30 uA, p tail 0.28 uA, folding sources 1.12 uA (which also feed
the n tail and MG1, MG2), cascode bias 0.07 uA, stacks 0.16 uA, cross mirror 0.32 uA,
summing branch 0.31 uA, comparators 0.42 uA and the class-AB pair 0.05 uA. The operating
point gives 3.03 uA in all, and the folding sources are the first place to save. This meets the 6 uA
row with margin at tt and misses the 2 uA stretch row.

Body bias
---------

MN1A and MP2A inject a current proportional to the class-B drive into the body and MR1
and MR2 (two 0.42/1 um units each) return it to the rail. The forward bias is largest
when cold. The step bench gave at most 281 mV (sf, -10 C, 1.35 V) in the runs of the v1
study, under the 400 mV row.

Area
----

The total gate area is about 300 um2. The plain-row layout of doc/layout.rst is larger
than that by the guard rings, the deep n-well around MN1 and the routing channels, and
the area row reads the bounding box of the drawn layout.
