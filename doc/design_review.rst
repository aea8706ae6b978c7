Design review
=============

The plan of the library and of the ASK demodulator was reviewed once, before
design work started. The table below lists each fault found, the fix made in
the plan and what in this repository covers the fault now. Where the cover is
not built yet, the row of signoff/pending that stands for it is named. Rows 10
and 11 come from a second pass over the plan, made by reading alone with
nothing simulated. Both faults hold for the plan as written, and neither fix is
built yet.

No row of the table concerns the guard rings, but one planted fault does.
RC extraction cannot see a missing ring segment, so the fault
cut_ring_segment (tests/faults/cut_ring_segment.patch), which drops the left
side of every ring loop, is judged by the ring check. ``make
ring-check-built`` caught it by printing "no closed tap loop encloses the 18
gates" in run "signoff run signoff/primitives.toml --only faults,
2026-12-23".

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 3 30 13 27 27

   * - #
     - Fault and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Switch M is sized at VDDmax (equation 6 of "An ASK Demodulator in CMOS
       Technology"). At 2.0 V its overdrive drops from about 1.74 V to 0.94 V,
       and M adds 1.9 to 2.8 pC per carrier cycle while I1 removes 2.96 to
       4.44 pC. The hold node never rises and both 1 bits are lost at every
       2.0 V corner.
     - blocks bit_hold and ripple_bit_errors at six corners
     - Equations 4 and 5 are evaluated at VDDmin with the upper threshold of
       inverter A as the target, at sf 0 C with 120 nA and t_open at a
       +3 sigma design offset. The VDDmax form is kept only to reproduce the
       paper's printed values. A current-limited charge path is the recorded
       alternative.
     - In part. receivercells/gmid/hand.py holds the VDDmin form beside the
       paper's: tests/test_hand.py::test_net_charge_both_forms and
       ::test_review_switch_current (0.72 uA at an 8.5 us window for
       11.15 pF, 1.2 V and 120 nA) and ::test_comparison_windows. Its use on
       the committed sizes at every corner waits for the sizing (pending row
       ``receivercells:gmid:sizing``), and the runs for
       ``ask_demodulator:spec:*`` (bit_hold, ripple_bit_errors).
   * - 2
     - The hysteresis of inverter A is not set against the droop of the hold
       node between carrier peaks. At ff 2.0 V with 120 nA the node drops
       0.33 V to 0.45 V between pulses, so a Schmitt inverter with 0.3 V of
       hysteresis trips on a peak and releases on the next trough.
     - blocks ripple_extra_transitions at ff 2.0 V
     - Hysteresis of at least I1max (T - t_open,min)/Cmin + 50 mV (about
       0.5 V), with VTH- under the trough and VTH+ under the peak of the hold
       node in the 1 state at ff 85 C 2.0 V. C may go up to 15 pF to lower the
       droop.
     - In part. ``hysteresis_budget`` and ``droop`` in
       receivercells/gmid/hand.py, with tests/test_hand.py::test_hysteresis_budget
       and ::test_review_droop. The budget on the committed sizes waits for
       ``receivercells:gmid:sizing``, and the runs for
       ``ask_demodulator:spec:*`` (ripple_extra_transitions) and
       ``receivercells:study:crossings``.
   * - 3
     - CI time. Thirty-six long transients at a cap of 3 minutes each need
       108 thread-minutes, which is 54 minutes on two cores before Monte
       Carlo, extraction and the planted faults.
     - blocks sign-off (CI time-out)
     - A budget per bench in single-thread seconds (tran 30 s, ripple 75 s,
       offset 5 s, psrr 10 s). Benches start from the DC operating point,
       Monte Carlo runs at two typical corners and the MiM capacitor is drawn
       as few large units.
     - ``make test`` and .ci/run print the time of each stage. The budget per
       bench applies once the demodulator benches exist
       (``ask_demodulator:spec:*``). With 21 primitive cells, four
       benches and five planted faults, the sign-off stage of both
       configurations took 51 s and the whole of .ci/run 91 s on 8 cores
       (clean clone, 2026-12-23).
   * - 4
     - The worst corners are sf and fs, not ss. At 0 C the NMOS VGS is
       0.938 V at fs against 0.907 V at ss, and the PMOS VSG is 1.101 V at sf
       against 1.058 V at ss. Sized at ss, the tail keeps only 77 mV at fs 0 C
       2.0 V and M loses another 9 percent at sf.
     - degrades a margin
     - The gm/ID tables include sf and fs. The pair and the tail are sized at
       fs 0 C, the PMOS devices and M at sf 0 C. The crossings run sf_0C_2v0
       and fs_0C_2v0 with 120 nA and high cap.
     - In part. The gm/ID tables hold sf and fs at 0, 27 and 85 C
       (``make gmid``, doc/gmid.rst). From them, at gm/ID = 20, L = 2 um and
       VSB = 0.1 V, the nfet needs 0.930 V at fs 0 C against 0.897 V at ss
       0 C, and at gm/ID = 12 and L = 8 um the pfet needs 1.278 V at sf 0 C
       against 1.238 V at ss 0 C, which bears the fault out. The lookup is
       held to an operating point by
       tests/test_gmid_lookup.py::test_lookup_matches_an_operating_point, and
       the worst-corner pickers by tests/test_hand.py::test_picker_worst_first
       and ::test_picker_worst_last. The sizing at those corners waits for
       ``receivercells:gmid:sizing``, the crossings for
       ``receivercells:study:crossings``.
   * - 5
     - An interdigitated pair of single fingers (ABBA in one row with shared
       sources) gives device A two drain strips and device B one, a drain
       imbalance of 67 percent against the 5 percent limit.
     - blocks pair_drain_imbalance
     - Each letter is a two-finger unit (source, drain, source).
     - Covered. receivercells/primitives/pair.py draws every letter as a
       two-finger unit through ``row_nets`` in
       receivercells/primitives/device.py.
       tests/test_pair.py::test_drain_strips_match counts the drain strips of
       both devices of every pair and sums their perimeter and area from the
       drawn geometry. The pair bench (benches/pair.sp with
       receivercells/measure/pair.py) is judged by spec row
       pair_drain_imbalance, worst 0.0743 percent at ff_0C_2v8 against 5
       percent in run "signoff run signoff/primitives.toml, 2026-12-23". The
       planted fault tests/faults/single_finger_abba.patch (``[[fault]]``
       single_finger_abba in signoff/primitives.toml) was caught by
       spec:pair_drain_imbalance at 59.9 percent (ss_0C_2v0) in run "signoff
       run signoff/primitives.toml --only faults, 2026-12-23".
   * - 6
     - Offset margin. At the 4 mV limit a +3 sigma part sees 3 mV of
       overdrive for 5.3 us a cycle and never detects a 1, and a -3 sigma part
       sits 3 mV from tripping through every 0. No function bench carries an
       offset.
     - degrades a margin (yield)
     - A design target of 2.5 mV sigma. vthr is a deck parameter, and
       ``make offset-margin`` runs tran and ripple at 15 mV plus and minus
       three measured sigma at the 2.0 V corners, with the result in the
       datasheet.
     - Not built yet. Pending row ``receivercells:study:offset_margin``.
   * - 7
     - Two locked primitive rows could not fail. A mirror ratio measured at
       equal drain voltages is exact, and the MiM value was compared with the
       value the model computes from the same drawn size.
     - minor (vacuous checks)
     - The mirror row holds the output drain at vdd/2 (limit 2 percent, and a
       unit L of 1 um read 4.9 percent at tt with the output at 1.4 V). The
       capacitor row compares the extracted value with the requested one.
     - Covered. The mirror bench (benches/mirror.sp with
       receivercells/measure/mirror.py) holds each output at vdd/2, and spec
       row mirror_ratio_error reads 1.586 percent worst (ss_85C_2v8) against
       2 percent. The capacitor bench (benches/capacitor.sp with
       receivercells/measure/capacitor.py) compares each extracted array with
       the value requested in receivercells/library.py, and spec row
       capacitor_value_error reads 0.612 percent worst against 2 percent.
       Both figures are from run "signoff run signoff/primitives.toml,
       2026-12-23". The planted fault tests/faults/short_mirror_unit.patch
       (``[[fault]]`` short_mirror_unit, unit L cut from 8 um to 1 um in the
       sizes and netlists) was caught by spec:mirror_ratio_error at 8.47
       percent (ff_85C_2v8). The planted fault
       tests/faults/short_mim_unit.patch (``[[fault]]`` short_mim_unit, every
       unit 5 percent short in y, with the netlists following) was caught by
       spec:capacitor_value_error at 4.48 percent. Both catches are from run
       "signoff run signoff/primitives.toml --only faults, 2026-12-23".
   * - 8
     - The weak-mirror fault could not be planted. With I1 one unit of the
       shared mirror, no edit weakens I1 alone, and a unit L ten times longer
       leaves the model bins, so ngspice stops and signoff counts a crash
       instead of a catch.
     - minor
     - I1 has its own entry in the sizes file with W of 4.2 um or more, and
       the patch divides that W by ten. The fault must raise fall_latency
       above 464 us and leave rise_latency unchanged.
     - Not built yet. Pending row
       ``receivercells:fault:weak_discharge_mirror``.
   * - 9
     - The supply current at ff was taken as 1.2 times nominal. That leaves
       out the charging of the 50 pF load and of C, and the ratio error of the
       sink, whose drain sits about 2 V above its diode.
     - minor
     - A budget of about 4.35 uA at ff, and a sink unit L of 4 um or more.
     - Not built yet. Pending row ``ask_demodulator:spec:*``
       (supply_current).
   * - 10
     - No run joins a +3 sigma comparator offset with a slow PMOS switch M and
       120 nA, which is the very case M is sized for. If the comparator
       takes 1.5 us to recover, the 1 is held for less than the 1000 us of
       bit_hold (see below).
     - blocks bit_hold at the corner M is sized for
     - ``make offset-margin`` also runs at sf and ss, 2.0 V, 0 C and 85 C,
       120 nA and high cap, with the simulated low time of the comparator as
       t_open, and is held to the bit_hold limit.
     - Not built yet. Pending row
       ``receivercells:study:offset_margin_weak_switch``.
   * - 11
     - Mismatch of the I1 mirror is in no budget and no run, although it sets
       the fall time. A part with I1 2 sigma low holds the 0 for less than the
       1000 us of bit_hold (see below).
     - blocks bit_hold (yield)
     - Three sigma of I1 mirror error goes into the fall, charge and
       hysteresis budgets. A long-form mismatch run of tran at ss, 2.8 V is
       held to bit_hold.
     - Not built yet. Pending row ``receivercells:study:i1_mismatch``.

Hand figures of rows 10 and 11
------------------------------

The figures of rows 10 and 11 are hand calculations. Both use a carrier cycle
T of 37.04 us (27 kHz) and a high-cap MiM value 11.5 percent above nominal.

For row 10, C is 10 pF (11.15 pF at high cap), the upper threshold of
inverter A is 1.2 V, I1 is 120 nA and vdd is 2.0 V. I1 removes
I1 T = 4.44 pC per carrier cycle, and the sizing rule asks M for a net gain of
C VTH+/8 = 1.67 pC per cycle. With ref 15 mV above the DC level, the 30 mVp
carrier exceeds the reference for 120 of 360 degrees, a window of 12.3 us. A
+3 sigma offset of 7.5 mV moves the crossing to 22.5 mV, which the sine
exceeds for 82.8 degrees, so the window narrows to 8.5 us. If the comparator
takes 1.5 us of that window to recover at 7.5 mV of overdrive, only about
0.6 pC is left per cycle. From a discharged node the upper threshold then
needs 1.2 V x 11.15 pF = 13.4 pC, about 22 cycles (830 us), so the 1 is held
for about 630 us of its 1464 us bit.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity, row 10
     - No offset
     - +3 sigma offset and 1.5 us recovery
   * - comparison window per cycle
     - 12.3 us
     - 8.5 us, 7.0 us left after recovery
   * - net charge on C per cycle
     - 1.67 pC
     - about 0.6 pC
   * - cycles to reach 1.2 V
     - 8
     - about 22
   * - time at a valid 1 within the bit
     - above 1000 us
     - about 630 us

For row 11, the corner is ss, 2.8 V, 80 nA and high cap, with C = 15 pF
(16.7 pF) and a lower threshold of 0.7 V. The fall takes
2.1 V x 16.7 pF / 80 nA = 438 us, inside the budget of 464 us. The I1 device
of 4.2 um by 4 um has a threshold mismatch of 2.4 mV sigma, about 5 percent of
I1 at a gm/ID near 20. A part 2 sigma low falls in about 486 us and holds the
0 for about 978 us. The mismatch coefficient of 10 mV um behind the 2.4 mV is
an assumption of the second pass, not a figure of this kit.
