Column buffer v3: front end and class-AB loop
=============================================

v3 keeps the structure of v2 (folded summing into ny and nz, the cross mirror onto nw, the
summing sources M13 and M14 on node 1, the floating class-AB control on rail-referenced
stacks, and the v2 class-B path with its lockout) and rebuilds the front end and the loop
around it by the rules of "Version 3" in "kelsize architecture". The template is
templates/column_buffer_v3.spice.j2 and the hand sizes are in specs/column_buffer_v3.toml.
``make`` renders it into build/column_buffer_v3/, and signoff/column_buffer_v3.toml serves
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
       removed. The hold switches take their gates from the class-B chains (kp and dn on the
       pfet side, kn and dp on the nfet side), so the integrator stops while either chain is
       driven. Four units in series on each side (MSB1 to MSB4 on nw, MSBN1 to MSBN4 on nz)
       bleed about a twelfth of the sense current into ni past the hold, so that ni always
       has a DC path and the held integrator still creeps toward balance (review F11).
   * - Class-AB output
     - MP1 (2 x 1/2 um), MN2 (2 x 2/0.5 um), stacks as in v2 with MP1R at 1/2 um
     - MP1 is long, so that its VSG stays above the VSD that the strong-inversion M13 needs
       at fs, 85 C (0.43 V there against 0.13 V for a 2/0.5 um device).
   * - Class-B path, lockout, boosters
     - MC1 to MN1, MC3 to MP2, ML1 to ML14, MF1N to MF2P, MN1A, MR1, MP2A, MR2
     - v2's, with the comparator copies made of the new units at v2's counts (two against
       three).

Hand budget
-----------

The budget below is worked out from the tables alone, with no simulator. It was written
during the attempts and is shown here for the final sizes. It takes the unit current of the strong-inversion diodes from the
reference solved on the tables (the same solver as ``kelsize size`` for v2), sets every copy
to its count of units, takes gm, VGS and the gate capacitances from the tables at those
currents and at each device's own width, and treats g1p and g1n as one node, since the
floating pair moves them together. The class-AB current comes from the two translinear
loops of the floating control with MB7 and MB8 sharing the summing current. These are the
figures for the sizes of specs/column_buffer_v3.toml at the slowest point (ss, -10 C,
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
of specs/column_buffer_v3.toml (``signoff sim signoff/column_buffer_v3.toml BENCH
--schematic``; the mismatch rows at tt, 1.35 V, with seed 7 at three temperatures and seed 11
at -10 C). v2 is shown on its schematic (the same command with signoff/column_buffer.toml)
and extracted (the sign-off figures on signoff/pending and in the notes of its CI runs), and
the hand budget where it gives the figure.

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
   * - 7 (the sizes of specs/column_buffer_v3.toml)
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
  specs/column_buffer_v3.toml, 771 um2 of it in the core devices), of which MCI is 200 um2.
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
