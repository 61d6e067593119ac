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

A whole CI run of the same commit on a clean clone, pinned to two cores of this machine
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

`kelsize lut --devices nfet_01v8_lvt,pfet_01v8_lvt --vdd 1.5` builds 30 tables, one ngspice
process each. On this machine, with a load average near 5 from other runs, the whole build
took 79 s with `-j 2` and 34 s on all 8 cores. Most of each 5 s to 9 s sweep is ngspice
reading the combined model library. A second call with every table up to date takes
about 3 s. The tests build two small tables of their own and take 25 s to 40 s.
