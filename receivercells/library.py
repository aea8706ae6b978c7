"""The library's cells: the primitives at the sizes the demodulator uses, and the demodulator's own cells."""

from functools import partial

from .cells.ask_demodulator import ask_demodulator
from .cells.comparator import comparator
from .primitives.capacitor import capacitor
from .primitives.device import unit_device, widest_finger
from .primitives.mirror import mirror
from .primitives.pair import pair

# sizes are per finger, in um
PAIRS = {
    "small": dict(kind="pfet", width=2.0, length=2.0, units=4),
    "medium": dict(kind="nfet", width=4.0, length=2.0, units=4),
    "large": dict(kind="nfet", width=8.0, length=4.0, units=4),
}

# unit of two fingers, per finger in um, and the output ratio
MIRRORS = {
    "small": dict(kind="nfet", width=2.1, length=8.0, ratio=1),
    "medium": dict(kind="nfet", width=2.1, length=8.0, ratio=6),
    "large": dict(kind="nfet", width=2.1, length=8.0, ratio=20),
    "load": dict(kind="pfet", width=2.1, length=10.0, ratio=1),
}

CELLS = {}
for style in ("interdigitated", "centroid"):
    for size, values in PAIRS.items():
        name = f"pair_{style}_{size}"
        CELLS[name] = partial(pair, name, style=style, **values)

for size, values in MIRRORS.items():
    name = f"mirror_{size}"
    CELLS[name] = partial(mirror, name, **values)

# requested values in pF, huge and ragged for the near-square arrays, ragged with a short top row
CAPACITORS = {"small": 1.0, "medium": 5.0, "large": 10.0, "huge": 100.0, "ragged": 25.0}

for size, value in CAPACITORS.items():
    name = f"capacitor_{size}"
    CELLS[name] = partial(capacitor, name, value)

# rings in place of the body strips of an interdigitated pair of each size, NMOS in a p-tap
# ring, PMOS in an n-tap ring in n-well
RINGS = {"ptap": "nfet", "nwell": "pfet"}

for kind, device in RINGS.items():
    for size, values in PAIRS.items():
        name = f"ring_{kind}_{size}"
        CELLS[name] = partial(pair, name, style="interdigitated", body="ring",
                              **dict(values, kind=device))

    # the widest finger that the ring keeps within the latch-up distance, in a row long enough
    # that the ring's ends do not reach its middle
    name = f"ring_{kind}_widest"
    CELLS[name] = partial(pair, name, device, widest_finger(1, "ring"), 1.0, 12, "interdigitated",
                          body="ring")

# the unit device at the ends of its size range, for drc and lvs of the base generator
CELLS["unit_nfet_minimum"] = partial(unit_device, "unit_nfet_minimum", "nfet", 0.42, 0.5, 2)
CELLS["unit_pfet_longest"] = partial(unit_device, "unit_pfet_longest", "pfet", 0.42, 20.0, 4)

# sizes of an odd number of grid steps, whose halves fall between grid points
CELLS["unit_odd_grid"] = partial(unit_device, "unit_odd_grid", "nfet", 1.455, 1.705, 4)
CELLS["pair_interdigitated_odd_grid"] = partial(
    pair, "pair_interdigitated_odd_grid", "nfet", 1.455, 1.705, 2, "interdigitated")
CELLS["pair_centroid_odd_grid"] = partial(
    pair, "pair_centroid_odd_grid", "pfet", 1.455, 1.705, 4, "centroid")
CELLS["mirror_odd_grid"] = partial(mirror, "mirror_odd_grid", "nfet", 1.455, 4.005, 4)
CELLS["ring_ptap_odd_grid"] = partial(
    pair, "ring_ptap_odd_grid", "nfet", 1.455, 1.705, 2, "interdigitated", body="ring")

# cells of the demodulator, sized by design/ask_demodulator_sizes.toml
CELLS["comparator"] = partial(comparator, "comparator")
CELLS["ask_demodulator"] = partial(ask_demodulator, "ask_demodulator")
