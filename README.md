# receivercells

receivercells is a library of gdstk layout generators for the analog primitives of SKY130 thick-oxide front ends: differential pairs, ratioed current mirrors, MiM capacitor arrays and guard rings. Every device is nfet_g5v0d10v5, pfet_g5v0d10v5 or cap_mim_m3_1. The library is proved on the low-power ASK demodulator of "An ASK Demodulator in CMOS Technology", which is built from these primitives alone.

## Usage

On a fresh machine, two commands cover the work:

| Command | Action |
|---|---|
| `make signoff` | builds every layout and runs `signoff` on every configuration in signoff/ |
| `make test` | builds, runs pytest and signs off, then prints signoff/pending and the time of each stage |

Both make the virtual environment in .venv when it is missing or when pyproject.toml has changed. `make` alone builds the layouts into build/gds (the primitives, the comparator and the whole demodulator) and the netlists of the demodulator and of the comparator from their xschem schematics into build/netlist, and `make signoff-primitives` signs off one configuration. `make test` also writes the gm/ID tables, which the sizing tests read. CI runs `.ci/run`, which checks the tools and calls `make test`.

Other targets:

| Command | Action |
|---|---|
| `make gmid` | gm/ID tables of both thick-oxide devices at every corner and temperature, into build/gmid |
| `make sizes` | sizes the demodulator from the tables into design/ask_demodulator_sizes.toml and prints its design budget |
| `make netlist` | netlists schematic/ask_demodulator.sch and schematic/comparator.sch with xschem into build/netlist/ask_demodulator.spice and build/netlist/comparator.spice |
| `make crossings` | runs the tran and ripple benches at the crossings of the operating ranges, and at eight phases of the carrier at the ff 2.0 V corners and at ss_0C_2v0, ss_85C_2v0, ss_0C_2v8 and sf_0C_2v0, outside CI, into doc/reports/crossings.rst |
| `make mc RUNS=200 SEED=n` | runs the offset bench over RUNS mismatch samples of seed n at the offset row's corners, into doc/reports/mc.rst and design/offset_sigma.toml |
| `make offset-margin` | runs tran and ripple with vthr moved by three sigma of the last `make mc`, into doc/reports/offset_margin.rst |
| `make i1-mismatch` | runs tran with mismatch at the corners of the slowest fall, into doc/reports/i1_mismatch.rst |
| `make prbs` | runs a 32-bit pseudo-random pattern, into doc/reports/prbs.rst |
| `make weak-mirror` | measures the current of I1 cut as the planted fault weak_discharge_mirror cuts it against the full I1 at every locked corner, into doc/reports/weak_mirror.rst |
| `make rc` | extracts the demodulator's signal nets with their wire resistance (extraction/ask_demodulator_rc.tcl, vdd and vss without) into build/rc and runs every bench on that netlist at every locked corner, then one bit of tran on signoff's own RC extraction, supplies included, and with parasitics "c" at tt_0C_2v0 and ss_85C_2v0, all outside CI; it prints the figures into build/rc |
| `make schematic-run` | runs every bench of the demodulator's configuration on the schematic at every locked corner, into build/schematic_run |
| `make figures RUN="..." SCHEMATIC_RUN="..."` | writes the table of every row at every corner from the last sign-off of the demodulator into doc/generated/corners.inc, and with SCHEMATIC_RUN each row's worst figure of `make schematic-run` beside its worst after extraction |
| `make ring-check` | proves the guard ring of every ring cell and of the comparator, alone and inside the demodulator, closed, contacted and tied to its supply and no other port (RC extraction cannot see an open ring) |
| `make pictures` | renders every cell with KLayout into doc/pictures, whose PNGs are committed |

The studies run outside CI through `signoff sim`, and each takes `CORES=n` to leave the rest of the machine free. `make crossings`, `make offset-margin` and `make prbs` simulate the demodulator extracted from its layout with parasitics "c", as its sign-off does; `make mc`, `make i1-mismatch` and `make weak-mirror` simulate the schematic.

## Sign-off

`signoff` is the project's sign-off tool. It must be on PATH and is not part of this repository. A design is signed off only when the last line of its run is SIGNOFF PASS. SIGNOFF OPEN means that every failure is listed in signoff/pending, the list of open items, which CI prints on every run. FAIL and ERROR fail CI.

## Folders

| Folder | Contents |
|---|---|
| receivercells/ | layout generators, the library of cells (the layouts of the comparator and of the demodulator in receivercells/cells), gm/ID tables, hand method and sizing, bench measurements, the ring check and the netlist check, the studies, the table of figures and the picture renderer |
| cells/ | hand-written SPICE netlists of the primitives |
| extraction/ | the Magic script of the RC extraction of the demodulator's signal nets, for `make rc` |
| schematic/ | xschem schematics and symbols of the comparator and the demodulator, and the xschemrc |
| design/ | the demodulator's sizes, generated by `make sizes`, and the offset sigma of the last `make mc` |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configurations, limits and the pending list, and in signoff/studies the configurations of the studies |
| tests/ | pytest, with own inputs in tests/cases, files written by signoff in tests/fixtures and planted faults in tests/faults |
| doc/ | reference manual of the primitives, gm/ID notes, the demodulator and the design review, with pictures of every cell in doc/pictures, tables generated by `make sizes` and `make figures` in doc/generated and study reports in doc/reports |

## Requirements

gdstk, klayout (the Python module, for the ring check and the pictures) and numpy come from PyPI and are installed into .venv with pytest. klayout is pinned to 0.30.14, because a test compares the committed pictures pixel by pixel with the cells as drawn now. The EDA tools are taken from the machine (magic, netgen, ngspice, klayout, xschem), and the kit is sky130A under $PDK_ROOT.
