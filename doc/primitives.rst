Primitives
==========

Each primitive is a generator in receivercells/primitives that takes its sizes
and returns a gdstk cell with its ports labelled on metal. Every transistor is
drawn by one row generator, which lays out multi-finger nfet_g5v0d10v5 or
pfet_g5v0d10v5 devices with their diffusion, poly, contacts, local
interconnect, metal, thick-oxide markers and implants. The pair and the mirror
are rows of such devices, the capacitor is an array of cap_mim_m3_1 units, and
the guard ring closes a contacted tap loop around another cell. The layer map
(receivercells/layers.py) and the drawing rules (receivercells/rules.py) are
the project's own, taken from the kit's documented layer numbers and periphery
rules, and each rule value is named after its rule (for example ``LICON_5C`` for
licon.5c).

Layers
------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Layer
     - GDS
     - Use
   * - nwell
     - 64/20
     - well of the PMOS devices, their n-taps and the n-tap rings
   * - diff
     - 65/20
     - device diffusion, one rectangle a row
   * - tap
     - 65/44
     - body tap strips and guard rings
   * - poly
     - 66/20
     - gates and their contact heads
   * - licon1
     - 66/44
     - contacts to diffusion, tap and poly
   * - li1
     - 67/20
     - source and drain strips, gate buses, dummy ties
   * - mcon
     - 67/44
     - li1 to met1
   * - met1
     - 68/20
     - straps, gate pads, links between rows, body links, ring loops
   * - via
     - 68/44
     - met1 to met2
   * - met2
     - 69/20
     - drain and source buses
   * - met3
     - 70/20
     - bottom plate sheet of the MiM array
   * - via3
     - 70/44
     - top plate to met4
   * - met4
     - 71/20
     - top plate straps and buses
   * - capm
     - 89/44
     - MiM top plate, one square a unit
   * - hvi
     - 75/20
     - thick-oxide marker over every device, tap and ring
   * - hvntm
     - 125/20
     - NMOS diffusion
   * - nsdm, psdm
     - 93/44, 94/20
     - source and drain implant of the device, opposite implant on its taps
   * - npc
     - 95/20
     - over the poly contacts

Port labels are placed on the label purpose of their layer (67/5, 68/5, 69/5,
70/5 and 71/5).

Sizes
-----

Sizes are per finger, in um. Every generator checks them before it draws, and
each error names the parameter and its value (for example
``width = 0.4 um is under the kit's minimum of 0.42 um``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Rule
   * - device kind
     - ``nfet`` or ``pfet``
   * - finger width
     - not negative, at least 0.42 um (kit minimum)
   * - finger length
     - not negative, at least 0.5 um (kit minimum) and at most 20 um, where
       the kit's model bins end
   * - grid
     - every width and length on the 5 nm grid
   * - fingers
     - an even whole number of 2 or more
   * - units
     - a whole multiple of 2 (interdigitated pair) or 4 (centroid pair)
   * - ratio
     - a whole number of 1 or more (mirror)
   * - ring kind
     - ``ptap`` or ``nwell``

The capacitor takes its value in pF and checks it as described under
Capacitor.

Row
---

``draw_row(drawing, kind, width_um, length_um, letters, dummies, y0,
common_gate=False)`` in receivercells/primitives/device.py draws one row and
returns a ``Row`` record of its strip and gate positions and its bus levels.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Description
   * - drawing
     - the cell being drawn, in integer nm
   * - kind
     - ``nfet`` or ``pfet``
   * - width_um, length_um
     - finger width and length
   * - letters
     - the order of the devices, one letter (A or B) a unit
   * - dummies
     - adds a dummy gate at both ends of the row
   * - y0
     - bottom edge of the diffusion
   * - common_gate
     - contacts every gate above the row on one bus (mirror)

Each letter is a unit of two fingers, drawn as source, drain, source, and
neighbouring units share their source strip. The row is one diffusion
rectangle. Every source and drain strip has a column of licon1 contacts, an
li1 strip, a column of mcon and a met1 strap. The gates of A are contacted
above the row and the gates of B below it, each through a poly head with a
licon1 inside npc. The gates of one letter are joined by an li1 bus that ends
at a pad to the left of the row for A and to the right for B.

Two met2 buses run on each side of the row. Above it are the drain bus of A,
next to the row, and a source bus outside it. Below it are the drain bus of B
and the other source bus. Each source strap runs across the row to both source
buses, and each drain strap reaches only the drain bus of its own letter. The
source buses span the whole row and both link points at its ends. The drain
bus of A starts at the left link point, and the drain bus of B ends at the
right one, so each drain is brought out at its own end.

With dummies, the row carries one extra gate and source strip at each end. The
dummy gate on the left is contacted below, the one on the right above, and
each is tied on li1 to the outer source strip, so it sits at the source
potential.

With ``common_gate``, the gates of both letters are contacted above the row on
one li1 bus that ends at the pad on the left, and both dummy gates are
contacted below. The drains and their buses are drawn as in any other row.

The diffusion is enclosed by nsdm (NMOS) or psdm (PMOS) by 0.125 um, and the
NMOS diffusion also by hvntm by 0.185 um.

Body
----

Every cell has a contacted tap strip above and below its rows, each with
licon1, li1, mcon and met1, and a met1 link at both ends that joins the two
strips. NMOS cells use p-taps (psdm) and are enclosed by hvi by 0.185 um.
PMOS cells use n-taps (nsdm), and one n-well with hvi over it encloses the
taps by 0.33 um. The body port b is not tied to the source inside the cell.

Unit device
-----------

``unit_device(name, kind, width, length, fingers)`` draws one multi-finger
device as a row of A units without dummies, with its body taps. The finger
count must be even, because the device is drawn as source-drain-source units
that share their sources.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Description
   * - name
     - name of the gdstk cell
   * - kind
     - ``nfet`` (nfet_g5v0d10v5) or ``pfet`` (pfet_g5v0d10v5)
   * - width, length
     - finger width and length in um
   * - fingers
     - number of fingers, even

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Placement
   * - d
     - met2
     - left end of the drain bus above the row
   * - g
     - met1
     - gate pad left of the row
   * - s
     - met2
     - source bus above the row
   * - b
     - met1
     - upper tap strip

Pair
----

``pair(name, kind, width, length, units, style)`` in
receivercells/primitives/pair.py draws two matched devices, A and B, each of
``units`` two-finger units of width by length um.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Description
   * - name
     - name of the gdstk cell
   * - kind
     - ``nfet`` or ``pfet``
   * - width, length
     - finger width and length in um
   * - units
     - units per device, a multiple of 2 (interdigitated) or 4 (centroid)
   * - style
     - ``interdigitated`` or ``centroid``

The interdigitated style is one row of ABBA repeated, for example ABBAABBA for
four units a device. The centroid style is two rows, ABBA repeated over BAAB
repeated, and the second row shares the lower source bus of the first as its
upper one. In the centroid pair the drains of A are joined by a met1 link at
the left end of the rows, the drains of B by one at the right end, and the
gate pads of each letter by met1 links on their own side. Each row has a
dummy gate at both ends tied to the source. Because each letter is a
source-drain-source unit, both devices have the same number of drain strips
with the same perimeter and area, and their drain buses have the same length.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Placement
   * - da
     - met2
     - drain of A, left end of the upper drain bus of the first row
   * - db
     - met2
     - drain of B, right end of the lower drain bus of the first row
   * - ga
     - met1
     - gate of A, pad left of the first row
   * - gb
     - met1
     - gate of B, pad right of the first row
   * - s
     - met2
     - common source and the dummy gates, upper source bus
   * - b
     - met1
     - body, upper tap strip

Mirror
------

``mirror(name, kind, width, length, ratio)`` in
receivercells/primitives/mirror.py draws a 1:ratio current mirror in one row
of two-finger units of width by length um.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Description
   * - name
     - name of the gdstk cell
   * - kind
     - ``nfet`` or ``pfet``
   * - width, length
     - finger width and length in um
   * - ratio
     - number of output units for the one reference unit

``mirror_letters(ratio)`` places the reference unit (A) in the middle of the
output units (B), for example AB for a ratio of 1 and BBBABBB for 6. The row
is drawn with ``common_gate``, so the gates of every unit are joined on one
li1 bus contacted above the row, with the gate pad at its left end. Both dummy
gates are contacted below and tied to the source. The reference drain bus
comes down to the gate pad through a met1 link at the left end of the row,
with a via to met2 at the drain end only (``draw_link`` with
``vias=(True, False)``), which makes the reference diode-connected. The body
taps are drawn as in every cell.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Placement
   * - in
     - met2
     - reference drain and common gate, left end of the upper drain bus
   * - out
     - met2
     - drain of the output units, right end of the lower drain bus
   * - s
     - met2
     - common source and the dummy gates, upper source bus
   * - b
     - met1
     - body, upper tap strip

Every library mirror has units of two 2.1 um by 8 um fingers, so a unit is
4.2 um wide, the width the plan asks of I1. The length was read from a
schematic-level sweep on the kit's models, with each unit written finger by
finger. The table gives the ratio error with the output drain at vdd/2, worst
of the 12 locked corners, against the limit of 2 percent.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Unit length (um)
     - NMOS ratio error (%)
     - PMOS ratio error (%)
   * - 2
     - 3.31
     - 5.34
   * - 4
     - 1.76
     - 1.63
   * - 6
     - 1.25
     - 1.67
   * - 8
     - 0.98
     - 1.59

At 8 um the NMOS error is under 1 percent, and the PMOS error changes little
above 4 um. On the extracted layouts the worst error of the four mirrors is
1.586 percent at ss_85C_2v8 (spec row mirror_ratio_error, run "signoff run
signoff/primitives.toml, 2026-12-23"). The testbench (benches/mirror.sp)
feeds the corner's ibias into each input and holds each output at vdd/2, and
receivercells/measure/mirror.py reports the worst mirror.

Capacitor
---------

``capacitor(name, value_pf)`` in receivercells/primitives/capacitor.py draws
an array of cap_mim_m3_1 units with the value requested in pF.
``plan(value_pf)`` returns the number of units and their side in um.

The array uses the fewest equal square units that make the value, each from
2 um to 30 um a side, the range of the kit's device. The side is solved from
the kit's typical area coefficient (2.0 fF/um2) and perimeter coefficient
(0.19 fF/um), applied to the side after the model's bias of -0.025 um, and is
rounded to the 5 nm grid. Up to three units are placed in one row, and more in
two rows, so every unit has an outer edge. The units are 0.84 um apart.

The bottom plates are one met3 sheet that encloses every unit by 0.14 um and
reaches 2 um further on the left, where bot is labelled. Each top plate has
one column of via3 on its centre line under a met4 strap 0.6 um wide, which
leaves the unit over its outer edge and ends on a met4 bus 0.5 um beyond the
sheet. A two-row array has a bus above and below, joined at the right. The
straps are kept narrow because extraction counts met4 over the sheet as
capacitance from top to bottom plate. A met4 sheet over the whole array read
4.3 percent high.

A request that is not a positive number, or that is under the smallest unit
(9.3 fF), raises an error that names the value (for example
``capacitance = 0.001 pF is under the smallest unit of 0.0093 pF``).

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Placement
   * - top
     - met4
     - top plates, upper bus
   * - bot
     - met3
     - bottom plate sheet, left of the units

On the extracted arrays the worst value error against the request is
0.612 percent at the tt corners (spec row capacitor_value_error). The spec
row is judged at tt only, because the kit's MiM corners move the value by 11.5
percent by design and the hold capacitor budget carries that spread. The
testbench (benches/capacitor.sp) drives each top plate with a small signal at
100 kHz, and receivercells/measure/capacitor.py compares the value with the
one requested in receivercells/library.py. By hand, capacitor_large is
10.0013 pF, and its extracted netlist simulates to 10.0552 pF at tt, which is
0.54 percent higher. tests/test_capacitor.py::test_largest_array_by_hand_against_extraction
holds the two within 3 percent.

Guard ring
----------

``draw_ring(drawing, kind, x0, y0, x1, y1)`` in
receivercells/primitives/guard_ring.py draws a closed, contacted tap ring
whose inner edge is the box x0, y0, x1, y1 (in nm) and returns the outer box
of its well and markers. ``guarded(name, kind, inner, body="b")`` copies the
cell inner flat and draws a ring around it.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Kind
     - Tap
     - Well and markers
   * - ``ptap``
     - p-tap in psdm
     - hvi 0.185 um beyond the ring
   * - ``nwell``
     - n-tap in nsdm
     - n-well 0.33 um beyond the ring, and hvi over the well

The tap loop is 0.41 um wide, which leaves 0.12 um of tap on both sides of a
licon (licon.7). li1 and met1 loops 0.33 um wide run on its centre line, and
licon and mcon are placed along every side. The implant encloses the tap by
0.125 um on both edges.

``guarded`` places the ring 0.8 um outside the bounding box of the inner cell,
which keeps the implant of the ring at least 0.38 um (psdm.1 and nsdm.1) from
the implants of the inner cell's own taps. On the left and right, a met1
jumper at mid height joins the ring to the outermost met1 of the inner cell
that crosses its middle, which is the body link. A cell without such met1
raises an error. The ring is labelled with the body port at the middle of its
upper side, and the ports of the inner cell are kept.

Ring check
----------

A ring with a segment missing is still one connected net, so LVS and RC
extraction see the same circuit as with a closed ring. The ring check
(receivercells/checks/guard_ring.py) is therefore the only check that catches
a missing segment. ``make ring-check`` builds the layouts and runs it on
build/gds/ring_*.gds, and ``make ring-check-built`` runs it on the layouts
already built. ``make test`` runs it as its ring-check stage on the six ring
cells in CI. It can also be run as ``python -m receivercells.checks.guard_ring
[--supply PORT] [--kind KIND] GDS ...``.

For each GDS file the check reads the one top cell, flattens it and takes the
gates as poly over diff. The cell passes when a tap loop encloses every gate
and, over that loop, all of the following hold:

* li1 and met1 each close a loop around the gates.
* The licon on the ring tap and the mcon on the ring's li1 each form an
  unbroken chain around the gates.
* For ``ptap``, psdm covers the ring tap and no n-well lies under it. For
  ``nwell``, nsdm and n-well cover it.
* A met1 label of the supply port lies on met1 joined to the ring's met1 loop.

For the chain, each cut is grown by 0.18 um (licon) or 0.195 um (mcon) before
the cuts are merged. That is 10 nm more than half the widest gap the generator
leaves at a corner (the rule spacing plus half a pitch), and one missing cut
still breaks the chain. Where more than one tap loop encloses the gates, one
that passes is enough.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Description
   * - ``gds``
     - GDS files, one ring cell each
   * - ``--supply``
     - port the ring is tied to (default ``b``)
   * - ``--kind``
     - ``ptap`` or ``nwell`` (default from the cell name, ``ring_ptap_*`` or
       ``ring_nwell_*``)

The check prints one line a file.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Line
     - Meaning
   * - ``PASS cell: closed ptap ring of tap, licon, li1, mcon and met1 around
       18 gates, tied to b``
     - the ring is closed, contacted, strapped, of its kind and tied
   * - ``FAIL cell: reason; reason``
     - each failed condition, for example ``no closed tap loop encloses the
       18 gates``
   * - ``FAIL path: file not found``
     - also ``not a GDS stream``, ``unreadable GDS``, ``no top cell`` or more
       than one top cell
   * - ``FAIL cell: check stopped (error)``
     - the check could not finish

The exit status is 0 when every file passes, 1 when any fails and 2 for a
usage error. When no ring layout has been built, the file pattern reaches the
check unexpanded and fails as not found. The planted fault cut_ring_segment
(tests/faults/cut_ring_segment.patch) drops the left side of every ring loop,
and ``make ring-check-built`` fails on it with ``no closed tap loop encloses
the 18 gates``.

Library cells
-------------

receivercells/library.py builds every cell of the library at the sizes the
demodulator uses. The areas in the tables are signoff's figures from run
"signoff run signoff/primitives.toml, 2026-12-23".

The pair is built in both styles at three sizes, named after their use in the
demodulator. The pair sizes are provisional until the gm/ID tables are built
and the sizing is done.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 10 12 38

   * - Size
     - Device
     - Finger W x L (um)
     - Units per device
     - Total W per device (um)
     - Use in the demodulator
   * - small
     - pfet_g5v0d10v5
     - 2 x 2
     - 4
     - 16
     - comparator load M3, M4
   * - medium
     - nfet_g5v0d10v5
     - 4 x 2
     - 4
     - 32
     - input pair M1, M2 at the short length
   * - large
     - nfet_g5v0d10v5
     - 8 x 4
     - 4
     - 64
     - input pair M1, M2 at the paper's length of 4 um

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Rows
     - Area (um2)
   * - pair_interdigitated_small
     - ABBAABBA
     - 346.31
   * - pair_interdigitated_medium
     - ABBAABBA
     - 425.05
   * - pair_interdigitated_large
     - ABBAABBA
     - 1081.8
   * - pair_centroid_small
     - ABBA over BAAB
     - 356.85
   * - pair_centroid_medium
     - ABBA over BAAB
     - 460.75
   * - pair_centroid_large
     - ABBA over BAAB
     - 1170.6

Every mirror has units of two 2.1 um by 8 um fingers.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 33 15

   * - Cell
     - Device
     - Ratio
     - Use in the demodulator
     - Area (um2)
   * - mirror_small
     - nfet_g5v0d10v5
     - 1:1
     - discharge copy I1
     - 395.62
   * - mirror_medium
     - nfet_g5v0d10v5
     - 1:6
     - the paper's six-unit copy
     - 983.38
   * - mirror_large
     - nfet_g5v0d10v5
     - 1:20
     - second-stage sink
     - 2629.1
   * - mirror_load
     - pfet_g5v0d10v5
     - 1:1
     - comparator load M3, M4
     - 413.94

capacitor_large is the hold capacitor C.

.. list-table::
   :header-rows: 1
   :widths: 25 15 10 15 20 15

   * - Cell
     - Requested (pF)
     - Units
     - Side (um)
     - Arrangement
     - Area (um2)
   * - capacitor_small
     - 1
     - 1
     - 22.195
     - one unit
     - 622.75
   * - capacitor_medium
     - 5
     - 3
     - 28.705
     - one row of three
     - 2791.7
   * - capacitor_large
     - 10
     - 6
     - 28.705
     - two rows of three
     - 5634.6

Each ring cell holds an interdigitated pair (ABBAABBA, 18 gates with the
dummies) of the pair size in its name, drawn as NMOS in a p-tap ring or as
PMOS in an n-tap ring in n-well.

.. list-table::
   :header-rows: 1
   :widths: 25 25 20 15 15

   * - Cell
     - Ring
     - Inner device
     - Finger W x L (um)
     - Area (um2)
   * - ring_ptap_small
     - p-tap
     - nfet_g5v0d10v5
     - 2 x 2
     - 489.68
   * - ring_ptap_medium
     - p-tap
     - nfet_g5v0d10v5
     - 4 x 2
     - 589.82
   * - ring_ptap_large
     - p-tap
     - nfet_g5v0d10v5
     - 8 x 4
     - 1358.2
   * - ring_nwell_small
     - n-tap in n-well
     - pfet_g5v0d10v5
     - 2 x 2
     - 524.73
   * - ring_nwell_medium
     - n-tap in n-well
     - pfet_g5v0d10v5
     - 4 x 2
     - 626.03
   * - ring_nwell_large
     - n-tap in n-well
     - pfet_g5v0d10v5
     - 8 x 4
     - 1417.6

Two unit devices at the ends of the size range are signed off with the other
cells, so that DRC and LVS also cover the base generator without dummies.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 10 20

   * - Cell
     - Device
     - Finger W x L (um)
     - Fingers
     - Area (um2)
   * - unit_nfet_minimum
     - nfet_g5v0d10v5
     - 0.42 x 0.5
     - 2
     - 41.332
   * - unit_pfet_longest
     - pfet_g5v0d10v5
     - 0.42 x 20
     - 4
     - 498.81

Each cell has a SPICE netlist in cells/ (for example
cells/pair_centroid_small.spice) that is written by hand, apart from the
layout, and LVS compares the two. Each device is written as one finger with m
set to its finger count (for example ``w=2.1 l=8 m=12`` for the output of
mirror_medium), because ngspice picks a model bin from the instance width and
the extracted netlist has one device a finger. A capacitor netlist has one
cap_mim_m3_1 a unit. ``python -m receivercells.build`` writes every cell to
build/gds.
