Primitives
==========

Each primitive is a generator in receivercells/primitives that takes its sizes
and returns a gdstk cell with its ports labelled on metal. Every transistor is
drawn by one row generator, which lays out multi-finger nfet_g5v0d10v5 or
pfet_g5v0d10v5 devices with their diffusion, poly, contacts, local
interconnect, metal, thick-oxide markers and implants. The pair and the mirror
are rows of such devices, the capacitor is an array of cap_mim_m3_1 units, and
the guard ring closes a contacted tap loop around the devices. Every shape is
drawn in integer nm through one drawing class
(receivercells/primitives/drawing.py), which refuses a vertex off the 5 nm
grid. The layer map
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
   * - latch-up
     - every diffusion within 15 um of the centre of a contacted tap of its
       own well, which sets the widest finger of a stack of rows (see Body)
   * - half width
     - a mirror with an odd ratio halves its finger width, so the width must be
       an even number of 5 nm steps and the half at least 0.42 um
   * - fingers
     - an even whole number of 2 or more
   * - units
     - a whole multiple of 2 (interdigitated pair) or 4 (centroid pair)
   * - ratio
     - a whole number of 1 or more (mirror, and each output of a bias mirror)
   * - outputs
     - one to six outputs, each named by a Python identifier other than
       ``in``, ``s`` and ``b`` and no two the same but for case, because SPICE
       reads names without regard to case (bias mirror)
   * - ring kind
     - ``ptap`` or ``nwell``
   * - body
     - ``strips`` or ``ring``

The capacitor takes its value in pF and checks it as described under
Capacitor.

Every size that a generator accepts gives vertices on the 5 nm grid, also
where a finger width or length is an odd number of 5 nm steps (for example
1.455 um or 1.705 um). Where a shape is centred on such a length, as the gate
contact of a finger is, its offset is rounded down to the grid, so the shape
sits 2.5 nm left of or below the centre.

Row
---

``draw_row(drawing, kind, width_um, length_um, letters, dummies, y0,
common_gate=False, x0=0, links=None, below="B")`` in
receivercells/primitives/device.py draws one row and returns a ``Row`` record
of its strip and gate positions, its bus levels and, in ``drains``, the centre
of each drain bus below the row by letter.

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
     - the order of the devices, one letter a unit, A or a letter of below
   * - dummies
     - adds a dummy gate at both ends of the row
   * - y0
     - bottom edge of the diffusion
   * - common_gate
     - contacts every gate above the row on one bus (mirror)
   * - x0
     - left edge of the diffusion
   * - links
     - x of the left and right link points, where a shorter row in a stack
       takes those of the longest
   * - below
     - the letters whose drains have a bus below the row, nearest first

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

With ``common_gate``, the gates of every letter are contacted above the row on
one li1 bus that ends at the pad on the left, and both dummy gates are
contacted below. The drain bus of A then ends at the last drain of A instead
of the end of the row, because in a mirror it carries the reference alone.

A row with ``common_gate`` can carry more than one letter below (BC, for
example). Each further letter has its own drain bus 0.6 um (``BUS_PITCH``)
further from the diffusion than the one before it, and the source bus below
moves out with them. The space is kept in every row of the stack, also where
a row does not hold the letter, and a letter's bus is drawn only where the row
holds it. The bus of the k-th letter below (counted from 0) runs to its own
link point, k times 0.7 um (``LINK_PITCH``) right of the right one. A row
that holds a letter that is neither A nor in below is refused, and so is a
below that holds A or a letter twice, or more than one letter without
``common_gate``.

The diffusion is enclosed by nsdm (NMOS) or psdm (PMOS) by 0.125 um, and the
NMOS diffusion also by hvntm by 0.185 um.

Body
----

Every cell carries its body taps above its top row and below its bottom row,
0.4 um beyond the outer buses, in one of two forms chosen by ``body``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Body
     - Taps
   * - ``strips``
     - two contacted tap strips 0.29 um wide, each with licon1, li1, mcon and
       met1, joined by a met1 link at both ends
   * - ``ring``
     - a closed guard ring (see Guard ring) in place of the strips and links,
       a p-tap ring for NMOS and an n-tap ring for PMOS

NMOS cells use p-taps (psdm) and are enclosed by hvi by 0.185 um. PMOS cells
use n-taps (nsdm), and one n-well with hvi over it encloses the taps by
0.33 um. The body port b is not tied to the source inside the cell.

Magic's latch-up rules LU.2 and LU.3 ask that every diffusion lie within
15 um of the centre of a contacted tap of its own well, and the kit's KLayout
deck has no such rule. Before it draws the taps, ``draw_body`` computes the
greatest distance from any diffusion of the rows to the nearer tap line
(``latch_up_distance``) and refuses a cell where it exceeds 15 um, with an
error that names the width (for example ``width = 25.7 um leaves diffusion
15.015 um from the body taps of 1 row, over the latch-up distance of 15 um
(LU.2, LU.3)``). The diffusion edge lies 1.62 um inside the
outer bus, and the tap contacts lie 0.545 um beyond it for strips and
0.605 um for a ring, so the widest finger follows from the number of stacked
rows (``widest_finger(rows, body)``).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Stacked rows
     - Widest finger, strips (um)
     - Widest finger, ring (um)
   * - 1 (unit device, interdigitated pair)
     - 25.67
     - 25.55
   * - 2 (centroid pair)
     - 12.835
     - 12.775
   * - 3
     - 6.61
     - 6.57
   * - 4
     - 4.955
     - 4.925
   * - 5
     - 2.795
     - 2.77

The check counts the taps above and below the rows only. A ring also has taps
at the ends of the rows, which Magic counts as well, so for a row shorter than
about 30 um the check is stricter than Magic. A probe of long interdigitated
pairs (twelve units of 1 um fingers) was run through signoff's DRC alone,
with the check switched off. A ring passed at 25.55 um and failed LU.2 at
25.7 um, and strips passed at 25.67 um and failed LU.2 at 25.8 um, so the
limit agrees with Magic's rules on both sides. A PMOS pair in an n-tap ring
failed LU.3 at 25.7 um. ring_ptap_widest and ring_nwell_widest hold the
widest finger in every sign-off.

Unit device
-----------

``unit_device(name, kind, width, length, fingers, body="strips", rows=None)``
draws one multi-finger device as a row of A units without dummies, with its
body taps. The finger count must be even, because the device is drawn as
source-drain-source units that share their sources.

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
   * - body
     - ``strips`` or ``ring`` (see Body)
   * - rows
     - a list that receives the drawn ``Row``, for a cell that routes to it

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
     - upper tap strip, or the upper side of the ring

.. figure:: pictures/unit_odd_grid.png

   unit_odd_grid: four nfet_g5v0d10v5 fingers of 1.455 um by 1.705 um

Pair
----

``pair(name, kind, width, length, units, style, body="strips", rows=None)`` in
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
   * - body
     - ``strips`` or ``ring`` (see Body)
   * - rows
     - a list that receives the drawn ``Row`` records, top first, for a cell
       that routes to them

The interdigitated style is one row of ABBA repeated, for example ABBAABBA for
four units a device. The centroid style is two rows, ABBA repeated over BAAB
repeated, and the second row shares the lower source bus of the first as its
upper one. In the centroid pair the drains of A are joined by a met1 link at
the left end of the rows, the drains of B by one at the right end, and the
gate pads of each letter by met1 links on their own side. Each row has a
dummy gate at both ends tied to the source. Because each letter is a
source-drain-source unit, both devices have the same number of drain strips
with the same perimeter and area, and their drain buses have the same length.
The centroid pair stacks two rows between its taps, so its widest finger is
12.835 um with strips and 12.775 um with a ring.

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
     - body, upper tap strip or ring

.. figure:: pictures/pair_centroid_small.png

   pair_centroid_small: pfet_g5v0d10v5, four units of two 2 um by 2 um fingers
   a side, ABBA over BAAB

Mirror
------

``bias_mirror(name, kind, width, length, outputs, body="strips", rows=None)``
in receivercells/primitives/mirror.py draws a current mirror of two-finger
units of width by length um, with one diode-connected reference and one or
more outputs on a common gate. ``outputs`` maps the port name of each output
to its ratio in reference units (for example ``{"tail": 10, "sink": 20}``),
and every output lies on the centroid of the reference.
``mirror(name, kind, width, length, ratio, body="strips", rows=None)`` is the
bias mirror of one output named out, ``{"out": ratio}``. Every mirror of the
library is drawn by ``mirror``.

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
   * - outputs
     - port name and ratio of each output, in the order of their drain buses
       below the rows (``bias_mirror``)
   * - ratio
     - number of output units for the one reference unit (``mirror``)
   * - body
     - ``strips`` or ``ring`` (see Body)
   * - rows
     - a list that receives the drawn ``Row`` records of the chosen fold, top
       first, for a cell that routes to them

Where every ratio is even, the reference is one unit and each output ratio
units. An odd ratio cannot be split evenly over the two halves of the array,
so where any ratio is odd, every unit of the mirror is split into two units of
half the finger width. The reference is then two half units and each output 2
ratio half units, and the devices keep their total width and length. The
error for a width that cannot be halved names the odd ratio.

``output_letters(ratios)`` writes the units as one palindrome with the
reference (A) at its centre and the outputs lettered B, C, D and on, in the
order of ``outputs``. Each half of the palindrome holds half the units of
every output. The n units of an output in one half sit at the middles of n
equal parts of that half, and where two outputs fall on one place the earlier
comes first. The other half is the mirror image, so every output has units on
both sides of the reference. ``mirror_letters(ratio)`` is the palindrome of
one output.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Outputs
     - Palindrome
   * - ``{"out": 1}``
     - BAAB (half units)
   * - ``{"out": 2}``
     - BAB
   * - ``{"out": 6}``
     - BBBABBB
   * - ``{"low": 2, "high": 4}``
     - CBCACBC
   * - ``{"low": 1, "high": 2}``
     - CBCAACBC (half units)
   * - ``{"x": 2, "y": 2, "z": 2}``
     - BCDADCB
   * - ``{"tail": 10, "sink": 20}``
     - CBCCBCCBCCBCCBC A CBCCBCCBCCBCCBC

The palindrome is cut in reading order into rows whose unit counts are equal
in rows that mirror each other about the middle (``row_lengths`` and
``fold``), and every row is centred on the longest. Each unit then faces a
unit of its own letter through the centre of the array, so the centroids of
the reference and of each output coincide in both directions, and the
reference lies in the middle row or, for an even number of rows, in the two
middle rows. The folds are drawn from one row upward, and the first fold
whose rows break the latch-up check (see Body) ends the search, because more
rows only take the middle of the stack further from the taps. Of the folds
drawn before it, the generator takes the one of least area whose length is
at most 4 times its height, or the one of least length to height where none
is. A mirror whose single row breaks the check is refused with the latch-up
error.

Every row is drawn with ``common_gate`` and a dummy gate at both ends, tied to
the source, and the rows share their source buses as in the centroid pair.
Every gate of the reference and of the outputs is on the one gate bus above
its row, and the gate pads of the rows are joined by a met1 link at the left.
The drain buses of the reference end at the reference, are joined by a met1
link at the left end, and the lowest comes down to its gate pad with a via to
met2 at the drain end only (``draw_link`` with ``vias=(True, False)``), which
makes the reference diode-connected.

Each output has its own drain bus below the rows (see Row), next to the row
for the first output and 0.6 um further out for each one after it, so every
row grows by 0.6 um below for each output after the first. The drain buses of
the k-th output (counted from 0) are joined by a met1 link k times 0.7 um
right of the right link point, where its port is labelled, and the body
strips or ring are placed beyond the outermost link. Where a link passes the
drain bus of another output, the two cross on met1 and met2 without a via.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Placement
   * - in
     - met2
     - reference drain and common gate, left end of the upper drain bus of the
       first reference row
   * - each output (out for ``mirror``)
     - met2
     - drain of that output's units, at its own link on its drain bus in the
       first row that holds it
   * - s
     - met2
     - common source and the dummy gates, upper source bus of the top row
   * - b
     - met1
     - body, upper tap strip or ring

The extra drain buses take the middle of a stack further from its taps, and
the widest finger of a mirror of two outputs is narrower than the one-bus
limits under Body. The table gives the widest fingers that the drawn check
accepts for two outputs, and 5 nm more is refused.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Stacked rows
     - Widest finger, strips (um)
     - Widest finger, ring (um)
   * - 1
     - 25.07
     - 24.95
   * - 2
     - 12.235
     - 12.175
   * - 3
     - 6.01
     - 5.97
   * - 4
     - 4.355
     - 4.325
   * - 5
     - 2.195
     - 2.17

The comparator (receivercells/cells/comparator.py) draws its tail and its
second-stage sink from the bias unit m6 (nfet_g5v0d10v5, 5.05 um by 8 um
fingers) as one bias mirror with ``{"tail": 10, "sink": 20}``. Its 31 units
fold into the three rows CBCCBCCBCC, BCCBCACBCCB and CCBCCBCCBC, within the
three-row limit of 6.01 um, and the comparator routes to the tail and sink
links through the rows that it receives.

.. figure:: pictures/mirror_large.png

   mirror_large: 1:20 of nfet_g5v0d10v5 units of two 2.1 um by 8 um fingers
   in five rows, the reference in the middle of the middle row

The NMOS library mirrors have units of two 2.1 um by 8 um fingers, so a unit
is 4.2 um wide, the width the plan asks of I1. The unit length was read from a
schematic-level sweep on the kit's models of full-width units, with each unit
written finger by finger. The table gives the ratio error with the output
drain at vdd/2, worst of the 12 locked corners, against the limit of 2
percent.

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

The 1:1 mirrors are drawn of half-width units of 1.05 um. For the PMOS load
those read higher in the same sweep ("signoff sim signoff/primitives.toml
mirror --schematic", worst at ss_85C_2v8): 1.956 percent at 8 um, 1.723 percent
at 10 um and 1.545 percent at 12 um. mirror_load therefore has a unit length
of 10 um. mirror_small, the NMOS copy, stays under 1 percent at 8 um.

On the extracted layouts the worst error of the four mirrors is 1.723 percent
(mirror_load at ss_85C_2v8), and the NMOS mirrors read 0.98 percent to 0.99
percent at their worst corner (spec row mirror_ratio_error, run "signoff run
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
rounded to the 5 nm grid. The units are 0.84 um apart and fill the rows from
the bottom left, so only the top row can be short. The number of rows is set
by the number of units.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Units
     - Rows
     - Units a row
   * - 1 to 3
     - 1
     - all
   * - 4 to 8
     - 2
     - half the units, rounded up
   * - 9 or more
     - square root of the units, rounded
     - units over rows, rounded up

Above eight units the whole drawn array, with its buses and the tab of the
bottom plate, is at most three times as wide as it is high or as high as it is
wide. tests/test_capacitor.py checks this for every count up to 120 units.

The bottom plates are one met3 sheet that encloses every unit by 0.14 um and
reaches 2 um further on the left, where bot is labelled. Each top plate has
one column of via3 on its centre line. The rows are split into a lower half,
which holds half the rows rounded down, and an upper half. In each column one
met4 strap 0.6 um wide runs over the via3 of every unit of a half and ends on
a met4 bus 0.5 um beyond the sheet, below it for the lower half and above it
for the upper half. A one-row array has only the upper bus, and the two buses
of a larger array are joined at the right. Where the top row is short, the
upper strap of a column without a top unit crosses the empty place on its way
to the bus. The straps are kept narrow because extraction counts met4 over the
sheet as capacitance from top to bottom plate. A met4 sheet over the whole
array read 4.3 percent high.

A request that is not a positive number, or that is under the smallest unit
(9.3 fF), raises an error that names the value. The smallest unit is printed
with two significant digits, or with as many more as it takes to print it
above the request, for example:
``capacitance = 0.0093 pF is under the smallest unit of 0.009302 pF``.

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

.. figure:: pictures/capacitor_large.png

   capacitor_large: six cap_mim_m3_1 units of 28.705 um in two rows of three

.. figure:: pictures/capacitor_huge.png

   capacitor_huge: 55 cap_mim_m3_1 units of 29.985 um in seven rows of eight,
   the top row holding seven

Every extracted array reads above its request, by 0.612 percent at the most
(spec row capacitor_value_error, limit 2 percent, run "signoff run
signoff/primitives.toml, 2026-12-23"). Each array reads the same at the four
tt corners.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Cell
     - Requested (pF)
     - Extracted at tt (pF)
     - Value error (%)
   * - capacitor_small
     - 1
     - 1.00612
     - 0.612
   * - capacitor_medium
     - 5
     - 5.02435
     - 0.487
   * - capacitor_large
     - 10
     - 10.0552
     - 0.552
   * - capacitor_huge
     - 100
     - 100.341
     - 0.341
   * - capacitor_ragged
     - 25
     - 25.1187
     - 0.475

The spec row is judged at tt only, because the kit's MiM corners move the
value by 11.5 percent by design and the hold capacitor budget carries that
spread. The testbench (benches/capacitor.sp) drives each top plate with a
small signal at 100 kHz, and receivercells/measure/capacitor.py compares the
value with the one requested in receivercells/library.py. The measurement
takes its list of arrays from the library, and the testbench must place every
one of them, which tests/test_capacitor.py checks. By hand, capacitor_large is
10.0013 pF, and its extracted netlist simulates to 10.0552 pF at tt, which is
0.54 percent higher. tests/test_capacitor.py::test_largest_array_by_hand_against_extraction
holds the two within 3 percent.

Guard ring
----------

``draw_ring(drawing, kind, x0, y0, x1, y1)`` in
receivercells/primitives/guard_ring.py draws a closed, contacted tap ring
whose inner edge is the box x0, y0, x1, y1 (in nm) and returns the outer box
of its well and markers. A ring is placed in one of two ways.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Call
     - Ring
   * - ``body="ring"`` on a unit device, pair or mirror
     - in place of the cell's own body strips and links, 0.4 um beyond the
       outer buses and 1.4 um beyond the drain links, and the only body tie
   * - ``guarded(name, kind, inner, body="b")``
     - around a cell that keeps its own body taps, such as one built of
       several primitives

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
0.125 um on both edges. A ring in place of the strips carries the body label
at the middle of its upper side, and its distance to the rows is judged by
the latch-up check (see Body).

``guarded`` copies the cell inner flat and places the ring 0.8 um outside its
bounding box, which keeps the implant of the ring at least 0.38 um (psdm.1
and nsdm.1) from the implants of the inner cell's own taps. On the left and
right, a met1 jumper at mid height joins the ring to the outermost met1 of the
inner cell that crosses its middle, which is the body link. A cell without
such met1 raises an error. The ring is labelled with the body port at the
middle of its upper side, and the ports of the inner cell are kept.

.. figure:: pictures/ring_nwell_medium.png

   ring_nwell_medium: an n-tap ring in n-well in place of the body strips of a
   pfet_g5v0d10v5 pair of four units of two 4 um by 2 um fingers a side

Ring check
----------

A ring with a segment missing is still one connected net, so LVS and RC
extraction see the same circuit as with a closed ring. The ring check
(receivercells/checks/guard_ring.py) is therefore the only check that catches
a missing segment. It proves one closed loop of tap, licon, li1, mcon and met1
around every gate of a cell, tied by metal and cuts alone to its supply port
and to no other port. The cell can be a ring cell or a cell that holds other
devices with their own body taps, such as the comparator.

``make ring-check`` builds the layouts and runs the check three times: on
every ring cell (build/gds/ring_*.gds), on the comparator with ``--kind ptap
--supply vss``, and on the whole demodulator with the same options and
``--within build/gds/comparator.gds``, which judges only the gates that reach
into the comparator's box, because the demodulator's other devices have body
strips of their own and no ring. Each run goes ahead even when an earlier one
fails, and the target fails when any run does. ``make ring-check-built`` runs
all three on the layouts already built, and ``make test`` runs it as its
ring-check stage in CI. The check can also be run as ``python -m
receivercells.checks.guard_ring [--supply PORT] [--kind KIND] [--within
FILE.gds] GDS ...``.

For each GDS file the check reads the one top cell, flattens it and takes the
gates as poly over diff. The cell passes when a tap loop encloses every gate
and, over that loop, all of the following hold:

* li1 and met1 each close a loop around the gates.
* The licon on the ring tap and the mcon on the ring's li1 each form an
  unbroken chain around the gates.
* For ``ptap``, psdm covers the ring tap and no n-well lies under it. For
  ``nwell``, nsdm and n-well cover it.
* The ring's net carries a label of the supply port and of no other port.

For the chain, each cut is grown by 0.18 um (licon) or 0.195 um (mcon) before
the cuts are merged. That is 10 nm more than half the widest gap the generator
leaves at a corner (the rule spacing plus half a pitch), and one missing cut
still breaks the chain. Where more than one tap loop encloses the gates, one
that passes is enough.

The ring's net is traced from its met1 loop through metal and cuts alone.
mcon joins li1 and met1, via joins met1 and met2, via2 joins met2 and met3,
and via3 joins met3 or, where it lands on capm, the MiM top plate to met4.
Licon is never followed, because it would join the source and drain of a
device through its diffusion. A body tap or a source tied to the ring is
therefore part of its net, and a drain that meets that source only through
the diffusion is not. A label counts where it lies on its own metal of the net
(a met2 label on met2, for example). The supply must be among the labels, and
any other port on the net fails the cell with a reason such as ``ring is tied
to vss and also to ibias``, ``ring is tied to ibias, not vss`` or ``ring is
not tied to vss``.

Where no tap loop encloses the gates, the straps and cuts are still judged
over every tap shape and reported. The implant and well are then not judged,
because the body taps of the devices inside (n-taps in their own n-wells
among them) would be taken for the ring.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Description
   * - ``gds``
     - GDS files, one cell each
   * - ``--supply``
     - port the ring is tied to (default ``b``)
   * - ``--kind``
     - ``ptap`` or ``nwell`` (default from the cell name, ``ring_ptap_*`` or
       ``ring_nwell_*``), which a cell of another name needs

The check prints one line a file.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Line
     - Meaning
   * - ``PASS cell: closed ptap ring of tap, licon, li1, mcon and met1 around
       18 gates, tied to b``
     - the ring is closed, contacted, strapped, of its kind and tied to the
       supply alone
   * - ``FAIL cell: reason; reason``
     - each failed condition, for example ``no closed tap loop encloses the
       18 gates``
   * - ``FAIL path: file not found``
     - also ``not a GDS stream``, ``unreadable GDS``, ``no top cell`` or more
       than one top cell
   * - ``FAIL cell: check stopped (error)``
     - the check could not finish

The comparator passes with ``PASS comparator: closed ptap ring of tap, licon,
li1, mcon and met1 around 138 gates, tied to vss``, and the demodulator with
``PASS ask_demodulator: closed ptap ring of tap, licon, li1, mcon and met1
around 138 gates inside the box of comparator, tied to vss``. The exit status is 0 when
every file passes, 1 when any fails and 2 for a usage error. When no ring
layout has been built, the file pattern reaches the check unexpanded and fails
as not found. The planted fault cut_ring_segment
(tests/faults/cut_ring_segment.patch) drops the left side of every ring loop,
and ``make ring-check-built`` fails on it with ``no closed tap loop encloses
the 18 gates`` for ring_ptap_small, the like for every ring cell and ``no
closed tap loop encloses the 138 gates`` for the comparator. The comparator's
own fault cut_comparator_ring fails both the comparator's run and the
demodulator's.

Library cells
-------------

receivercells/library.py builds every cell of the library at the sizes the
demodulator uses. The areas in the tables are signoff's figures from run
"signoff run signoff/primitives.toml, 2026-12-23".

The pair is built in both styles at three sizes, named after their use in the
demodulator. The pair sizes are provisional until the sizing of the
demodulator is done.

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

The NMOS mirrors have units of two 2.1 um by 8 um fingers and the PMOS load
units of two 2.1 um by 10 um fingers, drawn as half-width units of 1.05 um in
the 1:1 mirrors.

.. list-table::
   :header-rows: 1
   :widths: 18 17 8 25 14 10 8

   * - Cell
     - Device
     - Ratio
     - Rows, top to bottom
     - Size (um)
     - Area (um2)
     - Length over height
   * - mirror_small
     - nfet_g5v0d10v5
     - 1:1
     - B, A, A, B
     - 39.22 x 17.95
     - 704
     - 2.18
   * - mirror_medium
     - nfet_g5v0d10v5
     - 1:6
     - B, BB, A, BB, B
     - 55.80 x 27.17
     - 1516.1
     - 2.05
   * - mirror_large
     - nfet_g5v0d10v5
     - 1:20
     - BBBB, BBBB, BBABB, BBBB, BBBB
     - 105.54 x 27.17
     - 2867.5
     - 3.88
   * - mirror_load
     - pfet_g5v0d10v5
     - 1:1
     - B, A, A, B
     - 47.51 x 18.24
     - 866.58
     - 2.60

mirror_small is the discharge copy I1, mirror_medium the paper's six-unit
copy, mirror_large the second-stage sink and mirror_load the comparator load
M3, M4.

capacitor_large is the hold capacitor C. capacitor_huge and capacitor_ragged
are not used by the demodulator. They are signed off so that DRC, LVS and the
value row cover the near-square arrays, capacitor_ragged with a short top row.

.. list-table::
   :header-rows: 1
   :widths: 18 11 8 10 21 14 10 8

   * - Cell
     - Requested (pF)
     - Units
     - Side (um)
     - Arrangement
     - Size (um)
     - Area (um2)
     - Width over height
   * - capacitor_small
     - 1
     - 1
     - 22.195
     - one unit
     - 25.975 x 23.975
     - 622.75
     - 1.08
   * - capacitor_medium
     - 5
     - 3
     - 28.705
     - one row of three
     - 91.575 x 30.485
     - 2791.7
     - 3.00
   * - capacitor_large
     - 10
     - 6
     - 28.705
     - two rows of three
     - 91.575 x 61.530
     - 5634.6
     - 1.49
   * - capacitor_huge
     - 100
     - 55
     - 29.985
     - seven rows of eight, the top row holding seven
     - 249.54 x 218.215
     - 54453
     - 1.14
   * - capacitor_ragged
     - 25
     - 14
     - 29.715
     - four rows of four, the top row holding two
     - 125.16 x 124.66
     - 15602
     - 1.00

Each of the six ring cells of the pair sizes is an interdigitated pair
(ABBAABBA, 18 gates with the dummies) of the size in its name, drawn as NMOS in a p-tap ring or as
PMOS in an n-tap ring in n-well, with the ring in place of its body strips.
The bare pair of the same device with its own strips is given for
comparison. The areas of the bare pairs that are not library cells
(the NMOS small pair and the PMOS medium and large pairs) were read from the
gdstk bounding box, which equals signoff's area for every library cell.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 12 12 12

   * - Cell
     - Ring
     - Finger W x L (um)
     - Area (um2)
     - Bare pair (um2)
     - Over the bare pair
   * - ring_ptap_small
     - p-tap
     - 2 x 2
     - 343.43
     - 330.49
     - 3.9 %
   * - ring_ptap_medium
     - p-tap
     - 4 x 2
     - 438.43
     - 425.05
     - 3.1 %
   * - ring_ptap_large
     - p-tap
     - 8 x 4
     - 1104.7
     - 1081.8
     - 2.1 %
   * - ring_nwell_small
     - n-tap in n-well
     - 2 x 2
     - 359.38
     - 346.31
     - 3.8 %
   * - ring_nwell_medium
     - n-tap in n-well
     - 4 x 2
     - 454.96
     - 441.45
     - 3.1 %
   * - ring_nwell_large
     - n-tap in n-well
     - 8 x 4
     - 1132.8
     - 1109.8
     - 2.1 %

ring_ptap_widest and ring_nwell_widest are pairs of twelve units of two
25.55 um by 1 um fingers a side in their rings, the widest finger that a ring
keeps within the latch-up distance, in a row long enough that the ends of the
ring do not reach its middle. Their areas are 2178.6 um2 and 2208.1 um2.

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

Five cells are drawn at sizes of an odd number of 5 nm steps, one for each
generator, so that the kit's KLayout deck judges the rounding of their centred
shapes on every sign-off. The pair cells are also measured by the pair
testbench. The capacitor arrays already have sides of an odd number of steps
(22.195 um, 28.705 um, 29.715 um and 29.985 um).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15 15

   * - Cell
     - Device
     - Finger W x L (um)
     - Units or fingers
     - Area (um2)
   * - unit_odd_grid
     - nfet_g5v0d10v5
     - 1.455 x 1.705
     - 4 fingers
     - 90.488
   * - pair_interdigitated_odd_grid
     - nfet_g5v0d10v5
     - 1.455 x 1.705
     - 2 units a side
     - 167.63
   * - pair_centroid_odd_grid
     - pfet_g5v0d10v5
     - 1.455 x 1.705
     - 4 units a side
     - 292.19
   * - mirror_odd_grid
     - nfet_g5v0d10v5
     - 1.455 x 4.005
     - 1:4
     - 483.66
   * - ring_ptap_odd_grid
     - nfet_g5v0d10v5
     - 1.455 x 1.705
     - 2 units a side
     - 175.35

Each cell has a SPICE netlist in cells/ (for example
cells/pair_centroid_small.spice) that is written by hand, apart from the
layout, and LVS compares the two. Each device is written as one finger with m
set to its finger count (for example ``w=2.1 l=8 m=12`` for the output of
mirror_medium), because ngspice picks a model bin from the instance width and
the extracted netlist has one device a finger. A capacitor netlist has one
cap_mim_m3_1 a unit. ``python -m receivercells.build`` writes every cell to
build/gds.

Pictures
--------

The pictures in doc/pictures, one PNG a library cell, are generated by ``make
pictures``, which builds every cell afresh and renders it with KLayout
(receivercells/pictures.py) in the colours of the kit's layer properties
file, $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp. Each PNG names
its generator and source in a text chunk (for example ``generated by make
pictures from build/gds/mirror_small.gds``). The pictures are committed and
are made again after a change to a generator.
tests/test_pictures.py::test_picture_matches_the_generator renders every cell
as drawn now and compares it pixel by pixel with its committed picture, so a
picture left behind by a change fails the tests.

Changes from the first release
------------------------------

The first review of the released primitives found the faults below, and each
was mended in its generator. The figures before are from run "signoff run
signoff/primitives.toml, 2026-12-23" on the first release, and those after
from the same command on this one.

* Shapes centred on a finger of an odd number of 5 nm steps (the gate
  contacts and the jumpers of ``guarded``) were drawn 2.5 nm off the grid,
  which the kit's KLayout deck reports as x.1b. Every centred offset is now
  rounded down to the grid, the drawing class refuses an off-grid vertex, and
  five cells at such sizes are signed off.
* The 1:1 mirrors put the reference at one end of the row (AB), 16.58 um from
  the output. Every ratio now has the reference on the centroid of the
  outputs.
* The mirrors were one row each. They are now folded into rows that share
  their source buses, and the drain bus of the reference ends at the
  reference.
* A ring was drawn outside the pair's own tap strips. It now replaces them,
  and every generator refuses a finger beyond the latch-up distance.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - Area before (um2)
     - Area after (um2)
     - Length over height before
     - Length over height after
   * - mirror_small
     - 395.62
     - 704
     - 7.87
     - 2.18
   * - mirror_medium
     - 983.38
     - 1516.1
     - 19.56
     - 2.05
   * - mirror_large
     - 2629.1
     - 2867.5
     - 52.30
     - 3.88
   * - mirror_load
     - 413.94
     - 866.58
     - 7.60
     - 2.60
   * - ring_ptap_small
     - 489.68
     - 343.43
     - 5.12
     - 6.57
   * - ring_ptap_medium
     - 589.82
     - 438.43
     - 4.25
     - 5.15
   * - ring_ptap_large
     - 1358.2
     - 1104.7
     - 5.45
     - 6.31
   * - ring_nwell_small
     - 524.73
     - 359.38
     - 4.89
     - 6.36
   * - ring_nwell_medium
     - 626.03
     - 454.96
     - 4.10
     - 5.02
   * - ring_nwell_large
     - 1417.6
     - 1132.8
     - 5.30
     - 6.20

The 1:1 mirrors grew because each of their four rows of one half-width unit
carries a dummy gate at both ends, and mirror_load also because its unit
length went from 8 um to 10 um. The worst ratio error went from 1.586 percent
to 1.723 percent (both mirror_load at ss_85C_2v8) against the limit of 2
percent. The worst drain imbalance of the first release's pairs is unchanged
at 0.0743 percent (pair_interdigitated_large at ff_0C_2v8), and the row now
reads 0.1148 percent at that corner because it also judges
pair_interdigitated_odd_grid.
