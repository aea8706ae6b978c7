Primitives
==========

Each primitive is a generator in receivercells/primitives that takes its sizes
in um and returns a gdstk cell with its ports labelled on metal. Every
generator draws its transistors with one row generator, which lays out
multi-finger nfet_g5v0d10v5 or pfet_g5v0d10v5 devices with their diffusion,
poly, contacts, local interconnect, metal, thick-oxide markers and implants.
The layer map (receivercells/layers.py) and the drawing rules
(receivercells/rules.py) are the project's own, taken from the kit's documented
layer numbers and periphery rules, and each rule value is named after its rule
(for example ``POLY_2`` for poly.2). The mirror, capacitor and guard ring
generators are not built yet (pending rows ``receivercells:primitive:mirror``,
``receivercells:primitive:capacitor`` and
``receivercells:primitive:guard_rings``).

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
     - well of the PMOS devices and their n-taps
   * - diff
     - 65/20
     - device diffusion, one rectangle a row
   * - tap
     - 65/44
     - body tap strips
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
     - straps, gate pads, links between rows, body links
   * - via
     - 68/44
     - met1 to met2
   * - met2
     - 69/20
     - drain and source buses
   * - hvi
     - 75/20
     - thick-oxide marker over every device and tap
   * - hvntm
     - 125/20
     - NMOS diffusion
   * - nsdm, psdm
     - 93/44, 94/20
     - source and drain implant of the device, opposite implant on its taps
   * - npc
     - 95/20
     - over the poly contacts

Port labels are placed on the label purpose of their layer (67/5, 68/5 and
69/5).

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

Row
---

``draw_row(drawing, kind, width_um, length_um, letters, dummies, y0)`` in
receivercells/primitives/device.py draws one row and returns a ``Row`` record
of its strip and gate positions and its bus levels.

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

Library cells
-------------

receivercells/library.py builds the pair in both styles at three sizes, named
after their use in the demodulator. The sizes are provisional until the gm/ID
tables are built and the sizing is done.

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

The areas below are signoff's figures from run "signoff run
signoff/primitives.toml, 2026-12-23".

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

Two unit devices at the ends of the size range are signed off with the pairs,
so that DRC and LVS also cover the base generator without dummies.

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
layout, and LVS compares the two. ``python -m receivercells.build`` writes
every cell to build/gds.
