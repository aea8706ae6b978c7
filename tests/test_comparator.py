import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from receivercells import layers
from receivercells.cells.comparator import PORTS, comparator
from receivercells.checks import guard_ring
from receivercells.gmid.sizing import SIZES, SizingError
from faulted import patched_copy
from layout import merged_region as region
from layout import write_gds as write
from tests.benches import build_netlist

ROOT = Path(__file__).resolve().parents[1]

# layers that an input route can cross, and the route's own
CROSSED = {"poly": layers.POLY, "diff": layers.DIFF, "tap": layers.TAP, "li1": layers.LI,
           "met1": layers.MET1}
ROUTE = {"met2": layers.MET2, "via": layers.VIA}
LABEL_LAYERS = {value: key for key, value in layers.LABEL_OF.items()}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return write(comparator(), tmp_path_factory.mktemp("comparator"))


@pytest.fixture(scope="module")
def layout(gds):
    found = db.Layout()
    found.read(str(gds))
    return found, found.top_cell()


def labels(layout):
    """Port labels as (text, label layer, point in dbu)."""
    found, top = layout
    result = []
    for info in found.layer_infos():
        index = found.find_layer(info)
        for shape in top.shapes(index).each():
            if shape.is_text():
                result.append((shape.text_string, (info.layer, info.datatype),
                               db.Point(shape.text_pos.x, shape.text_pos.y)))
    return result


def route(layout, port):
    """The met2 route of a port, the via under it, and the end of the route away from its label."""
    (text, _, point), = [label for label in labels(layout) if label[0] == port]
    met2 = [polygon for polygon in region(layout, layers.MET2).each()
            if polygon.inside(point) or polygon.bbox().contains(point)]
    assert len(met2) == 1, f"{port}: {len(met2)} met2 shapes under its label"
    box = met2[0].bbox()
    assert met2[0].is_box(), f"{port}: its route is not one straight wire"
    far = box.left if abs(point.x - box.right) < abs(point.x - box.left) else box.right
    return db.Region(met2[0]), box, far


def crossings(layout, port):
    """Each piece of another layer under the route: (layer, overlap area, twice its distance from the far end)."""
    wire, box, far = route(layout, port)
    pieces = []
    for name, layer in {**CROSSED, "via": layers.VIA}.items():
        for polygon in (region(layout, layer) & wire).each():
            # twice the distance, which stays a whole number of dbu
            piece = polygon.bbox()
            pieces.append((name, polygon.area(), abs(piece.left + piece.right - 2 * far)))
    return box, sorted(pieces)


def test_inputs_are_routed_alike(layout):
    inp_box, inp = crossings(layout, "inp")
    inn_box, inn = crossings(layout, "inn")
    assert inp_box.width() == inn_box.width()
    assert inp_box.height() == inn_box.height()
    assert inp == inn
    assert {name for name, _, _ in inp} >= {"via", "met1"}
    assert sum(name == "via" for name, _, _ in inp) == 1


def test_input_check_sees_a_longer_route(layout, tmp_path):
    # the check is only as good as its sight of a difference: one input made 1 um longer
    cell = comparator()
    (x, y), = [label.origin for label in cell.labels if label.text == "inp"]
    cell.add(gdstk.rectangle((x - 1.0, y - 0.16), (x + 0.005, y + 0.16),
                             layer=layers.MET2[0], datatype=layers.MET2[1]))
    longer = db.Layout()
    longer.read(str(write(cell, tmp_path)))
    longer = (longer, longer.top_cell())
    assert crossings(longer, "inp")[0].width() != crossings(longer, "inn")[0].width()


def test_input_check_sees_an_extra_crossing(tmp_path):
    cell = comparator()
    (x, y), = [label.origin for label in cell.labels if label.text == "inn"]
    cell.add(gdstk.rectangle((x - 3.0, y - 1.0), (x - 2.74, y + 1.0),
                             layer=layers.MET1[0], datatype=layers.MET1[1]))
    found = db.Layout()
    found.read(str(write(cell, tmp_path)))
    found = (found, found.top_cell())
    assert crossings(found, "inp")[1] != crossings(found, "inn")[1]


def test_every_port_is_labelled_once_on_its_metal(layout):
    found = labels(layout)
    assert sorted(text for text, _, _ in found) == sorted(PORTS)
    for text, label_layer, point in found:
        metal = LABEL_LAYERS[label_layer]
        under = [polygon for polygon in region(layout, metal).each()
                 if polygon.inside(point) or polygon.bbox().contains(point)]
        assert under, f"{text} lies on no {metal} shape"


def test_ports_lie_on_the_ring_or_outside_it(layout):
    # every port but vss is reachable from outside the guard ring
    tap = region(layout, layers.TAP)
    outer = tap.bbox()
    for text, _, point in labels(layout):
        if text == "vss":
            continue
        on_edge = point.x in (outer.left, outer.right) or point.y in (outer.bottom, outer.top)
        assert on_edge, f"{text} at {point} is inside the ring"


def test_ring_check_passes(gds, capsys):
    status = guard_ring.main(["--kind", "ptap", "--supply", "vss", str(gds)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0, lines
    assert lines[0].startswith("PASS comparator: closed ptap ring")


def sizes_with(tmp_path, change):
    text = (ROOT / SIZES).read_text()
    path = tmp_path / "sizes.toml"
    for old, new in change:
        assert old in text
        text = text.replace(old, new, 1)
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, message", [
    ([("[m2]\npart = \"comparator\"\nrole = \"input pair, ref side\"\nkind = \"nfet\"\nfinger_width = 10.0",
       "[m2]\npart = \"comparator\"\nrole = \"input pair, ref side\"\nkind = \"nfet\"\nfinger_width = 10.05")],
     "m1 and m2 differ"),
    ([("role = \"load mirror, output\"\nkind = \"pfet\"\nfinger_width = 4.75\nlength = 8.0\nfingers = 2",
       "role = \"load mirror, output\"\nkind = \"pfet\"\nfinger_width = 4.75\nlength = 8.0\nfingers = 3")],
     "m4 is no whole multiple of m3's unit"),
    ([("role = \"load mirror, output\"\nkind = \"pfet\"\nfinger_width = 4.75",
       "role = \"load mirror, output\"\nkind = \"pfet\"\nfinger_width = 4.8")],
     "m4 is no whole multiple of m3's unit"),
    ([("role = \"load mirror, diode\"\nkind = \"pfet\"\nfinger_width = 4.75\nlength = 8.0\nfingers = 2",
       "role = \"load mirror, diode\"\nkind = \"pfet\"\nfinger_width = 4.75\nlength = 8.0\nfingers = 4"),
      ("role = \"load mirror, output\"\nkind = \"pfet\"\nfinger_width = 4.75\nlength = 8.0\nfingers = 2",
       "role = \"load mirror, output\"\nkind = \"pfet\"\nfinger_width = 4.75\nlength = 8.0\nfingers = 4")],
     "m3 has 4 fingers"),
    ([("role = \"bias unit, diode on ibias\"\nkind = \"nfet\"\nfinger_width = 5.05\nlength = 8.0\nfingers = 2",
       "role = \"bias unit, diode on ibias\"\nkind = \"nfet\"\nfinger_width = 5.05\nlength = 8.0\nfingers = 4")],
     "m6 has 4 fingers"),
    ([("role = \"input pair, ask side\"\nkind = \"nfet\"\nfinger_width = 10.0\nlength = 4.0\nfingers = 24",
       "role = \"input pair, ask side\"\nkind = \"nfet\"\nfinger_width = 10.0\nlength = 4.0\nfingers = 25"),
      ("role = \"input pair, ref side\"\nkind = \"nfet\"\nfinger_width = 10.0\nlength = 4.0\nfingers = 24",
       "role = \"input pair, ref side\"\nkind = \"nfet\"\nfinger_width = 10.0\nlength = 4.0\nfingers = 25")],
     "25 fingers are not whole two-finger units"),
    ([("[ma_sink]\npart = \"ask_demodulator\"", "[ma_sink]\npart = \"comparator\"")],
     "must give m7 and m8"),
    ([("role = \"second stage sink\"\nkind = \"nfet\"\nfinger_width = 5.05",
       "role = \"second stage sink\"\nkind = \"nfet\"\nfinger_width = 5.1")],
     "m8: unit m6 is a different device"),
])
def test_sizes_the_cell_cannot_draw_are_refused(tmp_path, change, message):
    with pytest.raises((ValueError, SizingError), match=message):
        comparator(sizes=sizes_with(tmp_path, change))


def test_cell_follows_the_sizes_file(tmp_path):
    # four more fingers a side give the pair two more units in each row
    wider = sizes_with(tmp_path, [
        ("role = \"input pair, ask side\"\nkind = \"nfet\"\nfinger_width = 10.0\nlength = 4.0\nfingers = 24",
         "role = \"input pair, ask side\"\nkind = \"nfet\"\nfinger_width = 10.0\nlength = 4.0\nfingers = 32"),
        ("role = \"input pair, ref side\"\nkind = \"nfet\"\nfinger_width = 10.0\nlength = 4.0\nfingers = 24",
         "role = \"input pair, ref side\"\nkind = \"nfet\"\nfinger_width = 10.0\nlength = 4.0\nfingers = 32")])

    def gates(cell):
        poly = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers.POLY]
        diff = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers.DIFF]
        return len(gdstk.boolean(poly, diff, "and"))

    assert gates(comparator(sizes=wider)) == gates(comparator()) + 16


def test_cut_comparator_ring_fault_fails_the_ring_check(tmp_path):
    tree = patched_copy(tmp_path / "copy", "cut_comparator_ring.patch")
    (tree / "design").symlink_to(ROOT / "design")
    subprocess.run([sys.executable, "-m", "receivercells.build", "--out", str(tmp_path / "gds"),
                    "comparator"], cwd=tree, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "receivercells.checks.guard_ring", "--kind", "ptap",
                             "--supply", "vss", str(tmp_path / "gds/comparator.gds")],
                            cwd=tree, capture_output=True, text=True)
    assert result.returncode == 1
    assert "FAIL comparator: no closed tap loop encloses" in result.stdout


def test_open_tail_source_fault_leaves_the_pair_sources_apart(tmp_path):
    # lvs in signoff catches this fault; here the faulted copy must build and lose the pair's
    # source drop, with nothing else changed
    tree = patched_copy(tmp_path / "copy", "open_tail_source.patch")
    (tree / "design").symlink_to(ROOT / "design")
    subprocess.run([sys.executable, "-m", "receivercells.build", "--out", str(tmp_path / "gds"),
                    "comparator"], cwd=tree, check=True, capture_output=True)
    faulted = gdstk.read_gds(tmp_path / "gds/comparator.gds").top_level()[0]
    clean = comparator()

    def shapes(cell):
        return Counter((polygon.layer, polygon.datatype,
                        tuple(round(value * 1000) for corner in polygon.bounding_box() for value in corner))
                       for polygon in cell.polygons)

    missing = shapes(clean) - shapes(faulted)
    assert sum(missing.values()) == 1
    assert not shapes(faulted) - shapes(clean)
    assert next(iter(missing))[:2] == layers.MET2


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].strip() == ".ends")
    return lines[start:end + 1]


def test_comparator_netlist_is_the_demodulators_subcircuit():
    # the cell's own netlist is held to the sizes file through the demodulator's, which
    # tests/test_schematic.py holds to it
    demodulator = build_netlist().read_text()
    alone = (ROOT / "build/netlist/comparator.spice").read_text()
    assert subcircuit(alone, "comparator") == subcircuit(demodulator, "comparator")
    assert sum(line.split()[:1] == [".subckt"] for line in alone.splitlines()) == 1
