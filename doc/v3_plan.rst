Column buffer v3: proposed changes
==================================

This is the proposal for the third version of the column buffer, written before any of it was
built. Its review (doc/design_review.rst, items V1 to V9) found four serious faults, so it was
not adopted, and the first proposal below is kept as it was reviewed. The second proposal at the
end answers those items. v2 is the block described in doc/sizing.rst. Every figure below
names where it comes from: the budgets of ``kelsize size`` (tables only), the sign-off of
commit a134dbb (v2, extracted), or ``signoff sim`` runs of candidate netlists.

Where v2 stands
---------------

Settling figures here are what the step bench reads in its 10 us hold with OUT at its end taken
as final; it cannot read settling beyond 9.9 us or a slow creep towards the offset level after
it, so they are not the worst settling of the block (doc/bench.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - v2 extracted (sign-off of a134dbb)
     - Cause, from the budgets
   * - settling_rise, settling_fall
     - 9.66 us and 5.16 us (limit 2 us)
     - on/off class-B drive turns off late and overshoots; the class-AB loop (41 kHz to 123 kHz
       at 100 pF) removes the rest slowly
   * - phase_margin
     - 29.6 deg at ff, -10 C, 1.5 V, 50 pF
     - 43 fF of wiring on node 1 (g1p plus g1n) puts its pole near the unity-gain frequency;
       the budgets predict 32.7 deg there
   * - dc_loop_gain
     - 24.2 dB at fs, 85 C, 1.35 V
     - MP1 rests at a VSG of 0.17 V at fs, 85 C, so the summing source M13 has 0.17 V of VSD
       and node 1 loses its gain; at 1.3 V out of 1.35 V the output stage gives about 10 dB
   * - tracking_mc
     - 405 mV worst, 76 mV at the 90th percentile
     - input-referred sigma of 45 mV at 0.15 V, of which 28 mV each from the mirrors M9/M11
       and M10/M14 (three 0.7/0.5 um units in weak inversion)
   * - large-signal rows
     - 7 turn-ons, 223 mV of ringing
     - the lockout stops the limit cycle on the schematic but not after extraction

Proposed changes
----------------

1. **Proportional class-B drive, no lockout.** The 18 lockout devices and the two inverters
   go. The comparator excess of each side flows into a diode (MD1), is copied ten times
   (MA1) into a pfet diode (MU1), copied again (MI1P) into an nfet diode (MI1N), and MN1 is a
   copy of MI1N, so the class-B current is a fixed multiple of the comparator excess and falls
   off as the error closes. The p side is the mirror image ending in MP2. Four rest holders
   (MH1 to MH4, four 0.42/2 um bias copies each) hold kn, kp, dn and dp at their rails until
   the excess beats them. On the schematic (tt, ss and ff at every supply and temperature,
   and fs for the loop) this gave 2.71 us rise and 2.16 us fall at worst against 4.67 us and
   2.33 us for v2, one turn-on per edge, and a body forward bias of 65 mV at most, but 31.1
   degrees of phase margin at fs, 85 C, 1.65 V, 50 pF, where the holders leave the mirror chain
   partly on.
2. **Headroom for the summing sources.** MP1 and MN2 are sized for a VSG (VGS) of at least
   0.3 V at their fast, hot corner (fs, 85 C for MP1 and sf, 85 C for MN2), about W/L = 0.1 at
   50 nA, so that M13 and M14 keep at least 4 UT plus 0.15 V. With MP1 at 0.42/4 um and MN2 at
   0.42/2 um the budgets predict 49 degrees of phase margin after extraction and 29 dB of DC
   gain at the worst point, and the schematic gave 72 degrees and 31.7 dB. The same change
   made the rise at ss, 1.35 V take 7.99 us because the small MP1 finished the edge in triode,
   so it is only acceptable together with change 1, which keeps the class-B device on until
   the error is inside the dead zone.
3. **Mirrors for offset.** M9/M11 moves to strong inversion with a long channel (the copy M11
   is cascoded by M11C, so it has the headroom). M10/M14 and M12/M13 keep their W/L, because
   M14 and M13 sit one VGS from their rails, and take 16 times the gate area, which divides
   their sigma by four. The comparator copies MC1 to MC4 follow their references' unit. The
   target is an input-referred sigma of 3 mV or less at both ends of the range (40 samples
   inside 10 mV need about three sigma with 1.2 mV of systematic offset).
4. **Layout allowance.** The budgets carry the wiring of the last extraction. v3 assumes that
   the layout of the next version keeps g1p and g1n under 15 fF together and ny, nz and nw
   under 20 fF each. Until that layout exists the budgets use the v2 extraction, and the
   block area stays the v2 floorplan's, which is within 101 um2 of the limit.
5. **DC gain at the rails.** At 1.3 V out of 1.35 V, MP1 has 50 mV of VSD and the output stage
   gives (1 - exp(-VSD/UT)) / (n exp(-VSD/UT)), about 4.5 at 27 C and 3 at 85 C, so 60 dB
   needs about 50 dB before the output. With node 1 near 60 fF and its pole above 1 MHz,
   R1 must stay under about 2.7 MOhm, and 50 dB would need a gm1 of about 120 uS. v3 does not
   close this row. A slow integrating path that trims node 1 (unity gain near 100 Hz, so that it
   moves OUT by under 1 mV in the 10 us of a step) is the candidate for a later version.

Budgets to hold at the worst point
----------------------------------

.. list-table::
   :header-rows: 1

   * - Budget
     - v3 target
     - Worst point to check
   * - phase margin, 50 pF, after extraction
     - 45 deg
     - ff, -10 C, 1.65 V and fs, 85 C, 1.65 V
   * - class-AB unity-gain frequency, 100 pF
     - 150 kHz or more
     - ss, -10 C, 1.35 V
   * - class-B rest current with the holders
     - 25 nA or less per side
     - fs, 85 C and sf, 85 C, 1.35 V
   * - quiescent current
     - 5.4 uA or less
     - ff, 85 C, 1.65 V
   * - settling, each edge, 100 pF
     - 1.6 us on the schematic, so that the extracted block can meet 2 us
     - ss, -10 C, 1.35 V and ss, -10 C, 1.65 V
   * - offset sigma at 0.15 V and 1.35 V
     - 3 mV
     - tt, 27 C, 1.35 V
   * - area
     - the bounding box of the present floorplan generator within 4000 um2, checked by a
       layout run before sign-off (v2: 3899 um2 with 152 devices)
     - whole block

Second proposal
---------------

The second proposal answers review items V2 to V7 and was run as one netlist, on the schematic
and extracted, before this text was written. It keeps the v2 input stage, summing mirrors and
class-AB control, and changes three things.

1. **Proportional class-B drive with holders.** The lockout (ML1 to ML14) and its four
   inverter devices go. On the pull-down side the comparator excess flows into the diode MD1,
   is copied ten times (MA1) into the pfet diode MU1 on kn, copied again (MI1P) into the nfet
   diode MI1N on dn, and MN1 copies dn, so the class-B current is a fixed multiple (about 400)
   of the comparator excess and falls as the error closes. The pull-up side is the mirror
   image ending in MP2. The comparators keep a Delta of their own on both sides, 1/4 by counts
   (MC1 three units against four of MC2, MC4 three against four of MC3), and four holders
   (MH1 to MH4, bias copies of 0.42/2 um units) hold kn, dn, kp and dp at their rails until the
   chain current beats them. The holders are a threshold after the comparator, so with
   Delta = 0 on one side the holder alone keeps that side off at rest.
2. **Headroom for the summing sources** (change 2 of the first proposal, unchanged): MP1 at
   0.42/4 um and MN2 at 0.42/2 um, one instance each, with the stacks MP1R at 0.42/4 um and
   MN2R at 0.84/2 um.
3. **Chain devices against leakage.** MI1P is 2 um long and MD2 and MA2 4 um long, because at
   fs, 85 C the shorter devices leak more than the holders take (MI1P as eight 1/1 um units
   leaked 111 nA against a 29 nA holder).

The signal-path mirrors keep their v2 units (review V3). MN1 is 8.4/0.5 um in six fingers and
MP2 10/2 um in two.

Figures of the candidate (schematic at tt, ss and ff, the loop also at fs, track and supply at
all five corners, 30 mismatch samples at tt; extracted at the worst points found):

Settling figures here are what the step bench reads in its 10 us hold with OUT at its end taken
as final; it cannot read settling beyond 9.9 us or a slow creep towards the offset level after
it, so they are not the worst settling of the block (doc/bench.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
     - v2, extracted
   * - settling_rise
     - 2.22 us (ss, 27 C, 1.65 V)
     - 6.85 us (ss, 27 C, 1.5 V)
     - 9.66 us
   * - settling_fall
     - 1.61 us (ss, -10 C, 1.35 V)
     - 2.86 us (ss, -10 C, 1.5 V)
     - 5.16 us
   * - phase_margin
     - 72.2 deg (ff, 27 C, 1.5 V, 50 pF)
     - 51.6 deg (ff, -10 C, 1.5 V, 50 pF)
     - 29.6 deg
   * - dc_loop_gain
     - 31.7 dB (ff, 85 C, 1.35 V)
     - 31.8 dB
     - 24.2 dB
   * - quiescent_current
     - 5.37 uA (ff, 85 C, 1.65 V)
     - 29.6 uA (fs, 85 C, 1.65 V, 1 us ramp), both class-B devices near 19 uA
     - 5.14 uA
   * - tracking
     - 6.76 mV (fs, 85 C, 1.35 V)
     - not run
     - 45.4 mV
   * - classb_n_quiescent_mc, classb_p_quiescent_mc
     - 461 nA and 4725 nA (tt, -10 C, 1.35 V, sample 21)
     - not run
     - 0.017 nA and 0.41 nA
   * - tracking_mc
     - 371 mV
     - not run
     - 405 mV
   * - large_signal_turnons, large_signal_ringing
     - 27 turn-ons, 212 mV (50 pF, 1.65 V)
     - not run
     - 7, 223 mV
   * - area (layout)
     -
     - 3643 um2 with 138 devices
     - 3899 um2

So the second proposal fixes the phase margin, the systematic offset at fs, 85 C and the area,
and halves the settling, but it breaks three rows that v2 meets: the quiescent current after a
fast ramp at fs, 85 C (extracted) and the class-B rest current under mismatch on both sides
(schematic). It also keeps a limit cycle at 50 pF and 1.65 V. It is not adopted until those are
fixed and it has been through its review.

Its review (doc/design_review.rst, items W1 to W11) found five serious faults on the schematic,
among them a sustained large-signal oscillation at 50 pF, fs, 85 C, 1.65 V, which the loop
bench at rest cannot see because the phase margin falls to 15 degrees once the class-AB pair
carries 2 uA. The same loss is measured on v2 (row phase_margin_loaded), so it is a fault of the
class-AB loop that both versions share, not of the proportional drive alone.

Third candidate
---------------

The third candidate keeps the second proposal's circuit and changes sizes only, against the
extracted state with both class-B devices on, W1 and W2. It has not been reviewed and is not
adopted.

The state at fs, 85 C, 1.65 V after the 1 us ramp turned out to be a large-signal limit cycle
beside the normal rest point, not a static latch. The two chains fired in turn every 0.75 us,
with OUT between 0.675 V and 0.85 V and 70 uA to 210 uA per device, which the supply bench's
5 us average showed as 19 uA each. The chains turned off slowly: gp carried ten 0.42/4 um gates
and only the comparator excess pulled it back, dp hung on the 0.42 um diode MI2P, and the
holders were small, so each burst left more overshoot than the other side's dead zone. MI2P
went from 0.42 to 1 um (final ratio from 24 to 10), MI1N from 0.84 to 1.2 um, MD2 and MA2 from
4 um to 2 um long, and the holder units from 0.42 to 1.26 um wide. The holders sit in triode at
rest, so they cost no quiescent current.

.. list-table::
   :header-rows: 1

   * - Row
     - Third candidate
     - Netlist and points
   * - quiescent_current
     - 5.45 uA (ff, 85 C, 1.65 V, 1 ms); 4.93 uA at the point of the limit cycle
     - extracted, ff, fs and sf at -10 C and 85 C, both ramps, three supplies (36 of 90)
   * - startup_tracking
     - 6.95 mV (ff, 85 C, 1.35 V, 1 ms)
     - extracted, the same 36 points
   * - settling_rise
     - 6.08 us (tt, 85 C, 1.35 V); 5.6 us to 6.1 us at every 1.35 V point, 1.2 us to 2.3 us at
       1.5 V
     - extracted, tt, ss and ff (27 of 45)
   * - settling_fall
     - 3.62 us (ss, -10 C, 1.65 V)
     - extracted, the same 27
   * - phase_margin
     - 46.3 deg (ff, -10 C, 1.5 V, 50 pF)
     - extracted, ff and fs at 50 pF (18 points)
   * - dc_loop_gain
     - 31.8 dB (ff, 85 C, 1.35 V)
     - extracted
   * - classb_n_quiescent, classb_p_quiescent
     - 0.35 nA (sf, 85 C), 10.0 nA (fs, 85 C)
     - schematic, five corners
   * - classb_n_quiescent_mc
     - 0.17 nA
     - schematic, 30 samples at tt, three temperatures
   * - classb_p_quiescent_mc
     - 2158 nA in sample 21 at tt, -10 C (855 nA at 27 C, 24 nA at 85 C), under 1 nA in every
       other sample; limit 50 nA
     - schematic, the same samples
   * - tracking, tracking_mc
     - 6.76 mV (fs, 85 C); 371 mV (sample 18)
     - schematic
   * - large_signal_ringing, large_signal_turnons
     - 6.7 mV (ss, 85 C, 1.5 V, 200 pF); 3 turn-ons at 6 of 54 points, all one chain crossing
       the count threshold three times within 20 ns at the start of an edge (checked at one point)
     - schematic, tt, ss and ff
   * - body_forward_bias
     - 42 mV
     - extracted
   * - area (layout)
     - 51.29 x 74.01 um = 3796 um2
     -

The rise at 1.35 V is slow because the p chain stops about 30 mV short and the small MP1
(0.42/4 um) then closes the rest with about 50 mV of headroom; smaller p holders bring it to
about 3.2 us but give up the mismatch margin. With the holders as a threshold after the
comparator, Delta = 0 on the MN1 side no longer shows in classb_n_quiescent (0.28 nA or less at
tt, ss and ff), as in v2. The holders and Delta together stand at about 2 sigma of the
comparator excess at tt, -10 C, not 4.5; 4.5 sigma would take most of the class-B drive, so the
comparator copies themselves need less mismatch. The candidate breaks classb_p_quiescent_mc,
which v2 meets, and its loaded phase margin is not measured (the budgets predict 15.9 degrees at
sf, 27 C, 1.65 V with 2 uA), so it is not adopted. Not run: the supply bench at tt, ss and
27 C, the loop at tt and ss and at 100 pF and 200 pF, track and the mismatch rows extracted,
40 samples, the large-step bench at fs and extracted, and the fault runner.

A fourth run started from the third candidate and changed the comparator and summing mirrors
only, on the schematic. At rest the loop holds I(M13) = I(M14), so each comparator copy is
matched against the summing source on its gate (MC1 and MC3 against M13, MC2 and MC4 against
M14), not against the diode. M13 and M14 must therefore keep the length of the copies, and
the class-B margin of ``kelsize size`` now takes them as the references. Long channels on all
of these devices (0.42/8 um) lose the phase margin through the output resistance at node 1, not
through capacitance on nz: 12.6 degrees at 50 pF (ff, -10 C, 1.65 V), while 200 fF added to nz
of the third candidate moved it only from 72.2 to 70.6 degrees. Wider devices at short length
cost little. With M10, M14, MC2 and MC4 at 2.8/1 um and M12, M13, MC1 and MC3 at 1.68/2 um
(counts unchanged), Delta stands at about 2.4 sigma of the copies instead of 1.2, mismatch
sample 21 at -10 C gives 0.0003 nA in MP2 instead of 2158 nA (worst of 90 samples 0.48 nA),
the phase margin at 50 pF is 76.2 degrees, the loaded margin 15.9 degrees (ff, 85 C, 2 uA
sourced; 12.3 before), tracking_mc 91.2 mV at worst (370.6 before), and the large-step bench
at fs, 85 C, 1.65 V, 50 pF counts 2 turn-ons against 1. Sizes that reach 4.2 sigma (8.4/1 and
5.04/3 um) drop the phase margin to 59.3 degrees and ring at 1.4 MHz in the large-step bench
(15 turn-ons, 289 mV), so 4.5 sigma does not look reachable while M13 and M14 drive node 1
directly. Nothing of this run was extracted; the supply bench and the fault runner were not run.

A run on the headroom of MP1 kept the v2 circuit and changed sizes only, on the schematic, to
close tracking and startup_tracking, which miss only at fs, 85 C. It differs from the earlier
sizes-only attempt in doc/sizing.rst (v3 candidates), which took MP1 and MN2 down to one
instance each and broke quiescent_current at start-up after extraction: here MN2 is kept and
MP1R follows MP1. There MP1 rests at a VSG of 0.15 V to 0.17 V,
so the summing source M13 has that much VSD while its diode M12 has 0.35 V to 0.38 V, and OUT
sits 13 mV above INP in the middle of the range and 43.6 mV at 0.15 V (track bench, fs, 85 C,
1.35 V, ``signoff sim ... --schematic``). The runs, all on the schematic at 1.35 V:

.. list-table::
   :header-rows: 1

   * - Sizes
     - Tracking, worst of the 15 corner and temperature points
     - Rise at ss, -10 C (step bench)
     - Fall, worst of 45 points
   * - v2 (MP1 1/2 um twice, MP1R 2/2 um)
     - 43.6 mV (fs, 85 C)
     - 4.67 us (worst of 45)
     - 2.33 us
   * - MP1 0.42/2 um twice, MP1R 0.84/2 um
     - 22.2 mV (fs, 85 C)
     - not run
     - not run
   * - MP1 0.42/4 um twice, MP1R 0.42/2 um
     - 8.62 mV (fs, 85 C), every point under 10 mV
     - 8.58 us (worst of 45; 25 of 45 points over 2 us against 36)
     - 3.23 us
   * - M12, M13, MC1, MC3 at 0.84/4 um (same W/L, four times the area)
     - 39.6 mV (fs, 85 C)
     - not run
     - not run

Raising the VSG of MP1 is what closes the tracking rows, and it is also what slows the rise:
at ss, -10 C, 1.35 V MP2 turns off when OUT is near 1.07 V, 230 mV short, because the p pair
has no headroom there and the n pair alone leaves a comparator excess below the threshold of
the current-gain stage (MA2 against MU2). MP1 then closes the rest with its full drive, about
8.5 uA in v2 and 3 uA at 0.42/4 um. A larger gain ratio (MA2 fifteen times instead of ten)
kept MP2 on to 1.25 V, but MP1 then closed the last 50 mV at well under 1 uA, and twenty
times left MP2 conducting 2 uA through the tail of the edge. Raising the class-AB current
instead would need about ten times its 69 nA to gain 100 mV of VSG, over the quiescent margin.
The attempt was not taken: it trades tracking for the rise, and the rise misses at every
point already. It was not extracted, and the loop, supply and mismatch benches were not run.
The summed settling budget predicted the rise to get faster with the small MP1; it was
replaced by the time-integrated one (doc/sizing.rst), which predicts it slower.
