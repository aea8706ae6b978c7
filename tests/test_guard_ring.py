import gdstk
import pytest

from receivercells import layers
from receivercells.library import CELLS
from receivercells.primitives.guard_ring import guarded
from receivercells.primitives.mirror import mirror
from receivercells.primitives.pair import pair
from layout import Nets

RING_CELLS = sorted(name for name in CELLS if name.startswith("ring_"))


def taps(cell):
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers.TAP]
    return gdstk.boolean(shapes, [], "or")


def area(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x1 - x0) * (y1 - y0)


@pytest.mark.parametrize("name", RING_CELLS)
def test_ring_keeps_the_pair_nets(name):
    nets = Nets(CELLS[name]())
    assert {strip.net for strip in nets.strips} == {"da", "db", "s"}
    assert {gate.net for gate in nets.gates} == {"ga", "gb", "s"}


@pytest.mark.parametrize("name", RING_CELLS)
def test_ring_is_the_only_body_tap(name):
    assert len(taps(CELLS[name]())) == 1


@pytest.mark.parametrize("generator", [
    lambda body: pair("p", "nfet", 4.0, 2.0, 4, "centroid", body=body),
    lambda body: mirror("m", "pfet", 2.1, 8.0, 6, body=body),
])
def test_ring_in_place_of_the_strips_is_smaller(generator):
    strips, ring = generator("strips"), generator("ring")
    assert len(taps(strips)) == 2
    assert area(ring) < area(guarded("g", "ptap", strips))
    assert area(ring) < 1.1 * area(strips)


def test_guarded_keeps_the_inner_strips():
    inner = pair("inner", "nfet", 2.0, 2.0, 2, "interdigitated")
    assert len(taps(guarded("g", "ptap", inner))) == 3


def test_ring_kind_is_checked():
    with pytest.raises(ValueError, match="nokit"):
        guarded("bad", "nokit", pair("inner", "nfet", 2.0, 2.0, 2, "interdigitated"))
