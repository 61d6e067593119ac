Column buffer v3: proposed changes
==================================

This is the proposal for the third version of the column buffer, written before any of it was
built. Its review (doc/design_review.rst, items V1 to V9) found four serious faults, so it is
not adopted, and the text below is kept as it was reviewed. v2 is the block described in doc/sizing.rst. Every figure
below names where it comes from: the budgets of ``kelsize size`` (tables only), the sign-off of
commit a134dbb (v2, extracted), or schematic runs of ``signoff sim`` on candidate netlists.

Where v2 stands
---------------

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
