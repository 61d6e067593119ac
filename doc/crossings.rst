Crossing study
==============

The locked corners pair slow transistors with high passives (ss) and fast transistors with
low passives (ff), and leave the passives typical at sf and fs. A real wafer can also land
the other way round, so before the corners count as closed we ran the blocks once at the
crossings that the specification's ranges allow. The slow and cold case (ss at -10 C, at
1.35 V and 1.65 V) and the fast and hot case at low supply (ff at 85 C, 1.35 V) are already
points of the 45-point sweep of every row. What the locked corners do not reach is the
passives against the transistors, which takes the six corners below
(signoff/crossing_corners.toml). Each of them is run at every point of every row, so the slow
and cold and the fast and hot points are crossed with the passives as well.

=============  =========  ===================
Corner         Process    Resistors and caps
=============  =========  ===================
ss_lowrc       ss         low
ff_highrc      ff         high
sf_lowrc       sf         low
sf_highrc      sf         high
fs_lowrc       fs         low
fs_highrc      fs         high
=============  =========  ===================

The passives matter through the bias resistor (res_xhigh_po_0p35), which sets every current
of the block. Neither block uses a kit capacitor, so the capacitor half of each corner
changes nothing here. A low resistor raises the bias currents, so the unity-gain frequency
rises against the node poles and the phase margin falls.

The runs are outside CI. ``make crossings`` runs the extracted v2 block through
``signoff/column_buffer_crossings.toml``, which includes the sign-off configuration and the
six corners. v3 rev F ran on its schematic with
``kelsize bench build/column_buffer --schematic --config signoff/column_buffer_v3_crossings.toml
--corners ss_lowrc,ff_highrc,sf_lowrc,sf_highrc,fs_lowrc,fs_highrc
--benches supply,step,loop,track,large_step,loop_loaded --out build/bench/crossings_v3``.
Both ran on 2026-12-25 with all their benches and not only the shortest. v3 took 26 CPU
minutes. v2 ran on the block with its node-1 loads, with the seven benches of the sign-off
configuration (the rest bench then with steps of up to 50 ns, now 100 ns), on 8 cores shared
with other runs, and its CPU time was not measured (the same
six benches took 30 CPU minutes on v2 before the loads).

Results
-------

The table compares the worst point of each row at the six crossings with its worst at the
five locked corners (doc/bench.rst, 45-point runs). A crossing that is worse than every
locked corner by more than 1% is marked "worse". The settling figures are what the step bench
reads in its 10 us hold, which cannot show settling beyond 9.9 us or a slow creep towards the
offset level after it (doc/bench.rst), so they are not the worst settling of either block.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - v2 locked corners
     - v2 crossings
     - v3 locked corners
     - v3 crossings
   * - quiescent_current
     - at most 6 uA
     - 5.06 uA (ff)
     - 5.29 uA (fs_lowrc, 85 C, 1.65 V), worse
     - 5.86 uA (ff)
     - 5.92 uA (fs_lowrc, 85 C, 1.65 V), worse
   * - startup_tracking
     - at most 10 mV
     - 46.6 mV (fs)
     - 52.2 mV (fs_lowrc, 85 C), worse
     - 6.55 mV (fs)
     - 6.70 mV (fs_highrc, 85 C), worse
   * - settling_rise
     - at most 2 us
     - 6.70 us (ss)
     - 6.73 us (ss_lowrc, -10 C, 1.35 V)
     - 6.02 us (fs)
     - 6.80 us (ff_highrc, 27 C, 1.35 V), worse
   * - settling_fall
     - at most 2 us
     - 4.56 us (ff)
     - 4.65 us (ff_highrc, 85 C, 1.5 V), worse
     - 6.08 us (fs)
     - 7.09 us (fs_highrc, -10 C, 1.35 V), worse
   * - phase_margin
     - at least 40 deg
     - 58.3 deg (sf)
     - 57.1 deg (sf_lowrc, 50 pF, -10 C, 1.35 V), worse
     - 40.7 deg (sf)
     - **38.1 deg (sf_lowrc, 50 pF, -10 C, 1.35 V), worse and missed**
   * - dc_loop_gain
     - at least 60 dB
     - 20.8 dB (fs)
     - 20.3 dB (fs_lowrc, 100 pF, 85 C, 1.35 V), worse
     - 47.6 dB (ff)
     - 47.4 dB (ss_lowrc, 100 pF, 85 C, 1.35 V)
   * - classb_n_quiescent
     - at most 50 nA
     - 0.033 nA (sf)
     - 0.033 nA (sf_lowrc, sf_highrc)
     - 1.23 nA (sf)
     - 1.32 nA (sf_lowrc), worse
   * - classb_p_quiescent
     - at most 50 nA
     - 7.30 nA (fs)
     - 7.30 nA (fs_highrc)
     - 27.2 nA (fs)
     - 27.2 nA (fs_highrc)
   * - tracking
     - at most 10 mV
     - 47.1 mV (fs)
     - 48.8 mV (fs_lowrc, 85 C), worse
     - 6.27 mV (fs)
     - 6.37 mV (fs_highrc, 85 C), worse
   * - body_forward_bias
     - at most 400 mV
     - 327 mV (sf)
     - 328 mV (sf_highrc, -10 C, 1.65 V)
     - 325 mV (ff)
     - 354 mV (fs_lowrc, 85 C, 1.35 V), worse
   * - large_signal_turnons
     - at most 1
     - 11 (ff)
     - 12 (ff_highrc), worse
     - 3
     - 3 (ss_lowrc, sf_lowrc, sf_highrc)
   * - large_signal_ringing
     - at most 11 mV
     - 11.03 mV (ss, 200 pF)
     - 18.3 mV (ss_lowrc, 200 pF, -10 C, 1.35 V), worse
     - 63.4 mV (fs, 200 pF)
     - 115 mV (ff_highrc, 200 pF, 85 C, 1.5 V), worse
   * - phase_margin_loaded
     - at least 40 deg
     - 44.9 deg (fs)
     - 44.4 deg (fs_lowrc, 2 uA sourced, 85 C, 1.65 V), worse
     - 22.0 deg (ss)
     - 33.2 deg (fs_lowrc)

   * - quiescent_current_50p
     - at most 6 uA
     - 5.00 uA (ff)
     - 5.29 uA (fs_lowrc, 85 C, 1.65 V), worse
     - not run
     - not run
   * - rest_current
     - at most 6 uA
     - 5.04 uA (ff)
     - 5.28 uA (fs_lowrc, 50 pF, 85 C, 1.65 V), worse
     - not run
     - not run
   * - rest_swing
     - at most 11 mV
     - 2.6 uV (fs)
     - 3.9 uV (fs_highrc, 50 pF, 85 C, 1.35 V), worse
     - not run
     - not run

Every row that v2 meets at the locked corners is still met at the crossings, and most rows
that it misses miss by a little more; the ringing at 200 pF grows most (18.3 mV at ss_lowrc
against 11.03 mV at ss). Its misses are those of signoff/pending, and the crossing figures are
added to the row kelsize:crossings.

v3 misses one row at a crossing that it meets at the locked corners: the phase margin at
sf_lowrc, 50 pF, -10 C, 1.35 V is 38.1 deg against 40.7 deg at sf. The low resistor raises
the bias and with it the unity-gain frequency at 50 pF, while the node-1 pole stays, and
v3 rev F has only 0.7 deg of margin at sf. The same cause takes the quiescent current to
5.92 uA at fs_lowrc, 78 nA under the limit. The plan's aim of 45 deg (review F1 in
doc/design_review.rst, still open) would cover this crossing. Since v3 is re-sized from
targets next, the case stands on signoff/pending (kelsize:crossings) until the v3 sizing
includes the crossings among its points. The ringing of v3 at 200 pF doubles at ff_highrc
and sf_highrc (115 mV and 108 mV against 63.4 mV), where high capacitance and fast devices
meet, and the settling gets 1 us slower at fs_highrc. Both rows were already missed.

The crossing configurations are kept (signoff/column_buffer_crossings.toml and
signoff/column_buffer_v3_crossings.toml), so the study can be run again on any later
netlist with ``make crossings``.
