Device look-up tables
=====================

We size the core devices by gm/ID, so we need the small-signal behaviour of
``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` over bias, length, corner and temperature. ``kelsize
lut`` gets it from ngspice and stores it as one NumPy table for each device, corner and
temperature::

    kelsize lut --devices nfet_01v8_lvt,pfet_01v8_lvt --vdd 1.5

``make`` runs exactly this. The tables are written to
``build/lut/<device>/<corner>_<temp>.npz`` (for example ``build/lut/nfet_01v8_lvt/tt_27.npz``),
30 of them for the two devices at the corners tt, ss, ff, sf and fs and at -10, 27 and 85 C.

Sweeps
------

Each table comes from one ngspice deck, rendered from ``templates/lut/sweep.sp.j2`` into its
own run folder (``build/lut/runs/<device>/<corner>_<temp>/``) together with a ``.spiceinit``
that sets ``ngbehavior=hsa`` and one thread. The deck reads the models with
``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>``, the same combined
library that signoff uses, and places one instance for each length, all sharing the same
drain, gate and bulk sources. For each VSB it runs a nested DC sweep of VDS (inner) and VGS
(outer) and writes a binary raw file, which is read back with spicelib.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - VGS, VDS
     - 0 to 1.8 V in 50 mV steps (37 points)
   * - VSB
     - -0.45, -0.3, -0.15, 0, 0.3, 0.6, 0.9 and 1.35 V (negative is forward bias)
   * - L
     - 0.35, 0.5, 1, 2, 4 and 8 um
   * - W
     - 0.42, 0.7, 1, 2, 5, 10 and 20 um, stored per um of width

The pfet sources are connected the other way round, so a pfet table is read with magnitudes
(VSG, VSD and VBS) on the same axes as an nfet table. Every width and length is its own
instance in the deck, so one library load serves all 42 of them. The width axis is there
because the kit's models do not scale with width. At tt, 27 C, VGS = 0.45 V and L = 0.5 um
an nfet of 0.42 um carries 210 nA/um and one of 5 um only 148 nA/um, so a table taken at a
single width of 5 um put the predicted phase margin of the extracted v2 block at 54 degrees
where sign-off measured 30 (ff, -10 C, 1.5 V, 50 pF).

In this kit the ``sf`` section makes the nfet fast and the pfet slow, and ``fs`` the other way
round, which is the opposite of the comment at the top of ``sky130.lib.spice``. The parameter
files agree with the simulation (``sw_vth0`` of ``nfet_01v8_lvt`` is -0.027 V in ``sf``), so
the tables are named after the library sections and the reader must keep this in mind.

Table contents
--------------

Every quantity is an array shaped ``[W, L, VSB, VDS, VGS]``, per um of width, stored in single
precision.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Content
   * - ``id``
     - A/um
     - drain current
   * - ``gm``, ``gds``, ``gmb``
     - S/um
     - transconductances and output conductance
   * - ``cgg``
     - F/um
     - intrinsic cgg plus the overlap terms cgso, cgdo and cgbo
   * - ``cgd``
     - F/um
     - cgdo minus the intrinsic cgd (which BSIM4 reports as negative)
   * - ``cdd``
     - F/um
     - intrinsic cdd plus cgdo and the drain junction capbd (at the kit's default ad = pd = 0)
   * - ``l``, ``vsb``, ``vds``, ``vgs``
     - um, V
     - the axes
   * - ``widths``, ``device``, ``corner``, ``temp``
     -
     - the width axis and what was simulated
   * - ``kit``, ``kit_mtime``, ``ngspice``, ``deck_sha256``
     -
     - library file, its modification time, simulator version and a hash of the deck

The BSIM4 operating-point capacitances of ngspice are intrinsic only, which is why the
overlap and junction terms are added. The overlap values that ngspice reports are not bias
dependent, so the sums are approximate. An AC run at tt, 27 C, L = 0.35 um and VGS = VDS =
0.9 V gave a total cgg 1.1 % (nfet) and 1.7 % (pfet, at VBS = 0.3 V) below the sum in the
table. The capacitances were not checked at any other bias.

A table is rebuilt when it is missing, when the rendered deck no longer hashes to
``deck_sha256``, or when the library path or modification time has changed. Every other table
is left alone, so a second ``make`` costs about 3 s.

Reading the tables
------------------

``kelsize.lut`` loads a table and interpolates it. Interpolation is linear in VGS, VDS, VSB,
log L and 1/W (the kit's binning is linear in 1/W), and is done on log ID, gm/ID and
log(gm/gds), because ID spans many decades over 50 mV in weak inversion. Every look-up takes
the width of one instance as ``w``, and without it reads the 5 um row::

    from kelsize import lut

    table = lut.load("nfet_01v8_lvt", "tt", 27)
    table.gm_id(vgs=0.5, vds=0.75, vsb=0, l=0.5)        # 21.7 S/A
    table.id_w(gm_id=15, vds=0.75, vsb=0, l=0.5)        # A/um at gm/ID = 15
    table.gm_gds(gm_id=15, vds=0.75, vsb=0, l=0.5)      # intrinsic gain
    table.vgs(gm_id=15, vds=0.75, vsb=0, l=0.5)         # VGS for that gm/ID
    table.lookup("cgg", vgs=0.5, vds=0.75, vsb=0, l=0.5)
    table.id_w(vgs=0.45, vds=0.75, vsb=0, l=0.5, w=0.84)  # in the 0.84 um bin

A look-up by gm/ID is inverted along VGS on the falling branch right of the weak-inversion
peak. A target above the peak or below the strong-inversion end raises ``LookupError``, and so
does any bias outside the grid, with the axis and the value in the message (for example
``VDS = 1.9 V is outside 0..1.8 V``). Nothing is extrapolated. Below VDS = 50 mV the
interpolation of log ID runs towards zero current and is not useful.

The tables were checked against a direct ngspice operating point (a separate deck with
``op``) of the same device at nfet, tt, 27 C, VDS = 0.75 V, VSB = 0 and L = 0.5 um. On the
grid the table equals the operating point. Between grid points the error stays within about
2 % for VGS, VDS and VSB, but interpolation between two lengths is poor (up to 8.5 % in ID/W
at L = 0.7 um), so sizing should use the tabulated lengths. Between widths the table holds
better. Against direct operating points at tt, 27 C, VGS = 0.45 V and VDS = 0.75 V, an nfet of
0.84/0.5 um reads 102.46 nA in the table and 102.40 nA in ngspice, and gds 26.65 nS against
26.43 nS. An nfet of 1.5/2 um reads 168.82 nA in both. A width outside 0.42 um to 20 um raises
``LookupError``.

Resistor tables
---------------

``--resistors res_xhigh_po_0p35`` adds ``build/lut/res_xhigh_po_0p35/{nom,high,low}.npz``, the
resistance of 10, 50 and 200 um long instances at -10, 27 and 85 C in the library sections tt,
hh and ll (typical transistors with nominal, high and low resistors). Sign-off pairs ss with
high and ff with low resistors, and the budgets read them the same way. The kit's resistor is
a behavioural resistor whose value depends on its own voltage, and ngspice applies no
temperature coefficient to it, so the three temperatures give the same value (368.6 kOhm for
50 um at nom, 423.9 kOhm at high and 313.3 kOhm at low). That is what every bench simulates.

.. list-table::
   :header-rows: 1

   * - Bias (nfet_01v8_lvt, tt, 27 C, L = 0.5 um)
     - gm/ID (S/A), op / table
     - gm/gds, op / table
     - ID/W (nA/um), op / table
   * - VGS = 0.5 V, VDS = 0.75 V, VSB = 0 (on the grid)
     - 21.707 / 21.707
     - 81.059 / 81.058
     - 461.53 / 461.53
   * - VGS = 0.525 V, VDS = 0.775 V, VSB = 0.15 V (between points)
     - 21.94 / 21.71
     - 82.19 / 82.65
     - 456.9 / 451.1

Summary and plot
----------------

``build/lut/summary.csv`` gives one row per device, corner and temperature at VDS = vdd/2,
VSB = 0 and L = 0.5 um (the first line of the file states the bias). It lists the VGS that
gives 100 nA/um, the largest gm/ID on the VGS axis and the VGS where it occurs, and gm/gds at
gm/ID = 15 S/A. At the fast-pfet corners and 85 C the pfet is already past weak inversion at
VGS = 0 (31 nA/um at fs, 85 C), so its peak sits at the edge of the grid and is lower than
the true weak-inversion value. ``build/lut/gmid.png`` plots gm/ID against ID/W at the same
bias.

Failures and build time
-----------------------

A sweep fails when ngspice exits with an error, prints an error or convergence message, stops
before the end of the deck or runs longer than 900 s, or when a raw file is missing, cannot be
read, holds the wrong sweep or holds NaN. The failed sweep is reported with the paths of its
deck and log and writes no table, the other sweeps go on, and the command then exits with
code 3. Raw files are deleted once their table is written, and a failed sweep keeps its own.

Most of the time of a sweep goes into loading the combined library. With one width (the
tables before 2026-12-24) the 30 tables took 34 s on this 8-core machine with ``-j 8`` and 79 s
with ``-j 2``. With seven widths (42 instances a deck) ``make lut`` took 103 s of wall time and
11.4 minutes of CPU on 8 cores on 2026-12-24, so about 6 minutes on a 2-core machine. The
raw files are read in one pass (``traces_to_read="*"``), because spicelib keeps a copy of the
whole file for every trace read on its own, which took 800 MB per raw file and ran the
machine out of memory. The tables take 371 MB in ``build/lut``.

The options ``--corners``, ``--temps``, ``--lengths``, ``--widths``, ``--vsb`` and ``--step`` shrink the grid,
which the tests use to build two small tables in a few seconds. A list that starts with a
minus sign must be joined to its option (``--vsb=-0.45,0,1.35``).
