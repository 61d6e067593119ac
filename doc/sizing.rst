Column buffer sizes (v2, by hand)
=================================

The sizes in specs/column_buffer.toml (v1 sizes plus the class-B lockout of v2) were chosen by hand calculation and then corrected
with short ngspice runs of the schematic. They stand until sizing as code replaces them.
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

Stability
---------

The loop has the output pole and node 1 (g1p, g1n). With A1 = gm1 R1 the ratio of the
unity-gain frequency to the node-1 pole is A1^2 (gm_AB / gm1)(C1 / CL). The class-AB pair
runs at 27 nA per device (gm_AB about 1.1 uS for the pair), MP1 is 1/2 um twice and MN2
0.5/2 um twice, so C1 stays near 20 fF. The summing branch carries about 100 nA, and the
pfet copy M13 (0.42/2 um) with M14 (0.7/0.5 um) gives R1 near 40 MOhm and A1 near 100
with both pairs on. The loop bench gave 74 degrees at 50 pF at tt with both pairs on and at least 55 degrees
at the corners of the v1 study, so the estimate above is pessimistic. Sizing as code will
replace it with the ratio computed from the tables. The comparators
take their gates from the mirror gates nw and nz, never from node 1.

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
