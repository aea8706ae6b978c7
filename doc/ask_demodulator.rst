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

Testbench
---------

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

Figures on the schematic
------------------------

The figures below are from run "signoff run signoff/ask_demodulator.toml,
2026-12-23", on the schematic at every locked corner. One tran run took
2.2 s on one thread (ss_0C_2v8).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - supply_current (uA)
     - bit_hold (us)
     - detect_latency (us)
   * - tt_0C_2v0
     - 3.207
     - 1325.3
     - 19.058
   * - tt_0C_2v8
     - 3.243
     - 1244.2
     - 15.861
   * - tt_85C_2v0
     - 3.223
     - 1328.0
     - 19.212
   * - tt_85C_2v8
     - 3.253
     - 1246.4
     - 17.069
   * - ss_0C_2v0
     - 2.569
     - 1264.0
     - 53.015
   * - ss_0C_2v8
     - 2.602
     - 1150.4
     - 18.372
   * - ss_85C_2v0
     - 2.581
     - 1270.3
     - 53.502
   * - ss_85C_2v8
     - 2.605
     - 1156.0
     - 19.345
   * - ff_0C_2v0
     - 3.848
     - 1363.5
     - 17.435
   * - ff_0C_2v8
     - 3.888
     - 1304.4
     - 13.715
   * - ff_85C_2v0
     - 3.864
     - 1364.9
     - 17.326
   * - ff_85C_2v8
     - 3.897
     - 1304.8
     - 14.590

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
   * - supply_current
     - at most 5 uA
     - 3.897 uA
     - ff_85C_2v8
     - 1.103 uA
   * - bit_hold
     - at least 1000 us
     - 1150.4 us
     - ss_0C_2v8
     - 150.4 us
   * - detect_latency (stretch)
     - at most 148.1 us
     - 53.502 us
     - ss_85C_2v0
     - 94.6 us

The shortest hold is that of the 0 bit at the slow corner with 2.8 V, where
the hold node falls from vdd to the lower threshold of inverter A with the
least I1 and the largest C. The ripple, offset and PSRR rows, the area and the
figures after extraction are not measured yet (signoff/pending).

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

Crossings
---------

``make crossings`` runs the tran bench on the schematic at the crossings that
the locked corners leave out: sf and fs at 0 C 2.0 V with 120 nA and high
cap, ss with low passives and 120 nA, ff with high passives and 80 nA (both at
0 C and 85 C, 2.0 V and 2.8 V), and ff_0C_2v0 and ff_85C_2v0 with the carrier
starting at eight phases of one cycle. It writes doc/reports/crossings.rst. In
run "make crossings, 2026-12-23" all 26 runs met bit_hold (shortest 1149.1 us
at ff 0 C 2.8 V with high passives and 80 nA) and supply_current (largest
3.889 uA at ss 85 C 2.8 V with low passives and 120 nA), with no extra
transition. The ripple bench is not run there yet.
