Column buffer v3 sized from targets
===================================

``kelsize size specs/column_buffer.toml`` sizes v3 (doc/v3.rst) with no device sizes in the
specification. The topology, src/kelsize/v3_topology.py, gives every device of
templates/column_buffer_v3.spice.j2 its size from 23 design variables. The specification
gives the targets of the budgets and, in its ``[free]`` table, the values that 14 of the
variables may take. The other nine (the input devices' widths and lengths and the output
pair's widths and lengths) keep the topology's values. The budgets are worked out from the
tables at all 45 points by src/kelsize/v3_model.py, the search is src/kelsize/v3_sizing.py,
and the report is ``sizing.md`` beside the netlist. ``make`` writes all of it to
build/column_buffer/.

Topology
--------

Almost every device is a whole number of two strong-inversion units, a pfet of 0.42 um by
``unit_l_p`` and an nfet of 0.42 um by ``unit_l_n``, so that each copy runs at the current
density of its own diode (rule 2 of "Version 3" in "kelsize architecture"). The counts of
the groups are design variables.

.. list-table::
   :header-rows: 1

   * - Variable
     - Sets
     - Topology's value
     - Values searched
   * - unit_l_p, unit_l_n
     - length of the pfet and nfet units (um)
     - 4, 8
     - 2, 3, 4 and 4, 6, 8
   * - tail_units
     - MB5, the one tail of both pairs
     - 6
     - 5 to 8
   * - rest_units
     - M9 to M14, MC2, MC4: the rest current of ny and nz
     - 3
     - not searched
   * - comparator_units
     - MC1, MC3, MZ, MZD: the pull copies, fewer than rest_units by Delta
     - 2
     - 1, 2
   * - fold_units
     - MF1, MF2, MG1, MG2
     - 4
     - 4, 5, 6
   * - pair_n_count, pair_p_count
     - parallel devices of each input half (6/2.5 um and 10/2 um)
     - 2, 5
     - 2 to 4 and 4 to 6
   * - mp1_count, mn2_count
     - parallel devices of the class-AB pair (1/2 um and 2/0.5 um); the stack diodes MP1R and
       MN2R are one of each
     - 2, 2
     - 1 to 3
   * - load_p_l, load_n_l
     - length of the node-1 diodes MPD, MPD2 and MND (um)
     - 8, 2
     - 4, 8 and 1, 2, 4
   * - integrator_w
     - width of each of the two MCI devices (um, L = 10 um)
     - 10
     - 5, 10, 20
   * - mn1_count, mp2_count
     - parallel devices of the class-B pair (1.5/0.5 um and 4/2 um)
     - 5, 4
     - 4 to 8 and 3 to 6

The topology refuses a design in which the pull copies are not fewer than the rest units,
since the class-B devices would then turn on at rest, and one in which the folding units do
not exceed half the tail, since the folding cascodes would then carry nothing. Its own
values are those of rev F, so ``devices(START)`` reproduces specs/column_buffer_v3_hand.toml
device for device (tests/test_v3_topology.py).

Budgets
-------

Each budget is worked out at every point and judged at its worst. Where a budget stands for a
row of the locked limits it takes the row's limit and the margin of the targets; the others
are rules of "Budgets" in "kelsize architecture".

.. list-table::
   :header-rows: 1

   * - Budget
     - How the model reads it
     - Target
   * - quiescent_current
     - sum of the branches, the largest over INP = 0.15, 0.75 and 1.35 V
     - 6 uA less 0.6 uA
   * - ugb_min
     - least unity-gain frequency at 100 pF over OUT = 0.2, 0.75 and 1.3 V
     - 200 kHz
   * - node1_pole
     - node-1 pole over the unity-gain frequency at 50 pF
     - 2
   * - phase_margin
     - loop gain of the two-node model below, 50 pF to 200 pF
     - 40 deg plus 5
   * - phase_margin_loaded
     - the same with 2 uA sourced and sunk, at 50 pF
     - 40 deg
   * - dc_loop_gain
     - loop gain at 1 mHz, fast and slow paths
     - 60 dB
   * - slow_crossover
     - least unity-gain frequency over the slow path's zero
     - 10
   * - tracking_mc
     - 2 mV plus 3.6 offset sigmas, the largest of the three levels
     - 10 mV
   * - classb_n_delta, classb_p_delta
     - Delta over its systematic term plus 4.5 sigma of the comparator chain
     - 1
   * - classb_n_quiescent, classb_p_quiescent
     - leakage of MN1 and MP2 at VGS = 0 at either end of the range
     - 50 nA
   * - settling_rise, settling_fall
     - each edge of the 0.2 V to 1.3 V step into 100 pF, integrated in time, into 11 mV
     - 1.5 us
   * - turn_ons
     - class-B turn-ons in either edge (on above 2 uA, off below 0.5 uA)
     - 1
   * - rail_excess
     - comparator excess in a full step at either rail over the conducting tail (rule 6)
     - 0.3
   * - headroom
     - VDS of the n pair at INP = 1.35 V and VSD of the p pair at 0.15 V, over 4 UT
     - 1
   * - overdrive
     - 2 ID / gm of the unit diodes MBP and MBN
     - 0.15 V
   * - gate_area
     - sum of W L over every transistor
     - 900 um2

Beside the budgets, predictions.json gives at every point the current of each branch, gm1,
gm_AB and their product, R1, C1 and every node pole, the DC gain of the fast path and what the
slow path adds at each level, the slow path's crossover and its tail (the error that the fast
path alone leaves after a full step, and its time constant), the offset sigma of each matched
pair at each level, Delta with its systematic term and sigma, the peak current, slew,
overshoot and turn-off of each edge, and the headroom of both pairs.

The model
---------

The reference is solved on the tables as in v2, except that MB4 is read at its own drain
voltage, which puts it 11% above MB3 at ff, 85 C, 1.65 V as in the operating point. MBPN
copies nb into the pfet unit MBP, and MBNP copies that into the nfet unit MBN. Every other
current is a copy of these at its estimated drain voltage. The class-AB stacks are solved for
their own current, because at the slow pfet corner and 1.35 V the p stack needs nearly the whole
supply and MB10 leaves saturation (36.6 nA in the operating point at sf, -10 C, 1.35 V against
a copy current of about 120 nA). Below the table's first drain step a current is scaled by the
weak-inversion drain factor, since the tables' log interpolation from VDS = 0 fails there.

The tail splits between the p pair and the switch MSW by solving for the common node tp. The
switch current goes through MSD to the n tail and, through MSC, MSE and MSI1, MSI2, back into ny
and nz. The folding sources, the summing diodes, the cross mirror and the floating pair follow
in that order. The floating control shares what M14, MTB and MND draw from g1n between MB7 and
MB8 so that both translinear loops hold, and the slow path's MTC closes the balance at g1p.

The loop gain is the two-node solution of g1p and g1n joined by the floating pair (with body
effect in its gm), driven by both input halves through their folding node and the mirrors
(g1p through ny and nw, g1n through nz), and by the slow path's integrator on MCI into g1p.
Every gm and gds is read from the tables' gm/ID and gm/gds, which interpolate smoothly between
body-bias steps where gm at a fixed VGS does not. A stack of devices on one gate is taken as
one device carrying its current, and its output conductance as the top device degenerated by
the rest in triode.

Each edge is integrated in time with scipy, as in v2: OUT, the comparator nodes gn and gp, the
MP2 gate dp and the node-1 drive. The comparators take the folded currents of the conducting
pairs at the actual error, with the tail following the lower input, and the class-AB pair
answers through node 1, capped by MNCAP on the way down.

Search
------

The search starts from the topology's values and tries each free variable at each of its
values at seven probe points (ss, -10 C, 1.35 V; ff, 85 C, 1.65 V; ff, -10 C, 1.65 V; sf, -10 C,
1.35 V; fs, 85 C, 1.35 V; sf, 85 C, 1.35 V; fs, -10 C, 1.35 V), with the edges integrated at
the first, in two passes. A value is taken only if no budget that is met becomes missed, no
budget of a locked row falls further short, and the total shortfall falls by at least 0.1 (a
max budget's shortfall is the log of its ratio to the target, a min budget's the relative
gap). The choice is then evaluated at every point. A budget that misses there stops the
command with one line naming the budget, the point and the best figure, unless it stands on
signoff/pending as ``kelsize:v3_budget:NAME``.

The sized design
----------------

The search of 2026-12-25 (``make``) tried the 27 single-variable changes of the start and
took none: each either worsens a budget or gains less than the model resolves. The sized
netlist is therefore the hand-sized rev F device for device (build/column_buffer/ against
specs/column_buffer_v3_hand.toml), and every row of the sized schematic reads as rev F's. The
45-point run of the sized schematic (``kelsize bench build/column_buffer --schematic --vdd
1.35,1.5,1.65 --temps -10,27,85``) gave the same worst figures as the run of rev F in
doc/bench.rst, for example settling_rise 6.02 us, settling_fall 6.08 us, phase_margin
40.7 deg, quiescent_current 5.86 uA and dc_loop_gain 47.6 dB.

The budgets that the sizing cannot meet are on signoff/pending as ``kelsize:v3_budget:NAME``
with the predicted worst figure beside the schematic's. The deep ones are structural, as
doc/v3.rst, "Why the settling rows are out of reach with this front end", sets out. At the
slowest point gm1 is 2.37 uS and gm_AB 5.5 uS, a product of 1.5e-11 S2 against the
2.8e-10 S2 that a lowest unity-gain frequency of 200 kHz needs with k = 2, C1 = 96 fF and the
spread of 4.7 over the points. Delta covers only 0.52 to 0.57 of its systematic term plus
4.5 sigma. The offset sigma is 7 mV to 9 mV against 2.2 mV, led by the hand-over copies
(5.6 mV at 0.75 V) and the folding sources (4.2 mV at 0.15 V) at ss, -10 C, 1.35 V.

A search that may trade
~~~~~~~~~~~~~~~~~~~~~~~

The acceptance rule was first looser. While design-rule budgets could trade against each
other and any total gain of 0.01 counted, the search took MN1 at four devices in place of
five, on a predicted settling gain at ss, -10 C, 1.35 V. The 45-point run of that schematic
(the same command on the same day) read settling_fall 6.93 us against rev F's 6.08 us, both at
fs, -10 C, 1.35 V, and large_signal_ringing 95.7 mV against 63.4 mV, every other row being
equal. Both of the model's settling predictions at that point were short by about a factor
of two, so the rule now refuses any worsening and counts only gains beyond the bands below.

Predictions against ngspice
---------------------------

tests/test_v3_predictions.py holds each predicted figure against the sized schematic, at tt,
27 C, 1.5 V and at the point where the schematic finds it worst, within a factor of 1.25 for
current, 1.6 for the unity-gain frequency and the offset, 1.8 for slew and settling, and
1.5 for headroom, 12 deg for phase margin and 5 dB for gain. A prediction off by a factor of
two falls outside each band. The simulated figures are the tables of the 45-point run above,
and for the offset those of ``kelsize mc build/column_buffer --schematic --runs 40 --seed 7
--vdd 1.35 --benches track`` (tests/cases/v3_sized, README).

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Predicted
     - Schematic
   * - quiescent current
     - tt, 27 C, 1.5 V / ff, 85 C, 1.65 V
     - 3.67 / 5.67 uA
     - 3.72 / 5.86 uA
   * - unity-gain frequency, 100 pF, INP = 0.2 V
     - tt, 27 C, 1.5 V / ss, -10 C, 1.35 V
     - 84.9 / 68.2 kHz
     - 83.4 / 63.9 kHz
   * - phase margin
     - tt, 27 C, 1.5 V, 0.2 V, 200 pF / sf, -10 C, 1.35 V, 0.75 V, 50 pF
     - 56.0 / 35.2 deg
     - 51.0 / 40.7 deg
   * - DC loop gain at 1.3 V
     - tt, 27 C, 1.5 V / ff, 85 C, 1.35 V
     - 74.9 / 44.5 dB
     - 78.7 / 47.6 dB
   * - slew, rise
     - tt, 27 C, 1.5 V / ss, -10 C, 1.35 V
     - 0.596 / 0.400 V/us
     - 0.776 / 0.487 V/us
   * - slew, fall
     - tt, 27 C, 1.5 V / ss, -10 C, 1.35 V
     - 0.749 / 0.440 V/us
     - 1.03 / 0.576 V/us
   * - settling, rise
     - tt, 27 C, 1.5 V / fs, 27 C, 1.35 V
     - 3.58 / 4.05 us
     - 3.67 / 6.01 us
   * - settling, fall
     - tt, 27 C, 1.5 V / fs, -10 C, 1.35 V
     - 3.75 / 2.86 us
     - 3.19 / 6.08 us (missed)
   * - settling with MN1 at a quarter, fall and rise
     - tt, 27 C, 1.5 V
     - 5.58 / 3.59 us
     - 8.93 / 3.68 us
   * - phase margin, 2 uA sourced
     - tt, 27 C, 1.5 V, 0.75 V / ss, 85 C, 1.35 V, 1.3 V
     - 35.2 / 53.7 deg
     - 37.7 / 22.0 deg (missed)
   * - n pair VDS at INP = 1.35 V
     - tt, 27 C / sf, 85 C, 1.35 V
     - 259 / 163 mV
     - 248 / 152 mV
   * - p pair VSD at INP = 0.15 V
     - tt, 27 C / fs, 85 C, 1.35 V
     - 490 / 243 mV
     - 488 / 246 mV
   * - offset sigma at 0.15 V and 0.75 V, 40 samples
     - tt, 27 C, 1.35 V
     - 7.14 and 8.16 mV
     - 5.33 and 5.52 mV
   * - offset sigma at 1.35 V, 40 samples
     - tt, -10 C, 1.35 V
     - 7.73 mV
     - 1.83 mV (missed)

Three cases stay in the tests as listed misses. The integrated fall at fs, -10 C, 1.35 V
settles once, where the schematic turns MN1 on twice and settles in twice the time. With
2 uA sourced at 1.3 V at ss, 85 C, 1.35 V the schematic's margin falls to 22 deg, which the
model's loaded loop (the floating pair at its rest shares, the node-1 poles at rest) does
not see. At INP = 1.35 V with a 1.35 V supply OUT rests about 3 mV under the rail and clips,
so the samples spread far less than the input-referred sigma. The model also reads the
offset at the other levels about 1.4 times high, as the hand budget of doc/v3.rst did.

Each figure that sign-off does not simulate is also held against a hand calculation or an
operating point at one point (tests/test_v3_model.py): the unit current, the quiescent current
and the class-AB current against an ngspice operating point at tt, 27 C, 1.5 V, the
overdrive against the operating point's gm, the folding sources' offset term against
A_VT and the root of 2 over their area, the unity-gain frequency against gm1 R1 gm_AB over
2 pi CL, Delta against one unit in three and the rail excess against 2/3 of four units over
six.

Run time
--------

The sizing takes 8.4 s to 9.5 s on two cores (doc/timing.rst).
