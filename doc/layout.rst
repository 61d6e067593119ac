Layout of the column buffer
===========================

The layout is generated from ``build/column_buffer_v2/sizes.json``. Python plans the floorplan
and the routing and writes a Magic script, and one batch run of Magic draws the devices with
the PDK's own generators, places and wires them, and writes the GDS::

    kelsize layout --sizes build/column_buffer_v2/sizes.json --out build/layout

Magic needs about 5 s for the 158 devices of the v2 netlist (with the class-B lockout and the
node-1 loads), which give a block of 43.08 um by 81.64 um (``kelsize layout`` on 2026-12-25;
sign-off measures 3,520 um2 against the 4,000 um2 limit).

Floorplan
---------

Every transistor and the resistor is drawn in a cell of its own
(``column_buffer_<device>``) by the generator of its model, with the generator's guard ring
around it. So every device, not just every group, has its own ring. The ring of an nfet is a
substrate tap tied to its body net, and the ring of a pfet is an n-tap tied to its well. The
cells are placed in rows, left to right, with the nfets and the resistor in the lower rows and
the pfets in the upper rows. Within each half the tallest devices come first, which wastes
the least row height. A row is filled up to a target width, the square root of the total cell
area times a factor. How well the cells and the routing channels pack changes by several
percent from one width to the next, so the planner tries the factors 0.8 to 2.0 in steps of
0.05, routes each floorplan, and keeps the one of least block area (the first, narrower one
wins a tie). For the v2 netlist the planned areas range from 3,517 um2 (factor 0.85, the one
drawn) to 4,901 um2 (factor 1.8).

The pfets of one row that share the VDD body sit in one n-well, which is drawn over the whole
row height so that it merges with the wells of the pfet rows above and below. Note that the
rows follow sizes.json, not the circuit, so matched pairs are not yet placed together.

Special wells
-------------

Two body nets need their own wells, and they are found from the pins, not from device names:

* An nfet whose body is not VSS (MN1, body ``bn``) is placed in a deep n-well island. The
  deep n-well extends 1.4 um past the device cell and carries the n-well ring that
  ``sky130::deep_nwell_draw`` paints, tied to VDD. Its p-well is tapped only by the device's
  own ring, on ``bn``. The island goes to the bottom row, and a row is raised if needed so
  that the deep n-well stays 4.6 um from any other n-well.
* A pfet whose body is not VDD (MP2, body ``bp``) keeps the n-well of its own cell. It
  goes to the end of the top row, 1.4 um from the neighbouring wells, and a pfet row that
  holds such a device is kept 1.4 um from the pfet rows next to it.

Only VSS taps the substrate. VSSB is the source of MN1 alone and VDDB the source of MP2
alone, so both stay apart from the rails.

Routing
-------

Each terminal is taken up on metal2 from a via at a fixed place in its cell:

* drain and source at the middle of every diffusion strip (so fingers are joined by the
  routing, not inside the cell),
* gate at the left end of the bottom poly-contact bar, which is stretched past the first
  finger and across all fingers in metal1,
* body at the lower end of the right side of the guard ring,
* resistor ends at the outer end of the first and last segment's bottom contacts.

These places give every terminal of a row its own x column, at least 0.45 um from the next,
so a metal2 riser can run up or down in it without meeting another net. Every net of a row
gets one horizontal metal3 track, and the tracks of a row run over the row's own devices,
which use no metal3. Tracks are packed left edge first at a pitch of 0.7 um. When a row
holds more tracks than fit in its height, the row is raised and the extra tracks sit in a
channel below it. A net that has tracks in more than one row is joined by a vertical metal4
spine on a 0.8 um column grid. Two spines share a column only where their rows do not
overlap.

The resistor is split into an even number of equal segments (5 um each for the 80 um
R0, unless ``fingers`` asks for an even count), joined in series by metal1 at alternate
ends. LVS merges the segments back into one resistor.

Ports
-----

Each port is labelled on metal3 at the left end of its lowest track and made a Magic port,
in the order of ``ports``:

===== ===== =======================
Index Port  Connects to
===== ===== =======================
1     VDD   pfet sources and wells, deep n-well ring
2     VSS   nfet sources and substrate taps
3     VDDB  source of MP2
4     VSSB  source of MN1
5     INP   input pair gates
6     INN   input pair gates
7     OUT   class-AB and class-B drains
===== ===== =======================

Outputs
-------

``build/layout`` holds the script ``column_buffer.tcl``, the cells ``*.mag``, the stream
file ``column_buffer.gds`` and Magic's log ``magic.log``. The same sizes.json gives the
same GDS byte for byte. Magic stamps the time of writing into the library and structure
headers even with ``gds nodatestamp``, so the generator zeroes those dates afterwards.

Magic's full DRC is run at the end of the script and its error count is printed. It is only
a quick look. DRC and LVS are judged by signoff.

Limits
------

The generator knows the geometry of the nfet and pfet generators (01v8, 01v8_lvt, and the
01v8_hvt pfet) and of ``res_xhigh_po_0p35``. Any other model is refused. Every finger must
be at least 0.42 um wide and 0.35 um long, and both values must be multiples of 10 nm.

Two things in the Magic run are not obvious:

* Magic's output style, as first loaded, leaves out the URPM layer, so the resistor would
  read back as ``res_generic_po``. The script reselects the style and rereads every cell
  from disk before writing the GDS.
* A Magic command called inside a Tcl namespace must be called by its bare name
  (``uplevel #0 {port make}``), because Magic looks up its commands by the typed name.

Fault check
-----------

``tests/faults/short_out_to_gate.patch`` is a deliberate test bug for signoff's fault check.
It adds a metal1 strap in every transistor whose drain is OUT and whose gate is ``g1p``
(MP1 and its copies), from the first drain strip to the gate bar, so the layout shorts OUT
to the class-AB gate net. DRC still passes and LVS must fail.
