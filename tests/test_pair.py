import subprocess
import sys
from pathlib import Path

import pytest

from receivercells.library import CELLS
from receivercells.primitives.device import widest_finger
from receivercells.primitives.pair import pair
from faulted import patched_copy
from layout import Nets, sizes

ROOT = Path(__file__).resolve().parents[1]
PAIR_CELLS = sorted(name for name in CELLS if name.startswith("pair_"))


@pytest.fixture(scope="module", params=PAIR_CELLS)
def nets(request):
    return request.param, Nets(CELLS[request.param]())


def drain_figures(nets):
    figures = {}
    for net in ("da", "db"):
        strips = [strip for strip in nets.strips if strip.net == net]
        figures[net] = (len(strips), round(sum(strip.perimeter for strip in strips), 6),
                        round(sum(strip.area for strip in strips), 6))
    return figures


def test_every_strip_and_gate_is_on_a_port(nets):
    name, nets = nets
    found = {region.net for region in nets.strips + nets.gates}
    assert found == {"da", "db", "ga", "gb", "s"}, name


def test_dummies_at_both_row_ends(nets):
    name, nets = nets
    for row, regions in nets.rows().items():
        gates = [region for region in regions if region in nets.gates]
        strips = [region for region in regions if region in nets.strips]
        assert [gate.net for gate in (gates[0], gates[-1])] == ["s", "s"], (name, row)
        assert [strip.net for strip in strips[:2] + strips[-2:]] == ["s"] * 4, (name, row)
        assert all(gate.net in ("ga", "gb") for gate in gates[1:-1]), (name, row)


def test_drain_strips_match(nets):
    name, nets = nets
    figures = drain_figures(nets)
    assert figures["da"][0] > 0, name
    assert figures["da"] == figures["db"], (name, figures)


def test_fingers_per_device(nets):
    name, nets = nets
    fingers = 2 * sizes(CELLS[name])["units"]
    assert sum(gate.net == "ga" for gate in nets.gates) == fingers
    assert sum(gate.net == "gb" for gate in nets.gates) == fingers


def test_centroid_rows_are_swapped():
    nets = Nets(CELLS["pair_centroid_medium"]())
    orders = []
    for regions in nets.rows().values():
        gates = [region.net for region in regions if region in nets.gates][1:-1]
        orders.append("".join("A" if net == "ga" else "B" for net in gates[::2]))
    assert sorted(orders) == ["ABBA", "BAAB"]


def test_ports_are_labelled_once():
    cell = CELLS["pair_interdigitated_small"]()
    assert sorted(label.text for label in cell.labels) == ["b", "da", "db", "ga", "gb", "s"]


@pytest.mark.parametrize("change, message", [
    (dict(width=-1.0), "negative"),
    (dict(width=0.4), "minimum"),
    (dict(length=0.45), "minimum"),
    (dict(length=20.5), "largest"),
    (dict(width=2.003), "grid"),
    (dict(length=1.0001), "grid"),
    (dict(units=3), "multiple of 2"),
    (dict(units=0), "multiple of 2"),
    (dict(kind="nmos"), "kind"),
    (dict(style="spiral"), "style"),
])
def test_invalid_size_raises(change, message):
    values = dict(kind="nfet", width=2.0, length=1.0, units=2, style="interdigitated")
    values.update(change)
    with pytest.raises(ValueError, match=message) as error:
        pair("bad", **values)
    named = [str(value) for key, value in change.items() if key in ("width", "length", "units")]
    assert all(text in str(error.value) for text in named)


@pytest.mark.parametrize("style, rows", [("interdigitated", 1), ("centroid", 2)])
@pytest.mark.parametrize("body", ["strips", "ring"])
def test_widest_finger_is_the_latch_up_limit(style, rows, body):
    widest = widest_finger(rows, body)
    pair("wide", "nfet", widest, 1.0, 4, style, body=body)
    past = round(widest + 0.005, 3)
    stack = "1 row" if rows == 1 else f"{rows} stacked rows"
    with pytest.raises(ValueError, match=f"width = {past:g} um leaves .* body taps of {stack}, over"):
        pair("wide", "nfet", past, 1.0, 4, style, body=body)


def test_centroid_needs_four_units():
    with pytest.raises(ValueError, match="multiple of 4"):
        pair("bad", "nfet", 2.0, 1.0, 2, "centroid")


def test_smallest_legal_pair_draws():
    cell = pair("tiny", "pfet", 0.42, 0.5, 2, "interdigitated")
    figures = drain_figures(Nets(cell))
    assert figures["da"] == figures["db"]


def test_single_finger_fault_unbalances_the_drains(tmp_path):
    copy = patched_copy(tmp_path / "copy", "single_finger_abba.patch")
    script = (
        "import sys; sys.path[:0] = [sys.argv[1], sys.argv[2]]\n"
        "from receivercells.library import CELLS\n"
        "from layout import Nets\n"
        "nets = Nets(CELLS['pair_interdigitated_small']())\n"
        "print(sum(s.net == 'da' for s in nets.strips), sum(s.net == 'db' for s in nets.strips))\n"
    )
    result = subprocess.run([sys.executable, "-c", script, str(copy), str(ROOT / "tests")],
                            capture_output=True, text=True, check=True)
    da, db = map(int, result.stdout.split())
    assert da != db
