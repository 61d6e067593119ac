The paper's equations as code
=============================

``kelsize.equations`` holds the design equations of "Dual push-pull high-speed rail-to-rail
CMOS buffer amplifier for flat-panel displays" as plain functions. Eqs. 1 to 3 come from its
Section II and eq. 4 from Section IV. They are the first slice of sizing as code. Nothing in
``kelsize size`` calls them yet, and none of them is evaluated at the 45 points so far.

Where an equation has device terms, we read them from the ``kelsize lut`` tables instead of
square-law constants. A device is passed as ``Device(table, w, l, vds, vsb)`` with sizes in um
and voltages in V. As in the tables, a pfet is described by magnitudes (VSG, VSD, VBS), so a
gate voltage returned for a pfet is its VSG.

.. list-table::
   :header-rows: 1

   * - Function
     - Equation
     - Units
     - Test (tests/test_equations.py unless named)
   * - ``class_ab_current``
     - eq. 1, square law
     - K in A/V^2 with I = K (W/L) Vov^2, drive in V, result in A
     - ``test_class_ab_current_square_law``
   * - ``literal_drive``
     - drive voltage of eq. 1 for the paper's diode stack
     - V
     - ``test_literal_drive``
   * - ``class_ab_current_stack``
     - eq. 1, rail-referenced stack, from the tables
     - V, A
     - ``test_class_ab_current_stack``
   * - ``class_ab_current_literal``
     - eq. 1, literal stack across the supply, from the tables
     - V, A
     - ``test_class_ab_current_literal``
   * - ``gate_voltage``, ``drain_current``
     - VGS at a current and current at a VGS, from the tables
     - V, A
     - ``test_gate_voltage_and_drain_current``
   * - ``mc1_ratio``, ``mc4_ratio``
     - eqs. 2a and 2b
     - W/L ratios, relative margin
     - ``test_comparator_copies``
   * - ``mismatch_sigma``, ``required_margin``
     - class-B margin
     - gm/ID in 1/V, A_VT in mV um, W and L in um
     - ``test_mismatch_and_margin``
   * - ``slew_rates``
     - eqs. 3a and 3b
     - uA and pF, result in V/us
     - ``test_slew_rates_in_both_orders``
   * - ``fom``
     - eq. 4
     - pF, us and uA, result in pF/(us uA)
     - ``test_fom_from_the_paper_measurements``, tests/test_fom.py
   * - ``stability_ratio``, ``phase_margin``
     - two-pole loop
     - any consistent units, result in degrees
     - ``test_stability_ratio_in_both_orders``, ``test_phase_margin``

Class-AB quiescent current (eq. 1)
----------------------------------

The paper gives the current of MN2 and MP1 in square-law form. With the literal stack the drive
voltage is VDD - VTHn - abs(VTHp) - VGS(MB8) - abs(VGS(MB7)), which ``literal_drive`` returns.

The table forms do the same without thresholds. ``class_ab_current_literal`` takes VGS(MB8)
and VSG(MB7) at the branch current from the tables and then searches for the current at which
VGS(MN2) + VSG(MP1) takes up the rest of VDD. For our rail-referenced stacks the loop of each
side is closed by its own stack, so ``class_ab_current_stack`` subtracts VGS(MB8) at its current
from the stack voltage and reads the MN2 current at the VGS that is left. The p side is the same
call with the pfet devices. Both functions raise ``LookupError`` when a voltage or current falls
outside the table, as the table reader does.

As an example of why the block uses rail-referenced stacks, the literal form on the tt, 27 C
table of build/lut (MN2 1/0.5, MP1 2/0.5, MB7 and MB8 1/0.5 with VSB = 0.3 V, 100 nA in the stack)
gives 2.4 nA at 1.35 V, 16 nA at 1.5 V and 87 nA at 1.65 V. These numbers come from one run of
the functions at a single point and are not a sizing result.

The table tests use two synthetic tables in which the current is exponential in VGS, so the
table's interpolation is exact and every result has a closed form. A further test builds a
small kit table at tt, 27 C with ``kelsize lut`` and checks that both forms close their voltage
loop to 1 uV. That table takes about 6 s to build.

Comparator copies (eqs. 2a and 2b)
----------------------------------

The relative margin m sets Delta(W/L) = m (W/L)_MC2, so eq. 2a gives
(W/L)_MC1 = (W/L)_7 (1 - m) (W/L)_MC2 / (W/L)_11, and eq. 2b gives MC4 the same way with M7 and
M11 exchanged. The v1 counts (MC1 two units against MC2 three, equal references) are m = 1/3.
A margin below 0 or from 1 up raises ``ValueError``.

The margin needed is the systematic drain-voltage term plus 4.5 sigma of current mismatch, with
sigma = gm/ID A_VT / sqrt(W L). A_VT is the pair coefficient of the offset budget (about
7.3 mV um for the nfet and 12.9 mV um for the pfet). For example, 5/2 um at gm/ID = 25 and
7.3 mV um gives a sigma of 5.8 %.

Slew rate and figure of merit (eqs. 3 and 4)
--------------------------------------------

SR- = I_SRn / CL and SR+ = I_SRp / CL. With currents in uA and the load in pF the result is in
V/us. ``slew_rates`` returns the pair as ``(fall, rise)``.

FOM = CL / (TS IDD) in pF/(us uA). TS is the mean of the two settling times when a rise and a
fall are given, so the paper's 1.20 us and 1.02 us at 1 nF and 1.63 uA give 552.7.

Stability
---------

With A1 = gm1 R1, the ratio of the unity-gain frequency to the node-1 pole is
A1^2 (gm_AB / gm1)(C1 / CL), and for two poles the phase margin is 90 - atan(ratio) degrees.
A 40 degree margin therefore needs a ratio of tan(50) = 1.19 or less. Note that the mirror poles
are not part of this estimate.

The FOM test
------------

tests/test_fom.py recomputes the FOM row of the paper's Table IV (Section IV, comparison with
prior art) from its load, settling time and quiescent current rows, and compares the result
with the printed FOM only. Each input stands for the interval of values that round to it
(1.63 uA is 1.625 to 1.635 uA, 1000 pF is 999.5 to 1000.5 pF). Because eq. 4 rises with the
load and falls with the other two, the least FOM takes the smallest load with the longest time
and largest current, and the greatest FOM takes the opposite. The printed FOM must lie inside.

For the paper's own column the printed inputs give 552.7 against the printed 553.4, and the
interval is 548.27 to 557.19, so the column passes. All 14 columns pass, and no column is on a
list of known misses. A copy of that column with a factor of 2 in any input or in the printed
FOM fails, and so does a printed FOM one digit past either edge.

The table is cut from the paper's text by ``tools/cut_fom_table.py`` into
tests/fixtures/fom_table.csv, which keeps every value as printed and begins with a comment that
names its generator. The script is run by hand with the path of the paper's text and is never
run by CI::

    python3 tools/cut_fom_table.py PATH_TO_PAPER_TEXT

The reader in the test raises on a missing comment, a short or long row, an empty field or a
value that is not a plain decimal number. Those cases are in tests/cases/fom_table_*.csv, and
the cutter's own cases are in tests/cases/fom_cut_*.txt.
