import random
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from receivercells import layers
from receivercells.checks import guard_ring as check
from receivercells.library import CELLS, PAIRS, RINGS
from receivercells.primitives.device import unit_device
from receivercells.primitives.drawing import Drawing, nm
from receivercells.primitives.guard_ring import RING, RING_GAP, STRIP, draw_ring
from receivercells.primitives.pair import pair
from faulted import patched_copy
from layout import Nets, write_gds as write

ROOT = Path(__file__).resolve().parents[1]
RING_CELLS = sorted(name for name in CELLS if name.startswith("ring_"))
WIDTH = RING / 1000
EPSILON = 1e-6


def run(*arguments, capsys):
    status = check.main([str(argument) for argument in arguments])
    return status, capsys.readouterr().out.splitlines()


def copy(cell, name=None, keep=lambda polygon: True):
    result = gdstk.Cell(name or cell.name)
    for polygon in cell.polygons:
        if keep(polygon):
            result.add(polygon.copy())
    for label in cell.labels:
        result.add(label.copy())
    return result


def on(polygon, *selected):
    return (polygon.layer, polygon.datatype) in selected


def ring_box(cell):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if on(polygon, layers.TAP)]
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


def left_side(cell):
    """The band of the ring's left side, short of the corners."""
    left, bottom, right, top = ring_box(cell)
    return left, bottom + WIDTH / 2, left + WIDTH, top - WIDTH / 2


def inside(polygon, box):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 >= box[0] - EPSILON and y0 >= box[1] - EPSILON
            and x1 <= box[2] + EPSILON and y1 <= box[3] + EPSILON)


def without(cell, box, *selected):
    return copy(cell, keep=lambda polygon: not (on(polygon, *selected) and inside(polygon, box)))


def bare_ring(kind, size):
    """A library ring without its met1 jumpers and ring label."""
    inner = pair(f"ring_{kind}_{size}_pair", style="interdigitated",
                 **dict(PAIRS[size], kind=RINGS[kind]))
    drawing = Drawing(f"ring_{kind}_{size}")
    for polygon in inner.polygons:
        drawing.cell.add(polygon.copy())
    for label in inner.labels:
        drawing.cell.add(label.copy())
    (left, bottom), (right, top) = inner.bounding_box()
    draw_ring(drawing, kind, round(left * 1000) - RING_GAP, round(bottom * 1000) - RING_GAP,
              round(right * 1000) + RING_GAP, round(top * 1000) + RING_GAP)
    return drawing.cell


@pytest.mark.parametrize("name", RING_CELLS)
def test_library_ring_passes(name, tmp_path, capsys):
    cell = CELLS[name]()
    status, lines = run(write(cell, tmp_path), capsys=capsys)
    kind = name.split("_")[1]
    gates = len(Nets(cell).gates)
    assert status == 0, lines
    assert lines == [f"PASS {name}: closed {kind} ring of tap, licon, li1, mcon and met1 "
                     f"around {gates} gates, tied to b"]


@pytest.mark.parametrize("name", ["ring_ptap_small", "ring_nwell_large"])
def test_cut_segment_fails(name, tmp_path, capsys):
    cell = CELLS[name]()
    cut = without(cell, left_side(cell), layers.TAP, layers.LI, layers.MET1)
    status, lines = run(write(cut, tmp_path), capsys=capsys)
    assert status == 1
    assert lines[0].startswith(f"FAIL {name}: no closed tap loop encloses the 18 gates")
    assert "li1 does not close a loop" in lines[0]


@pytest.mark.parametrize("layer, reason", [
    (layers.LICON, "the licon cuts on the ring tap leave a gap"),
    (layers.LI, "li1 does not close a loop over the ring tap"),
    (layers.MCON, "the mcon cuts on the ring li1 leave a gap"),
    (layers.MET1, "met1 does not close a loop over the ring tap"),
])
def test_one_side_of_one_layer_missing_fails(layer, reason, tmp_path, capsys):
    cell = CELLS["ring_ptap_medium"]()
    status, lines = run(write(without(cell, left_side(cell), layer), tmp_path), capsys=capsys)
    assert status == 1
    assert lines[0].startswith("FAIL ring_ptap_medium: ")
    assert reason in lines[0]


def side_cuts(cell, layer):
    box = left_side(cell)
    return sorted((polygon for polygon in cell.polygons
                   if on(polygon, layer) and inside(polygon, box)),
                  key=lambda polygon: polygon.bounding_box()[0][1])


@pytest.mark.parametrize("layer", [layers.LICON, layers.MCON])
def test_one_missing_cut_fails(layer, tmp_path, capsys):
    cell = CELLS["ring_nwell_small"]()
    middle = side_cuts(cell, layer)[3]
    status, lines = run(write(copy(cell, keep=lambda polygon: polygon is not middle), tmp_path),
                        capsys=capsys)
    assert status == 1
    assert "leave a gap" in lines[0]


@pytest.mark.parametrize("layer, grow", [(layers.LICON, check.GROW["licon"]),
                                         (layers.MCON, check.GROW["mcon"])])
@pytest.mark.parametrize("excess, status", [(-0.005, 0), (0.005, 1)])
def test_cut_gap_limit(layer, grow, excess, status, tmp_path, capsys):
    """Two neighbouring cuts are replaced by one, a gap of twice the grow plus excess below it."""
    cell = CELLS["ring_ptap_small"]()
    cuts = side_cuts(cell, layer)
    removed = cuts[2:4]
    (left, _), (right, below) = cuts[1].bounding_box()
    size = right - left
    bottom = round(below + 2 * grow + excess, 3)
    changed = copy(cell, keep=lambda polygon: all(polygon is not cut for cut in removed))
    changed.add(gdstk.rectangle((left, bottom), (right, bottom + size), layer=layer[0],
                                datatype=layer[1]))
    assert cuts[4].bounding_box()[0][1] - (bottom + size) < 2 * grow - 0.005
    result, lines = run(write(changed, tmp_path), capsys=capsys)
    assert result == status, lines


def test_ring_not_tied_fails(tmp_path, capsys):
    status, lines = run(write(bare_ring("ptap", "small"), tmp_path), capsys=capsys)
    assert (status, lines) == (1, ["FAIL ring_ptap_small: ring is not tied to b"])


@pytest.mark.parametrize("supply, status", [("b", 0), ("s", 1), ("vdd", 1)])
def test_supply_option(supply, status, tmp_path, capsys):
    result, lines = run("--supply", supply, write(CELLS["ring_nwell_small"](), tmp_path),
                        capsys=capsys)
    assert result == status
    if status:
        assert lines == [f"FAIL ring_nwell_small: ring is tied to b, not {supply}"]


@pytest.mark.parametrize("name, kind, reasons", [
    ("ring_ptap_small", "nwell", ["nsdm does not cover", "nwell does not cover"]),
    ("ring_nwell_small", "ptap", ["psdm does not cover", "nwell lies under"]),
])
def test_wrong_kind_fails(name, kind, reasons, tmp_path, capsys):
    path = write(CELLS[name](), tmp_path)
    status, lines = run("--kind", kind, path, capsys=capsys)
    assert status == 1
    assert all(reason in lines[0] for reason in reasons), lines
    status, lines = run("--kind", name.split("_")[1], path, capsys=capsys)
    assert status == 0, lines


@pytest.mark.parametrize("drawn, named", [("ptap", "nwell"), ("nwell", "ptap")])
def test_kind_from_name_mismatch_fails(drawn, named, tmp_path, capsys):
    cell = copy(CELLS[f"ring_{drawn}_small"](), name=f"ring_{named}_small")
    status, lines = run(write(cell, tmp_path), capsys=capsys)
    assert status == 1
    assert lines[0].startswith(f"FAIL ring_{named}_small: ")
    assert f"ring tap of a{'n' if named == 'nwell' else ''} {named} ring" in lines[0]


def test_unknown_kind_fails(tmp_path, capsys):
    cell = copy(CELLS["ring_ptap_small"](), name="guarded_pair")
    status, lines = run(write(cell, tmp_path), capsys=capsys)
    assert status == 1
    assert "ring kind unknown" in lines[0]
    status, lines = run("--kind", "ptap", write(cell, tmp_path), capsys=capsys)
    assert status == 0, lines


@pytest.mark.parametrize("where", ["outside", "on the ring"])
def test_gate_not_enclosed_fails(where, tmp_path, capsys):
    cell = CELLS["ring_ptap_large"]()
    left, bottom, right, top = ring_box(cell)
    x = right + 2.0 if where == "outside" else right - WIDTH / 2
    cell.add(gdstk.rectangle((x - 0.5, bottom + 2.0), (x + 0.5, bottom + 3.0),
                             layer=layers.DIFF[0], datatype=layers.DIFF[1]))
    cell.add(gdstk.rectangle((x - 0.25, bottom + 1.8), (x + 0.25, bottom + 3.2),
                             layer=layers.POLY[0], datatype=layers.POLY[1]))
    status, lines = run(write(cell, tmp_path), capsys=capsys)
    assert status == 1
    assert lines[0].startswith("FAIL ring_ptap_large: no closed tap loop encloses the 19 gates")


def tap_loop(cell, offset, width):
    """A bare tap loop offset from the ring's inner edge, inward when negative."""
    left, bottom, right, top = ring_box(cell)
    x0, y0 = left + WIDTH - offset, bottom + WIDTH - offset
    x1, y1 = right - WIDTH + offset, top - WIDTH + offset
    tap = dict(layer=layers.TAP[0], datatype=layers.TAP[1])
    return [gdstk.rectangle((x0 - width, y1), (x1 + width, y1 + width), **tap),
            gdstk.rectangle((x0 - width, y0 - width), (x1 + width, y0), **tap),
            gdstk.rectangle((x0 - width, y0), (x0, y1), **tap),
            gdstk.rectangle((x1, y0), (x1 + width, y1), **tap)]


@pytest.mark.parametrize("offset", [-0.5, 2.0])
@pytest.mark.parametrize("first", [True, False])
def test_extra_tap_loop_in_either_order(offset, first, tmp_path, capsys):
    """A second, bare tap loop inside or outside the ring leaves the full ring to pass."""
    ring = CELLS["ring_ptap_small"]()
    extra = tap_loop(ring, offset, 0.2)
    cell = gdstk.Cell(ring.name)
    cell.add(*(extra + [polygon.copy() for polygon in ring.polygons] if first
               else [polygon.copy() for polygon in ring.polygons] + extra))
    cell.add(*[label.copy() for label in ring.labels])
    status, lines = run(write(cell, tmp_path), capsys=capsys)
    assert status == 0, lines


def test_bare_tap_loop_alone_fails(tmp_path, capsys):
    """The ring's own tap is moved 2 um out, away from its li1, cuts and met1."""
    ring = CELLS["ring_ptap_small"]()
    left, bottom, right, top = ring_box(ring)

    def ring_tap(polygon):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        return on(polygon, layers.TAP) and min(x0 - left, y0 - bottom, right - x1, top - y1) < EPSILON

    cell = copy(ring, keep=lambda polygon: not ring_tap(polygon))
    cell.add(*tap_loop(ring, 2.0, WIDTH))
    status, lines = run(write(cell, tmp_path), capsys=capsys)
    assert status == 1
    assert "li1 does not close a loop" in lines[0]
    assert "the licon cuts on the ring tap leave a gap" in lines[0]


@pytest.mark.parametrize("passing_first", [True, False])
def test_pass_and_fail_in_one_run(passing_first, tmp_path, capsys):
    good = write(CELLS["ring_ptap_small"](), tmp_path)
    cell = CELLS["ring_nwell_small"]()
    bad = write(without(cell, left_side(cell), layers.LICON), tmp_path)
    order = [good, bad] if passing_first else [bad, good]
    status, lines = run(*order, capsys=capsys)
    assert status == 1
    expected = ["PASS ring_ptap_small", "FAIL ring_nwell_small"]
    if not passing_first:
        expected.reverse()
    assert [line.split(":")[0] for line in lines] == expected


def test_missing_file_fails(tmp_path, capsys):
    status, lines = run(tmp_path / "ring_ptap_small.gds", capsys=capsys)
    assert (status, lines) == (1, [f"FAIL {tmp_path / 'ring_ptap_small.gds'}: file not found"])


def test_garbage_file_fails(tmp_path, capsys):
    path = tmp_path / "ring_ptap_small.gds"
    path.write_bytes(bytes(random.Random(7).getrandbits(8) for _ in range(4096)))
    status, lines = run(path, capsys=capsys)
    assert (status, lines) == (1, [f"FAIL {path}: not a GDS stream"])


def test_truncated_gds_fails(tmp_path, capsys):
    path = write(CELLS["ring_ptap_small"](), tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    status, lines = run(path, capsys=capsys)
    assert status == 1
    assert lines[0].startswith(f"FAIL {path}: ")


def test_empty_files_fail(tmp_path, capsys):
    empty = tmp_path / "empty.gds"
    gdstk.Library().write_gds(empty)
    blank = tmp_path / "blank.gds"
    blank.write_bytes(b"")
    status, lines = run(empty, blank, capsys=capsys)
    assert status == 1
    assert lines == [f"FAIL {empty}: no top cell", f"FAIL {blank}: not a GDS stream"]


@pytest.mark.parametrize("layer, name", [(layers.TAP, "tap"), (layers.MET1, "met1"),
                                         (layers.POLY, "gates (poly over diff)")])
def test_missing_layer_fails(layer, name, tmp_path, capsys):
    cell = copy(CELLS["ring_ptap_small"](), keep=lambda polygon: not on(polygon, layer))
    status, lines = run(write(cell, tmp_path), capsys=capsys)
    assert (status, lines) == (1, [f"FAIL ring_ptap_small: no {name} in the layout"])


def test_two_top_cells_fail(tmp_path, capsys):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(CELLS["ring_ptap_small"](), CELLS["ring_nwell_small"]())
    path = tmp_path / "two.gds"
    library.write_gds(path)
    status, lines = run(path, capsys=capsys)
    assert status == 1
    assert "2 top cells" in lines[0]


def test_hierarchy_is_flattened(tmp_path, capsys):
    ring = CELLS["ring_nwell_medium"]()
    top = gdstk.Cell("ring_nwell_medium")
    top.add(gdstk.Reference(copy(ring, name="inner")))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = tmp_path / "hierarchy.gds"
    library.write_gds(path)
    status, lines = run(path, capsys=capsys)
    assert status == 0, lines


def test_command_line(tmp_path):
    path = write(CELLS["ring_ptap_small"](), tmp_path)
    command = [sys.executable, "-m", "receivercells.checks.guard_ring"]
    result = subprocess.run(command + [str(path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert result.stdout.startswith("PASS ring_ptap_small: ")
    for arguments in ([], ["--kind", "pwell", str(path)]):
        result = subprocess.run(command + arguments, capture_output=True, text=True, cwd=ROOT)
        assert result.returncode == 2
        assert "usage:" in result.stderr
        assert "Traceback" not in result.stderr


# an nmos pair and a pmos unit device, each with its own body taps, in one p-tap ring tied
# to vss, with the device ports it labels renamed to ports of the composite
PORTS = {"pmos": {"g": "ibias", "d": "ibias", "b": "vdd"},
         "nmos": {"ga": "inp", "gb": "inn", "da": "out"}}
COMPOSITE_GAP = 2.0


def composite(pmos_body="strips", supply_label=True, ports=PORTS):
    devices = {"pmos": unit_device("pmos", "pfet", 2.0, 1.0, 2, body=pmos_body),
               "nmos": pair("nmos", "nfet", 2.0, 1.0, 2, "interdigitated")}
    drawing = Drawing("composite")
    x = 0.0
    for name, device in devices.items():
        (left, bottom), (right, _) = device.bounding_box()
        for polygon in device.polygons:
            drawing.cell.add(polygon.copy().translate(x - left, -bottom))
        for label in device.labels:
            if label.text in ports[name]:
                label_x, label_y = label.origin
                drawing.cell.add(gdstk.Label(ports[name][label.text],
                                             (label_x + x - left, label_y - bottom),
                                             layer=label.layer, texttype=label.texttype))
        x = round(x + right - left + COMPOSITE_GAP, 3)

    (left, bottom), (right, top) = drawing.cell.bounding_box()
    draw_ring(drawing, "ptap", nm(left) - RING_GAP, nm(bottom) - RING_GAP,
              nm(right) + RING_GAP, nm(top) + RING_GAP)
    if supply_label:
        drawing.label(layers.MET1, "vss", nm(left + right) // 2, nm(top) + RING_GAP + RING // 2)
    return drawing.cell


def composite_gates():
    return len(Nets(composite()).gates)


def check_composite(cell, tmp_path, capsys):
    return run("--kind", "ptap", "--supply", "vss", write(cell, tmp_path), capsys=capsys)


def shape_at(cell, layer, text):
    """The polygon of layer under the label text."""
    (point,) = [label.origin for label in cell.labels if label.text == text
                and (label.layer, label.texttype) == layers.LABEL_OF[layer]]
    (found,) = [polygon for polygon in cell.polygons
                if on(polygon, layer) and polygon.contain(point)]
    return found


def ring_met1_centre(cell, side):
    """x of the centre line of the ring's met1 on its left or right side."""
    left, _, right, _ = ring_box(cell)
    return left + WIDTH / 2 if side == "left" else right - WIDTH / 2


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def met2_strap(cell, x, bus):
    """A met2 strap at the height of bus from the ring's met1 at x to the bus, with a via on the ring."""
    (bus_left, low), (bus_right, high) = bus.bounding_box()
    end = bus_left + 0.1 if x < bus_left else bus_right - 0.1
    metal, via = STRIP / 1000, 0.15
    centre = (low + high) / 2
    rectangle(cell, layers.MET2, min(x - metal / 2, end), low, max(x + metal / 2, end), high)
    rectangle(cell, layers.VIA, x - via / 2, centre - via / 2, x + via / 2, centre + via / 2)


@pytest.mark.parametrize("pmos_body", ["strips", "ring"])
def test_composite_ring_passes(pmos_body, tmp_path, capsys):
    """The pmos body may be its own n-tap ring, which encloses only the pmos gates."""
    cell = composite(pmos_body)
    status, lines = check_composite(cell, tmp_path, capsys)
    assert status == 0, lines
    assert lines == [f"PASS composite: closed ptap ring of tap, licon, li1, mcon and met1 "
                     f"around {len(Nets(cell).gates)} gates, tied to vss"]


def test_composite_segment_cut_fails(tmp_path, capsys):
    cell = composite()
    cut = without(cell, left_side(cell), layers.TAP, layers.LI, layers.MET1)
    status, lines = check_composite(cut, tmp_path, capsys)
    assert status == 1
    assert lines[0].startswith(f"FAIL composite: no closed tap loop encloses the "
                               f"{composite_gates()} gates; li1 does not close a loop")
    # the body taps inside, n-taps among them, are not judged as the ring
    assert "psdm" not in lines[0] and "nwell" not in lines[0]


def test_composite_gate_outside_fails(tmp_path, capsys):
    cell = composite()
    _, bottom, right, _ = ring_box(cell)
    x = right + 2.0
    rectangle(cell, layers.DIFF, x - 0.5, bottom + 2.0, x + 0.5, bottom + 3.0)
    rectangle(cell, layers.POLY, x - 0.25, bottom + 1.8, x + 0.25, bottom + 3.2)
    status, lines = check_composite(cell, tmp_path, capsys)
    assert status == 1
    assert lines[0].startswith(f"FAIL composite: no closed tap loop encloses the "
                               f"{composite_gates() + 1} gates")


def test_composite_untied_fails(tmp_path, capsys):
    status, lines = check_composite(composite(supply_label=False), tmp_path, capsys)
    assert (status, lines) == (1, ["FAIL composite: ring is not tied to vss"])


def test_composite_tied_to_another_port_fails(tmp_path, capsys):
    cell = composite()
    for label in cell.labels:
        if label.text == "vss":
            label.text = "ibias"
    status, lines = check_composite(cell, tmp_path, capsys)
    assert (status, lines) == (1, ["FAIL composite: ring is tied to ibias, not vss"])


@pytest.mark.parametrize("port, side", [("ibias", "left"), ("out", "right")])
def test_composite_shorted_by_met2_fails(port, side, tmp_path, capsys):
    """A met2 strap with a via joins the ring to the drain bus of another port."""
    cell = composite()
    met2_strap(cell, ring_met1_centre(cell, side), shape_at(cell, layers.MET2, port))
    status, lines = check_composite(cell, tmp_path, capsys)
    assert (status, lines) == (1, [f"FAIL composite: ring is tied to vss and also to {port}"])


def test_composite_two_other_ports_fail(tmp_path, capsys):
    cell = composite(supply_label=False)
    met2_strap(cell, ring_met1_centre(cell, "left"), shape_at(cell, layers.MET2, "ibias"))
    met2_strap(cell, ring_met1_centre(cell, "right"), shape_at(cell, layers.MET2, "out"))
    status, lines = check_composite(cell, tmp_path, capsys)
    assert (status, lines) == (1, ["FAIL composite: ring is tied to ibias and out, not vss"])


def test_composite_source_on_the_ring_passes(tmp_path, capsys):
    """The nmos source joined to the ring leaves its drains off the ring's net, because
    licon and diffusion are never followed."""
    cell = composite(ports=dict(PORTS, nmos=dict(PORTS["nmos"], s="vss")))
    met2_strap(cell, ring_met1_centre(cell, "right"), shape_at(cell, layers.MET2, "vss"))
    status, lines = check_composite(cell, tmp_path, capsys)
    assert status == 0, lines


def test_composite_tied_through_met2_passes(tmp_path, capsys):
    """The only vss label lies on met2 over the ring, joined to the ring's met1 by a via."""
    cell = composite(supply_label=False)
    left, _, right, top = ring_box(cell)
    x, y = (left + right) / 2, top - WIDTH / 2
    rectangle(cell, layers.MET2, x - 1.0, y - 0.2, x + 1.0, y + 0.2)
    rectangle(cell, layers.VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    cell.add(gdstk.Label("vss", (x + 0.5, y), layer=layers.MET2_LABEL[0],
                         texttype=layers.MET2_LABEL[1]))
    status, lines = check_composite(cell, tmp_path, capsys)
    assert status == 0, lines
    assert lines[0].endswith("tied to vss")


def test_composite_label_off_its_metal_fails(tmp_path, capsys):
    """A vss label on the met2 label layer over the ring's met1, with no met2 under it."""
    cell = composite()
    for label in cell.labels:
        if label.text == "vss":
            label.layer, label.texttype = layers.MET2_LABEL
    status, lines = check_composite(cell, tmp_path, capsys)
    assert (status, lines) == (1, ["FAIL composite: ring is not tied to vss"])


@pytest.mark.parametrize("on_plate, status, expected", [
    (True, 0, "PASS composite: closed ptap ring of tap, licon, li1, mcon and met1 around "
              "{gates} gates, tied to vss"),
    (False, 1, "FAIL composite: ring is tied to vss and also to ibias"),
])
def test_composite_capacitor_on_the_ring(on_plate, status, expected, tmp_path, capsys):
    """The ring reaches a met3 bottom plate through met2, and met4 labelled ibias lands on a
    via3, which joins met4 to the capm top plate when on it and to the met3 when beside it."""
    cell = composite()
    left, _, right, top = ring_box(cell)
    x, y = (left + right) / 2, top - WIDTH / 2
    rectangle(cell, layers.MET2, x - 1.0, y - 0.2, x + 1.0, y + 0.2)
    rectangle(cell, layers.VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rectangle(cell, layers.VIA2, x + 0.4, y - 0.1, x + 0.6, y + 0.1)
    rectangle(cell, layers.MET3, x, y - 3.0, x + 5.0, y + 3.0)
    rectangle(cell, layers.CAPM, x + 1.5, y - 2.0, x + 3.5, y + 2.0)
    via = (x + 2.5, y) if on_plate else (x + 1.0, y + 2.5)
    rectangle(cell, layers.VIA3, via[0] - 0.1, via[1] - 0.1, via[0] + 0.1, via[1] + 0.1)
    rectangle(cell, layers.MET4, x + 0.8, y - 0.5, x + 3.0, y + 2.8)
    cell.add(gdstk.Label("ibias", (x + 2.9, y + 2.7), layer=layers.MET4_LABEL[0],
                         texttype=layers.MET4_LABEL[1]))
    expected = expected.format(gates=composite_gates())
    assert check_composite(cell, tmp_path, capsys) == (status, [expected])


def test_cut_ring_segment_fault_fails(tmp_path):
    tree = patched_copy(tmp_path / "copy", "cut_ring_segment.patch")
    subprocess.run([sys.executable, "-m", "receivercells.build", "--out", str(tmp_path / "gds"),
                    "ring_ptap_small", "ring_nwell_small"], cwd=tree, check=True,
                   capture_output=True)
    result = subprocess.run([sys.executable, "-m", "receivercells.checks.guard_ring",
                             *sorted(map(str, (tmp_path / "gds").glob("*.gds")))],
                            cwd=tree, capture_output=True, text=True)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert all("no closed tap loop encloses the 18 gates" in line for line in lines), lines


# the demodulator holds the comparator flat at the comparator's own origin, beside devices
# that have body strips and no ring
@pytest.fixture(scope="module")
def demodulator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("demodulator")
    comparator, cell = CELLS["comparator"](), CELLS["ask_demodulator"]()
    return SimpleNamespace(cell=cell, comparator=comparator, path=write(cell, folder),
                           box=write(comparator, folder), gates=len(Nets(comparator).gates))


def check_within(box, path, capsys):
    return run("--kind", "ptap", "--supply", "vss", "--within", box, path, capsys=capsys)


def box_file(folder, *boxes, names=("box",)):
    """A GDS file with one top cell for each name, each holding a met1 rectangle per box."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in names:
        cell = library.new_cell(name)
        for x0, y0, x1, y1 in boxes:
            rectangle(cell, layers.MET1, x0, y0, x1, y1)
    path = Path(folder) / f"{names[0]}.gds"
    library.write_gds(path)
    return path


def gate_boxes(cell):
    drawn = {layer: [polygon for polygon in cell.polygons if on(polygon, layer)]
             for layer in (layers.DIFF, layers.POLY)}
    return [polygon.bounding_box()
            for polygon in gdstk.boolean(drawn[layers.DIFF], drawn[layers.POLY], "and")]


def test_demodulator_within_comparator_passes(demodulator, capsys):
    status, lines = check_within(demodulator.box, demodulator.path, capsys)
    assert (status, lines) == (0, [
        f"PASS ask_demodulator: closed ptap ring of tap, licon, li1, mcon and met1 around "
        f"{demodulator.gates} gates inside the box of comparator, tied to vss"])


def test_demodulator_without_box_fails(demodulator, capsys):
    status, lines = run("--kind", "ptap", "--supply", "vss", demodulator.path, capsys=capsys)
    assert status == 1
    assert lines[0].startswith(f"FAIL ask_demodulator: no closed tap loop encloses the "
                               f"{len(gate_boxes(demodulator.cell))} gates;")


def test_demodulator_cut_comparator_ring_fails(demodulator, tmp_path, capsys):
    cut = without(demodulator.cell, left_side(demodulator.comparator),
                  layers.TAP, layers.LICON, layers.LI, layers.MCON, layers.MET1)
    status, lines = check_within(demodulator.box, write(cut, tmp_path), capsys)
    assert status == 1
    assert lines[0].startswith(f"FAIL ask_demodulator: no closed tap loop encloses the "
                               f"{demodulator.gates} gates inside the box of comparator;")


@pytest.mark.parametrize("reach, status", [(-0.01, 0), (0.01, 1)])
def test_box_past_the_ring_reaches_a_device(demodulator, reach, status, tmp_path, capsys):
    """The box grows down from the ring to end 10 nm short of, or 10 nm into, the nearest
    gates of the devices below it."""
    left, bottom, right, top = ring_box(demodulator.comparator)
    below = [box for box in gate_boxes(demodulator.cell) if box[1][1] < bottom]
    nearest = max(box[1][1] for box in below)
    edge = round(nearest - reach, 3)
    reached = sum(1 for box in below if box[1][1] > edge and box[1][0] > left and box[0][0] < right)
    assert bool(reached) == bool(status)

    result, lines = check_within(box_file(tmp_path, (left, edge, right, top)),
                                 demodulator.path, capsys)
    assert result == status, lines
    if status:
        assert lines[0].startswith(f"FAIL ask_demodulator: no closed tap loop encloses the "
                                   f"{demodulator.gates + reached} gates inside the box of box;")


@pytest.mark.parametrize("case, reason", [
    ("missing", "file not found"),
    ("garbled", "not a GDS stream"),
    ("truncated", "unreadable GDS ("),
    ("no top cell", "no top cell"),
    ("two top cells", "2 top cells (box, spare)"),
    ("empty box", "top cell box has an empty bounding box"),
])
def test_bad_box_file_fails(case, reason, demodulator, tmp_path, capsys):
    path = tmp_path / "box.gds"
    if case == "garbled":
        path.write_bytes(bytes(random.Random(7).getrandbits(8) for _ in range(4096)))
    elif case == "truncated":
        path.write_bytes(demodulator.box.read_bytes()[:200])
    elif case == "no top cell":
        gdstk.Library().write_gds(path)
    elif case == "two top cells":
        box_file(tmp_path, ring_box(demodulator.comparator), names=("box", "spare"))
    elif case == "empty box":
        box_file(tmp_path)
    status, lines = check_within(path, demodulator.path, capsys)
    assert status == 1 and len(lines) == 1
    assert lines[0].startswith(f"FAIL {demodulator.path}: box file {path}: {reason}")


def test_box_without_gates_fails(demodulator, tmp_path, capsys):
    """The box covers the left side of the comparator's ring, which holds no gate."""
    path = box_file(tmp_path, left_side(demodulator.comparator))
    status, lines = check_within(path, demodulator.path, capsys)
    assert status == 1
    assert lines[0].startswith("FAIL ask_demodulator: no gate (poly over diff) lies inside the box of box")
