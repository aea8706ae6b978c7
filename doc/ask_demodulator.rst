ASK demodulator
===============

The demodulator is the circuit of "An ASK Demodulator in CMOS Technology"
(sections III and IV, Fig. 3 and Fig. 4) on the thick-oxide devices
nfet_g5v0d10v5 and pfet_g5v0d10v5 and the MiM capacitor cap_mim_m3_1. The ASK
signal is compared with a reference 15 mV above its own DC level. While the
carrier is present the comparator output pulses low near each carrier peak,
and the PMOS switch M adds a charge step to the hold capacitor C on every
pulse. The discharge current I1 removes charge from C at all times. The hold
node drives inverter A, a current-starved Schmitt inverter, and inverter B
drives the pin with its 50 pF load. The block exists as a schematic and as a
layout of the whole cell, which signoff judges on its extracted netlist. Its
comparator is also laid out and signed off as a cell of its own.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 2.0 V to 2.8 V
   * - vss
     - supply
     - ground and substrate
   * - ask
     - input
     - ASK signal, 30 mVp at least around vdd/2, 27 kHz carrier switched on
       and off within 1 us at each bit edge. Time that the carrier stays
       above ref after a bit edge comes off the hold of the 0 bit.
   * - ref
     - input
     - reference level, vdd/2 + 15 mV in every testbench
   * - ibias
     - input
     - reference current of 100 nA (80 nA to 120 nA) sunk by the cell
   * - out
     - output
     - demodulated data, drives 50 pF

Circuit
-------

The comparator is the two-stage OTA of Fig. 4: the NMOS input pair m1 and m2
(ask on m1, ref on m2) on the tail m7, the PMOS mirror load m3 and m4, the
PMOS second stage m5 and its sink m8. m6 is the diode of the bias mirror on
the ibias pin, and the tail (10 units), the sink (20 units) and the two bias
copies of inverter A are whole multiples of it. The output of the comparator
(net cmp) drives the gate of the switch ms, whose drain is the hold node
(net hold) with C and I1 (mi1) on it. I1 is a device of its own with the
unit's size, so that it can be changed alone.

Inverter A (ma_*) is a six-transistor Schmitt inverter between a starved
pull-down (ma_sink, a copy of the unit) and a starved pull-up (ma_source, fed
by the PMOS diode ma_diode and its NMOS copy ma_feed). The feedback devices
ma_n3 and ma_p3 are long and narrow, so that each threshold is set where the
inner device, still in weak inversion, outpulls the opposite stack. Inverter B
(mb_n, mb_p) drives the pin.

Sizes
-----

The sizes below are those of design/ask_demodulator_sizes.toml, which
``make sizes`` writes from the gm/ID tables. The schematic and the layout take
their sizes from that file, and tests/test_schematic.py holds every device of
the netlist to it.

.. include:: generated/sizes.inc

Sizing
------

receivercells/gmid/sizing.py runs the design form of the hand method on the
tables, each choice at the corner that is worst for it:

- The unit m6 is two fingers at a gm/ID of 18 at tt 27 C with L of 8 um, and
  its finger width is rounded up to 50 nm so that a tenth of I1 still lies on
  the 5 nm grid.
- The input pair has the fewest units of four (so that it can be drawn in
  common centroid) of 10 um by 4 um fingers that keep the pair and the tail
  60 mV under the common mode at fs 0 C 2.0 V with 120 nA.
- The load m3 and m4 sits at a gm/ID of 12 at sf 0 C with L of 8 um.
- The second stage m5 carries the sink's current at the load's VSG, so that
  the first stage is balanced at the trip point. Its channel is 2 um long,
  because the first stage must slew its gate on every carrier peak. With m5
  at the load's length and four times its width, a probe of the comparator
  at a +3 sigma offset stayed high through every peak at tt 27 C.
- The switch M is 20 um long, and its width follows from the charge per
  carrier cycle, I_M t_open - I1 T of at least C VTH+/8, at sf 0 C 2.0 V with
  120 nA and high cap. t_open is the window of the carrier over the
  reference with a +3 sigma design offset (7.5 mV), 8.52 us, less 1.5 us for
  the comparator to recover, I1 is three sigma high and VTH+ is that of
  inverter A at that corner. The four-cycle detection of the paper at tt is
  checked as well.
- C is 10 pF in six units, the fewest that the capacitor generator allows.
- The sizes of inverter A and inverter B are chosen, and the budget holds
  them.

The thresholds of inverter A are found from the tables by a hand model:
on a rising input, the node xn sits where ma_n3 carries what ma_n1 and the
starved sink draw, and the threshold is the input at which ma_n2, with its
source at xn, draws as much as the pull-up stack can source, and the falling
threshold is the mirror case. The relative sigma of I1 against the unit comes
from the kit's vth mismatch coefficient (8.2 mV um for the nfet, in
models_global.spice) and the gm/ID of the unit.

Budget
------

Each inequality of the design budget is evaluated on the committed sizes from
the tables by ``make sizes`` and by tests/test_sizing.py, which also holds a
case just past each limit.

.. include:: generated/budget.inc

The hand figures behind the budget are held to ngspice at one point of each
kind, with the models composed as signoff composes the corner
(tests/test_sizing_simulation.py and tests/test_tran_bench.py):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Hand, from the tables
     - ngspice
     - Test
   * - thresholds of inverter A, ff 85 C 2.0 V
     - 1.384 V and 0.618 V
     - 1.394 V and 0.560 V (slow ramp)
     - within 0.1 V each
   * - pair and tail headroom, fs 0 C 2.0 V
     - 949.1 mV
     - 936.3 mV (common mode at which the tail keeps 95 percent)
     - within 25 mV
   * - current of M at VTH+, sf 0 C 2.0 V
     - 963 nA
     - 1086 nA
     - within 15 percent, hand lower
   * - sigma of I1 against the unit, ss 85 C 2.8 V
     - 1.96 percent
     - 1.97 percent (200 copies with mismatch)
     - within 25 percent
   * - C at high cap
     - 11.21 pF
     - the same within 1 percent (charge step)
     - within 1 percent
   * - hold of the 0 bit, ss 0 C 2.8 V
     - 1152.6 us (bit less the fall to VTH-)
     - 1150.4 us (tran bench)
     - within 5 percent
   * - supply current, ss 0 C 2.8 V
     - 2.774 uA (sum of the branches)
     - 2.602 uA (tran bench)
     - within 10 percent
   * - comparator low time, tt 0 C 2.0 V
     - window 12.35 us, t_open 10.85 us
     - 12.43 us a cycle (tran bench)
     - between t_open and the window plus 1.5 us

The tables are swept at fingers of 5 um, so the current of the switch's
0.8 um fingers, which the kit's narrow-width terms raise, is read about a
tenth low. The error is on the safe side of the charge inequality.

Schematic
---------

schematic/ holds the xschem schematics and symbols of the comparator and of
ask_demodulator, with schematic/xschemrc, which finds the kit's symbols under
$PDK_ROOT. ``make netlist`` (part of ``make``) writes
build/netlist/ask_demodulator.spice with both subcircuits. Every device is one
instance of a kit symbol with W and L of one finger and the fingers as its
multiplier (mult and m), which also gives the kit's mismatch model the whole
area of the device. receivercells/checks/sizes.py holds the netlist to the
sizes file and refuses an ideal element, an m= on the comparator instance and
a model that is not a kit device.

Comparator layout
-----------------

.. image:: pictures/comparator.png
   :alt: layout of the comparator

receivercells/cells/comparator.py draws the comparator from the library's
generators with the sizes of design/ask_demodulator_sizes.toml, and ``make``
writes it to build/gds/comparator.gds. The cell is flat. Each block is drawn
by its generator and copied in, turned where its ports must face another
block, without its labels. The blocks are joined by wires of met2 along x and
met1 along y, with a via at each corner.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40 24

   * - Devices
     - Generator
     - Drawn as
     - Placed
   * - m1, m2
     - pair, common centroid
     - 12 units of two 10 um by 4 um fingers a side, ABBA over BAAB, with a
       dummy gate at each row end
     - at the top, in the middle of the ring
   * - m3, m4
     - mirror of ratio 1
     - four rows of one unit of two 2.375 um by 8 um fingers, the diode m3
       in the middle two rows
     - left of the pair, mirrored, so that its reference drains face the
       pair's a drains
   * - m5
     - unit device
     - two 4.05 um by 2 um fingers
     - at the bottom left, turned by half a turn, so that its gate and drain
       face the bias mirror
   * - m6, m7, m8
     - bias mirror with the outputs tail (10 units) and sink (20 units)
     - 31 units of two 5.05 um by 8 um fingers in rows of 10, 11 and 10, m6
       in the middle of the middle row and each output spread over both
       halves
     - at the bottom right, mirrored, so that its outputs face m5

The mirror generator centres the reference of a 1:1 mirror between two halves
of the output, so m3 and m4 are drawn with fingers of half the sized width.
LVS merges the parallel fingers and compares the total width of 9.5 um a
device. Every block keeps its own body strips, and the PMOS blocks sit in
n-wells of their own. A closed p-tap guard ring around the whole cell is tied
to vss. The pair's upper strip and the bias mirror's lower strip are strapped
to the ring on met1, and the bias mirror's sources are tied to its body at its
outer link.

inp leaves the pair's upper gate pad of m1 to the left and inn the lower gate
pad of m2 to the right, each as one straight met2 wire of 54.685 um that ends
on the ring's outer edge. The pair sits in the middle of the ring, so the two
wires are images of each other through the pair's centre. Each has one via at
its pad and crosses its own drain link, the pair's body link and the ring,
and nothing else. tests/test_comparator.py holds the two wires to the same
layers, length and crossings, and shows that the check sees one input 1 um
longer or one extra crossing. Every other net leaves the pair to the left or
below, which is why the space right of the pair is empty. In the extracted
netlist inp carries 94.35 fF of wiring capacitance and inn 93.84 fF. Each
input has 25.9 fF to its own drain, 3.08 fF to the other drain and 23.36 fF to
the tail.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Net
     - Route
   * - d1
     - from the pair's a-drain link straight left on met2 into the load's
       reference drain bus
   * - x
     - from the pair's lower b-drain bus left past the pair, down to a track
       below the pair, then up the far side of the load into its output bus
       and down to the gate of m5
   * - tail
     - from the pair's lower source bus down on met2 past its taps to a
       second track, then down beside the bias mirror into its tail bus
   * - out
     - from the drain of m5 into the bias mirror's sink bus, and down on met2
       over the ring, where it is labelled
   * - ibias
     - from the bias mirror's reference drain right on met2 over the ring
   * - vdd
     - the sources of the load and of m5 tied to their bodies, the two bodies
       joined on met1, and out left on met2 over the ring
   * - vss
     - the ring, labelled on its upper side

Every port but vss is labelled at the end of its wire on the ring's outer
edge, so the demodulator can reach each one from outside the ring. The cell is
222.25 um by 61.10 um, 13579 um2 (figure comparator.area_um2 of run "signoff
run signoff/ask_demodulator.toml, 2026-12-23").

Sign-off of the comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/ask_demodulator.toml lists the comparator as a cell of its own, with
its layout, the netlist build/netlist/comparator.spice that ``make netlist``
writes from schematic/comparator.sch, and parasitics "rc". tests/test_comparator.py
holds that netlist to the comparator subcircuit of the demodulator's netlist,
which the netlist check holds to the sizes file. In run "signoff run
signoff/ask_demodulator.toml, 2026-12-23" the comparator passed drc (the
kit's KLayout deck and Magic's full rules), lvs (8 devices and 6 ports match)
and pex (806.2 fF and 27248 resistors of wiring, 25832 of the resistors on
vss). ``make ring-check`` proves its ring closed, contacted and tied to vss
alone.

Two decks take the comparator alone as their device, so that signoff runs
them on its extracted netlist. Both find the trip point with one operating
point. The servo of the psrr bench (see Supply rejection) drives inp from out
through a filter of 1e9 s, and inp settles where out sits at vdd/2. On the
extracted netlist a DC sweep of 401 points took over a minute with Sparse 1.3,
the solver that ngspice takes here unless told otherwise, and about 7 s with
KLU, against about 4 s for the operating point, which also needs no
interpolation between steps. benches/comparator_offset.sp
prints offset_mv as v(inp) - v(ref) at that point. benches/comparator_psrr.sp
loads out with switch M (its drain held at vdd/2 in place of the hold node)
and prints the differential and supply gains at 27 kHz and 1 MHz and their
differences, psrr_27k_db and psrr_1meg_db. Both decks select ngspice's KLU
solver, because Sparse 1.3, which ngspice otherwise takes here, is several
times slower on the extracted netlist. One run took about 4.3 s (offset) and
8.9 s (psrr) of ngspice time at tt_0C_2v0 on one thread.
tests/test_comparator_benches.py holds the servo offset to a DC sweep
(−2.66294 mV against −2.66287 mV on sample 2 at tt_0C_2v0), the psrr figures
to a transient run of the same servo (83.017 dB against 83.013 dB), and the
load to entry ms of the sizes file.

The configuration holds the comparator to rows of its own with the
specification's limits: comparator_offset_sigma (at most 4 mV over 40 samples
at tt_0C_2v0 and tt_85C_2v8), comparator_psrr_27k (at least 40 dB) and the
stretch row comparator_psrr_1meg (at least 40 dB). The comparator's rows are
judged on its own extraction with wire resistance, and the demodulator's rows
offset_sigma and psrr_27k on the whole cell's (see Sign-off of the
demodulator). The extracted figures below are from run "signoff run
signoff/ask_demodulator.toml, 2026-12-23", and the schematic figures from the
same decks on the comparator's schematic (``signoff sim
signoff/ask_demodulator.toml BENCH --schematic``, 2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Row
     - Corner and samples
     - Schematic
     - Extracted
   * - offset sigma
     - tt_0C_2v0, 40 samples
     - 1.405 mV
     - 1.163 mV
   * - offset sigma
     - tt_85C_2v8, 40 samples
     - 1.850 mV
     - 1.240 mV
   * - offset sigma
     - tt_0C_2v0, 300 samples
     - 1.311 mV
     - 1.257 mV
   * - offset sigma
     - tt_85C_2v8, 300 samples
     - 1.460 mV
     - not run

The extracted netlist draws the mismatch of each of its 138 fingers on its
own, where the schematic draws one for each of its eight devices, so the same
seed gives other parts on the two netlists. The 40-sample figures therefore
differ by more than the 300-sample figures, which agree within 4 percent.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - psrr_27k schematic (dB)
     - psrr_27k extracted (dB)
     - psrr_1meg schematic (dB)
     - psrr_1meg extracted (dB)
   * - tt_0C_2v0
     - 83.0
     - 74.9
     - 27.9
     - 26.0
   * - tt_0C_2v8
     - 85.2
     - 75.9
     - 29.4
     - 27.2
   * - tt_85C_2v0
     - 78.4
     - 73.0
     - 24.9
     - 22.9
   * - tt_85C_2v8
     - 82.5
     - 73.7
     - 26.2
     - 23.9
   * - ss_0C_2v0
     - 80.5
     - 72.7
     - 24.5
     - 22.8
   * - ss_0C_2v8
     - 82.0
     - 73.4
     - 25.9
     - 24.0
   * - ss_85C_2v0
     - 76.3
     - 70.8
     - 21.5
     - 19.8
   * - ss_85C_2v8
     - 79.4
     - 71.2
     - 22.8
     - 20.8
   * - ff_0C_2v0
     - 84.8
     - 76.5
     - 31.0
     - 28.7
   * - ff_0C_2v8
     - 87.0
     - 77.5
     - 32.4
     - 29.8
   * - ff_85C_2v0
     - 79.9
     - 74.6
     - 28.0
     - 25.5
   * - ff_85C_2v8
     - 84.4
     - 75.3
     - 29.2
     - 26.5

The layout costs 5.3 dB to 9.5 dB of PSRR at 27 kHz, and the worst figure,
70.8 dB at ss_85C_2v0, is 30.8 dB above the limit. The loss is in the wiring.
With every wiring capacitor taken out of the extracted netlist of
tt_0C_2v0, the figure is 83.05 dB, that of the schematic. Taking out the
capacitors between one pair of nets at a time, for nine of the largest
couplings, moved it by no more than 5.3 dB (tail to x, which made it worse),
so the loss comes from the balance of the wiring at the two drains d1 and x
rather than from one coupling (d1 has
28.0 fF to vdd and 26.2 fF to the tail, x has 15.0 fF and 29.4 fF). The
stretch row comparator_psrr_1meg is missed at every corner, as on the
schematic.

Planted faults of the comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Patch
     - Caught by
   * - open_tail_source
     - tests/faults/open_tail_source.patch leaves out the met2 drop from the
       pair's lower source bus, so the pair's sources are open from the tail
       m7 in the layout alone
     - lvs:comparator (the schematic's net tail has no match)
   * - cut_comparator_ring
     - tests/faults/cut_comparator_ring.patch deletes the left side of the
       comparator's ring (tap, licon, li1, mcon and met1) after it is drawn
     - ``make ring-check-built``, which prints "no closed tap loop encloses"
       and exits with 2

Both were caught in run "signoff run signoff/ask_demodulator.toml,
2026-12-23". tests/test_comparator.py also builds both faulted copies and
holds the ring check's failure and the one missing wire.

Demodulator layout
------------------

.. image:: pictures/ask_demodulator.png
   :alt: layout of the demodulator

receivercells/cells/ask_demodulator.py draws the whole demodulator with the
sizes of design/ask_demodulator_sizes.toml, and ``make`` writes it to
build/gds/ask_demodulator.gds. The comparator is drawn by its own generator
(see Comparator layout) and copied in whole at the top, with its ring. The
hold capacitor C is drawn by the capacitor generator as the sizes file gives
it (six units of 28.705 um by 28.705 um in two rows of three) and lies over
the comparator, centred on it, on met3 and met4, which the comparator does not
use. Under the comparator lie two rows of unit devices with a channel of met2
tracks between them: the NMOS row hangs from the vss rail, a met1 strip over
the devices' upper body strips, and the PMOS row stands on the vdd rail, a
met1 strip over their lower body strips. Each row has one thick-oxide marker
over all of its devices, and the PMOS row one n-well. The generator refuses a
sizes file whose C is not the array that the capacitor generator plans for its
value, or that gives a device of one kind to the other kind's row.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Row
     - Devices, left to right, each as one unit of two fingers
   * - NMOS
     - mb_n (inverter B), ma_n3, ma_n2, ma_n1 (inverter A), ma_sink (its
       starved sink), ma_feed (feed of the PMOS diode) and mi1 (I1)
   * - PMOS
     - ms (switch M), ma_diode, ma_source (starved source of inverter A),
       ma_p1, ma_p2, ma_p3 (inverter A) and mb_p (inverter B)

Each terminal leaves its device on met2 to the left, into a met1 spine in the
gap left of the device, and the spine runs down (NMOS) or up (PMOS) to the
track of its net in the channel. A device's drain spine is the nearest to it.
A source that the schematic ties to the body is joined to the body strip at the
device's right instead. The PMOS devices are moved right, in steps of 0.1 um,
until none of their spines comes within 0.5 um, along the channel, of an NMOS
spine at the same x. The channel holds twelve met2 tracks, top to bottom hold,
cmp, ibias, pbias, sn, xn, a, xp, sp, vss, vdd and out, 0.7 um apart.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Net
     - Route
   * - hold
     - from the lower met4 bus of C's top plate down on met4, via3 to met3,
       and via2 onto the hold track, which the drain of ms, the gates of
       inverter A and the drain of mi1 reach by their spines
   * - cmp
     - from the comparator's out label down on met2 to a via2, down on met3
       past the NMOS row, and via2 onto the cmp track, to the gate of ms
   * - ibias
     - from the comparator's ibias wire right on met2 to the cell's side, and
       from a via2 past the comparator down on met3 onto the ibias track, to
       the gates of ma_sink, ma_feed and mi1
   * - vss
     - the NMOS rail, joined to the comparator's ring by four met1 straps
       spread along the rail; C's bottom plate leaves its met3 tab down to a
       via2 just above the rail and drops onto it; the vss track carries
       ma_p3's drain to a spare spine on the rail
   * - vdd
     - the PMOS rail, and the comparator's supply wire out left on met2 and
       down on met1 to the rail; the vdd track carries ma_n3's drain to that
       drop
   * - ask, ref
     - the comparator's input wires continued straight out to the cell's left
       (ask) and right (ref) sides on met2
   * - out
     - the drains of mb_n and mb_p on the out track, which runs out to the
       cell's right side

Every port is labelled 0.1 um inside the end of its wire: ask, ref, ibias and
out on met2 at the cell's sides, vdd and vss on met1 at the left ends of their
rails. The inner nets hold and cmp are labelled too, on their met2, so that
the benches can probe them by name in the extracted netlist.
``make ring-check`` proves the comparator's ring closed, contacted and tied to
vss alone in the whole cell as well. The cell is 226.25 um by 94.12 um,
21295 um2 (figure ask_demodulator.area_um2 of run "signoff run
signoff/ask_demodulator.toml on the layout, 2026-12-23"), against the
specification's limit of 40000 um2. The design budget of 20000 um2 in
"receivercells architecture" (Design budget) is exceeded by 1295 um2: the
comparator alone takes 13579 um2, and the two rows and their channel add a
strip of 226 um by 33 um below it, since C covers the comparator.

Sign-off of the demodulator
~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/ask_demodulator.toml takes build/gds/ask_demodulator.gds as the
library's layout and build/netlist/ask_demodulator.spice as its schematic,
with parasitics "c". In run "signoff run signoff/ask_demodulator.toml on the
layout, 2026-12-23" the cell passed drc (the kit's KLayout deck and Magic's
full rules), lvs (23 devices and 6 ports match, with the comparator's devices
compared inside the whole cell, not as a black box) and pex (1566 fF of
wiring). The rows and their figures are under Figures after extraction.

Wire resistance
~~~~~~~~~~~~~~~

The whole cell is signed off with parasitics "c", and its signoff/pending row
``receivercells:parasitics:ask_demodulator`` stands open with a reason that
starts with "tool:". signoff's extraction with "rc" keeps every tile of every
net, the supply meshes included: 41313 resistors in the netlist that the
benches read, of which Magic's own netlist of the same extraction put about
34700 on vss and 9900 on vdd. On that netlist one bit of tran took 867 s at
tt_0C_2v0 and 817 s at ss_85C_2v0, against 3.3 s and 2.9 s with "c" (two runs
at a time on an eight-core machine in use, run "make rc, 2026-12-23"), about
270 times as long. On the first whole layout, before it was tuned, one
ripple run reached 7 us of its 4.39 ms in 499 s on one thread. A ripple run takes about
100 s with "c", so the twelve ripple runs alone would take days on the "rc"
netlist, far beyond the 60 minutes of CI on two cores.

``make rc`` stands in, outside CI. signoff/studies/rc.toml takes the same
layout with parasitics "rc", and the target runs on it the psrr bench at every
locked corner, the offset bench over the 40 samples of each of its two
corners, and one bit of tran at tt_0C_2v0 and at ss_85C_2v0, the corner of
the slowest rise, and then the same on the "c" netlist of the sign-off. In
run "make rc, 2026-12-23" the wire resistance moved no figure by more than
0.3 dB, 0.001 mV of offset sigma or 0.5 us:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Parasitics "c"
     - Parasitics "rc"
     - At
   * - psrr_27k, worst
     - 69.93 dB
     - 70.05 dB
     - ss_85C_2v0
   * - psrr_27k, best
     - 76.83 dB
     - 77.08 dB
     - ff_0C_2v8
   * - psrr_1meg, worst (stretch)
     - 18.39 dB
     - 18.33 dB
     - ss_85C_2v0
   * - offset_sigma, 40 samples
     - 1.462 mV
     - 1.462 mV
     - tt_85C_2v8
   * - offset_sigma, 40 samples
     - 1.371 mV
     - 1.371 mV
     - tt_0C_2v0
   * - hold_us of one bit
     - 1443.5 us
     - 1444.0 us
     - tt_0C_2v0
   * - rise_latency_us
     - 20.18 us
     - 19.76 us
     - tt_0C_2v0
   * - hold_us of one bit
     - 1407.8 us
     - 1407.7 us
     - ss_85C_2v0
   * - rise_latency_us
     - 55.75 us
     - 55.84 us
     - ss_85C_2v0
   * - supply_current_ua of one bit
     - 2.973 uA and 2.411 uA
     - 2.972 uA and 2.411 uA
     - tt_0C_2v0 and ss_85C_2v0

The rows of the 0 bit (the fall of the hold node through I1) and of the ripple
were not run on the "rc" netlist. One psrr run took 24 s to 35 s and one
offset sample 2.3 s to 9.6 s there, against about a second with "c".

A netlist of Magic's own, with the resistance of every net but vdd and vss
(4933 resistors), was tried first as a lighter stand-in and dropped: Magic's
resistance extraction turned the coupling capacitors of each net that it
split into capacitors to ground, so that the 28 fF from d1 to vdd, among
others, went to vss, and psrr_27k read 77.8 dB at ss_85C_2v0 against 69.9 dB
with "c" and 70.1 dB on signoff's "rc", which keeps the couplings.

Testbenches
-----------

Every testbench is an ngspice deck in benches/ that takes the supply from the
corner's vdd and the reference current from its ibias, fed from the vdd
source, so the supply current includes it. The decks instantiate
ask_demodulator and probe the comparator output as v(xdut.cmp), except the
two decks of the comparator alone, which are described with its layout.

Transient
~~~~~~~~~

benches/tran.sp drives 1, 0, 1 at 1464 us a bit from the DC operating point
with the carrier off: 27 kHz at 30 mVp around vdd/2 (gated by a ramp of 1 us
at each bit edge, starting at the parameter phase), ref at vdd/2 plus the
parameter vthr (15 mV), ibias from the corner's ibias fed from vdd, and 50 pF
on out. It writes out, vdd, the supply current, the gate, hold and cmp with
wrdata into tran.txt, and receivercells/measure/tran.py prints the figures.

The bit time (parameter bit) and the number of bits (parameter bits) are set
in the deck alone. The deck passes both to its control block with
``.csparam``, stops the run after bits times bit, and prints them into
bits.txt beside the waveform. The post script reads the bit time and count
from bits.txt and the pattern from the gate, sampled in the middle of each
bit. It refuses a run that does not end on the last bit's edge, a gate that
is neither shut nor open in the middle of a bit, and a gate that changes more
than 1 percent of a bit away from a bit edge, which is what a gate drawn with
another bit time gives. A study that runs a pattern of its own passes it with
``--pattern``, and a run whose gate shows another pattern is refused.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - hold_us
     - for each bit, the longest run inside its own window at its valid level
       (a 1 at 0.7 vdd or above, a 0 at 0.3 vdd or below); the shortest over
       the bits, and 0 for a bit that never reaches its level
   * - supply_current_ua
     - mean current of the vdd source over each bit window, ibias included;
       the largest over the bits
   * - rise_latency_us, fall_latency_us
     - for a bit that changes level, the time from its start to the output's
       crossing of vdd/2 in its own sense inside the bit; for a bit that
       keeps its level, the time to the first instant past vdd/2. The largest
       over the 1s (the 0s), and the whole bit for a bit in which that never
       happens
   * - extra_transitions
     - crossings of vdd/2 other than the one that each change of the pattern
       expects inside its own bit
   * - missing_transitions
     - changes of the pattern (a 0 before the first bit) with no crossing of
       vdd/2 in their own sense inside their own bit

The crossings are interpolated between samples. A change that comes late,
after the end of its bit, counts as missing in its own bit and as extra in
the next. An output that never rises on the 1, 0, 1 pattern gives three
missing transitions and the whole bit as both latencies, so no figure of such
a run looks perfect. The script refuses a missing, empty or garbled waveform
or bit file, a missing column, time that runs back and a run that ends before
or after its last bit (tests/test_measure_tran.py, and two decks run by
tests/test_tran_bench.py, one of 1000 us bits and one whose gate keeps
1464 us bits against a bit parameter of 1000 us).

Supply ripple
~~~~~~~~~~~~~

benches/ripple.sp is the transient bench with a square ripple of 50 mVpp at
1 MHz with 5 ns edges on the vdd source, centred on the corner's vdd, which
stands in for the neighbouring logic. ask and ref keep sources of their own,
so the ripple reaches the cell through its supply alone. The deck writes out,
vdd, the gate and hold into ripple.txt and its bit time and count into
bits.txt, as the transient bench does, and receivercells/measure/ripple.py
reads them as the transient script does and prints the figures below. The
valid levels are taken from the corner's vdd without the ripple.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - hold_us
     - as for the transient bench, for each bit and the shortest
   * - bit_errors
     - bits held for less than the limit of row bit_hold (1000 us), which the
       script reads from the limits file
   * - extra_transitions, missing_transitions
     - as for the transient bench
   * - ripple_mvpp, ripple_edges
     - peak-to-peak ripple of v(vdd) and its rising crossings of the corner's
       vdd

The script refuses a run whose supply does not carry the bench's ripple
(50 mVpp within 10 percent, and one rising crossing a microsecond within
1 percent), so a deck that lost its ripple cannot pass the ripple rows
(tests/test_measure_ripple.py).

Offset
~~~~~~

benches/offset.sp finds the comparator's trip point with a servo and one
operating point. ref is held at vdd/2, and an ideal amplifier of gain 1 adds
to vdd/2 the difference between cmp, filtered through 1 GOhm and 1 F, and
vdd/2, and drives ask with it, so ask settles where cmp sits at vdd/2. A
nodeset at vdd/2 on ask and cmp is the starting guess. offset_mv is
1000 (v(ask) - v(ref)) at that point. A positive offset means that ask must
rise above ref to trip the comparator, which acts as a larger vthr. The deck
selects ngspice's KLU solver. signoff runs the bench over 40 mismatch samples
at tt_0C_2v0 and tt_85C_2v8 for row offset_sigma.

The bench was a DC sweep of ask through ref in steps of 0.1 mV until the
layout was drawn. On the extracted netlist of the whole cell the sweep needed
gmin stepping at most points, because the feedback of inverter A holds the
cell bistable, and 6 of the 80 runs of a sign-off timed out. The servo took
1.6 s a run there. The sweep stays in tests/cases/offset/sweep.sp, and
tests/test_offset_bench.py holds the servo to it and to a slow ramp of ask on
the schematic at tt_0C_2v0: on sample 2, −2.6627 mV (servo) against
−2.6521 mV (sweep, which repeats the −2.652154 mV of that sample in the
schematic run of the sweep) and −2.6714 mV (ramp), within 0.1 mV, which a
factor of 2 or a swapped sign would leave by more than 1.3 mV.

Supply rejection
~~~~~~~~~~~~~~~~

benches/psrr.sp holds the comparator at its trip point with a servo. An
ideal amplifier of gain 1 adds to ask the difference between cmp, filtered
with a time constant of 1e9 s, and vdd/2, so the loop is closed at DC and
open at every test frequency. ref, the servo's own reference and the ibias
source do not move with the vdd source. Two AC runs put the stimulus on a
source in series with ask, and two more on the vdd source, and the deck
prints the gains at cmp and their difference in dB as psrr_27k_db and
psrr_1meg_db. The deck selects ngspice's KLU solver, as the offset bench does.

Figures after extraction
------------------------

signoff extracts the whole cell from build/gds/ask_demodulator.gds with
parasitics "c" (the capacitance of every wire, without its resistance; see
Wire resistance under Demodulator layout), and runs every bench on that netlist at every locked
corner, and the offset bench over 40 mismatch samples at each of its two
corners. The tables are written by ``make figures`` from the values of run
"signoff run signoff/ask_demodulator.toml on the layout, 2026-12-23". The last of them sets each row's worst figure beside its worst on the
schematic, from run "make schematic-run, 2026-12-23", which runs every bench
of the configuration on the schematic. The comparator's rows are on the comparator's
own extraction with wire resistance (see Sign-off of the comparator).

.. include:: generated/corners.inc

Every row is met after extraction at every corner. The shortest hold is that
of the 0 bit at the slow corner with 2.8 V, where the hold node falls from
vdd to the lower threshold of inverter A with the least I1 and the largest C.
The layout adds 111 fF of wiring to the 10 pF of hold, 80 fF of it to vss, so
the fall is slower and the hold 7.8 us shorter than on the schematic
(1142.6 us against 1150.4 us at ss_0C_2v8). The ripple bench held every
corner's shortest bit within 0.4 us of the tran bench (its hold_us is printed
by the post script and is not a row), and gave no bit error, extra or missing
transition at any corner. The offset sigma differs from the schematic's by
less than the spread of 40 samples: the extracted netlist draws the mismatch
of each finger on its own, so the same seed gives other parts (see Sign-off
of the comparator). The PSRR at 27 kHz is smallest at ss 85 C 2.0 V, where
the differential gain at 27 kHz is 78.9 dB (81.0 dB on the schematic) and the
supply gain 8.9 dB (5.1 dB), 6.0 dB less than on the schematic and near the
70.8 dB of the comparator's own layout at that corner. The stretch row
detect_latency is 2.3 us slower there (55.754 us against 53.502 us).

In CI pinned to two cores one tran run took 6.8 s to 19.8 s and one ripple
run 88.0 s to 97.5 s on the extracted netlist, against 2.2 s and 15.8 s on
the schematic; the design review (row 14 and CI time after extraction) gives
every bench's time and the stages of CI.

The stretch row detect_latency is judged with the carrier starting at phase
0. The carrier's phase at the first bit edge moves the first comparison
window by up to a cycle (37.0 us), so ``make crossings`` runs eight phases
at the slow corners as well, on the extracted netlist. In run "make
crossings, 2026-12-23" the worst rise latency was 81.42 us at ss_85C_2v0 with
the carrier starting at phase 1.5708 (a quarter cycle), 66.68 us inside the
row's 148.1 us, against 55.754 us there at phase 0 and 78.43 us on the
schematic. The rise latency moves in steps of about a carrier cycle, as the
hold node needs one cycle more or less to reach the upper threshold of
inverter A: at sf_0C_2v0 phase 0 gave 55.73 us on the extracted netlist
against 19.80 us on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Least rise (us)
     - Greatest rise (us)
     - At phase
   * - ss_0C_2v0
     - 51.91
     - 81.24
     - 1.5708
   * - ss_85C_2v0
     - 51.95
     - 81.42
     - 1.5708
   * - ss_0C_2v8
     - 15.75
     - 45.82
     - 1.5708
   * - sf_0C_2v0
     - 51.85
     - 80.70
     - 1.5708
   * - ff_0C_2v0
     - 14.60
     - 43.42
     - 1.5708
   * - ff_85C_2v0
     - 14.57
     - 44.29
     - 1.5708

The stretch row psrr_1meg is missed at every corner (18.4 dB to 28.5 dB
after extraction, 21.6 dB to 32.6 dB on the schematic, against 40 dB). Above
its second pole the comparator's differential gain falls by about 30 dB a
decade, to 28.6 dB to 34.8 dB at 1 MHz after extraction (35 dB to 43 dB on
the schematic), while the gain from vdd is 6.3 dB to 10.2 dB (10 dB to 13 dB).
Meeting the row would take about 22 dB more differential gain at 1 MHz. The ripple rows, which put that ripple on the whole
cell, are met all the same, because switch M, the hold capacitor and the
hysteresis of inverter A filter what the comparator passes on.

Planted fault
-------------

tests/faults/weak_discharge_mirror.patch leaves a tenth of the width of I1
(each of its two fingers 0.505 um instead of 5.05 um) in the sizes file and in
the schematic. The fault's build runs ``make netlist`` and draws the
demodulator again from the cut sizes file, so the layout carries the narrow
I1 too and signoff judges the fault on the extracted netlist. With the kit's
narrow-width terms the cut I1 carries 0.0808 to 0.1295 of the full width's
current (see Weak discharge mirror under Studies). The ``[[fault]]``
weak_discharge_mirror in signoff/ask_demodulator.toml was caught by
spec:bit_hold in run "signoff run signoff/ask_demodulator.toml on the layout,
2026-12-23", with the shortest hold under 1000 us at all twelve corners (0 us
at six of them, 635.8 us at most, at ff_0C_2v0). The fall latency rose to
between 828 us and the whole bit, and the post script gave a 0 bit that
never reaches its level a hold of 0 instead of voiding the run. At the six
corners where the output never falls below vdd/2, the fall and the rise of
bit 3 that follows it are both missing (missing_transitions = 2), and both
latencies read the whole bit. Where the fall does come, the rise got slightly
faster (18.47 us against 18.73 us at ff_0C_2v0), because less charge leaves C
in each carrier cycle.

The comparator's faults open_tail_source and cut_comparator_ring are planted
in the whole cell as well: their build draws both the comparator and the
demodulator again. In the same run open_tail_source was caught by
lvs:ask_demodulator (18 nets in the layout against 17 in the schematic, the
schematic's tail unmatched), and cut_comparator_ring by ``make
ring-check-built``, whose checks of the comparator's ring, alone and inside
the demodulator, both printed "no closed tap loop encloses", so that make
exited with 2.

Studies
-------

The studies run outside CI through ``signoff sim``, each into its report in
doc/reports, and each report names its run and seeds. ``make crossings``,
``make offset-margin`` and ``make prbs`` simulate the netlist that signoff
extracts from the layout with parasitics "c", as the sign-off does, and
``make mc``, ``make i1-mismatch`` and ``make weak-mirror`` the schematic.
Every summary figure of a study is set beside a hand estimate or a second
simulation, and the tests of each study hold its arithmetic on synthetic runs.

Offset distribution
~~~~~~~~~~~~~~~~~~~

``make mc RUNS=200 SEED=1`` ran the offset bench over 200 mismatch samples at
each corner of row offset_sigma (seeds 10001 to 10200, the same draw at both
corners) in run "make mc RUNS=200 SEED=1, 2026-12-23". It writes the
distribution in bins of 0.5 mV into its report and the sigma into
design/offset_sigma.toml, which ``make offset-margin`` reads. The hand figure
is the pair and the load mirror from the kit's mismatch coefficients at the
same corner (``offset_sigma`` in receivercells/gmid/sizing.py), and
tests/test_mc.py holds the measured sigma between 0.7 and 1.4 times it.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12 20

   * - Corner
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
     - Hand sigma (mV)
   * - tt_0C_2v0
     - 200
     - 0.086
     - 1.344
     - -3.588
     - 3.651
     - 1.260
   * - tt_85C_2v8
     - 200
     - 0.128
     - 1.428
     - -3.760
     - 3.947
     - 1.403

The greatest sigma is 1.428 mV against the limit of 4 mV and the design target
of 2.5 mV, and no sample lies beyond 7.5 mV, the three-sigma offset of the
charge and window budgets. The offset bench
itself is held to a second method by tests/test_offset_bench.py: a ramp of ask
through ref over 20 ms in tran (tests/cases/offset/ramp.sp), on sample 2 of
tt_0C_2v0 (-2.652 mV by the DC sweep, -2.671 mV by the ramp) and without
mismatch (0.046 mV and 0.038 mV), within 0.1 mV. The PSRR bench is held the
same way by tests/test_psrr_bench.py, with 27 kHz sines of 1 mV on vdd and
5 uV on the input around the same servo in tran (tests/cases/psrr/tran.sp):
82.68 dB against 82.70 dB at tt_0C_2v0, within 1 dB.

Offset margin
~~~~~~~~~~~~~

An offset acts as a shift of vthr. ``make offset-margin`` runs the tran and
ripple benches on the extracted netlist at the six locked corners with 2.0 V
at vthr of 15 mV less and plus three sigma of the last ``make mc``, and at
the corners that switch M is sized for (sf and ss, 0 C and 85 C, 2.0 V,
120 nA, high res and cap) at plus three sigma. In run "make offset-margin,
2026-12-23", with sigma 1.428 mV (vthr 10.72 mV and 19.28 mV), every one of
the 32 runs held bit_hold, with no bit error and no extra or missing
transition.

.. list-table::
   :header-rows: 1
   :widths: 34 20 22 24

   * - Figure
     - Limit
     - Worst
     - At
   * - hold_us, tran and ripple
     - at least 1000 us
     - 1256.1 us
     - ss_0C_2v0, vthr 10.72 mV
   * - bit_errors, ripple
     - at most 0
     - 0
     - every run
   * - extra_transitions, missing_transitions, tran and ripple
     - at most 0
     - 0
     - every run
   * - comparator low time a cycle, at the corners of M
     - hand window 10.29 us, less 1.5 us of recovery
     - 10.30 us least, 10.88 us greatest mean
     - ss_0C_2v0_high120, sf_85C_2v0_high120

At the corners of M the comparator is low for about the whole hand window,
so the recovery of 1.5 us that the charge budget takes off each window is not
lost on average, and the first 1 is held for 1407.7 us at least. The 0 bit is
the shortest everywhere (1333.3 us at least at the corners of M), and the
offset moves its hold by 1.8 us to 4.3 us. The time to a valid 1 is set
beside a hand count of the comparison windows that it takes to charge C to
the upper threshold, with the simulated low time and the current of M from
the tables. The count must lie within 0.85 to 1.65 times the simulated time,
and gave 0.91 to 1.49 (the count is a window late at 85 C, where the node
crosses just after the hand window closes). The 2.8 V corners and the
corners of M at minus three sigma were not run. On the schematic the same
study gave 1263.0 us at worst and a least low time of 9.92 us.

I1 mismatch
~~~~~~~~~~~

``make i1-mismatch`` runs the tran bench at ss_0C_2v8 and ss_85C_2v8 (ss,
2.8 V, 80 nA, high res and cap, the corners of the slowest fall) with 40
mismatch samples each and with mismatch on every device, not on I1 alone. In
run "make i1-mismatch (--samples 40 --seed 1), 2026-12-23" every run held
bit_hold, the least hold being 1125.77 us (ss_0C_2v8, seed 10031), with no
extra transition. The sigma of the fall of the 0 (7.84 us and 5.87 us) lies
within 6 percent of the hand estimate (8.03 us and 6.20 us), the fall of the
sizing times the sigma of I1 and of the lower threshold of inverter A in
quadrature, against a band of 0.67 to 1.35 times it.

Pseudo-random pattern
~~~~~~~~~~~~~~~~~~~~~

``make prbs`` runs 32 bits of PRBS7 (x^7 + x^6 + 1 from all ones,
11111110000001000001100001010001, with a run of seven 1s and isolated bits)
from benches/prbs.sp, which the study generates. It runs the tran bench at the
twelve locked corners first and takes the two of least hold, ss_0C_2v8 and
ss_85C_2v8, with the four tt corners, all on the extracted netlist. In run
"make prbs, 2026-12-23" the shortest hold was 1138.53 us (ss_0C_2v8, bit 15,
a 0 after an isolated 1), with no extra or missing transition, against
1146.69 us on the schematic. The longest fall of each run lay within +1.9 to
+4.5 percent of the hand fall of the sizing with a typical I1, against a band
of 15 percent. The shortest hold of the pattern lay within 4.1 us of the tran
bench's at every corner, against a band of one carrier period (37.0 us),
which holds the generated deck and the pattern to the tran bench.

Crossings
~~~~~~~~~

``make crossings`` runs the tran and ripple benches at the crossings that the
locked corners leave out: sf and fs at 0 C 2.0 V with 120 nA and high cap, ss
with low passives and 120 nA, ff with high passives and 80 nA (both at 0 C and
85 C, 2.0 V and 2.8 V). It also runs ff_0C_2v0, ff_85C_2v0, ss_0C_2v0,
ss_85C_2v0, ss_0C_2v8 and sf_0C_2v0 with the carrier starting at eight phases
of one cycle. sf_0C_2v0 is the slow nfet with the passives and the reference
current of the locked ss corners (high, 80 nA). The figures are read from each
run's own folder at full precision. The study runs the extracted netlist,
as the sign-off does. In run "make crossings, 2026-12-23" every gating figure
held at all 58 crossings. The shortest hold was 1136.84 us (ss_0C_2v8 at
phase 4.71239, 1137.55 us on the ripple bench; 1146.0 us on the schematic),
the largest supply current 3.894 uA (ss 85 C 2.8 V with low passives and
120 nA), and no run gave a bit error, an extra transition or a missing one.
The shortest hold lies 1.36 percent under the bit less the hand fall at its
crossing (1152.6 us, band 5 percent), and the largest current 4.8 percent
under the hand sum of the branches (4.091 uA, band 10 percent).

Weak discharge mirror
~~~~~~~~~~~~~~~~~~~~~

``make weak-mirror`` runs benches/i1_ratio.sp at the twelve locked corners. The
testbench feeds ibias into the comparator's bias diode m6, whose gate drives I1
as drawn (two fingers of 5.05 um by 8 um) and a copy at the finger width of
the planted fault (0.505 um), each drain held at vdd/2, and prints the copy's
current over I1's. The study holds the testbench's widths to the sizes file
and to the fault's patch before it runs. In run "make weak-mirror,
2026-12-23" the ratio was least at ss_0C_2v0 (0.0808) and greatest at
ff_0C_2v8 (0.1295), and it lay within 0.1002 to 0.1022 at the four tt
corners. The hand check at tt_0C_2v0 sets the simulated 0.1021 beside the
ratio of the drawn widths, 0.1, within a band of 10 percent.
