gm/ID sizing
============

The demodulator is sized with the gm/ID method of "An ASK Demodulator in CMOS
Technology" (section IV). Each device is placed by its gm/ID, which fixes its
gate voltage, its saturation voltage and its current per um of width, and the
width follows from the current. The method needs tables of both thick-oxide
devices over length, bias, process and temperature, and the hand equations of
the paper, which set the currents, the hold capacitor and the switch.

Tables
------

``make gmid`` runs receivercells/gmid/sweep.py, which sweeps one finger of
nfet_g5v0d10v5 and of pfet_g5v0d10v5 in ngspice and writes one table a
device, corner and temperature to build/gmid. The tables are build products and
are not committed. Each corner is composed as signoff composes the locked
corners (receivercells/corners.py): the transistor parameters of the corner
with the resistor and capacitor parameters and the rescap file of its
passives, because the kit's plain corner sections all carry typical passives.
ss takes high passives and ff low ones, as in the locked corners, and sf and fs
take high ones, as the crossings run them. The passives do not move a
transistor, but every simulation of the project loads the same files.
tests/test_corners.py holds the composed lines to those of a deck that signoff
wrote (tests/fixtures/signoff_corner_*.sp).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Axis
     - Values
   * - device
     - nfet_g5v0d10v5, pfet_g5v0d10v5 (PMOS in magnitudes: VSG, VSD, VBS)
   * - corner
     - tt, ss, ff, sf, fs
   * - temperature
     - 0 C, 27 C, 85 C
   * - L
     - 0.5, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 12, 16 and 20 um (the model bins end at 20 um)
   * - VGS
     - 0 V to 2.8 V in 25 mV steps
   * - VDS
     - 0.05 V to 0.2 V in 50 mV steps, then 0.3 V to 2.8 V in 0.1 V steps
   * - VSB
     - 0, 0.1, 0.25, 0.5, 1.0, 1.5, 2.0 and 2.8 V (the feedback devices of
       inverter A sit up to about 1.8 V above vss at 2.8 V)
   * - width
     - 5 um, one finger; currents and conductances are stored per um of width

Each table holds ID/W, gm/W, gds/W, the model's vdsat and vth, and a header
with the axes, the width, the library path and the ngspice version. Every
ngspice run has one thread and its own folder under build/gmid/runs, and the
runs are spread over the cores. A failed run fails the whole sweep, and no
table of that sweep is kept. The full sweep of 30 runs took 27 s on 8 cores
(each run 4 s to 5 s), in run "make gmid, 2026-12-23".

receivercells/gmid/lookup.py interpolates a table linearly in VGS, VDS and VSB
and in log L, with ID/W interpolated in log. It gives gm/ID, ID/W, gm/gds,
vdsat and vth against VGS, and the VGS, ID/W, gm/gds and VDS,sat at a given
gm/ID. A gm/ID is looked up on the falling branch of the curve that ends at
2.8 V. ``Table.point`` gives the same figures at one bias, interpolated in all
four axes, for the sizing's operating points. A point outside the table raises
``OutOfTable``, and a query that is
not a finite number (NaN, an infinity, a string or a bool) raises
``BadQuery`` with the name of the argument and its value (for example
``nfet_tt_27C.npz: L '2' is not a finite number``).

Figures for the sizing
----------------------

The figures below were read from the tables of run "make gmid, 2026-12-23"
at VDS (VSD) of 1.0 V, except the tail, which is read at 0.5 V.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 24

   * - Quantity
     - Corner
     - L (um)
     - VSB (V)
     - Value
   * - VGS of the nfet at gm/ID = 20
     - fs, 0 C
     - 2
     - 0
     - 0.878 V, 61.5 nA/um
   * -
     - fs, 0 C
     - 2
     - 0.1
     - 0.930 V, 75.6 nA/um
   * -
     - fs, 0 C
     - 4
     - 0.1
     - 0.916 V, 32.1 nA/um
   * -
     - ss, 0 C
     - 2
     - 0.1
     - 0.897 V
   * - VSG of the pfet at gm/ID = 12
     - sf, 0 C
     - 8
     - 0
     - 1.278 V, 52.8 nA/um
   * -
     - ss, 0 C
     - 8
     - 0
     - 1.238 V
   * - VDS,sat of the nfet tail at gm/ID = 18
     - fs, 0 C
     - 8
     - 0
     - 72 mV (VGS 0.903 V)
   * -
     - tt, 27 C
     - 8
     - 0
     - 55 mV (VGS 0.753 V)

The NMOS gate voltage is highest at fs, not ss, and the PMOS source-gate
voltage is highest at sf, which is why the pair and the tail are sized at fs
0 C and the PMOS devices and the switch at sf 0 C. On the falling branch the
nfet's gm/ID reaches only about 20.4 at fs 0 C (L of 2 um) and about 18.3 at
tt 27 C (L of 4 um), so a budget that asks the input pair for a gm/ID of 20 or
more is met at the cold corners only, and the headroom of the pair must be
checked at the VGS of the gm/ID it actually reaches.

A lookup is held to a separate ngspice operating point of one device in
tests/test_gmid_lookup.py::test_lookup_matches_an_operating_point (gm/ID 15 of
the nfet and 12 of the pfet, within 2 percent on gm/ID and ID/W). The figures
at VSB = 0.1 V are read from the row at 0.1 V, so they are tabulated points in
VSB.

Hand method
-----------

receivercells/gmid/hand.py holds the equations of section IV of the paper and
the design form that replaces them where the review of the plan found them
unsafe. All quantities are in SI units, and every function rejects a
capacitance, current, period or voltage that is not a positive number, and a
comparison window outside the carrier period, naming the value.

.. list-table::
   :header-rows: 1
   :widths: 32 40 28

   * - Function
     - Relation
     - Paper's inputs give
   * - ``min_input_common_mode``
     - VGS,max(M1) + VDS,sat(M7)
     - 1.07 V (printed 1.07 V)
   * - ``supply_floor``
     - inequality (1): VDS,sat(M7) + VDS,sat(M1) + VSG,max(M3 or M5)
     -
   * - ``min_discharge_current``
     - equation (2): C VDDmax / 464 us
     - 60.3 nA (printed 60 nA)
   * - ``droop``
     - equation (3): I1 (T - t_open) / C
     - 0.335 V (printed 0.33 V)
   * - ``raise_step``
     - equation (4): VDDmax / (2 x 4) + dV_fall
     - 0.685 V (printed 0.68 V)
   * - ``paper_switch_current``
     - equation (5): C dV_raise / t_open + I1
     - 2058 nA (printed about 2050 nA)
   * - ``saturation_current``, ``aspect_ratio``
     - equation (6), read as mu Cox (W/L) (VDD - VT)^2 / (2 n)
     - not printed (mu Cox is not given)

The printed 0.33 V, 0.68 V and 2050 nA match the computed values only when
cut after their last printed digit, which is how tests/test_hand.py bounds
them. The paper sized the switch at VDDmax, where M has about three times the
current it has at 2.0 V. The design form therefore asks for a net charge per
carrier cycle, I_M t_open - I1 T, of at least C VTH+ / 8 at VDDmin, with the
upper threshold of inverter A as the target (``net_charge``,
``required_charge``, ``required_switch_current``), and a hysteresis of at least
I1,max (T - t_open,min) / C,min + 50 mV against the droop between carrier
peaks (``hysteresis_budget``). ``comparison_window`` gives t_open of a sine of
amplitude A against a threshold d above its mean, T (pi - 2 asin(d/A)) / (2
pi): 12.3 us for 30 mVp with the reference 15 mV up, and 8.5 us with 7.5 mV of
offset more. ``weakest_switch``, ``largest_droop``, ``longest_fall`` and
``smallest_headroom`` pick the worst corner of a mapping from corner to
value.

The sizing, which runs this method on the tables, and its budget are
described in the demodulator's reference (:doc:`ask_demodulator`).
