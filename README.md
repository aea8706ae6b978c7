# receivercells

receivercells is a library of gdstk layout generators for the analog primitives of SKY130 thick-oxide front ends: differential pairs, ratioed current mirrors, MiM capacitor arrays and guard rings. Every device is nfet_g5v0d10v5, pfet_g5v0d10v5 or cap_mim_m3_1. The library is proved on the low-power ASK demodulator of "An ASK Demodulator in CMOS Technology", which is built from these primitives alone.

## Usage

On a fresh machine, two commands cover the work:

| Command | Action |
|---|---|
| `make signoff` | builds every layout and runs `signoff` on every configuration in signoff/ |
| `make test` | builds, runs pytest and signs off, then prints signoff/pending and the time of each stage |

Both make the virtual environment in .venv when it is missing or when pyproject.toml has changed. `make` alone builds the layouts into build/gds, and `make signoff-primitives` signs off one configuration. CI runs `.ci/run`, which checks the tools and calls `make test`.

Other targets: `make ring-check` proves every guard ring closed, contacted and tied (RC extraction cannot see an open ring), `make gmid` writes the gm/ID tables of both thick-oxide devices at every corner and temperature into build/gmid, and `make pictures` renders every cell with KLayout into doc/pictures, whose PNGs are committed.

## Sign-off

`signoff` is the project's sign-off tool. It must be on PATH and is not part of this repository. A design is signed off only when the last line of its run is SIGNOFF PASS. SIGNOFF OPEN means that every failure is listed in signoff/pending, the list of open items, which CI prints on every run. FAIL and ERROR fail CI.

## Folders

| Folder | Contents |
|---|---|
| receivercells/ | layout generators, the library of cells, gm/ID tables and hand method, bench measurements, the ring check and the picture renderer |
| cells/ | hand-written SPICE netlists of the primitives |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configurations, limits and the pending list |
| tests/ | pytest, with own inputs in tests/cases and planted faults in tests/faults |
| doc/ | reference manual of the primitives, gm/ID notes and design review, with pictures of every cell in doc/pictures |

## Requirements

gdstk, klayout (the Python module, for the ring check and the pictures) and numpy come from PyPI and are installed into .venv with pytest. klayout is pinned to 0.30.14, because a test compares the committed pictures pixel by pixel with the cells as drawn now. The EDA tools are taken from the machine (magic, netgen, ngspice, klayout, xschem), and the kit is sky130A under $PDK_ROOT.
