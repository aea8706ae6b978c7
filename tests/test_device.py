import pytest

from receivercells.primitives.device import check_size, row_nets, unit_device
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
