Run times
=========

These figures replace the planned CI budget. They were measured on this machine
(8 cores, 24 GiB) on 2026-12-23, first with the v1 sizes and layout (commit 42c1fa1) and
then with the class-B lockout added (v2).

Benches on the extracted netlist
--------------------------------

One run of each deck as sign-off wrote it (tt, 27 C, 1.5 V unless noted), started by hand
from its run folder with one ngspice thread, six runs side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Point
     - Time
   * - supply
     - ramp of 1 ms
     - 3.0 s
   * - supply
     - ramp of 1 us
     - 1.9 s
   * - step
     - 100 pF
     - 6.4 s
   * - loop
     - 100 pF, three input levels
     - 1.1 s
   * - track
     - 1.35 V, corner
     - 12.6 s
   * - track
     - 1.35 V, mismatch sample 1
     - 12.7 s

Sign-off makes 630 runs: 90 supply, 45 step, 135 loop, 90 large-step, 15 track at the
corners and 120 track with mismatch. The track runs take most of the time because the DC sweep has 121
points of 10 mV each.

Sign-off and CI
---------------

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (CI run on a clean clone)
     - 6 cores (sign-off alone)
   * - install (venv and pip)
     - 38 s
     -
   * - make (netlist and layout)
     - 6 s
     -
   * - make test
     - 17 s
     -
   * - signoff run (DRC, LVS, extraction, 540 bench runs, one fault)
     - 409 s
     - 414 s wall, 38.5 min of CPU
   * - whole CI
     - 470 s
     -

The CI run of commit a134dbb (set-up moved into make) on a clean clone, with 8 cores shared
by other simulations, took 74 s for make (with the environment), 70 s for make test and
1888 s for sign-off, about three times its time alone because other runs shared the cores.

The CI run of commit fa4a0bf (budgets, tables over seven widths) on a clean clone with 8 cores
and nothing else running took 145 s for make (environment, 33 tables, budgets and layout),
110 s for make test and 1266 s for sign-off, 25 minutes in all. The sign-off took more than
twice the 539 s of the same block in the CI of 44aa163, with the same benches and no other
load on the machine, so the host itself was slower that day. On a 2-core machine the new
tables add about 5 minutes to make (doc/lut.rst), which brings the earlier estimate of about
40 minutes to about 47.

The CI run of commit af7e384 (search, loaded loop row) on a clean clone with an empty HOME,
with 8 cores shared by one simulation helper, took 166 s for make, 131 s for make test and
1727 s for sign-off (34 minutes in all, 177 minutes of CPU). The loaded loop row adds 90 AC
runs of a few seconds each. At 177 minutes of CPU a 2-core machine would need about 90
minutes, over the 60 minutes of CI; this was not measured.

A whole CI run of the v1 commit on a clean clone, pinned to two cores of this machine
with taskset while other work shared the machine, took 1211 s (about 20 minutes) and
passed. Two later additions lengthen it: the large-step rows add 90 transient runs of
about 12 s each (about 9 minutes on two cores, estimated from their time in
`signoff sim`), and the look-up tables below add about 80 s. With the class-B lockout
(v2 before its review, 148 instances) a whole sign-off run took 13 min 20 s on 5 cores, with 64 minutes of
CPU time, while a review run shared the machine. Two cores therefore need about 32 minutes
for sign-off, and CI stays near 40 minutes on a 2-core machine, inside its 60 minutes.
The track runs (135 of about 12 s) and the large-step runs (90 of about 15 s) take most of
it. The CI run of the final v2 commit (44aa163) on a clean clone with 8 cores took 668 s:
install 26 s, make 35 s (netlist, layout and the 30 tables), make test 68 s and sign-off
539 s.

Look-up tables
--------------

`kelsize lut --devices nfet_01v8_lvt,pfet_01v8_lvt --resistors res_xhigh_po_0p35 --vdd 1.5`
builds 30 device tables, one ngspice process each, and three resistor tables. Since the
tables hold seven widths (42 instances a deck) the whole build took 103 s of wall time and
11.4 minutes of CPU on this 8-core machine on 2026-12-24, so about 6 minutes on 2 cores. A
second call with every table up to date takes about 3 s. The tests build two small tables of
their own and take 25 s to 40 s.

Sizing budgets
--------------

`kelsize size specs/column_buffer_v2.toml` evaluates the budgets at 45 points with no simulator,
one process for each corner and temperature. On 2026-12-24 with 8 cores the evaluation took
3.9 s and the whole command 4.8 s of wall time. Pinned to two cores with taskset, the
evaluation took 9.4 s and the whole command 10.5 s, just over the aim of 10 s.

The table look-ups were then made about three times faster (plain bisection instead of numpy
on scalars), and the loop with 2 uA in the class-AB pair was added. With the v2 specification
(no free sizes) the command took 6.9 s and 7.7 s on 8 cores that two simulation runs shared
(load average near 7), 16 s to 20 s of CPU, and 8.1 s pinned to two cores.

The on/off class-B drive of v2 is now integrated in time as well (doc/sizing.rst), in place
of the summed budget. With the v2 specification the command took 30.5 s of wall time and 206 s
of CPU on 8 cores (load average near 3, the test suite running beside it) and 86.8 s pinned
to two cores with taskset, on 2026-12-24. That is three to nine times the aim of 10 s; the time
goes into the Python right-hand side of the integration (about 1.4 s for both edges at one
load and point, two loads at each of 45 points).

A proportional class-B drive is integrated in time (about 1 s for both edges at one load and
point), so its budgets cost more. For the second v3 candidate with four free sizes of three or
four values each, the search and the final check at 45 points took 63 s of wall time and
3.8 min of CPU on the same shared 8 cores. That is over the aim of 10 s. The time goes mostly
into the two evaluations at every point, not into the candidates, whose results are kept by
size.

v3 sized from targets
---------------------

``kelsize size specs/column_buffer.toml`` (doc/sizing_v3.rst) searches 14 free variables of
the v3 topology against its budgets at seven probe points and then evaluates the choice at
all 45 points, with two worker processes by default. On 2026-12-25, with nothing else
running and the command pinned to two cores (``taskset -c 0,1``, timed with
``/usr/bin/time``), five runs took 8.4 s to 9.5 s of wall time and 14.5 s to 16.3 s of user
time, inside the aim of 10 s. The time goes into the 216 evaluations of the 27 candidates
at the probe points and into the final check, whose edges are integrated in time at every
point (about 0.13 s of CPU a point). Three changes brought it there from 15 s: the device
tables stay loaded for the whole run and are read by two threads before the workers start,
a single look-up interpolates plain floats where numpy cost more than the arithmetic, and the
mirror and folding poles are worked out once for each level rather than again for each
output current. ``make`` runs it once, and the tests of the v3 sizing (tests/test_v3_*.py)
add about 20 s to make test, one sizing run among them.

v3 on the schematic
-------------------

``make test`` adds the six tests of tests/test_v3_netlist.py for the hand sizes of rev F.
CI runs nothing else of v3.

The schematic runs of v3 (doc/v3.rst) with ``signoff sim ... --schematic`` on 2026-12-24, on
8 cores shared with other runs, took 54 s for the loop bench (405 AC runs, 5 jobs), 35 s for
loop_loaded (270), 69 s for supply (90), 91 s for step (45), 6.5 min for large_step (90) and
3.4 min for the 15 corner runs of track. The track runs are the hazard for CI: with the
bleed past the hold (doc/v3.rst, Attempts) most points of each DC sweep need gmin stepping,
so one sweep with mismatch takes 70 s to 120 s of CPU against about 12 s for v2, and 120
mismatch runs took about 50 minutes on 6 cores. Sign-off of v3 as it stands would therefore
not fit in the 90 CPU minutes of CI.

The CI run of commit 0719236 (the v3 front end beside v2) on a clean clone with an empty HOME
and 8 cores, with nothing else running, took 118 s for make, 152 s for make test (251
tests) and 699 s for sign-off (525 s for the spec rows, 174 s for the two faults), 16 minutes
in all.

The runs of the v3 class-B path (doc/v3.rst, Class-B path) with ``signoff sim ...
--schematic`` on 2026-12-25, timed with ``/usr/bin/time`` on 8 cores shared with other runs,
took in CPU (user) time: 146 s for supply (90 runs), 151 s to 165 s for step (45), 113 s
for loop (405 AC runs), 81 s for loop_loaded (270), 237 s for large_step (40 of its 90
points), 341 s for the 15 corner runs of track, 11 s for track_headroom (15), 2758 s for
track with 40 mismatch samples at three temperatures (23 s a run) and 1007 s for 40 samples
at one temperature (25 s a run). One run of step_pair takes about 7 s and one of ramp about
3.3 s. The track runs are four times faster than on the front end alone, since the class-B
path no longer holds the integrator through the sweep. Counted the same way, a sign-off of
v3 at all its points (90 large-step runs, 120 mismatch runs, extraction and faults left out)
needs about 70 CPU minutes.

A sign-off of v2 alone (``signoff run signoff/column_buffer.toml``, 2026-12-24, with the
step and large_step benches that count turn-ons with hysteresis) took 13 min 20 s of wall
time and 85.7 CPU minutes on 8 cores shared with other runs. The CI run of commit 2307f64
(the v3 class-B path beside v2) on a clean clone with an empty HOME and 8 cores, with the
working tree's own make and make test running beside it, took 68 s for make, 91 s for make test and 548 s
for sign-off, 709 s of wall time and 69 CPU minutes (4020 s user and 114 s system time from
``/usr/bin/time`` around .ci/run), within the 90 CPU minutes of CI.

Characterisation with kelsize bench (2026-12-25, 8 cores shared between two runs at a time,
``/usr/bin/time`` around each command): the 45-point run of the extracted v2 block (six
benches, track at three supplies) took 656 s of wall time and 1750 s of user time with
``-j 3``, and the run of the v3 schematic with its nine benches 692 s and 2573 s with
``-j 4``. The crossing study took 654 s and 1814 s for v2 (``-j 3``) and 284 s and 1566 s for
v3 (``-j 6``, six benches). None of these is part of CI. The tests of kelsize bench add about
5 s to make test.

kelsize mc on the extracted v2 block (2026-12-25, 8 cores, ``-j 7``, nothing else running):
40 samples at tt, 1.35 V and three temperatures took 335 s of wall time and 2152 s of user
time (195 s for the 123 track runs, 47 s for the 126 supply runs and 90 s for the 123 step
runs, wall). 400 samples of the track bench at tt, 27 C took 562 s and 3838 s, 9.6 s of CPU a
run. From these, a run takes about 9.6 s of CPU for track, 2.7 s for supply and 5.2 s for
step, so ``make mc-full`` (6000 sample runs of each bench) needs about 29 CPU hours, or about
3.6 hours on 8 cores at tt speed. That figure is worked out from the measured runs and not
timed, since make mc-full has not been run whole (signoff/pending, kelsize:mc_full).

The CI run of commit d7f13ce (kelsize bench and kelsize mc) on a clean clone with an empty
HOME and 8 cores, with nothing else running, took 76 s for make, 120 s for make test (430
tests) and 474 s for sign-off, 673 s of wall time and 68 CPU minutes (3966 s user and 113 s
system time from ``/usr/bin/time`` around .ci/run), within the 90 CPU minutes of CI. The
decks that now write raw files add no time that shows against the earlier runs.

The CI run of commit 03a45e0 (sizing as code for v3) on a clean clone with an empty HOME and
8 cores, with nothing else running, took 68 s for make (the v3 sizing among it), 106 s for
make test (563 tests passed, 4 listed misses) and 467 s for sign-off, 643 s of wall time and
65 CPU minutes (3802 s user and 109 s system time from ``/usr/bin/time`` around .ci/run),
within the 90 CPU minutes of CI.

On 2026-12-25 the same machine ran CI far slower than the day before. The CI run of commit
3435722, which took 69 CPU minutes on 2026-12-24, took 153 s for make, 233 s for make test and
798 s for sign-off, 19 min 48 s of wall time and 115 CPU minutes (6728 s user and 156 s system
time from ``/usr/bin/time`` around .ci/run, clean clone, empty HOME, nothing else running),
so CPU figures of that day cannot be compared with those of the days before. On the same day the CI run of commit 37cd6f6 (the node-1 loads of v2, the rest
bench and the rows at 50 pF) took 163 CPU minutes, with other runs beside it on the machine,
so that figure is high. The rows added with the node-1 loads run 85 rest-bench runs (534 s of
user time with steps of up to 100 ns, ``signoff sim -j 4``) and 45 supply runs at 50 pF (about
2.3 s each), about 12 CPU minutes of that machine. One extracted step run of the block with the
loads takes 7.3 s of CPU against 8.1 s without them (tt, -10 C, 1.35 V, run alone).
