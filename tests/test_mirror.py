import pytest

from receivercells.library import CELLS, MIRRORS
from receivercells.primitives.mirror import mirror, mirror_letters
from layout import Nets


@pytest.fixture(scope="module", params=sorted(MIRRORS))
def drawn(request):
    return MIRRORS[request.param], Nets(CELLS[f"mirror_{request.param}"]())


def test_units_and_diode(drawn):
    values, nets = drawn
    ratio = values["ratio"]
    strips = [strip.net for strip in nets.strips]
    assert strips.count("in") == 1
    assert strips.count("out") == ratio
    assert sum(gate.net == "in" for gate in nets.gates) == 2 * (ratio + 1)


def test_dummies_at_both_ends(drawn):
    _, nets = drawn
    (regions,) = nets.rows().values()
    gates = [region for region in regions if region in nets.gates]
    strips = [region for region in regions if region in nets.strips]
    assert [gates[0].net, gates[-1].net] == ["s", "s"]
    assert [strip.net for strip in strips[:2] + strips[-2:]] == ["s"] * 4
    assert all(gate.net == "in" for gate in gates[1:-1])


@pytest.mark.parametrize("ratio, letters", [(1, "AB"), (2, "BAB"), (6, "BBBABBB"), (7, "BBBABBBB")])
def test_reference_sits_in_the_middle(ratio, letters):
    assert mirror_letters(ratio) == letters


@pytest.mark.parametrize("change, message", [
    (dict(width=-2.1), "negative"),
    (dict(width=0.41), "minimum"),
    (dict(length=0.495), "minimum"),
    (dict(length=4.0025), "grid"),
    (dict(ratio=0), "ratio"),
    (dict(ratio=1.5), "ratio"),
    (dict(kind="nokit"), "kind"),
])
def test_invalid_size_raises(change, message):
    values = dict(kind="nfet", width=2.1, length=4.0, ratio=6)
    values.update(change)
    with pytest.raises(ValueError, match=message):
        mirror("bad", **values)
