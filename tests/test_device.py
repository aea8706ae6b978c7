import pytest

from receivercells.primitives.device import (check_size, latch_up_distance, row_nets, unit_device,
                                             widest_finger)
from layout import Nets


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_unit_device_nets(kind):
    nets = Nets(unit_device("unit", kind, 1.0, 0.5, 6))
    assert sorted(label.text for label in unit_device("unit", kind, 1.0, 0.5, 6).labels) == \
        ["b", "d", "g", "s"]
    assert [gate.net for gate in nets.gates] == ["g"] * 6
    assert [strip.net for strip in sorted(nets.strips, key=lambda strip: strip.box[0][0])] == \
        ["s", "d", "s", "d", "s", "d", "s"]


@pytest.mark.parametrize("fingers", [0, 1, 3, 2.0, -2])
def test_unit_device_rejects_fingers(fingers):
    with pytest.raises(ValueError, match="fingers"):
        unit_device("unit", "nfet", 1.0, 0.5, fingers)


def test_unit_device_rejects_wrong_kind():
    with pytest.raises(ValueError, match="nokit"):
        unit_device("unit", "nokit", 1.0, 0.5, 2)


@pytest.mark.parametrize("value, message", [
    (-0.5, "negative"),
    (0.495, "minimum"),
    (0.5025, "grid"),
    (20.005, "largest"),
    (float("nan"), "not a number"),
    ("1", "not a number"),
])
def test_check_size_names_the_value(value, message):
    with pytest.raises(ValueError, match=message) as error:
        check_size("length", value, 0.5, 20.0)
    assert "length" in str(error.value)


@pytest.mark.parametrize("value", [0.5, 0.505, 20.0])
def test_check_size_takes_limits_and_grid(value):
    check_size("length", value, 0.5, 20.0)


def test_row_nets_two_finger_units():
    gates, strips = row_nets("ABBA", True)
    assert gates == ["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"]
    assert strips == ["s", "s", "dA", "s", "dB", "s", "dB", "s", "dA", "s", "s"]


@pytest.mark.parametrize("body", ["strips", "ring"])
def test_unit_device_widest_finger(body):
    widest = widest_finger(1, body)
    unit_device("unit", "nfet", widest, 0.5, 2, body=body)
    with pytest.raises(ValueError, match="over the latch-up distance of 15 um"):
        unit_device("unit", "nfet", round(widest + 0.005, 3), 0.5, 2, body=body)


def test_widest_finger_by_hand():
    # a row's diffusion edge lies 1.62 um under its outer bus, the strips' contacts 0.545 um
    # beyond that and the ring's 0.605 um, and rows are 2.92 um apart
    assert widest_finger(1) == pytest.approx(2 * (15 - 1.62 - 0.545))
    assert widest_finger(1, "ring") == pytest.approx(2 * (15 - 1.62 - 0.605))
    assert widest_finger(2) == pytest.approx(15 - 1.62 - 0.545)
    assert widest_finger(3) == pytest.approx((30 - 2 * 2.165 - 2 * 2.92) / 3)


@pytest.mark.parametrize("rows, body, message", [(0, "strips", "rows"), (1.0, "strips", "rows"),
                                                  (1, "nokit", "body")])
def test_widest_finger_rejects(rows, body, message):
    with pytest.raises(ValueError, match=message):
        widest_finger(rows, body)


@pytest.mark.parametrize("spans, worst", [
    ([(-5, 5)], 100),                  # straddles the middle
    ([(20, 60)], 80),                  # nearer the upper tap
    ([(-60, -20)], 80),                # nearer the lower tap
    ([(50, 60), (-70, -30)], 70),
    ([(-70, -30), (50, 60)], 70),
    ([(20, 60), (-60, -50)], 80),
    ([(-60, -50), (20, 60)], 80),
])
def test_latch_up_distance_takes_the_worst_span(spans, worst):
    assert latch_up_distance(spans, 100, -100) == worst
