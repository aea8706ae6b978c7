"""The primitive cells at the sizes the demodulator uses."""

from functools import partial

from .primitives.device import unit_device
from .primitives.pair import pair

# sizes are per finger, in um
PAIRS = {
    "small": dict(kind="pfet", width=2.0, length=2.0, units=4),
    "medium": dict(kind="nfet", width=4.0, length=2.0, units=4),
    "large": dict(kind="nfet", width=8.0, length=4.0, units=4),
}

CELLS = {}
for style in ("interdigitated", "centroid"):
    for size, values in PAIRS.items():
        name = f"pair_{style}_{size}"
        CELLS[name] = partial(pair, name, style=style, **values)

# the unit device at the ends of its size range, for drc and lvs of the base generator
CELLS["unit_nfet_minimum"] = partial(unit_device, "unit_nfet_minimum", "nfet", 0.42, 0.5, 2)
CELLS["unit_pfet_longest"] = partial(unit_device, "unit_pfet_longest", "pfet", 0.42, 20.0, 4)
