import pytest

from receivercells.library import CELLS, MIRRORS
from receivercells.primitives.mirror import (ASPECT, aspect, draw_mirror, fold, mirror, mirror_letters,
                                             mirror_units, row_lengths)
from receivercells.primitives.device import widest_finger
from layout import Nets, centroid, devices

LAYOUT_TOLERANCE = 0.001    # um, below the 5 nm grid


@pytest.fixture(scope="module", params=sorted(MIRRORS))
def drawn(request):
    cell = CELLS[f"mirror_{request.param}"]()
    return MIRRORS[request.param], cell, Nets(cell)


def test_units_and_diode(drawn):
    values, _, nets = drawn
    reference, outputs, _ = mirror_units(values["ratio"])
    strips = [strip.net for strip in nets.strips]
    assert strips.count("in") == reference
    assert strips.count("out") == outputs
    assert sum(gate.net == "in" for gate in nets.gates) == 2 * (reference + outputs)


def test_dummies_at_both_ends_of_every_row(drawn):
    _, _, nets = drawn
    for regions in nets.rows().values():
        gates = [region for region in regions if region in nets.gates]
        strips = [region for region in regions if region in nets.strips]
        assert [gates[0].net, gates[-1].net] == ["s", "s"]
        assert [strip.net for strip in strips[:2] + strips[-2:]] == ["s"] * 4
        assert all(gate.net == "in" for gate in gates[1:-1])


def test_library_mirror_is_folded(drawn):
    _, cell, _ = drawn
    assert aspect(cell) <= ASPECT


def test_reference_drain_bus_ends_at_the_reference(drawn):
    _, _, nets = drawn
    reference_end = max(strip.box[1][0] for strip in nets.strips if strip.net == "in")
    buses = [piece.box for index, piece in enumerate(nets.pieces)
             if piece.layer == (69, 20) and nets.names.get(nets.find(index)) == "in"]
    assert buses
    assert max(box[1][0] for box in buses) <= reference_end + 0.02


@pytest.mark.parametrize("body", ["strips", "ring"])
@pytest.mark.parametrize("ratio", range(1, 13))
def test_reference_on_the_output_centroid(ratio, body):
    nets = Nets(mirror("m", "nfet", 2.1, 8.0, ratio, body=body))
    found = devices(nets)
    reference, outputs = centroid(found["in"]), centroid(found["out"])
    assert reference == pytest.approx(outputs, abs=LAYOUT_TOLERANCE)
    area = {net: sum(region.area for region in regions) for net, regions in found.items()}
    assert area["out"] / area["in"] == pytest.approx(ratio, rel=1e-9)


def test_centroid_check_sees_the_reference_at_one_end():
    # the 1:1 order drawn before the fold, one full-width unit each, 16.58 um apart
    nets = Nets(draw_mirror("m", "nfet", 2.1, 8.0, ["AB"], "strips"))
    found = devices(nets)
    (x_in, y_in), (x_out, y_out) = centroid(found["in"]), centroid(found["out"])
    assert x_out - x_in == pytest.approx(2 * (8.0 + 0.29), abs=LAYOUT_TOLERANCE)
    assert y_out == pytest.approx(y_in, abs=LAYOUT_TOLERANCE)


@pytest.mark.parametrize("ratio, letters", [(1, "BAAB"), (2, "BAB"), (3, "BBBAABBB"), (6, "BBBABBB")])
def test_reference_sits_in_the_middle(ratio, letters):
    assert mirror_letters(ratio) == letters


@pytest.mark.parametrize("total, rows, lengths", [
    (4, 1, [4]), (4, 2, [2, 2]), (4, 3, [1, 2, 1]), (4, 4, [1, 1, 1, 1]), (4, 5, None),
    (7, 2, None), (7, 3, [2, 3, 2]), (7, 5, [1, 2, 1, 2, 1]), (21, 5, [4, 4, 5, 4, 4]),
    (8, 3, [3, 2, 3]), (9, 5, [2, 2, 1, 2, 2]),
])
def test_row_lengths_mirror_about_the_middle(total, rows, lengths):
    assert row_lengths(total, rows) == lengths


def test_fold_keeps_reading_order():
    assert fold("BBAABB", [1, 2, 2, 1]) == ["B", "BA", "AB", "B"]


@pytest.mark.parametrize("change, message", [
    (dict(width=-2.1), "negative"),
    (dict(width=0.41), "minimum"),
    (dict(length=0.495), "minimum"),
    (dict(length=4.0025), "grid"),
    (dict(ratio=0), "ratio"),
    (dict(ratio=1.5), "ratio"),
    (dict(ratio=True), "ratio"),
    (dict(kind="nokit"), "kind"),
    (dict(body="nokit"), "body"),
    (dict(width=1.455, ratio=3), "cannot be halved"),
    (dict(width=0.8, ratio=3), "half width = 0.4 um is under the kit's minimum"),
])
def test_invalid_size_raises(change, message):
    values = dict(kind="nfet", width=2.1, length=4.0, ratio=6)
    values.update(change)
    with pytest.raises(ValueError, match=message):
        mirror("bad", **values)


@pytest.mark.parametrize("width, ratio", [(0.84, 3), (1.455, 4)])
def test_sizes_at_the_limits_draw(width, ratio):
    found = devices(Nets(mirror("m", "nfet", width, 4.0, ratio)))
    assert set(found) == {"in", "out"}


@pytest.mark.parametrize("rows_letters", [["B", "A", "B"], ["B", "A", "A", "B"], ["B", "B", "A", "B", "B"]])
@pytest.mark.parametrize("body", ["strips", "ring"])
def test_fold_stops_at_the_drawn_latch_up_limit(rows_letters, body):
    # the closed form that ends the fold must agree with the check on the drawn rows
    widest = widest_finger(len(rows_letters), body)
    draw_mirror("m", "nfet", widest, 2.0, rows_letters, body)
    with pytest.raises(ValueError, match="over the latch-up distance"):
        draw_mirror("m", "nfet", round(widest + 0.005, 3), 2.0, rows_letters, body)
