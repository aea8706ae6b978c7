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
drives the pin with its 50 pF load. The block exists as a schematic; its
layout is not drawn yet.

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
     - ASK signal, 30 mVp at least around vdd/2, 27 kHz carrier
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

Testbenches
-----------

Every testbench is an ngspice deck in benches/ that takes the supply from the
corner's vdd and the reference current from its ibias, fed from the vdd
source, so the supply current includes it. The decks instantiate
ask_demodulator and probe the comparator output as v(xdut.cmp).

Transient
~~~~~~~~~

benches/tran.sp drives 1, 0, 1 at 1464 us a bit from the DC operating point
with the carrier off: 27 kHz at 30 mVp around vdd/2 (gated by a ramp of 1 us
at each bit edge, starting at the parameter phase), ref at vdd/2 plus the
parameter vthr (15 mV), ibias from the corner's ibias fed from vdd, and 50 pF
on out. It writes out, vdd, the supply current, hold and cmp with wrdata into
tran.txt, and receivercells/measure/tran.py prints the figures.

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
     - time from the start of a 1 (a 0) bit to the first instant past vdd/2;
       the largest over the bits, and the whole bit for a bit that never gets
       past vdd/2
   * - extra_transitions
     - crossings of vdd/2 beyond the three of the pattern

The crossings are interpolated between samples. The script refuses a missing,
empty or garbled waveform, a missing column, time that runs back and a run
that ends before its last bit (tests/test_measure_tran.py).

Supply ripple
~~~~~~~~~~~~~

benches/ripple.sp is the transient bench with a square ripple of 50 mVpp at
1 MHz with 5 ns edges on the vdd source, centred on the corner's vdd, which
stands in for the neighbouring logic. ask and ref keep sources of their own,
so the ripple reaches the cell through its supply alone. The deck writes out,
vdd and hold into ripple.txt, and receivercells/measure/ripple.py prints the
figures below. The valid levels are taken from the corner's vdd without the
ripple.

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
   * - extra_transitions
     - crossings of vdd/2 beyond the three of the pattern
   * - ripple_mvpp, ripple_edges
     - peak-to-peak ripple of v(vdd) and its rising crossings of the corner's
       vdd

The script refuses a run whose supply does not carry the bench's ripple
(50 mVpp within 10 percent, and one rising crossing a microsecond within
1 percent), so a deck that lost its ripple cannot pass the ripple rows
(tests/test_measure_ripple.py).

Offset
~~~~~~

benches/offset.sp holds ref at vdd/2 and sweeps ask in DC from 20 mV below to
20 mV above it in steps of 0.1 mV. offset_mv is the step at which the
comparator output crosses vdd/2, interpolated between steps by ngspice's
meas. A positive offset means that ask must rise above ref to trip the
comparator, which acts as a larger vthr. The comparator has no hysteresis, so
a DC sweep is safe here, unlike on inverter A. signoff runs the bench over 40
mismatch samples at tt_0C_2v0 and tt_85C_2v8 for row offset_sigma. A sweep
that never crosses vdd/2 (an offset beyond 20 mV) fails its meas and voids
the run, which signoff counts as a failure.

Supply rejection
~~~~~~~~~~~~~~~~

benches/psrr.sp holds the comparator at its trip point with a servo. An
ideal amplifier of gain 1 adds to ask the difference between cmp, filtered
with a time constant of 1e9 s, and vdd/2, so the loop is closed at DC and
open at every test frequency. ref, the servo's own reference and the ibias
source do not move with the vdd source. Two AC runs put the stimulus on a
source in series with ask, and two more on the vdd source, and the deck
prints the gains at cmp and their difference in dB as psrr_27k_db and
psrr_1meg_db.

Figures on the schematic
------------------------

signoff runs every bench on the schematic at every locked corner, and the
offset bench over 40 mismatch samples at each of its two corners. The tables
are written by ``make figures`` from the values of that run. One tran run
took 2.2 s and one ripple run 15.8 s on one thread (ss_0C_2v8 and ss_0C_2v0),
against the shares of 30 s and 75 s that the plan gives them after
extraction.

.. include:: generated/corners.inc

The shortest hold is that of the 0 bit at the slow corner with 2.8 V, where
the hold node falls from vdd to the lower threshold of inverter A with the
least I1 and the largest C. The ripple bench held every corner's shortest bit
within 0.7 us of the tran bench (its hold_us is printed by the post script
and is not a row), and gave no bit error or extra transition at any corner.
The PSRR at 27 kHz is smallest at ss 85 C 2.0 V, where the differential gain
at 27 kHz is lowest (81.0 dB) and the supply gain highest (5.1 dB).

The stretch row psrr_1meg is missed at every corner (21.6 dB to 32.6 dB
against 40 dB). Above its second pole the comparator's differential gain falls
by about 30 dB a decade, to 35 dB to 43 dB at 1 MHz, while the gain from vdd
rises to 10 dB to 13 dB. Meeting the row would take about 18 dB more
differential gain at 1 MHz. The ripple rows, which put that ripple on the whole
cell, are met all the same, because switch M, the hold capacitor and the
hysteresis of inverter A filter what the comparator passes on.

Planted fault
-------------

tests/faults/weak_discharge_mirror.patch leaves a tenth of the width of I1
(each of its two fingers 0.505 um instead of 5.05 um) in the sizes file and in
the schematic, and ``make netlist`` rebuilds the netlist of the copy. The
``[[fault]]`` weak_discharge_mirror in signoff/ask_demodulator.toml was caught
by spec:bit_hold in the same run, with the shortest hold under 1000 us at all
twelve corners (0 us at six of them, 650.6 us at most, at ff_0C_2v0). The fall
latency rose to between 813 us and the whole bit, and the post script gave a
0 bit that never reaches its level a hold of 0 instead of voiding the run. The
rise got slightly faster (for example 50.98 us against 53.50 us at
ss_85C_2v0), because less charge leaves C in each carrier cycle.

Studies
-------

The studies run outside CI through ``signoff sim`` on the schematic, each
into its report in doc/reports, and each report names its run and seeds.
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
ripple benches at the six locked corners with 2.0 V at vthr of 15 mV less and
plus three sigma of the last ``make mc``, and at the corners that switch M is
sized for (sf and ss, 0 C and 85 C, 2.0 V, 120 nA, high res and cap) at plus
three sigma. In run "make offset-margin, 2026-12-23", with sigma 1.428 mV
(vthr 10.72 mV and 19.28 mV), every one of the 32 runs held bit_hold, with
no bit error and no extra transition.

.. list-table::
   :header-rows: 1
   :widths: 34 20 22 24

   * - Figure
     - Limit
     - Worst
     - At
   * - hold_us, tran and ripple
     - at least 1000 us
     - 1263.0 us
     - ss_0C_2v0, vthr 10.72 mV
   * - bit_errors, ripple
     - at most 0
     - 0
     - every run
   * - extra_transitions, tran and ripple
     - at most 0
     - 0
     - every run
   * - comparator low time a cycle, at the corners of M
     - hand window 10.29 us, less 1.5 us of recovery
     - 9.92 us least, 10.66 us greatest mean
     - ss_0C_2v0_high120, sf_85C_2v0_high120

At the corners of M the comparator is low for about the whole hand window,
so the recovery of 1.5 us that the charge budget takes off each window is not
lost on average, and the first 1 is held for 1408.7 us at least. The 0 bit is
the shortest everywhere, and the offset moves its hold by less than 4 us. The
time to a valid 1 is set beside a hand count of the comparison windows that
it takes to charge C to the upper threshold, with the simulated low time and
the current of M from the tables. The count must lie within 0.85 to 1.65
times the simulated time, and gave 0.93 to 1.52 (the count is a window late
at 85 C, where the node crosses just after the hand window closes). The
2.8 V corners and the corners of M at minus three sigma were not run.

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
ss_85C_2v8, with the four tt corners. In run "make prbs, 2026-12-23" the
shortest hold was 1146.69 us (ss_0C_2v8, a 0 after an isolated 1), with no
extra transition. The longest fall of each run lay within -0.6 to +1.8
percent of the hand fall of the sizing with a typical I1, against a band of
15 percent. The shortest hold of the pattern lay within 4.0 us of the tran
bench's at every corner, against a band of one carrier period (37.0 us),
which holds the generated deck and the pattern to the tran bench.

Crossings
~~~~~~~~~

``make crossings`` runs the tran and ripple benches at the crossings that the
locked corners leave out: sf and fs at 0 C 2.0 V with 120 nA and high cap, ss
with low passives and 120 nA, ff with high passives and 80 nA (both at 0 C and
85 C, 2.0 V and 2.8 V), and ff_0C_2v0 and ff_85C_2v0 with the carrier starting
at eight phases of one cycle. The figures are read from each run's own folder
at full precision. In run "make crossings, 2026-12-23" every gating figure
held at all 26 crossings: the shortest hold was 1149.1 us (ff 0 C 2.8 V with
high passives and 80 nA, on both benches), the largest supply current
3.889 uA (ss 85 C 2.8 V with low passives and 120 nA), and no run gave a bit
error or an extra transition. The shortest hold lies 0.04 percent under the
bit less the hand fall at its crossing (1149.5 us, band 5 percent), and the
largest current 4.9 percent under the hand sum of the branches (4.091 uA,
band 10 percent).
