import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from receivercells import layers
from receivercells.cells.ask_demodulator import (NMOS, PMOS, PORTS, SPINE_END, SPINE_STEP, TRACKS,
                                                 Device, ask_demodulator, place_row)
from receivercells.cells.comparator import TRACK, comparator
from receivercells.gmid.sizing import SIZES, SizingError, read_sizes
from receivercells.primitives.drawing import GRID, Drawing, nm
from layout import merged_region as region
from layout import write_gds as write

ROOT = Path(__file__).resolve().parents[1]
PROBED = ("hold", "cmp")
LABEL_LAYERS = {value: key for key, value in layers.LABEL_OF.items()}
EDGE_TOLERANCE = 200


def read(cell, folder):
    found = db.Layout()
    found.read(str(write(cell, folder)))
    return found, found.top_cell()


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return read(ask_demodulator(), tmp_path_factory.mktemp("ask_demodulator"))


@pytest.fixture(scope="module")
def comparator_layout(tmp_path_factory):
    return read(comparator(), tmp_path_factory.mktemp("comparator"))


def labels(layout):
    """Labels as (text, label layer, point in dbu)."""
    found, top = layout
    result = []
    for info in found.layer_infos():
        for shape in top.shapes(found.find_layer(info)).each():
            if shape.is_text():
                result.append((shape.text_string, (info.layer, info.datatype),
                               db.Point(shape.text_pos.x, shape.text_pos.y)))
    return result


def gates(layout):
    """Poly over diffusion, each as (left, bottom, right, top) in nm."""
    found = region(layout, layers.POLY) & region(layout, layers.DIFF)
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox() for polygon in found.each()))


def rows(layout, comparator_layout):
    """Gates of the NMOS row (above the channel) and the PMOS row (below it), left to right."""
    points = {text: point for text, _, point in labels(layout)}
    floor = comparator_layout[1].bbox().bottom
    nmos = [gate for gate in gates(layout) if points["hold"].y < gate[1] and gate[3] < floor]
    pmos = [gate for gate in gates(layout) if gate[3] < points["out"].y]
    return nmos, pmos


def mi1_widths(layout, comparator_layout, devices):
    # mi1 closes the NMOS row, so its fingers are the rightmost gates there
    assert list(NMOS)[-1] == "mi1"
    nmos, _ = rows(layout, comparator_layout)
    return {top - bottom for _, bottom, _, top in nmos[-devices["mi1"].fingers:]}


# ports

def test_ports_and_probes_are_labelled_once_on_their_metal(layout):
    found = labels(layout)
    assert sorted(text for text, _, _ in found) == sorted(PORTS + PROBED)
    for text, label_layer, point in found:
        metal = LABEL_LAYERS[label_layer]
        under = [polygon for polygon in region(layout, metal).each()
                 if polygon.inside(point) or polygon.bbox().contains(point)]
        assert under, f"{text} lies on no {metal} shape"


@pytest.mark.parametrize("port, side", [
    ("ask", "left"), ("vdd", "left"), ("ref", "right"), ("ibias", "right"), ("out", "right"),
])
def test_ports_lie_at_the_cell_sides(layout, port, side):
    box = layout[1].bbox()
    (point,) = [point for text, _, point in labels(layout) if text == port]
    edge = box.left if side == "left" else box.right
    assert abs(point.x - edge) <= EDGE_TOLERANCE, f"{port} at {point} is off the {side} edge"


# devices

def test_comparator_gates_stay_at_their_own_place(layout, comparator_layout):
    # the ring check of the demodulator judges the gates inside the comparator's box
    alone = gates(comparator_layout)
    box = comparator_layout[1].bbox()
    inside = [gate for gate in gates(layout)
              if box.contains(db.Point(gate[0], gate[1])) and box.contains(db.Point(gate[2], gate[3]))]
    assert alone
    assert inside == alone


def test_rows_hold_every_finger_of_their_devices(layout, comparator_layout, devices):
    nmos, pmos = rows(layout, comparator_layout)
    assert len(nmos) == sum(devices[key].fingers for key in NMOS)
    assert len(pmos) == sum(devices[key].fingers for key in PMOS)
    assert len(gates(layout)) == len(gates(comparator_layout)) + len(nmos) + len(pmos)


def test_mi1_is_drawn_at_its_finger_width(layout, comparator_layout, devices):
    assert mi1_widths(layout, comparator_layout, devices) == {nm(devices["mi1"].finger_width)}


# refusals

def sizes_with(tmp_path, change):
    text = (ROOT / SIZES).read_text()
    for old, new in change:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


MS = 'role = "switch M"\nkind = "pfet"\nfinger_width = 0.8\nlength = 20.0\nfingers = 2'
MB_N = 'role = "inverter B, pull-down"\nkind = "nfet"\nfinger_width = 0.5\nlength = 0.5\nfingers = 2'
MI1 = 'role = "discharge current I1"\nkind = "nfet"'


@pytest.mark.parametrize("change, message", [
    pytest.param([("value_pf = 10.0", "value_pf = 10.01")], r"c of 10\.01 pF is drawn as 6 units of 28\.72 um",
                 id="value-moves-side"),
    pytest.param([("value_pf = 10.0", "value_pf = 12.0")], r"c of 12\.0 pF is drawn as 7 units",
                 id="value-moves-count"),
    pytest.param([("unit_length = 28.705\nunits = 6", "unit_length = 28.705\nunits = 5")], r"not the 5 units",
                 id="units"),
    pytest.param([("unit_width = 28.705", "unit_width = 28.71")], r"28\.71 um", id="width-over-length"),
    pytest.param([("unit_width = 28.705", "unit_width = 28.7")], r"28\.7 um", id="width-under-length"),
    pytest.param([("unit_length = 28.705", "unit_length = 28.71")], r"28\.71",
                 id="length-over-width"),
    pytest.param([("unit_length = 28.705", "unit_length = 28.7")], r"28\.7 um",
                 id="length-under-width"),
    pytest.param([(f'[ms]\npart = "ask_demodulator"\n{MS}\n\n', "")], r"lacks ms", id="ms-missing"),
    pytest.param([(MS, MS.replace("fingers = 2", "fingers = 3"))], r"ms: 3 fingers", id="ms-odd"),
    pytest.param([(MB_N, MB_N.replace("fingers = 2", "fingers = 3"))], r"mb_n: 3 fingers", id="mb_n-odd"),
    pytest.param([(MS, MS.replace('"pfet"', '"nfet"'))], r"ms is of kind nfet, not pfet", id="ms-nfet"),
    pytest.param([(MI1, MI1.replace('"nfet"', '"pfet"'))], r"mi1 is of kind pfet, not nfet", id="mi1-pfet"),
])
def test_sizes_the_cell_cannot_draw_are_refused(tmp_path, change, message):
    with pytest.raises((ValueError, SizingError), match=message):
        ask_demodulator(sizes=sizes_with(tmp_path, change))


def test_weak_discharge_mirror_fault_narrows_mi1(tmp_path, comparator_layout):
    # the patch is applied whole to copies of the two files it touches
    for name in ("design/ask_demodulator_sizes.toml", "schematic/ask_demodulator.sch"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/weak_discharge_mirror.patch")],
                   cwd=tmp_path, check=True)
    sizes = tmp_path / "design/ask_demodulator_sizes.toml"

    faulted = read(ask_demodulator(sizes=sizes), tmp_path)
    assert mi1_widths(faulted, comparator_layout, read_sizes(sizes)) == {505}


# spine avoidance

def placed(avoid=()):
    """ma_n1 alone at x = 0, and its spines as (net, x, low, high)."""
    devices = read_sizes(ROOT / SIZES)
    device = Device("probe", "ma_n1", devices["ma_n1"], NMOS["ma_n1"], "nfet")
    tracks = {net: -20000 - index * TRACK for index, net in enumerate(TRACKS)}
    spines, _ = place_row(Drawing("probe"), [device], 0, 0, 3, tracks, avoid=avoid)
    return device, [spine[:4] for spine in spines]


@pytest.fixture(scope="module")
def free():
    device, spines = placed()
    return device.placed.dx, spines


def test_overlapping_spine_pushes_the_device_right(free):
    dx, spines = free
    _, x, low, high = spines[0]
    device, moved = placed([(x, low, high)])
    assert all(abs(spine[1] - x) >= TRACK for spine in moved)
    assert TRACK <= device.placed.dx - dx < TRACK + SPINE_STEP


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("gap, moves", [(SPINE_END - GRID, True), (SPINE_END, False), (SPINE_END + GRID, False)])
def test_spine_clear_in_y_leaves_the_device(free, side, gap, moves):
    dx, spines = free
    _, x, low, high = spines[0]
    avoid = (x, high + gap, high + gap + 1000) if side == "above" else (x, low - gap - 1000, low - gap)
    device, _ = placed([avoid])
    assert (device.placed.dx != dx) == moves
