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
     - 5 um for every sweep, stored per um of width

The pfet sources are connected the other way round, so a pfet table is read with magnitudes
(VSG, VSD and VBS) on the same axes as an nfet table. Note that the kit bins its models by
width and length, and 5 um is the lower edge of one width bin (5 to 7 um). A device drawn in
another width bin will not scale exactly from these tables.

In this kit the ``sf`` section makes the nfet fast and the pfet slow, and ``fs`` the other way
round, which is the opposite of the comment at the top of ``sky130.lib.spice``. The parameter
files agree with the simulation (``sw_vth0`` of ``nfet_01v8_lvt`` is -0.027 V in ``sf``), so
the tables are named after the library sections and the reader must keep this in mind.

Table contents
--------------

Every quantity is an array shaped ``[L, VSB, VDS, VGS]``, per um of width.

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
   * - ``width``, ``device``, ``corner``, ``temp``
     -
     - reference width and what was simulated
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

``kelsize.lut`` loads a table and interpolates it. Interpolation is linear in VGS, VDS, VSB
and log L, and is done on log ID, gm/ID and log(gm/gds), because ID spans many decades over
50 mV in weak inversion::

    from kelsize import lut

    table = lut.load("nfet_01v8_lvt", "tt", 27)
    table.gm_id(vgs=0.5, vds=0.75, vsb=0, l=0.5)        # 21.7 S/A
    table.id_w(gm_id=15, vds=0.75, vsb=0, l=0.5)        # A/um at gm/ID = 15
    table.gm_gds(gm_id=15, vds=0.75, vsb=0, l=0.5)      # intrinsic gain
    table.vgs(gm_id=15, vds=0.75, vsb=0, l=0.5)         # VGS for that gm/ID
    table.lookup("cgg", vgs=0.5, vds=0.75, vsb=0, l=0.5)

A look-up by gm/ID is inverted along VGS on the falling branch right of the weak-inversion
peak. A target above the peak or below the strong-inversion end raises ``LookupError``, and so
does any bias outside the grid, with the axis and the value in the message (for example
``VDS = 1.9 V is outside 0..1.8 V``). Nothing is extrapolated. Below VDS = 50 mV the
interpolation of log ID runs towards zero current and is not useful.

The tables were checked against a direct ngspice operating point (a separate deck with
``op``) of the same device at nfet, tt, 27 C, VDS = 0.75 V, VSB = 0 and L = 0.5 um. On the
grid the table equals the operating point. Between grid points the error stays within about
2 % for VGS, VDS and VSB, but interpolation between two lengths is poor (up to 8.5 % in ID/W
at L = 0.7 um), so sizing should use the tabulated lengths.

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
bias when matplotlib is installed (``pip install -e '.[plot]'``). Without it the command says
that the plot was skipped.

Failures and build time
-----------------------

A sweep fails when ngspice exits with an error, prints an error or convergence message, stops
before the end of the deck or runs longer than 900 s, or when a raw file is missing, cannot be
read, holds the wrong sweep or holds NaN. The failed sweep is reported with the paths of its
deck and log and writes no table, the other sweeps go on, and the command then exits with
code 3. Raw files are deleted once their table is written, and a failed sweep keeps its own.

Most of the time of a sweep goes into loading the combined library (about 5 s of the 5 to 9 s
that each sweep took in the runs below). The full build of 30 tables was timed with ``time kelsize lut
--devices nfet_01v8_lvt,pfet_01v8_lvt --vdd 1.5`` on this 8-core machine on 2026-12-23, while
other work kept its load average near 5:

.. list-table::
   :header-rows: 1

   * - Jobs
     - Wall time
   * - ``-j 2``
     - 79 s
   * - ``-j 8`` (default, all cores)
     - 34 s

The options ``--corners``, ``--temps``, ``--lengths``, ``--vsb`` and ``--step`` shrink the grid,
which the tests use to build two small tables in a few seconds. A list that starts with a
minus sign must be joined to its option (``--vsb=-0.45,0,1.35``).
