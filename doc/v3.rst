Column buffer v3 on the schematic
=================================

v3 keeps the structure of v2 (folded summing into ny and nz, the cross mirror onto nw, the
summing sources M13 and M14 on node 1, the floating class-AB control on rail-referenced
stacks) and rebuilds the front end, the loop and the class-B path around it by the rules of
"Version 3" in "kelsize architecture". The first part of this page is the front end and the
class-AB loop, built while v3 still had the v2 class-B path with its lockout; the section
"Class-B path" gives the class-B path that replaced it, with the figures of the whole block
as it stands now. The template is templates/column_buffer_v3.spice.j2 and the specification
is specs/column_buffer.toml. The hand sizes of rev F are kept in
specs/column_buffer_v3_hand.toml as the record that the sized v3 is compared with.
specs/column_buffer.toml now holds targets and no sizes, and the sizing from targets
(doc/sizing_v3.rst) chooses exactly the sizes of rev F. ``make`` sizes it into
build/column_buffer/, and signoff/column_buffer_v3.toml serves
``signoff sim ... --schematic``. v2 stays the block that CI signs off. Nothing of v3 is laid
out or extracted yet, so every v3 figure below is from the schematic.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - What changed from v2, and why
   * - Reference
     - MB1 to MB4, R0, MS1 to MS4
     - Unchanged. The weak-inversion beta multiplier sets I_ref (105 nA at ss, -10 C,
       196 nA at ff, 85 C, from the tables).
   * - Strong-inversion diodes
     - MBPN, MBP (vgp), MBNP, MBN (vgn)
     - New. MBP is a pfet unit (0.42/4 um) fed by a long copy of nb. MBN is an nfet unit
       (0.42/8 um) fed by a pfet unit on vgp, so the nfet folding sinks follow the pfet tail
       at every corner. Every copy below is made of these units.
   * - Tail and hand-over
     - MB5, MSW, MSD, MB6, MSC, MSE, MSI1, MSI2
     - One tail of six units. The switch MSW (gate vgn) takes it from the p pair as INP
       rises past about vgn and hands it through MSD to the n tail MB6, so one pair at a
       time carries the whole tail and gm1 stays within a factor of 1.3 over the range (rule 7).
       Because the n pair's share s leaves ny and nz, MSC, MSE and MSI1/MSI2 put a copy of s
       back into both, which keeps their rest current at three units over the whole range.
   * - Input pairs
     - M1, M2 (2 x 6/2.5 um), M3, M4 (5 x 10/2 um)
     - Larger than v2 (5/2 and 10/2 um) for offset. Bodies on their rails (review item D1).
   * - Folding
     - MF1, MF2 (4 pfet units), MG1, MG2 (4 nfet units), cascodes MK1, MK2, MJ1, MJ2
     - Strong-inversion copies on their own diodes (rule 2). MG is two thirds of the tail so
       that MJ keeps current when the p pair carries all of it. MQ (0.42/4 um) sets vbk so
       that MF keeps about 0.18 V to 0.31 V of VSD and the n pair 0.15 V or more of VDS at
       INP = 1.35 V. MRS (1/2 um) sets vbj high enough that MG keeps about 0.1 V of VDS at
       ss, -10 C (review F7).
   * - Summing
     - M9 to M14 (three units each), M11C
     - Strong-inversion units in place of the weak-inversion 0.7/0.5 and 0.42/2 um units.
   * - Node-1 loads
     - MPD, MPD2 (series, 0.42/8 um each), MPC; MND (0.42/2 um), MNC
     - New (rules 3 and 5). Diodes at g1p and g1n that copy MP1 and MN2 at about 1/18 of
       their current, each capped by a bias copy in series, so R1 follows the class-AB
       current and the crossover is about N gm1 / (2 pi CL) with N about 18.
   * - Slow path
     - MSP, MSN, MHP, MHP2, MHN, MHN2, MSB1 to MSB4, MSBN1 to MSBN4, MCI (2 x 10/10 um),
       MT to MT4, MTD, MTC, MTB
     - New (rule 4). MSP (copy of nw) and MSN (copy of nz) put I(ny)/3 - I(nz)/3 on ni,
       which sits on the MOS capacitor MCI. Four devices in series (MT to MT4) draw from MTD,
       whose copy MTC sources into g1p against the fixed sink MTB on g1n. At DC the path
       forces I(ny) = I(nz), so the error that M13, M14 and the node-1 loads leave is
       removed. The hold switches take their gates from detectors on the class-B chains
       (section "Class-B path"), so the integrator stops while either chain is driven. Four units in series on each side (MSB1 to MSB4 on nw, MSBN1 to MSBN4 on nz)
       bleed about a twelfth of the sense current into ni past the hold, so that ni always
       has a DC path and the held integrator still creeps toward balance (review F11).
   * - Class-AB output
     - MP1 (2 x 1/2 um), MN2 (2 x 2/0.5 um), MNCAP (2 x 4/0.35 um), stacks as in v2 with
       MP1R at 1/2 um
     - MP1 is long, so that its VSG stays above the VSD that the strong-inversion M13 needs
       at fs, 85 C (0.43 V there against 0.13 V for a 2/0.5 um device). MNCAP, a bias copy
       in series with MN2, came with the class-B path (section "Class-B path").
   * - Class-B path and boosters
     - MC1 to MN1, MZ to MP2, MBL2, MBA1, MU1, MN1A, MR1, MP2A, MR2, hold detectors MHD1 to
       MHS4
     - Section "Class-B path". While the front end was built, this group was v2's, with the
       lockout and the comparator copies made of the new units at v2's counts.

Hand budget
-----------

The budget below is worked out from the tables alone, with no simulator. It was written
during the attempts and is shown here for the final sizes. It takes the unit current of the strong-inversion diodes from the
reference solved on the tables (the same solver as ``kelsize size`` for v2), sets every copy
to its count of units, takes gm, VGS and the gate capacitances from the tables at those
currents and at each device's own width, and treats g1p and g1n as one node, since the
floating pair moves them together. The class-AB current comes from the two translinear
loops of the floating control with MB7 and MB8 sharing the summing current. These are the
figures for the sizes of specs/column_buffer_v3_hand.toml at the slowest point (ss, -10 C,
1.35 V) and the worst point for current (ff, 85 C, 1.65 V). Each is set against the
schematic, from an operating point of the rendered netlist with INP = OUT = 0.75 V unless
the row says otherwise, or from the bench named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand, slowest point
     - Schematic, slowest point
     - Hand, worst point
     - Schematic, worst point
   * - unit current of the diodes
     - 32.0 nA
     - 31 nA (MB5, one unit)
     - 62.8 nA
     - 75 nA
   * - tail (six units)
     - 192 nA
     - 186 nA
     - 377 nA
     - 449 nA
   * - ny and nz at rest (three units)
     - 96 nA
     - 99 nA to 105 nA
     - 188 nA
     - 262 nA to 273 nA
   * - class-AB current
     - 320 nA
     - 172 nA
     - 806 nA
     - 584 nA
   * - gm1 of the conducting pair, p and n
     - 2.36 uS and 3.33 uS
     - 2.45 uS (INP = 0.15 V) and 2.90 uS (1.3 V)
     - 3.93 uS and 4.92 uS
     - 4.50 uS (0.15 V) and 5.44 uS (1.35 V)
   * - gm_AB (MP1 and MN2)
     - 13.8 uS
     - 7.5 uS
     - 22.5 uS
     - 17.0 uS
   * - gm1 gm_AB against the 2.8e-11 S2 of "Budgets" in "kelsize architecture"
     - 3.3e-11 (p) to 4.6e-11 (n)
     - 1.8e-11 (p) to 2.2e-11 (n)
     - 8.9e-11 to 1.1e-10
     - 7.7e-11 to 9.2e-11
   * - N = gm_AB / node-1 conductance
     - 18.3
     - 19.6
     - 17.2
     - 19.0
   * - R1
     - 1.32 MOhm
     - 2.6 MOhm (1 / (gm of MPD and MND))
     - 0.77 MOhm
     - 1.1 MOhm
   * - C1 (both gates of the output pair, the diodes, half the floating pair)
     - 48 fF
     - not read
     - 62 fF
     - not read
   * - node-1 pole, g1p and g1n as one node
     - 2.5 MHz
     - see the poles below
     - 3.3 MHz
     - see the poles below
   * - UGB at 100 pF, p pair and n pair
     - 68 kHz and 97 kHz
     - 69 kHz (0.2 V) and 82 kHz (1.3 V), loop bench
     - 108 kHz and 135 kHz
     - 121 kHz (0.2 V) and 171 kHz (1.3 V), loop bench
   * - slow-path crossover
     - 26 kHz
     - 22 kHz to 25 kHz (review F3, on the third attempt)
     - 34 kHz
     - 32 kHz (review F3, on the third attempt)
   * - quiescent current, the largest over INP
     - 2.39 uA
     - 2.23 uA (supply bench)
     - 4.94 uA
     - 5.76 uA (supply bench)

The class-AB current is the one hand figure that misses by close to a factor of two at the
slowest point (320 nA against 172 nA), and gm_AB follows it. The hand model gives MB7 and
MB8 the VDS of the whole node-1 span, while on the schematic the floating pair runs close
to triode at 1.35 V (0.25 V between g1p and g1n), which lowers the class-AB current. The
loop figures that rest on gm_AB come out better because N is taken from the diodes, which
copy the same error.

The branch currents at the worst point show where rule 1 is missed. The hand-over copy
(MSE into MSI1 and MSI2) costs three times the n pair's share, so it is the largest branch at
the top of the input range, three times the tail itself.

.. list-table::
   :header-rows: 1

   * - Branch, ff, 85 C, 1.65 V, INP = 1.35 V
     - Hand (nA)
     - Schematic (nA)
   * - reference and start-up
     - 392
     - 442
   * - strong-inversion diodes
     - 126
     - 150
   * - cascode bias
     - 174
     - 193
   * - tail
     - 377
     - 449
   * - hand-over copy into ny and nz
     - 1131
     - 1447
   * - folding sources
     - 503
     - 578
   * - cross mirror M12 and summing source M13
     - 376
     - 523
   * - comparator copies
     - 314
     - 344
   * - class-AB pair
     - 806
     - 602
   * - class-AB stacks
     - 427
     - 478
   * - slow path
     - 314
     - 443
   * - total
     - 4940
     - 5721

The phase budget at the fastest 50 pF point (ff, -10 C, 1.65 V, where the loop bench finds
the highest UGB, 356 kHz at INP = 1.3 V) takes every pole that the hand budget places within
ten times the UGB. By hand the node-1 pole is at 4.0 MHz, ny at 5.3 MHz, nw at 3.7 MHz (with
the gates of M13, MC1, MC3 and MSP on it), nz at 2.7 MHz (with M14, MC2, MC4 and MSN) and the
folding node na at 3.8 MHz. Half the signal passes ny and nw and half nz, so the mirrors
cost about 7 degrees, the folding node 4.5 degrees, node 1 4.4 degrees and the slow path
(40 kHz by hand) 7.5 degrees, which leaves 66 degrees. The loop bench gives 64.3 degrees
there. The reviewer's poles from the operating point at the same point were 1.0 MHz or less
for g1p alone, 3.3 MHz for nz, 4.4 MHz for nw and 7.2 MHz for ny, counting gate
capacitance only.

The hand budget for offset adds, for each matched pair that sets the DC balance, its
sigma(delta VT) from the kit's mismatch parameters times gm of the copy over gm1. The slow
path forces I(ny) = I(nz) at DC, so M13, M14 and the comparator copies drop out, and the
sense copies MSP and MSN and the hand-over copies MSI1 and MSI2 come in.

.. list-table::
   :header-rows: 1

   * - Pair, ss, -10 C, 1.35 V
     - 0.15 V (mV)
     - 0.75 V (mV)
     - 1.35 V (mV)
   * - input pair
     - 1.54
     - 1.04
     - 1.41
   * - folding sources MF1/MF2
     - 4.41
     - 3.65
     - 3.12
   * - folding sinks MG1/MG2
     - 2.22
     - 1.84
     - 1.57
   * - cross mirror M9/M11
     - 1.90
     - 1.58
     - 1.35
   * - sense M12/MSP
     - 5.50
     - 4.56
     - 3.89
   * - sense M10/MSN
     - 2.69
     - 2.23
     - 1.90
   * - hand-over copies MSI1/MSI2
     - off
     - 3.57
     - 4.79
   * - total
     - 8.24
     - 7.67
     - 7.60

Against the 2.2 mV that 40 samples within 10 mV need, every copy pair but the input pair and
the cross mirror takes more than the whole budget. At tt, 27 C, 1.35 V the hand budget gives
6.8 mV to 7.0 mV at the three levels, and the reviewer's sums from the operating point of
attempt 5 gave 6.45, 7.51 and 6.54 mV. The 40 mismatch samples of seed 7 at tt, 27 C have a
mean worst error over the sweep of 6.7 mV with a spread of 4.0 mV, which an offset sigma of
about 5 mV to 6 mV at each level gives, so the hand figure is about 1.3 times high.

Headroom and overdrive
----------------------

The bench track_headroom (benches/track_headroom.sp, in signoff/column_buffer_v3.toml) prints
the smaller drain-source voltage of the conducting pair's two halves at each end of the
range, with the pairs' bodies on their rails.

.. list-table::
   :header-rows: 1

   * - Case, 1.35 V
     - n pair VDS, INP = 1.35 V
     - p pair VSD, INP = 0.15 V
     - Hand
   * - sf, 85 C (fast nfet, slow pfet: the n pair's hot corner)
     - 152 mV
     - 486 mV
     - n pair 186 mV
   * - fs, 85 C (the p pair's hot corner)
     - 209 mV
     - 246 mV
     - not computed: MK1 leaks more at VSG = 0 than its current there
   * - ff, 85 C
     - 152 mV
     - 305 mV
     -
   * - worst of the other twelve points
     - 180 mV (tt, 85 C)
     - 366 mV (tt, 85 C)
     -

Both pairs keep more than 4 UT (124 mV at 85 C) at every corner and temperature. Before MQ
went from 0.42/8 to 0.42/4 um the n pair had 88 mV at ff, 85 C and 101 mV at sf, 85 C
(review F5, and the same bench on attempt 5).

The copies are not in strong inversion at the slowest point. The hand budget gives an
overdrive (2 ID / gm) of 0.144 V for the pfet units (MF1, M12, MC1, MB5) and 0.104 V for the
nfet units (MG1, M9) at ss, -10 C, 1.35 V, against the 0.15 V of rule 2, and the reviewer
read 0.053 V to 0.116 V from the operating point (review F7). A unit carries 32 nA there.

Figures
-------

Every row that binds v3, at its worst point over the points the row names, on the schematic
of the front end as it was before the class-B path was replaced (commit 79968df of
specs/column_buffer_v3.toml, with the v2 class-B path and its lockout). The figures of the
block as it stands now are in the section "Class-B path". The runs were
``signoff sim signoff/column_buffer_v3.toml BENCH --schematic`` (the mismatch rows at tt, 1.35 V, with seed 7 at three temperatures and seed 11
at -10 C). v2, as it was before its node-1 loads (the netlist of commit cec74e7), is shown on
its schematic (the same command with signoff/column_buffer.toml) and extracted (its sign-off
figures of that time), and
the hand budget where it gives the figure.

Settling figures here are what the step bench reads in its 10 us hold with OUT at its end taken
as final; it cannot read settling beyond 9.9 us or a slow creep towards the offset level after
it, so they are not the worst settling of the block (doc/bench.rst).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - v3 schematic
     - v3 hand budget
     - v2 schematic
     - v2 extracted
   * - quiescent_current (6 uA)
     - 5.76 uA, ff, 85 C, 1.65 V, 1 us ramp
     - 4.94 uA
     - 4.98 uA, ff, 85 C, 1.65 V
     - 5.14 uA
   * - startup_tracking (10 mV)
     - 6.53 mV, fs, 85 C, 1.35 V, 1 ms ramp
     - not budgeted
     - 44.8 mV, fs, 85 C, 1.35 V
     - 43.1 mV
   * - phase_margin (40 deg)
     - 41.5 deg, sf, -10 C, 1.35 V, 50 pF
     - 66 deg at ff, -10 C, 1.65 V, 50 pF (64.3 deg on the schematic there)
     - 47.9 deg, ff, -10 C, 1.5 V, 50 pF
     - 29.6 deg
   * - phase_margin_loaded (40 deg, the project's row)
     - 35.7 deg, ff, -10 C, 1.65 V, 50 pF, 2 uA sourced; 46 of 270 under 40
     - not budgeted
     - 2.24 deg, sf, -10 C, 1.65 V, 2 uA sourced
     - -4.77 deg
   * - dc_loop_gain (60 dB)
     - 47.3 dB, ff, 85 C, 1.35 V; 42 of 405 under 60
     - not budgeted
     - 24.8 dB, fs, 85 C, 1.35 V
     - 24.2 dB
   * - tracking (10 mV)
     - 6.47 mV, fs, 85 C, 1.35 V
     - not budgeted
     - 43.6 mV, fs, 85 C, 1.35 V
     - 45.4 mV
   * - tracking_mc (10 mV)
     - seed 7: 107.7 mV (sample 70033, -10 C), 20 of 120 runs over 10 mV, median 6.2 mV; seed 11 at -10 C: 332 mV (sample 110017), 14 of 40 over 10 mV
     - sigma 7.6 mV to 8.2 mV at ss, -10 C
     - not run
     - 405 mV
   * - classb_n_quiescent, classb_p_quiescent (50 nA)
     - 0.033 nA (sf, 85 C) and 7.35 nA (fs, 85 C)
     - not budgeted
     - 0.033 nA and 7.30 nA
     - 0.033 nA and 7.30 nA
   * - classb_n_quiescent_mc, classb_p_quiescent_mc (50 nA)
     - seed 7: 0.020 nA and 0.40 nA (85 C); seed 11 at -10 C: under 0.001 nA
     - not budgeted
     - not run
     - 0.017 nA and 0.41 nA
   * - settling_rise, settling_fall (2 us)
     - 9.03 us (ss, 85 C, 1.35 V) and 7.83 us (fs, -10 C, 1.35 V), with the v2 class-B path
     - not budgeted
     - 4.67 us (ss, -10 C, 1.35 V) and 2.33 us (ff, 85 C, 1.65 V)
     - 9.66 us and 5.16 us
   * - body_forward_bias (400 mV)
     - 325 mV, sf, -10 C, 1.65 V
     - not budgeted
     - 328 mV
     - 328 mV
   * - large_signal_turnons (1), large_signal_ringing (11 mV), the project's rows
     - 3 turn-ons (fs, -10 C, 1.35 V, 200 pF); 376 mV (ff, 85 C, 1.5 V, 200 pF)
     - not budgeted
     - not run
     - 7 turn-ons and 223 mV
   * - UGB at 100 pF (aim 200 kHz)
     - 65.5 kHz, fs, 85 C, 1.35 V, INP = 1.3 V (69 kHz at ss, -10 C, INP = 0.2 V)
     - 68 kHz at ss, -10 C (p pair)
     - 9.3 kHz, fs, 85 C, 1.35 V, INP = 0.2 V
     - 41 kHz to 123 kHz (doc/v3_plan.rst)
   * - gate area (aim 900 um2)
     - 940 um2
     - 940 um2 (from the sizes)
     - 365 um2
     - 3899 um2 of layout

Attempts
--------

The sizes were reached in the steps below, each run on the schematic. The 45-point runs are
``signoff sim signoff/column_buffer_v3.toml BENCH --schematic``; the others are operating
points and loop decks at the named points with the header that sign-off writes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1 (the first hand sizes)
     - As described above, but a tail of four units, MF six, MG three, MBN fed from pb, MP1
       two units, MND 0.42/1 um, MTB one unit, one MT, one MCI, no hand-over copy and the
       hold on the lockout's zp and zn
     - Operating points at six points: 6.9 uA to 7.1 uA at ff, 85 C, 1.65 V, INP = 0.15 V, where ny
       and every copy of it carry I_F - I_G + I_T/2; at INP = VDD = 1.35 V the slow path ran
       out of range (ni near 0.1 V) and OUT sat 1 mV to 11 mV low
   * - 2 (the review's rev A)
     - Tail six units, MF eight, MG four, MBPN and MBNP at 1/4 um on nb and pb, MP1 three
       units, MND 0.42/4 um, caps MPC and MNC at 1/2 um, MTB and MTD two units, MT two in
       series
     - 45 points: phase margin 26.0 degrees (45 of 405 values under 40), DC gain 35.2 dB,
       quiescent current 70.5 uA and startup_tracking 445 mV at ff, -10 C, 1.65 V after a
       1 ms ramp, tracking 17.4 mV at ff, -10 C. At ff, -10 C MG starved MJ1, so OUT stuck at
       0.4 V for INP below it; after the ramp the lockout held the integrator with ni at a
       rail and both class-B chains fired in turn
   * - 3
     - MBNP onto vgp, so that MG follows the tail
     - OUT follows INP to 0.15 V at every corner checked; 5.85 uA at ff, 85 C, 1.65 V,
       INP = 0.15 V, where ny carries seven units
   * - 4
     - The hand-over copy (MSC, MSE, MSI1, MSI2), MF four units, MTD and MTB one unit
     - ny flat at about three units over the range; loop at five points: 46 to 76 degrees at
       rest, DC gain 45 dB at fs, 85 C, 1.35 V, INP = 1.3 V; 13.6 to 47 degrees with 2 uA sunk
   * - 5 (the review's rev B)
     - MP1 two units, MND at the same ratio to MN2 as MPD to MP1, caps at 2/2 um, MTB two
       units; then MPD as two units in series, MND 0.42/2 um, MT as four in series, MCI two
       units, and the hold gates from the class-B chains
     - 45 points: phase margin 46.4 degrees at worst, loaded 39.0 degrees (7 of 270 under
       40), DC gain 46.4 dB (42 of 405 under 60), tracking 6.2 mV, quiescent current
       5.75 uA, startup_tracking 6.5 mV; mismatch seed 7: tracking 1017 mV and MP2 at
       63.9 uA in one sweep point each (F11)
   * - rejected on the way
     - Sense copies as two units in series (half the current); cascodes on MSP and MSN;
       MT as two in series; caps at 1/2 um; MP1 four units with one MPD
     - Systematic error 6 to 8 mV; 1.4 dB more gain at ni and 4 mV to 5 mV of systematic
       error; no change in DC gain at 85 C, 1.35 V; loaded margin -7.8 degrees with 2 uA sunk;
       loaded margin 36.9 degrees
   * - 6
     - MQ 0.42/4 um (review F5)
     - 45 points, no mismatch: n-pair VDS 152 mV at worst, phase margin 46.7 degrees, loaded
       39.7 degrees (3 of 270 under 40), DC gain 46.4 dB, quiescent current 5.79 uA
   * - 7 (the sizes of specs/column_buffer_v3_hand.toml)
     - MRS 1/2 um (review F7) and the bleed past the hold (review F11)
     - The figures below. The bleed removes the second DC solution: the decks of seed 7 that
       gave 1017 mV and 63.9 uA on attempt 5 give 3.1 mV and 10.5 mV with MP2 under 0.4 nA
       when the bleed is added, run with the same header and seeds outside ``signoff sim``.
       It raises the integrator's gain by a quarter, which costs 5 degrees of phase margin
       at rest and 4 degrees loaded

Targets not met, and why
------------------------

The targets of this step, all on the schematic, against the figures above:

* UGB at 100 pF of 200 kHz or more: missed, 65.5 kHz at worst (fs, 85 C, 1.35 V, INP =
  1.3 V) and 69 kHz at ss, -10 C, 1.35 V, INP = 0.2 V, where the hand budget gives 68 kHz.
  The loop crosses at about N gm1 / (2 pi CL), and the p pair's gm1 is 2.45 uS with 96 nA
  in each device, against the 4.3 uS at 150 nA of "Budgets" in "kelsize architecture". N cannot grow, because the node-1 pole and the loaded margin are already at their
  limits. The current that the tails would need goes into the hand-over copy (1.45 uA at the
  top of the range at ff, 85 C) and into the folded summing, whose rest current in ny and nz
  must stay above half the tail.
* Phase margin of 45 degrees or more at rest: missed, 41.5 degrees at sf, -10 C, 1.35 V,
  50 pF (the row's 40 degrees is met at all 405 values). Without the bleed of review F11
  the worst was 46.7 degrees. The slow path's crossover (25 kHz to 40 kHz by hand) sits within
  a factor of two of the lowest UGB (review F3).
* Phase margin of 40 degrees or more with 2 uA sourced and sunk: missed, 35.7 degrees with
  2 uA sourced at ff, -10 C, 1.65 V, 46 of 270 values under 40 degrees; with 2 uA sunk the
  worst is above 55 degrees. Sourcing 2 uA raises the UGB 2.3 times. A likely cause, not
  checked, is that the long MPD (L = 16 um) no longer copies the short MP1 (L = 2 um) once
  MP1 leaves weak inversion.
* DC loop gain of 60 dB or more at all 405 values: missed, 47.3 dB at ff, 85 C, 1.35 V, and
  42 values under 60 dB, all at 1.35 V with INP = 1.3 V. There the output stage has a gain
  under 1 (MP1 has 50 mV of VSD), and on attempt 5 the slow path reached only 43 dB at ni,
  because the conductance at ni is about 1/(170 MOhm). Where that conductance comes from is not known:
  cascodes on the sense copies and an ideal capacitor in place of MCI did not change it.
* Tracking within 10 mV at every corner: met, 6.47 mV at fs, 85 C, 1.35 V (v2: 45.4 mV).
* Tracking within 10 mV in every mismatch sample: missed. Seed 7 puts 20 of 120 runs over
  10 mV (median 6.2 mV), seed 11 at -10 C 14 of 40. Most misses are 10 mV to 27 mV, as the
  offset predicts; five samples at -10 C reach 52 mV to 332 mV near the top of the range,
  where OUT runs up toward VDD ahead of INP (sample 70033 is 108 mV high at INP = 1.21 V and
  tracks again at 1.35 V) and the output stage has little gain. The hand budget gives an
  input-referred sigma of 7.6 mV to 8.2 mV at ss, -10 C, against the 2.2 mV that the row
  needs. Every copy pair that sets the DC balance (folding sources and sinks, the sense
  copies, the hand-over copies) takes more than the whole budget by itself (review F4).
* Slow path's tail under 2 mV at 10 us after each edge: not measured. The step bench's last
  2 us before each next edge are in large_signal_ringing, which is dominated by the class-B
  path.
* Quiescent current of 5.4 uA or less at every point: missed, 5.76 uA at ff, 85 C, 1.65 V
  (the row's 6 uA is met). The branch table above is built from the tables at the worst
  point (4.94 uA by hand).
* Class-B rest under 50 nA at every corner and sample: met, 7.35 nA at fs, 85 C, and
  0.40 nA at worst over the 160 mismatch runs. Attempt 5 without the bleed broke it (63.9 uA
  in one sweep point, review F11).
* Gate area of 900 um2 or less: missed, 940 um2 (sum of W L over every device of
  specs/column_buffer_v3_hand.toml, 771 um2 of it in the core devices), of which MCI is 200 um2.
* Rule 1 (the tails carry more than any other group) and rule 2 (overdrive of 0.15 V or more
  at the slowest point): missed (review F6 and F7).

The settling rows are left to the v3 class-B path. With the v2 class-B path the step bench
gives 9.03 us rise (ss, 85 C, 1.35 V) and 7.83 us fall (fs, -10 C, 1.35 V) on the
schematic, one turn-on of MP2 per rise at every point and up to 4 turn-ons of MN1 in a fall.
At ss, -10 C, 1.35 V the class-B devices stop 130 mV to 150 mV short of the target and the
class-AB pair closes the rest slowly, because node 1 stops where the node-1 diodes and the
fixed sink MTB take all of the summing current (a step run of attempt 5 at that point). So
the v2 class-B path turns on and off with the v3 front end, but the edges do not settle
within 2 us.

Class-B path
------------

The class-B path of v2 (comparators in weak inversion, a lockout of fourteen devices and an
inverter onto each class-B gate) is replaced by a path that follows rule 6 of "Version 3" in
"kelsize architecture": comparator copies made of the strong-inversion units, no threshold
after the comparator, and a drive that falls as the error closes. The sizes below are rev F,
those of specs/column_buffer_v3_hand.toml; the revisions before it are in "Attempts on the
class-B path". Every figure in this section is from the schematic, since nothing of v3 is
laid out yet.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - What it does
   * - Pull-down comparator
     - MC1 (2 pfet units on nw), MC2 (3 nfet units on nz), cascodes MC1C, MC2C
     - MC1 carries two thirds of I(ny), MC2 all of I(nz). Their difference flows into gn;
       at rest MC2 wins by a third of I(ny), one unit (Delta), and holds gn at VSS.
   * - Pull-down chain
     - MD1, MD1B, MD1C (three 0.42/8 um nfets in series, diode on gn), MN1 (5 x 1.5/0.5 um)
     - The excess of the comparator flows into the stack, and MN1 mirrors it about 575 to
       760 times (from the tables at the peak of a step), so MN1's current falls with the
       error. No device holds gn off past the comparator.
   * - Pull-up comparator
     - MZ (2 nfet units on nz) into MZD (2 pfet units, nzp); MC3 (2 pfet units on nzp), MC4
       (3 nfet units on ny), cascodes MC3C, MC4C
     - nz is mirrored into a pfet diode, so that the excess (two thirds of I(nz) less all of
       I(ny)) flows into an nfet diode and the only pfet held at zero VSG after it is MP2.
   * - Pull-up chain
     - MD2 (0.42/1 um diode on gp), MA2 (10 units), MDP2 (0.42/2 um diode on dp), MP2
       (4 x 4/2 um), MBL2 (0.42/16 um pfet on vgp)
     - Two current gains, ten and about 38. MBL2 bleeds a quarter unit into dp, so that the
       leakage of MA2 with gp some tens of mV above VSS is not multiplied into MP2 (review
       G4).
   * - Body boosters
     - MBA1 (0.42/8 um on gn) into MU1 (pfet diode, kn), MN1A (4 x 0.42/4 um) onto bn, MR1
       (0.42/8 um, gate on VDD); MP2A (4 x 0.42/1 um on gp) onto bp, MR2 (0.42/4 um, gate on
       VSS)
     - Each lifts the class-B device's body in proportion to its drive, and the long device
       holds the body on its rail at rest.
   * - Hold detectors
     - MHD1/MHS1 (zn, from kn), MHD3/MHS3 (zp, from dp), MHD4/MHS4 (znb, from gn), MHD2/MHS2
       (zpb, from gp)
     - A copy of each chain's current against a reference copy; the outputs open MHP,
       MHP2, MHN and MHN2, so the slow path holds while either chain drives.
   * - Class-AB cap
     - MNCAP (2 x 4/0.35 um, gate on vgn) in series with MN2
     - Caps the class-AB pull-down at several uA, so that the fall is left to MN1 and a
       large step cannot set MN2 against MP2 (review G2).

Hand budget of the class-B path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ny and nz rest at I0 = three units. In a step each pair moves them by delta in opposite
directions, at most by half the conducting tail (three units). The excess into gn is
(2/3)(I0 + delta) - (I0 - delta) = (5/3) delta - I0/3, so MN1 starts at delta = I0/5 and
gets four units at delta = 3 units; the pull-up side has the same arithmetic with ny and nz
swapped. Input-referred, delta = I0/5 = 0.6 units is about 2 x 0.6 x 32 nA / 2.45 uS =
16 mV at ss, -10 C (the p pair's gm1 from the front end's budget): this is the dead zone.

The peak currents follow from four units of excess and the chains, with the currents and
VGS from the tables of ``kelsize lut`` (the stack of three 0.42/8 um devices taken as one
of 24 um, a third of the current of one). The unit current is the schematic's (MB5, 31 nA
at ss, -10 C, 50 nA at tt, 27 C, 1.5 V, from an operating point):

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand, ss, -10 C, 1.35 V
     - Step bench there
     - Hand, tt, 27 C, 1.5 V
     - Step bench there
   * - excess into the chain
     - 124 nA
     - not read
     - 200 nA
     - not read
   * - MN1 peak (falling edge)
     - 76.8 uA (gn at 0.759 V)
     - 57.9 uA
     - 141.9 uA
     - 106.8 uA
   * - MP2 peak (rising edge), MA2 carrying ten times the excess
     - 52.0 uA (dp 1.066 V below VDD)
     - 54.5 uA
     - 74.0 uA
     - 82.7 uA
   * - slew at 100 pF from the peak
     - 0.77 V/us down, 0.52 V/us up
     - 0.58 and 0.49 V/us (20% to 80%)
     - 1.42 and 0.74 V/us
     - 1.03 and 0.78 V/us

The hand figures hold the larger edge and the sense of each within 33%; the MN1 figure is
high because MN1 carries its peak with OUT still high and its body lifted, where the table
is read at VSB = 0 and VDS = 0.6 V.

``kelsize size`` on a v3 specification (specs/column_buffer_v3_hand.toml) writes the same
arithmetic as code (src/kelsize/v3_edges.py) into predictions.json: the unit, the excess, the
peak current and the slew of each edge at the 45 points of the settling rows, with the
resistor corner of the locked limits at each corner. tests/test_v3_edges.py runs the step bench on the rendered
schematic at tt, 27 C, 1.5 V and at ss, -10 C, 1.35 V and holds each prediction within a
factor of 1.8 of the simulation, with the stronger edge the same in both, so that a
prediction off by two or with the edges swapped fails. The same test applies
tests/cases/v3_faults/quarter_mn1.patch to a copy and finds the falling edge slower in both
the prediction and the simulation. Settling is not predicted (below).

.. list-table::
   :header-rows: 1

   * - Figure
     - predictions.json, tt, 27 C, 1.5 V
     - step bench there
     - predictions.json, ss, -10 C, 1.35 V
     - step bench there
   * - unit
     - 44.3 nA
     - 50 nA (MB5, operating point)
     - 32.0 nA
     - 31 nA
   * - MN1 peak, falling slew
     - 122.4 uA, 1.22 V/us
     - 106.8 uA, 1.03 V/us
     - 81.1 uA, 0.81 V/us
     - 57.9 uA, 0.58 V/us
   * - MP2 peak, rising slew
     - 65.2 uA, 0.65 V/us
     - 82.7 uA, 0.78 V/us
     - 51.7 uA, 0.52 V/us
     - 54.5 uA, 0.49 V/us
   * - MN1 at a quarter width: peak, falling slew, settling
     - 31.2 uA, 0.31 V/us, not predicted
     - 34.8 uA, 0.28 V/us, 8.93 us (3.19 us unpatched)
     - not run
     - not run

Over all 45 points of the step bench on rev F the predicted peaks lie within 0.98 to 1.40
times the simulated ones for MN1 and 0.62 to 0.97 times for MP2 (the worst at ss, -10 C,
1.35 V and fs, 85 C, 1.65 V), and the slews within 0.63 to 1.41 times. The bench's slew is
read between 20% and 80% of the swing, where the current has already fallen from its peak.

Settling within 1.5 us at 100 pF needs a slew of about 1.1 V / 1 us, so MN1 and MP2 must
reach about 110 uA at the slowest point: the drive above gives half of that. Both edges
then need the turn-off budget of "Stability and speed": the chain must turn off within the
time OUT takes to cross the dead zone, 16 mV / 1.1 V/us = 15 ns. The pull-down chain
alone does not. At the peak of the step bench's fall at ss, -10 C, 1.35 V (57.9 uA) gn sits
at 0.732 V and carries 114 fF (MN1 23 fF, and 18.2 fF for each of the five 0.42/8 um gates
on it: three in the stack, MBA1 and MHD4); the stack carries 101 nA (MN1 is 575 times that)
with a gm of 0.80 uS, so its time constant is 141 ns (127 ns at tt, 27 C, 1.5 V and 135 ns
at ff, 85 C, 1.65 V, each at that point's peak). Pulling gn down to 0.548 V, where MN1
carries 2 uA, with the three units that the comparator can reverse (93 nA) takes about
226 ns. These are read from the tables with a script run for this page, not kept in the
project. The front end adds its own lag before the comparator: the
gate-only time constants of ny, nz and nzp at ss, -10 C are 73 ns, 106 ns and 23 ns, and a
folding node that collapses in a full step (na or pa, below) must be recharged by a unit or
two through 0.5 V. The review of rev A (doc/design_review.rst, G1) measured MP2 turning off
136 ns to 448 ns after OUT reached its target. The budget misses by 10 to 30 times; a drive
that also reaches 110 uA at the slowest point makes the miss larger, since the slew rises
and the chain's capacitance with it.

Near a rail only one pair conducts, and its swing at ny and nz is cut by the folding
sources: with a tail of T = 6 units and F = 4 units in each folding source, the conducting
device takes all of F at delta = F - T/2 = 1 unit, its folding node collapses (na falls from
1.16 V to 0.69 V to 0.80 V on the rise at tt, 27 C, 1.35 V, and pa rises to 0.8 V on the
fall at fs, -10 C) and delta stops there. The excess is then (5/3) - 1 = 2/3 unit, 11% of
the tail against the 30% of rule 6, and the class-B device lets go 150 mV to 200 mV short:
on the rise at tt, 27 C, 1.35 V MP2 carries 3 uA to 4 uA from 4.5 us to 7 us while OUT
crawls from 1.15 V to 1.29 V. Rule 6 at the rails needs F of at least T/2 + 1.7 units, five
units for a tail of six.

Delta against mismatch: Delta is one unit in three, a third of the comparator's current. A
pfet unit of 0.42/4 um mismatches by about 13% in current (review G5); taking the nfet
units alike, the difference of two units and three has a sigma of about 0.13 x sqrt(5) =
0.29 units, so Delta is about 3.5 sigma, before the mismatch of the mirrors ahead of the
comparator (MZ and MZD, M11 and M12) and the systematic term, which are not computed here.
Rule 6 asks for 4.5 sigma plus the systematic term. The pull-down side has the same counts.

Attempts on the class-B path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each revision was run on the schematic with ``signoff sim signoff/column_buffer_v3.toml
BENCH --schematic`` on a netlist of that revision; the variants were patched copies of the
rendered netlist run the same way at the points named. Step times are the step bench's
(100 pF, 0.2 V to 1.3 V and back).

.. list-table::
   :header-rows: 1

   * - Revision
     - Change
     - Result
   * - first cut
     - Lockout and inverters removed; hold detectors biased at a fifth of a unit
     - The hold latched at rest: at tt the detector held the integrator with MN1 at
       1.06 uA and OUT 21.7 mV off. The detectors were given reference units before the
       review.
   * - rev A (reviewed, doc/design_review.rst, G1 to G9)
     - The path of the table above with more MA2 units than rev C, no cap on MN2, and
       short MR1 and MR2
     - Step at 45 points: worst rise 6.52 us (ss, 85 C, 1.65 V), fall 5.54 us (ss, -10 C,
       1.35 V); overshoots of 100 mV to 200 mV and two MN1 turn-ons in most falls
   * - variants of rev A, at the review's worst points
     - Less gain (MA2 at twenty units, MN1 at three); diodes clamping the folding nodes; Delta of
       two units (MC2 and MC4 at four); an expansive chain (six diodes in MD1, three in MD2,
       MN1 at eight units)
     - 4.99 us and 6.05 us; the rise 4.41 us but the fall oscillating (9.89 us, up to ten
       turn-ons); 6.59 us and 6.86 us; 7.85 us and 7.53 us
   * - rev B
     - MBL2 (review G4); long MR1 and MR2 with six MN1A and four MP2A units (G6)
     - Step 1.58 us to 6.53 us rise, 2.51 us to 5.60 us fall; body_forward_bias 403.5 mV
       (fs, 85 C, 1.35 V); large_step at 50 pF oscillating rail to rail at every corner (up
       to 1398 mV peak to peak, 22 turn-ons), MP2's overshoot and the class-AB MN2 slewing
       down in turn; track at ff, 85 C, 1.35 V: a second DC state from INP = 0.77 V with MP2
       at 70.9 uA and 58 mV of error; quiescent current 5.88 uA; phase margin 40.0 degrees;
       loaded 3.47 degrees (ss, 85 C, 1.35 V, 2 uA sourced)
   * - rev C
     - MNCAP (one 4/0.35 um device on vgn) in series with MN2 (G2); MA2 at ten units
     - Step worst 6.04 us rise (fs, 27 C, 1.35 V) and 6.30 us fall (fs, -10 C, 1.35 V), no
       rising overshoot at 100 pF; large_step at 40 points: at most 2.1 mV at 50 pF with two
       or three turn-ons, up to 66.7 mV unsettled at 200 pF; track at 15 points: the second
       state gone, classb_p 27.2 nA; but body_forward_bias 561 mV at ff, 85 C, 1.35 V, 9 of
       45 points over 400 mV. MNCAP at 12/0.35 um instead: 7.53 us and 6.93 us
   * - clamps on bn (variants of rev C, five corners at 85 C, 1.35 V)
     - An nfet diode from bn to VSS, 1/0.5 um or 2/0.5 um
     - 481 mV and 458 mV at worst: too weak where the bias is highest
   * - rev D
     - MN1A at four units (three: 246 mV at worst but the fall at fs, -10 C from 6.30 us to
       7.02 us)
     - body_forward_bias 331 mV; step worst 6.04 us rise, 6.81 us fall; loop: phase margin
       41.4 degrees, DC gain 47.8 dB; loop_loaded: with 2 uA sunk at ss, 27 C, 1.5 V,
       INP = 0.2 V the loop gain fell to -16.8 dB and no crossing was found, because the
       single MNCAP capped MN2 near 2 uA; 98 of 270 values under 40 degrees, the worst
       0.54 degrees (ss, -10 C, 1.35 V, 2 uA sunk)
   * - folding and tail (variants of rev D at tt, ss and fs, -10 C and 27 C, 1.35 V, and
       the supply bench at ff, 85 C, 1.65 V)
     - Folding sources F and tail T in units: F = 7, T = 6; F = 4, T = 4; F = 5, T = 4;
       F = 6, T = 4; F = 6, T = 5 (rev D: F = 4, T = 6)
     - Rise and fall at those six points and quiescent current: 2.29 us to 2.90 us, 3.02 us
       to 5.82 us, 6.31 uA (over the 6 uA row); 3.18 us to 3.97 us, 5.37 us to 7.16 us,
       4.95 uA; 3.18 us to 4.00 us, 5.81 us to 7.51 us, 5.10 uA; 3.25 us to 4.08 us,
       5.81 us to 7.50 us, 5.25 uA; 2.62 us to 3.31 us, 3.87 us to 6.46 us, 5.70 uA (rev D:
       4.95 us to 6.04 us, 3.52 us to 6.81 us, 5.84 uA)
   * - rev E (F = 6, T = 5, all points, not kept)
     - As the last variant
     - Step at 45 points: rise 2.14 us to 6.54 us (worst ss, -10 C, 1.65 V), fall 2.41 us to
       7.55 us (ss, 85 C, 1.5 V): with the folding no longer cutting the swing, the rise at
       1.65 V and most falls overshoot and take longer; phase margin 40.9 degrees, DC gain
       46.9 dB, tracking 6.57 mV, quiescent current 5.70 uA, startup_tracking 7.25 mV.
       Worse than rev D at the worst point of both edges, so not kept
   * - rev F (the sizes of specs/column_buffer_v3_hand.toml)
     - MNCAP as two devices
     - The figures below

Figures of rev F
~~~~~~~~~~~~~~~~

Every row that the class-B path touches, and the rows of the front end again, at the worst
point on the schematic of rev F (the sizes of specs/column_buffer_v3_hand.toml, rendered
into build/column_buffer), from ``signoff sim signoff/column_buffer_v3.toml BENCH --schematic`` run on
2026-12-25: step, supply, loop and loop_loaded at all their points, track at the 15 corner
points and with 40 mismatch samples at tt, 1.35 V (seed 7 at three temperatures, seed 11 at
-10 C), large_step at every corner with 50 pF and 200 pF, 1.35 V and 1.65 V, -10 C and
85 C (40 points). v2 is shown on its schematic and extracted as in "Figures" above, and the
front end of this page with the v2 class-B path; the hand figures are those of the budget
above, or of predictions.json where the row says so.

Settling figures here are what the step bench reads in its 10 us hold with OUT at its end taken
as final; it cannot read settling beyond 9.9 us or a slow creep towards the offset level after
it, so they are not the worst settling of the block (doc/bench.rst).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - v3 rev F, schematic
     - Hand
     - v3 front end with the v2 class-B path, schematic
     - v2 schematic
     - v2 extracted
   * - settling_rise (2 us)
     - 6.02 us, fs, 27 C, 1.35 V; best 2.42 us (ff, 85 C, 1.65 V)
     - slew alone 2.1 us at ss, -10 C, 1.35 V (52.0 uA into 100 pF over 1.1 V)
     - 9.03 us, ss, 85 C, 1.35 V
     - 4.67 us, ss, -10 C, 1.35 V
     - 9.66 us, ss, -10 C, 1.65 V
   * - settling_fall (2 us)
     - 6.08 us, fs, -10 C, 1.35 V; best 1.37 us (fs, 85 C, 1.35 V)
     - slew alone 1.4 us at ss, -10 C, 1.35 V (76.8 uA)
     - 7.83 us, fs, -10 C, 1.35 V
     - 2.33 us, ff, 85 C, 1.65 V
     - 5.16 us, ss, 27 C, 1.65 V
   * - class-B turn-ons in a step edge (at most one, the issue's aim)
     - MN1 up to 2 (18 of 45 points), MP2 1 at every point
     - not budgeted
     - MP2 1, MN1 up to 4
     - not read
     - not read
   * - peak class-B current, MN1 and MP2
     - 57.9 uA to 188 uA and 54.5 uA to 128.6 uA (ss, -10 C, 1.35 V to ff, 85 C, 1.65 V)
     - predictions.json: 81.1 uA and 51.7 uA at ss, -10 C, 1.35 V; 0.62 to 1.40 times the
       simulation over the 45 points
     - not read
     - not read
     - not read
   * - large_signal_turnons (1, the project's row)
     - 3, ss, 50 pF, 85 C, 1.65 V; 26 of 40 points over 1 (56 of all 90 in the kelsize bench
       run of doc/bench.rst)
     - not budgeted
     - 3, fs, -10 C, 1.35 V, 200 pF
     - not run
     - 13, ff, 200 pF, 85 C, 1.35 V; 23 of these 40 points over 1 (46 of 90 in the sign-off run)
   * - large_signal_ringing (11 mV, the project's row)
     - 60.8 mV, fs, 200 pF, -10 C, 1.35 V; 15 of 40 over 11 mV, all at 200 pF; 1.70 mV at
       worst at 50 pF (at all 90 points, doc/bench.rst: 63.4 mV at fs, 200 pF, 27 C,
       1.35 V, 35 over 11 mV)
     - not budgeted
     - 376 mV, ff, 85 C, 1.5 V, 200 pF
     - not run
     - 223 mV, ff, 50 pF, -10 C, 1.65 V; 9 of these 40 over 11 mV
   * - body_forward_bias (400 mV)
     - 325 mV, ff, 85 C, 1.35 V (bn; bp 246 mV)
     - not budgeted
     - 325 mV, sf, -10 C, 1.65 V
     - 328 mV
     - 328 mV
   * - quiescent_current (6 uA)
     - 5.86 uA, ff, 85 C, 1.65 V, 1 ms ramp
     - 4.94 uA (front end only)
     - 5.76 uA
     - 4.98 uA
     - 5.14 uA
   * - startup_tracking (10 mV)
     - 6.55 mV, fs, 85 C, 1.35 V, 1 us ramp
     - not budgeted
     - 6.53 mV
     - 44.8 mV
     - 43.1 mV
   * - classb_n_quiescent, classb_p_quiescent (50 nA)
     - 1.23 nA (sf, 85 C) and 27.2 nA (fs, 85 C)
     - not budgeted
     - 0.033 nA and 7.35 nA
     - 0.033 nA and 7.30 nA
     - 0.033 nA and 7.30 nA
   * - classb_n_quiescent_mc, classb_p_quiescent_mc (50 nA)
     - seed 7: 1.04 nA (sample 70013, 85 C) and 33.5 nA (sample 70027, 85 C); seed 11 at
       -10 C: 15.9 nA (sample 110021) and 0.0013 nA (see below)
     - Delta about 3.5 sigma (rule 6 asks 4.5)
     - 0.020 nA and 0.40 nA
     - not run
     - 0.017 nA and 0.41 nA
   * - tracking (10 mV)
     - 6.27 mV, fs, 85 C, 1.35 V
     - not budgeted
     - 6.47 mV
     - 43.6 mV
     - 45.4 mV
   * - tracking_mc (10 mV)
     - seed 7: 101.5 mV (sample 70033, -10 C), 19 of 120 over 10 mV; seed 11 at -10 C:
       332 mV (sample 110017), 14 of 40
     - sigma 7.6 mV to 8.2 mV at ss, -10 C (front end)
     - 107.7 mV, 20 of 120; 332 mV, 14 of 40
     - not run
     - 405 mV
   * - phase_margin (40 deg)
     - 40.7 deg, sf, -10 C, 1.35 V, 50 pF
     - 66 deg at ff, -10 C, 1.65 V, 50 pF
     - 41.5 deg
     - 47.9 deg
     - 29.6 deg
   * - phase_margin_loaded (40 deg, the project's row)
     - 22.0 deg, ss, 85 C, 1.35 V, 2 uA sourced, INP = 1.3 V; 85 of 270 under 40, all with
       2 uA sourced
     - not budgeted
     - 35.7 deg, 46 of 270 under 40
     - 2.24 deg
     - -4.77 deg
   * - dc_loop_gain (60 dB)
     - 47.6 dB, ff, 85 C, 1.35 V; 42 of 405 under 60
     - not budgeted
     - 47.3 dB
     - 24.8 dB
     - 24.2 dB
   * - UGB at 100 pF (aim 200 kHz)
     - 63.9 kHz, ss, -10 C, 1.35 V
     - 68 kHz at ss, -10 C
     - 65.5 kHz
     - 9.3 kHz
     - 41 kHz to 123 kHz
   * - n-pair VDS at INP = 1.35 V (track_headroom, 15 points)
     - 151.6 mV at sf, 85 C
     - not repeated here
     - 152 mV
     - not run
     - not run

Seed 11 was run at -10 C only, where MP2 rests at 0.0013 nA at most; ``signoff sim`` then
reports classb_p_quiescent_mc as not measured, because every value lies under what it takes
for a current in nA. The same bench prints nA at 85 C (33.5 nA with seed 7), so the figure
stands as read.

With 2 uA sourced at INP = 1.3 V and 1.35 V of supply MP1 has too little VSD to carry the
load, so MP2 carries it through the proportional chain, whose poles then sit inside the
loop: that is the 22.0 degrees. With 2 uA sunk every value is 49.3 degrees or more since
MNCAP is two devices.

Planted faults
~~~~~~~~~~~~~~

The three faults that the statement of work names for the class-B path are patches of the
specification in tests/cases/v3_faults/, each applied to a copy, rendered with ``kelsize
size`` and run with ``signoff sim`` on the schematic at the points of the row that must
fail. tests/test_v3_netlist.py checks that each patch still applies and gives the counts it
names; the runs are not part of CI, since v3 is not signed off yet.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row that must fail
     - Result (15 corner points of the track bench, or 45 of the step bench)
   * - delta_zero_mn1_side (MC1 three units, as many as MC2)
     - classb_n_quiescent
     - Fails at all 15 points, 1165 nA to 1921 nA (sf, 85 C); rev F reads 1.23 nA
   * - delta_zero_mp2_side (MC3 three units, as many as MC4)
     - classb_p_quiescent
     - Fails at 11 of 15 points, up to 6683 nA (tt, 85 C); at ss and sf, -10 C and 27 C it
       reads 3.7 nA to 40.3 nA, under the limit (review G7); tracking also fails at tt,
       85 C (21.7 mV)
   * - quarter_mn1 (MN1 one device of 1.875/0.5 um)
     - settling_fall
     - 9.76 us at fs, -10 C, 1.65 V against 6.08 us unpatched; the fall is slower at every
       point (3.81 us at best against 1.37 us). The row already fails unpatched, so the fault
       shows in the figure, not in the verdict

Back-to-back edges and ramps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench step_pair steps to the other level 1.5 us after a first edge, each way, and prints
the second edge's settling and overshoot with the turn-ons of each edge; the bench ramp moves
INP from 0.15 V to 1.35 V in 12 us and back and prints the largest lag and the turn-ons. Both
serve signoff/column_buffer_v3.toml without rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - v3 rev F, ss, -10 C, 1.35 V
     - v3 rev F, ff, -10 C, 1.65 V
     - v2 extracted, ss, -10 C, 1.35 V
     - v2 extracted, ff, -10 C, 1.65 V
   * - second fall, second rise (settling)
     - 4.94 us, 5.21 us
     - 2.71 us, 2.68 us
     - 4.66 us, 7.56 us
     - 3.41 us, 9.36 us
   * - overshoot of the second fall and rise
     - 0.67 mV, 0.22 mV
     - 10.4 mV, 4.61 mV
     - 27.8 mV, 15.1 mV
     - 36.3 mV, 125 mV
   * - turn-ons per edge, most
     - 1
     - 2 (MN1 on the second fall)
     - 1
     - 5 (MN1 on the first fall), 3 on the second
   * - ramp: lag up, lag down
     - 63.7 mV, 127 mV
     - 36.5 mV, 77.1 mV
     - 53.5 mV, 84.2 mV
     - 94.8 mV, 123 mV
   * - ramp: turn-ons on the way up, down
     - 7 (MP2), 3 (MN1)
     - 3 (MP2), 1 of each
     - none
     - none

The v2 figures are from ``signoff sim`` on the extracted v2 block at the same points, with
a copy of signoff/column_buffer.toml that adds the two benches. A proportional drive that
meets a ramp it cannot follow on the class-AB pair alone turns on and off as the error
crosses the dead zone, which is what v3's ramp turn-ons count; v2's lockout and thresholds
keep its class-B devices off through the ramp and leave the lag to the class-AB pair. v3
settles the second edge of a pair faster than v2 at both points and without v2's overshoot
of 125 mV.

Why the settling rows are out of reach with this front end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three recorded attempts at the settling (rev C with the class-AB cap, rev D with the boosters
held under 400 mV, rev E with the folding above the tail), with the variants of the table
above, leave both edges at 6 us at worst. The budget of "Hand budget of the class-B path"
says why:

* The slew at the slowest point needs about 110 uA at 100 pF; four units of comparator
  excess through the chains give 52 uA to 77 uA by hand (54.5 uA and 57.9 uA on the step
  bench). More drive needs more excess current or more chain gain.
* The turn-off must be under about 15 ns; the pull-down chain alone takes 130 ns to 230 ns
  and the front end adds 23 ns to 106 ns per mirror node plus the recovery of a collapsed
  folding node. More chain gain makes the chain slower, more excess costs quiescent current
  (the 6 uA row holds 0.14 uA of margin).
* Near a rail, four folding units against a tail of six cut the excess to 11% of the tail.
  Lifting the folding (rev E) restores the drive near the rails, but then the turn-off lag
  overshoots the edges far from the rails, so rev E was worse at the worst point of both
  edges.

Meeting 1.5 us needs a turn-off faster by 10 to 30 times, which the current of the
strong-inversion units (32 nA to 75 nA) cannot give to nodes of 100 fF: the chain needs a
fast current-gain stage of its own, at several uA while it drives and none at rest, fed by a
comparator whose inputs do not pass through the collapsing folding nodes. That is a change
of the plan, to be reviewed before it is built; it stays on signoff/pending as
kelsize:v3_class_b with the figures above.
