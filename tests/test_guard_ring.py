import pytest

from receivercells.library import CELLS
from receivercells.primitives.guard_ring import guarded
from receivercells.primitives.pair import pair
from layout import Nets


@pytest.mark.parametrize("name", sorted(name for name in CELLS if name.startswith("ring_")))
def test_ring_keeps_the_pair_nets(name):
    nets = Nets(CELLS[name]())
    assert {strip.net for strip in nets.strips} == {"da", "db", "s"}
    assert {gate.net for gate in nets.gates} == {"ga", "gb", "s"}


def test_ring_kind_is_checked():
    with pytest.raises(ValueError, match="nokit"):
        guarded("bad", "nokit", pair("inner", "nfet", 2.0, 2.0, 2, "interdigitated"))
