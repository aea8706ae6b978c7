Design review
=============

The plan of the library and of the ASK demodulator was reviewed once, before
design work started. The table below lists each fault found, the fix made in
the plan and what in this repository covers the fault now. Where the cover is
not built yet, the row of signoff/pending that stands for it is named. Rows 10
and 11 come from a second pass over the plan, made by reading alone with
nothing simulated. Both faults hold for the plan as written, and their fixes
are built in part. Rows 12 to 14 come from the review of the plan for the
block, made after the primitives were built.

RC extraction cannot see a missing ring segment, so the planted fault
cut_ring_segment (tests/faults/cut_ring_segment.patch), which drops the left
side of every ring loop, is judged by the ring check. ``make
ring-check-built`` caught it by printing "no closed tap loop encloses" in run
"signoff run signoff/primitives.toml, 2026-12-23".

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
     - Covered. receivercells/gmid/hand.py holds the VDDmin
       form beside the paper's (tests/test_hand.py::test_net_charge_both_forms,
       ::test_review_switch_current, ::test_comparison_windows). The sizing
       (receivercells/gmid/sizing.py) sizes M by that form at sf 0 C 2.0 V,
       120 nA and high cap, with a +3 sigma window less 1.5 us of recovery
       and I1 three sigma high: 1.96 pC a cycle against 1.769 pC, in run
       "make sizes, 2026-12-23". tests/test_sizing.py evaluates the charge on
       the committed sizes at every locked corner and crossing
       (::test_charge_hysteresis_and_headroom_at_every_corner) and just past
       its limit (::test_charge_just_past). The tran bench met bit_hold on the
       schematic at every locked corner, 1150.4 us at worst, in run "signoff
       run signoff/ask_demodulator.toml, 2026-12-23". The ripple bench
       (benches/ripple.sp) met ripple_bit_errors on the schematic at every
       locked corner in the same run. Both benches met both rows on the
       extracted netlist at every one of the 58 crossings in run "make
       crossings, 2026-12-23". On the netlist
       extracted from the whole layout both rows were met at every locked
       corner, bit_hold with 1142.6 us at worst (ss_0C_2v8), in run
       "signoff run
       signoff/ask_demodulator.toml on the layout, 2026-12-23".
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
       receivercells/gmid/hand.py (tests/test_hand.py::test_hysteresis_budget,
       ::test_review_droop). On the committed sizes inverter A has 0.767 V of
       hysteresis at ff 85 C 2.0 V against a budget of 0.486 V, and its
       thresholds lie 0.30 V under the peak and 0.63 V under the trough of the
       hold node, in run "make sizes, 2026-12-23" (tests/test_sizing.py, at
       every locked corner and crossing and just past each limit). The hand
       thresholds are held to a slow ramp of inverter A in ngspice by
       tests/test_sizing_simulation.py::test_schmitt_thresholds_match_a_slow_ramp.
       The ripple bench gave no extra transition on the schematic at any
       locked corner in run "signoff run signoff/ask_demodulator.toml,
       2026-12-23", nor on the extracted netlist at any of the 58 crossings,
       the eight phases at ff 2.0 V included, in run "make crossings,
       2026-12-23". On the netlist extracted from the whole
       layout the row was met at every locked corner in run
       "signoff run
       signoff/ask_demodulator.toml on the layout, 2026-12-23".
   * - 3
     - CI time. Thirty-six long transients at a cap of 3 minutes each need
       108 thread-minutes, which is 54 minutes on two cores before Monte
       Carlo, extraction and the planted faults.
     - blocks sign-off (CI time-out)
     - A budget per bench in single-thread seconds (tran 30 s, ripple 75 s,
       offset 5 s, psrr 10 s). Benches start from the DC operating point,
       Monte Carlo runs at two typical corners and the MiM capacitor is drawn
       as few large units.
     - In part. ``make test`` and .ci/run print the time of each stage.
       Every bench starts from the DC operating point. On the schematic, on
       one thread, one tran run took 2.2 s (ss_0C_2v8), one ripple run
       15.8 s (ss_0C_2v0), one offset run 1.7 s and one psrr run 0.9 s
       (tt_85C_2v8, each with signoff's own time), against shares of 30 s,
       75 s, 5 s and 10 s after extraction. Each bench's ``minutes`` was then
       about twice its share (tran 1, ripple 2.5, offset 0.2 and psrr 0.35),
       and row 14 sets them again from the extracted runs. On a clean
       clone of commit 4e744f1 with an empty HOME, pinned to two cores with
       taskset (2026-12-23), .ci/run took 413 s: venv 10 s, build 1 s,
       gm/ID tables 60 s, pytest 93 s, ring check 0 s and the sign-off of
       both configurations 249 s, of which the demodulator's 36 tran,
       ripple and psrr runs and 80 offset samples took 175 s. The extracted
       benches and their times are in row 14.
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
       and ::test_picker_worst_last. The sizing places the pair and the tail
       at fs 0 C (headroom 5.9 mV inside its limit of 955 mV) and the load
       and M at sf 0 C, in run "make sizes, 2026-12-23", and the headroom is
       held to a common-mode sweep in ngspice by
       tests/test_sizing_simulation.py::test_headroom_matches_a_common_mode_sweep.
       The crossings sf_0C_2v0 and fs_0C_2v0 with 120 nA and high cap held
       1331.3 us and 1336.0 us on the extracted netlist in run "make
       crossings, 2026-12-23".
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
       pair_drain_imbalance, worst 0.1148 percent
       (pair_interdigitated_odd_grid at ff_0C_2v8) against 5 percent in run
       "signoff run signoff/primitives.toml, 2026-12-23". The planted fault
       tests/faults/single_finger_abba.patch (``[[fault]]``
       single_finger_abba in signoff/primitives.toml) was caught by
       spec:pair_drain_imbalance at 59.9 percent (ss_0C_2v0) in the same
       run.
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
     - Covered. The offset bench (benches/offset.sp) gave a sigma of
       1.505 mV at worst over the 40 samples of the sign-off on the schematic
       in run "signoff run signoff/ask_demodulator.toml, 2026-12-23", 1.462 mV
       on the netlist extracted from the whole layout in run "signoff run
       signoff/ask_demodulator.toml on the layout, 2026-12-23", and 1.428 mV
       over 200 samples on the schematic in run "make mc RUNS=200 SEED=1,
       2026-12-23". vthr is a parameter of the tran and ripple benches, and
       ``make offset-margin`` ran both on the extracted netlist at the six
       locked 2.0 V corners at vthr of 10.72 mV and 19.28 mV (15 mV less and
       plus three measured sigma) in run "make offset-margin, 2026-12-23".
       Every bit was held for 1256.1 us at least, with no bit error and no
       extra or missing transition (doc/reports/offset_margin.rst).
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
       row mirror_ratio_error reads 1.723 percent worst (mirror_load at
       ss_85C_2v8) against 2 percent. The capacitor bench
       (benches/capacitor.sp with receivercells/measure/capacitor.py)
       compares each extracted array with the value requested in
       receivercells/library.py, and spec row capacitor_value_error reads
       0.612 percent worst against 2 percent. The planted fault
       tests/faults/short_mirror_unit.patch (``[[fault]]`` short_mirror_unit,
       unit L cut to 1 um in the sizes and netlists) was caught by
       spec:mirror_ratio_error at 9.06 percent (ff_85C_2v8). The planted
       fault tests/faults/short_mim_unit.patch (``[[fault]]`` short_mim_unit,
       every unit 5 percent short in y, with the netlists following) was
       caught by spec:capacitor_value_error at 4.61 percent (capacitor_huge). All figures and
       catches are from run "signoff run signoff/primitives.toml,
       2026-12-23".
   * - 8
     - The weak-mirror fault could not be planted. With I1 one unit of the
       shared mirror, no edit weakens I1 alone, and a unit L ten times longer
       leaves the model bins, so ngspice stops and signoff counts a crash
       instead of a catch.
     - minor
     - I1 has its own entry in the sizes file with W of 4.2 um or more, and
       the patch divides that W by ten. The fault must raise fall_latency
       above 464 us and leave rise_latency unchanged.
     - Covered, with the fix of row 13. I1 is the device mi1 of its own entry
       in design/ask_demodulator_sizes.toml, two fingers of 5.05 um. The
       planted fault is described in row 13.
   * - 9
     - The supply current at ff was taken as 1.2 times nominal. That leaves
       out the charging of the 50 pF load and of C, and the ratio error of the
       sink, whose drain sits about 2 V above its diode.
     - minor
     - A budget of about 4.35 uA at ff, and a sink unit L of 4 um or more.
     - Covered. The sink's unit L is 8 um and its ratio
       error with the drain at 2.8 V is 1.7 percent at worst (sf 0 C), and the
       hand sum of the branches, the charge of both loads and I1 three sigma
       high is 4.10 uA at ff 0 C 2.8 V, in run "make sizes, 2026-12-23". The
       tran bench read 3.897 uA at ff_85C_2v8, bit by bit, in run "signoff run
       signoff/ask_demodulator.toml, 2026-12-23", and the hand sum is held to
       the bench within 10 percent by
       tests/test_tran_bench.py::test_supply_current_matches_the_hand_sum. On
       the netlist extracted from the whole layout it read 3.903 uA there, in
       run "signoff run
       signoff/ask_demodulator.toml on the layout, 2026-12-23".
   * - 10
     - No run joins a +3 sigma comparator offset with a slow PMOS switch M and
       120 nA, which is the very case M is sized for. If the comparator
       takes 1.5 us to recover, the 1 is held for less than the 1000 us of
       bit_hold (see below).
     - blocks bit_hold at the corner M is sized for
     - ``make offset-margin`` also runs at sf and ss, 2.0 V, 0 C and 85 C,
       120 nA and high cap, with the simulated low time of the comparator as
       t_open, and is held to the bit_hold limit.
     - In part. M is sized for this case (row 1), and the recovery of 1.5 us
       in its budget covers the comparator: at tt 0 C 2.0 V the comparator
       stays low for 12.43 us a cycle against a window of 12.35 us
       (tests/test_tran_bench.py::test_comparator_low_time_lies_inside_the_hand_window).
       ``make offset-margin`` ran tran and ripple at sf and ss, 0 C and 85 C,
       2.0 V, 120 nA and high res and cap at vthr of 19.28 mV (plus three
       sigma of 1.428 mV) on the extracted netlist in run "make
       offset-margin, 2026-12-23". The comparator was low for 10.30 us to
       10.88 us a carrier cycle against a hand window of 10.29 us (10.62 us
       to 10.88 us on average at the four corners), so no part of the window
       was lost in a cycle, and the first 1 was held for 1407.7 us at least,
       with the 0 bit the shortest (1333.3 us). The failing case below assumed an offset of
       7.5 mV, 1.75 times the measured three sigma of 4.28 mV, and a recovery
       of 1.5 us that the simulation does not show.
   * - 11
     - Mismatch of the I1 mirror is in no budget and no run, although it sets
       the fall time. A part with I1 2 sigma low holds the 0 for less than the
       1000 us of bit_hold (see below).
     - blocks bit_hold (yield)
     - Three sigma of I1 mirror error goes into the fall, charge and
       hysteresis budgets. A long-form mismatch run of tran at ss, 2.8 V is
       held to bit_hold.
     - In part. Three sigma of I1 against the unit, from the kit's vth
       mismatch coefficient of 8.2 mV um and the unit's gm/ID, is in the
       fall, charge and hysteresis budgets of the sizing. With I1 of 10.1 um
       by 8 um, sigma is 1.96 percent at ss 85 C 2.8 V, and the fall takes
       337 us at worst (ss 0 C 2.8 V) against 464 us, in run "make sizes,
       2026-12-23". The sigma is held to 200 copies with mismatch in ngspice
       (1.97 percent) by
       tests/test_sizing_simulation.py::test_i1_sigma_matches_monte_carlo.
       ``make i1-mismatch`` ran tran at ss_0C_2v8 and ss_85C_2v8 with 40
       samples each and mismatch on every device in run "make i1-mismatch
       (--samples 40 --seed 1), 2026-12-23". Every sample held bit_hold, the
       least hold being 1125.77 us, and the sigma of the fall (7.84 us and
       5.87 us) lay within 6 percent of the hand estimate of I1 and the
       lower threshold of inverter A (doc/reports/i1_mismatch.rst).
   * - 12
     - A ring as the only body tie breaks Magic's latch-up rules LU.2 and
       LU.3 (diffusion within about 15 um of a contacted tap), which the
       kit's KLayout deck does not check. An input pair of 160 um a side drawn
       as 40 um fingers in one row puts the row's centre 21.6 um from the
       nearest ring contact.
     - blocks DRC of the comparator
     - The ring replaces a cell's own body strips only where it sits in their
       place, and every diffusion stays within the latch-up distance of a
       contacted tap of its own well. Wide or stacked rows keep their own
       strips.
     - Covered for the primitives and the comparator. With ``body="ring"`` the ring of a unit
       device, pair or mirror sits where its strips were, and ``guarded``
       keeps the strips of a cell built of several primitives.
       ``draw_body`` in receivercells/primitives/device.py refuses a finger
       beyond the latch-up distance of the taps above and below its rows
       (25.55 um for one row in a ring, 12.775 um for two), held by
       tests/test_pair.py::test_widest_finger_is_the_latch_up_limit and
       tests/test_device.py::test_unit_device_widest_finger, and a mirror is
       folded into no more rows than the distance allows. The signed-off
       cells ring_ptap_widest and ring_nwell_widest are pairs at the widest
       finger in a row long enough that the ends of the ring do not reach its
       middle, and passed Magic's full rules in run "signoff run
       signoff/primitives.toml, 2026-12-23". A probe of the same pair with
       the check switched off failed LU.2 and LU.3 at 25.7 um (see the
       primitives reference, Body). The comparator keeps the body strips of
       each of its blocks inside its p-tap ring and passed Magic's full rules
       in run "signoff run signoff/ask_demodulator.toml, 2026-12-23". In the
       same run its planted fault cut_comparator_ring, which deletes the left
       side of its ring, was caught by the ring check.
   * - 13
     - The weak-mirror fault can fail to build. I1 as two fingers of 2.1 um
       divided by ten gives fingers of 0.21 um, under the kit's 0.42 um, so
       the faulted copy is refused and signoff counts no catch. Its "rise
       latency unchanged" was also false: with a tenth of I1 more charge is
       left on C in each cycle, and at ss 2.8 V 80 nA the fall takes longer
       than a bit, so the latencies of bits 2 and 3 do not exist.
     - minor (the faults check fails until mended)
     - A tenth of I1's output W is left with fingers of 4.2 um or more cut
       to a tenth. The fault must fail spec:bit_hold, and tran prints
       hold_us = 0 for a bit that never reaches its level instead of voiding
       the run.
     - Covered. mi1 has two fingers of 5.05 um, and
       tests/faults/weak_discharge_mirror.patch cuts them to 0.505 um in the
       sizes file and in the schematic (tests/test_sizing.py::test_i1_has_its_own_entry_and_a_tenth_still_builds).
       The ``[[fault]]`` weak_discharge_mirror was caught by spec:bit_hold at
       every corner (0 us at six corners, 650.6 us at most) in run "signoff
       run signoff/ask_demodulator.toml, 2026-12-23", with the fall latency
       at 813 us or more and the rise slightly faster. The post script's
       handling of a bit that never reaches its level is held by
       tests/test_measure_tran.py::test_weak_discharge. The patch's first
       lines give the faulted current as measured at every corner (repair D2
       below). Since the layout takes its sizes from the same file, the fault
       narrows mi1 in the layout too, and on the extracted netlist it was
       caught by spec:bit_hold at every corner (0 us at six corners, 635.8 us
       at most, at ff_0C_2v0) in run "signoff run
       signoff/ask_demodulator.toml on the layout, 2026-12-23".

   * - 14
     - The tran and ripple budgets imply different slowdowns after
       extraction (5 to 7.5 times for tran, 3.75 for ripple, against 4 s to
       6 s and 20 s on the schematic). If tran really takes its 30 s, the
       extracted ripple takes 120 s to 420 s and passes its cap of about
       150 s at every corner. The serial 15 minutes of DRC, LVS, extraction,
       build and pytest also make the two-core total about 35 minutes, not 30.
     - degrades a margin (ripple rows time out)
     - Both benches' caps and the CI table are set again from timed
       extracted tran and ripple runs on the first whole layout, with the
       serial part counted in full.
     - Covered. On the first whole layout, before it was tuned, signoff's
       "rc" netlist (41313 resistors, most of them on the supply meshes)
       took about 8 minutes for 1.53 ms of the 4.39 ms of one tran run at
       tt_0C_2v0 and 499 s for 7 us of one ripple run (``signoff sim``, one
       thread, 2026-12-23), so the whole cell is signed off with "c" and
       the pending row ``receivercells:parasitics:ask_demodulator`` stands
       open with ``make rc`` in its place (see Wire resistance in the
       demodulator's reference). With "c" the runs were timed in CI on a
       clean clone of commit 822edfe with an empty HOME, pinned to two cores
       with taskset (2026-12-23): one tran run took 6.8 s to 19.8 s and one
       ripple run 88.0 s to 97.5 s, 4 to 5 times the schematic's, and
       ``minutes`` is set to about twice the longest (tran 0.7, ripple 3.5,
       and comparator_psrr 0.5 after a run of 14.5 s in the CI run of commit
       834c529).
       The whole .ci/run took 1232 s, 20.5 minutes, with the serial part
       counted in full (table below).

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

CI time after extraction
------------------------

The table below is the plan's CI table set again from the run that covers
row 14: .ci/run on a clean clone of commit 822edfe with an empty HOME, pinned
to two cores with taskset, on 2026-12-23. signoff ran two simulations at a
time, one on each core, so each run's time is that of one thread, read from
the times of its files. The stage times are wall times on the two cores.

.. list-table::
   :header-rows: 1
   :widths: 40 10 25 25

   * - Runs, extracted with parasitics "c" unless named
     - Count
     - Each, one thread
     - Sum, one thread
   * - tran
     - 12
     - 6.8 s to 19.8 s
     - 112 s
   * - ripple
     - 12
     - 88.0 s to 97.5 s
     - 1111 s
   * - weak_discharge_mirror fault, tran again
     - 12
     - 14.2 s to 17.6 s
     - 181 s
   * - psrr
     - 12
     - 0.3 s to 0.9 s
     - 5 s
   * - offset, 40 samples at two corners
     - 80
     - 0.3 s to 0.6 s
     - 36 s
   * - comparator_psrr, comparator extracted with "rc"
     - 12
     - 1.9 s to 12.0 s
     - 101 s
   * - comparator_offset, 40 samples at two corners, with "rc"
     - 80
     - 1.6 s to 5.4 s
     - 289 s

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Stage, on two cores
     - Wall time
   * - virtual environment, build of every layout and netlist
     - 14 s
   * - gm/ID tables
     - 56 s
   * - pytest
     - 135 s
   * - ring check
     - 3 s
   * - both sign-offs: the primitives (drc 11 s, lvs 21 s, pex 30 s, spec
       36 s, faults 52 s) and the demodulator (drc 9 s, lvs 2 s, pex 18 s,
       spec 840 s, faults 95 s), some checks side by side
     - 1024 s
   * - all of .ci/run
     - 1232 s

The plan's estimate was 56 single-thread minutes, about 30 minutes on two
cores, and row 14 put the serial part at about 15 minutes. The run took
20.5 minutes: the simulations of the demodulator are 1835 single-thread
seconds, about 15 minutes on two cores, and everything else about 5
minutes.

Repairs of the primitives
-------------------------

The first review of the released primitives, made by drawing them at other
sizes and by reading, found eight faults outside the plan's review. Each was
mended in the generator or file that caused it, and no limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 3 35 32 30

   * - #
     - Fault
     - Repair
     - Covered by
   * - R1
     - A finger of an odd number of 5 nm steps put its gate contact and the
       jumpers of ``guarded`` 2.5 nm off the grid (x.1b in the kit's KLayout
       deck, 8 of 16 such cells).
     - Centred offsets are rounded down to the grid, and the drawing class
       refuses an off-grid vertex.
     - tests/test_grid.py, and five signed-off cells at such sizes
       (unit_odd_grid, pair_interdigitated_odd_grid, pair_centroid_odd_grid,
       mirror_odd_grid, ring_ptap_odd_grid)
   * - R2
     - The 1:1 mirrors put the reference 16.58 um from the output.
     - The reference lies on the centroid of the outputs at every ratio, with
       half-width units for an odd ratio.
     - tests/test_mirror.py::test_reference_on_the_output_centroid (ratios 1
       to 12, from the drawn gates)
   * - R3
     - mirror_large was 371 um by 7 um, with its gate on one li1 strip of
       356 um.
     - Mirrors fold into rows that share their source buses, at most 4 times
       as long as high, and the reference's drain bus ends at the reference.
     - tests/test_mirror.py::test_library_mirror_is_folded and
       ::test_reference_drain_bus_ends_at_the_reference (mirror_large is
       105.54 um by 27.17 um)
   * - R4
     - A ring was drawn outside the pair's own strips (+52 percent area on
       ring_nwell_small).
     - The ring replaces the strips, and row 12 above holds the latch-up
       distance.
     - tests/test_guard_ring.py::test_ring_is_the_only_body_tap, the ring
       check and DRC on every ring cell (ring_nwell_small is 3.8 percent over
       its bare pair)
   * - R5
     - The gm/ID lookup returned NaN for a NaN query and numpy's error for a
       string.
     - A query that is not a finite number raises ``BadQuery``.
     - tests/test_gmid_lookup.py::test_curve_rejects_garbled_query and
       ::test_table_rejects_garbled_query
   * - R6
     - No test held a negative offset in the comparison window, so
       asin(abs(offset)) passed.
     - Cases at -15 mV and just inside and past -A.
     - tests/test_hand.py::test_negative_offset_windows, which fails on that
       change
   * - R7
     - The README listed folders that were not there.
     - It lists the folders the repository holds.
     - the README, read against the tree
   * - R8
     - No picture of any primitive.
     - ``make pictures`` renders every cell into doc/pictures.
     - tests/test_pictures.py

Repairs of the demodulator's benches
------------------------------------

The schematic release of the demodulator was tried with new patterns,
amplitudes, carrier phases and supply ramps, and with mutants of its
measurement scripts. The circuit held every row. The faults below were in the
benches, in a planted fault's patch and in one generator. Each was mended
where it arose, and no limit was changed. The runs named are "signoff run
signoff/ask_demodulator.toml, 2026-12-23" and "make crossings, 2026-12-23".

.. list-table::
   :header-rows: 1
   :widths: 3 35 32 30

   * - #
     - Fault
     - Repair
     - Covered by
   * - D1
     - An output that never reached a 1 gave extra_transitions = 0 and
       fall_latency_us = 0, because the count of crossings was clipped at
       zero and a 0 bit that starts low passed at once.
     - Each change of the pattern expects one crossing in its own sense
       inside its own bit. Without it the change counts in
       missing_transitions and its latency reads the whole bit, and every
       other crossing counts as extra. Both post scripts print both counts,
       and three project rows (extra_transitions, missing_transitions,
       ripple_missing_transitions, at most 0) hold them in sign-off.
     - tests/test_measure_tran.py::test_no_one_at_all, ::test_last_one_never_comes
       and ::test_late_one, the same three in tests/test_measure_ripple.py,
       and the three rows, met on the schematic at all twelve corners
   * - D2
     - The weak-mirror patch said that C discharges ten times too slowly and
       that the 0 bit is never held. The cut device carries about 0.08 to
       0.13 of I1, and the 0 was held for 650.6 us at ff_0C_2v0.
     - ``make weak-mirror`` measures the ratio at every locked corner, and
       the patch's first lines give its range (0.0808 at ss_0C_2v0 to
       0.1295 at ff_0C_2v8), the slower discharge it gives, and the hold
       left (650.6 us at ff_0C_2v0).
     - tests/test_weak_mirror.py, which holds the range in the patch to the
       committed report, and the fault, caught by spec:bit_hold at every
       corner
   * - D3
     - C was netlisted with ``MF=6``, which the kit's cap_mim_m3_1 does not
       read, so its mismatch term saw one unit.
     - C is drawn with the symbol schematic/mim_cap.sym, which writes
       ``mult`` and ``m`` as the MOS symbols do, and the netlist check
       refuses a device of several units or fingers without ``mult``.
     - tests/test_schematic.py::test_capacitor_passes_its_units_to_the_mismatch_model
       and ::test_multiplier_without_mult_fails
   * - D4
     - The bit time, the pattern and the stop time were written separately
       in the decks and in the post scripts.
     - The decks set the bit time and the number of bits as parameters,
       stop after both, and print them into bits.txt. The post scripts read
       them there and the pattern from the gate, and refuse a run whose gate
       changes away from a bit edge.
     - tests/test_tran_bench.py::test_deck_of_another_bit_time and
       ::test_deck_whose_gate_disagrees, and
       tests/test_measure_tran.py::test_gate_edge_off_a_bit_edge
   * - D5
     - The carrier always started at phase 0, and eight phases ran only at
       the ff 2.0 V corners.
     - ``make crossings`` also runs eight phases at ss_0C_2v0, ss_85C_2v0,
       ss_0C_2v8 and sf_0C_2v0.
     - run "make crossings, 2026-12-23", on the extracted netlist: the
       worst rise latency was 81.42 us at ss_85C_2v0, phase 1.5708, against
       148.1 us for detect_latency
   * - D6
     - grid_shape stopped at two rows, so 100 pF came out as 2 by 28 units
       (864 um by 64 um). The error for a value under the smallest unit
       printed the same number twice ("0.0093 pF is under the smallest unit
       of 0.0093 pF").
     - Above eight units an array takes round(sqrt(count)) rows, and each
       column is strapped in met4 over the units of its half to the bus
       above or below. The smallest unit is printed with as many digits as
       it takes to lie above the request.
     - tests/test_capacitor.py (shapes and strapping of 1 to 120 units) and
       the cells capacitor_huge (100 pF, 7 by 8, 249.54 um by 218.215 um,
       aspect 1.14, 0.341 percent extracted) and capacitor_ragged (25 pF,
       14 units in 4 by 4), clean in DRC and LVS in run "signoff run
       signoff/primitives.toml, 2026-12-23"
   * - D7
     - The review had no section of its own here.
     - This section.
     - each row above names its test or run
   * - D8
     - The benches drive only a carrier gated within 1 us at each bit edge;
       every hold figure assumes it, and the Ports table did not say so.
     - The ask row states the condition.
     - the Ports table's ask row

