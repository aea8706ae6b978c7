import pytest

from receivercells import layers
from receivercells.library import CELLS, MIRRORS
from receivercells.primitives.mirror import (ASPECT, OUTPUT_LETTERS, aspect, bias_mirror, draw_mirror,
                                             fold, mirror, mirror_letters, mirror_units,
                                             output_letters, row_lengths)
from receivercells.primitives.device import LINK_PITCH, draw_row, widest_finger
from receivercells.primitives.drawing import Drawing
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


def assert_dummies_at_both_row_ends(nets):
    for regions in nets.rows().values():
        gates = [region for region in regions if region in nets.gates]
        strips = [region for region in regions if region in nets.strips]
        assert [gates[0].net, gates[-1].net] == ["s", "s"]
        assert [strip.net for strip in strips[:2] + strips[-2:]] == ["s"] * 4
        assert all(gate.net == "in" for gate in gates[1:-1])


def test_dummies_at_both_ends_of_every_row(drawn):
    assert_dummies_at_both_row_ends(drawn[2])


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


# bias mirrors of several named outputs

BIAS = {
    "even": ("nfet", 2.1, 4.0, {"low": 2, "high": 4}, "strips"),
    "odd": ("nfet", 2.1, 4.0, {"low": 3, "high": 2}, "strips"),
    "three": ("nfet", 2.1, 4.0, {"first": 2, "second": 4, "third": 6}, "strips"),
    "three_odd_ring": ("pfet", 2.1, 2.0, {"first": 1, "second": 1, "third": 1}, "ring"),
    "comparator": ("nfet", 5.05, 8.0, {"tail": 10, "sink": 20}, "strips"),
}


@pytest.fixture(scope="module", params=sorted(BIAS))
def biased(request):
    kind, width, length, outputs, body = BIAS[request.param]
    rows = []
    cell = bias_mirror("m", kind, width, length, outputs, body=body, rows=rows)
    return outputs, cell, rows, Nets(cell)


def gate_centre(region):
    return (region.box[0][0] + region.box[1][0]) / 2


def test_every_output_on_the_reference_centroid(biased):
    outputs, _, _, nets = biased
    found = devices(nets)
    assert set(found) == {"in", *outputs}
    reference = centroid(found["in"])
    area = {net: sum(region.area for region in regions) for net, regions in found.items()}
    for port, ratio in outputs.items():
        assert centroid(found[port]) == pytest.approx(reference, abs=LAYOUT_TOLERANCE)
        assert area[port] / area["in"] == pytest.approx(ratio, rel=1e-9)


def test_every_strip_and_gate_on_a_port(biased):
    outputs, _, _, nets = biased
    assert {strip.net for strip in nets.strips} == {"in", "s", *outputs}
    assert {gate.net for gate in nets.gates} == {"in", "s"}


def test_every_output_on_both_sides_of_the_reference(biased):
    outputs, _, _, nets = biased
    found = devices(nets)
    middle = centroid(found["in"])[0]
    for port in outputs:
        centres = [gate_centre(region) for region in found[port]]
        assert min(centres) < middle - LAYOUT_TOLERANCE, port
        assert max(centres) > middle + LAYOUT_TOLERANCE, port


def test_bias_dummies_at_both_ends_of_every_row(biased):
    assert_dummies_at_both_row_ends(biased[3])


def test_each_output_joins_at_its_own_link(biased):
    # Nets raises where two labels meet on one net, so no two outputs are joined
    outputs, cell, rows, nets = biased
    assert sorted(nets.names.values()) == sorted({"in", "s", "b", *outputs})
    origins = {label.text: label.origin for label in cell.labels}
    right = rows[0].links[1]
    for index, (letter, port) in enumerate(zip(OUTPUT_LETTERS, outputs)):
        x = (right + index * LINK_PITCH) / 1000
        assert origins[port][0] == pytest.approx(x, abs=LAYOUT_TOLERANCE)

        levels = sorted(row.drains[letter] / 1000 for row in rows if letter in row.letters)
        assert len(levels) > 1
        at_link = [(piece, nets.names.get(nets.find(position)))
                   for position, piece in enumerate(nets.pieces)
                   if piece.layer in (layers.MET1, layers.VIA)
                   and abs((piece.box[0][0] + piece.box[1][0]) / 2 - x) < LAYOUT_TOLERANCE]
        assert {name for _, name in at_link} == {port}
        vias = sorted({round((piece.box[0][1] + piece.box[1][1]) * 500) / 1000
                       for piece, _ in at_link if piece.layer == layers.VIA})
        assert vias == pytest.approx(levels, abs=LAYOUT_TOLERANCE)
        link = [piece.box for piece, _ in at_link if piece.layer == layers.MET1]
        assert min(box[0][1] for box in link) < levels[0]
        assert max(box[1][1] for box in link) > levels[-1]


def test_rows_are_those_of_the_chosen_fold(biased):
    outputs, cell, rows, _ = biased
    diffusion = sorted((polygon.bounding_box() for polygon in cell.polygons
                        if (polygon.layer, polygon.datatype) == layers.DIFF),
                       key=lambda box: -box[0][1])
    assert len(rows) == len(diffusion)
    assert [row.y / 1000 for row in rows] == pytest.approx([box[0][1] for box in diffusion])
    assert "".join(row.letters for row in rows) == output_letters(list(outputs.values()))[0]


def test_mirror_rows_are_those_drawn():
    rows = []
    cell = mirror("m", "nfet", 2.1, 8.0, 20, rows=rows)
    diffusion = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers.DIFF]
    assert len(rows) == len(diffusion) == 5
    assert [row.y for row in rows] == sorted((row.y for row in rows), reverse=True)
    assert "".join(row.letters for row in rows) == mirror_letters(20)


@pytest.mark.parametrize("ratios, letters, halved", [
    ([2], "BAB", False),
    ([1], "BAAB", True),
    ([2, 2], "BCACB", False),
    ([2, 4], "CBCACBC", False),
    ([4, 2], "BCBABCB", False),
    ([1, 2], "CBCAACBC", True),
    ([2, 2, 2], "BCDADCB", False),
    ([1, 1, 1], "BCDAADCB", True),
    ([10, 20], "CBCCBCCBCCBCCBC" + "A" + "CBCCBCCBCCBCCBC", False),
])
def test_output_letters(ratios, letters, halved):
    assert output_letters(ratios) == (letters, halved)


@pytest.mark.parametrize("ratios", [[1], [5], [2, 6], [3, 4], [1, 2, 7], [2, 2, 2, 2, 2, 2], [9, 1]])
def test_every_output_in_both_halves(ratios):
    letters, halved = output_letters(ratios)
    scale = 2 if halved else 1
    assert letters == letters[::-1]
    side = (len(letters) - scale) // 2
    assert letters[side:side + scale] == "A" * scale and letters.count("A") == scale
    for letter, ratio in zip(OUTPUT_LETTERS, ratios):
        assert letters[:side].count(letter) == ratio * scale // 2


def shapes(cell):
    found = {}
    for polygon in cell.polygons:
        points = tuple((round(x * 1000), round(y * 1000)) for x, y in polygon.points)
        found.setdefault((polygon.layer, polygon.datatype), []).append(points)
    return {layer: sorted(points) for layer, points in found.items()}


def labels(cell):
    return sorted((label.text, label.layer, label.texttype, tuple(label.origin)) for label in cell.labels)


@pytest.mark.parametrize("body", ["strips", "ring"])
@pytest.mark.parametrize("ratio", [1, 2, 3, 6, 20])
def test_one_output_named_out_is_the_mirror(ratio, body):
    plain = mirror("m", "nfet", 2.1, 8.0, ratio, body=body)
    biased = bias_mirror("m", "nfet", 2.1, 8.0, {"out": ratio}, body=body)
    assert shapes(biased) == shapes(plain)
    assert labels(biased) == labels(plain)


def test_odd_ratio_halves_every_unit():
    rows = []
    bias_mirror("m", "nfet", 2.1, 4.0, {"low": 3, "high": 2}, rows=rows)
    assert {row.width for row in rows} == {1050}
    rows = []
    bias_mirror("m", "nfet", 2.1, 4.0, {"low": 2, "high": 4}, rows=rows)
    assert {row.width for row in rows} == {2100}


def test_odd_ratio_needs_a_width_that_halves():
    bias_mirror("m", "nfet", 1.455, 4.0, {"low": 2, "high": 4})
    with pytest.raises(ValueError, match="width = 1.455 um cannot be halved .* odd ratio 3 needs"):
        bias_mirror("bad", "nfet", 1.455, 4.0, {"low": 2, "high": 3})


def test_six_outputs_draw():
    outputs = {f"out{index}": 2 for index in range(len(OUTPUT_LETTERS))}
    found = devices(Nets(bias_mirror("m", "nfet", 2.1, 2.0, outputs)))
    assert set(found) == {"in", *outputs}


@pytest.mark.parametrize("outputs, message", [
    ({}, r"outputs = \{\} must name"),
    ([("tail", 2)], r"outputs = \[\('tail', 2\)\] must name"),
    ({"in": 2}, "output name 'in' "),
    ({"tail": 2, "s": 4}, "output name 's' "),
    ({"b": 2}, "output name 'b' "),
    ({"tail-1": 2}, "output name 'tail-1' "),
    ({"2nd": 2}, "output name '2nd' "),
    ({"": 2}, "output name '' "),
    ({"tail": 0}, "ratio of tail = 0 "),
    ({"tail": 2, "sink": 1.5}, "ratio of sink = 1.5 "),
    ({"tail": True}, "ratio of tail = True "),
    ({f"out{index}": 2 for index in range(7)}, "7 outputs are more than the 6 "),
])
def test_invalid_outputs_raise(outputs, message):
    with pytest.raises(ValueError, match=message):
        bias_mirror("bad", "nfet", 2.1, 4.0, outputs)


@pytest.mark.parametrize("outputs", [{"S": 2}, {"IN": 2}, {"tail": 2, "TAIL": 4}])
def test_port_names_equal_but_for_case_raise(outputs):
    with pytest.raises(ValueError, match="output name"):
        bias_mirror("bad", "nfet", 2.1, 4.0, outputs)


@pytest.mark.parametrize("letters, below, message", [
    ("ABC", "B", "row letters 'ABC' do not fit the lower buses 'B'"),
    ("AB", "AB", "row letters 'AB' do not fit the lower buses 'AB'"),
    ("AB", "BB", "row letters 'AB' do not fit the lower buses 'BB'"),
])
def test_draw_row_refuses_letters_off_the_buses(letters, below, message):
    with pytest.raises(ValueError, match=message):
        draw_row(Drawing("bad"), "nfet", 2.1, 4.0, letters, True, 0, common_gate=True, below=below)


def test_two_buses_below_need_a_common_gate():
    draw_row(Drawing("m"), "nfet", 2.1, 4.0, "ABC", True, 0, common_gate=True, below="BC")
    with pytest.raises(ValueError, match="more than one drain bus below need a common gate"):
        draw_row(Drawing("bad"), "nfet", 2.1, 4.0, "ABC", True, 0, below="BC")


def test_common_gate_refusal_names_the_buses():
    with pytest.raises(ValueError, match="'BC'"):
        draw_row(Drawing("bad"), "nfet", 2.1, 4.0, "ABC", True, 0, below="BC")


# worked by hand from the row levels: the second bus below moves every lower tap and row 0.6 um
# out, which leaves these under the limits of widest_finger
TWO_BELOW = {
    "strips": [25.07, 12.235, 6.01, 4.355, 2.195],
    "ring": [24.95, 12.175, 5.97, 4.325, 2.17],
}
STACKS = [["BCACB"], ["BCA", "ACB"], ["BC", "CAC", "CB"], ["BC", "CA", "AC", "CB"],
          ["B", "C", "CAC", "C", "B"]]


@pytest.mark.parametrize("rows_letters", STACKS)
@pytest.mark.parametrize("body", ["strips", "ring"])
def test_two_buses_below_stop_at_the_drawn_latch_up_limit(rows_letters, body):
    widest = TWO_BELOW[body][len(rows_letters) - 1]
    ports = {"B": "tail", "C": "sink"}
    draw_mirror("m", "nfet", widest, 2.0, rows_letters, body, ports)
    with pytest.raises(ValueError, match="over the latch-up distance"):
        draw_mirror("m", "nfet", round(widest + 0.005, 3), 2.0, rows_letters, body, ports)


@pytest.mark.parametrize("body", ["strips", "ring"])
def test_bias_fold_stops_at_the_drawn_latch_up_limit(body):
    # at 8 um the single row is far over the aspect, and only the latch-up limit refuses the fold
    widest = TWO_BELOW[body][2]
    outputs = {"tail": 2, "sink": 4}
    rows = []
    bias_mirror("m", "nfet", widest, 8.0, outputs, body=body, rows=rows)
    assert [row.letters for row in rows] == ["CB", "CAC", "BC"]
    rows = []
    cell = bias_mirror("m", "nfet", round(widest + 0.005, 3), 8.0, outputs, body=body, rows=rows)
    assert [row.letters for row in rows] == ["CBCACBC"]
    assert aspect(cell) > ASPECT


def test_bias_single_row_over_the_latch_up_limit_raises():
    outputs = {"tail": 2, "sink": 4}
    bias_mirror("m", "nfet", 25.07, 0.5, outputs)
    with pytest.raises(ValueError, match="width = 25.075 um .* over the latch-up distance"):
        bias_mirror("bad", "nfet", 25.075, 0.5, outputs)
