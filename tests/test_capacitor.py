import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from receivercells import layers, rules
from receivercells.corners import library_lines
from receivercells.library import CAPACITORS, CELLS
from receivercells.measure.capacitor import REQUESTED_PF
from receivercells.primitives.capacitor import capacitor, grid_shape, plan, unit_value

ROOT = Path(__file__).resolve().parents[1]


def hand_value_pf(count, side):
    """The kit's model by hand: area and perimeter terms of a side shrunk by m3_dw."""
    drawn = side - 0.025
    return count * (2.0e-3 * drawn * drawn + 0.19e-3 * 4 * drawn)


@pytest.mark.parametrize("value", [0.05, 1.0, 1.8, 1.9, 5.0, 10.0, 15.0])
def test_plan_meets_the_request(value):
    count, side = plan(value)
    assert rules.MIM_MIN_SIDE <= side <= rules.MIM_MAX_SIDE
    assert abs(side * 1000 - round(side * 1000 / 5) * 5) < 1e-6
    assert hand_value_pf(count, side) == pytest.approx(value, rel=1e-3)
    assert count == 1 or unit_value(rules.MIM_MAX_SIDE) * (count - 1) < value * 1e-12


@pytest.mark.parametrize("value, message", [
    (0.0, "positive"), (-1.0, "positive"), (float("nan"), "positive"), ("10", "positive"),
    (0.005, "under the smallest unit"),
])
def test_impossible_request_raises(value, message):
    with pytest.raises(ValueError, match=message) as error:
        capacitor("bad", value)
    assert str(value) in str(error.value)


@pytest.mark.parametrize("value", [0.0093, 0.00930224, 0.009302249])
def test_just_under_the_smallest_unit_shows_the_difference(value):
    with pytest.raises(ValueError) as error:
        plan(value)
    found = re.fullmatch(r"capacitance = (\S+) pF is under the smallest unit of (\S+) pF", str(error.value))
    assert found, str(error.value)
    asked, smallest = found.groups()
    assert asked == str(value)
    assert float(smallest) > value
    assert float(smallest) == pytest.approx(unit_value(rules.MIM_MIN_SIDE) * 1e12, rel=1e-4)


@pytest.mark.parametrize("value", [unit_value(rules.MIM_MIN_SIDE) * 1e12, 0.00930225])
def test_smallest_unit_passes(value):
    assert plan(value) == (1, rules.MIM_MIN_SIDE)


@pytest.mark.parametrize("count, shape", [
    (1, (1, 1)), (3, (1, 3)), (4, (2, 2)), (5, (2, 3)), (6, (2, 3)), (7, (2, 4)), (8, (2, 4)),
    (9, (3, 3)), (10, (3, 4)), (14, (4, 4)), (55, (7, 8)), (120, (11, 11)),
])
def test_grid_shape(count, shape):
    assert grid_shape(count) == shape


def drawn(cell, layer):
    return [tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def aspect(box):
    (x0, y0), (x1, y1) = box
    return max((x1 - x0) / (y1 - y0), (y1 - y0) / (x1 - x0))


def inside(inner, outer):
    (ax0, ay0), (ax1, ay1) = inner
    (bx0, by0), (bx1, by1) = outer
    return bx0 <= ax0 and by0 <= ay0 and ax1 <= bx1 and ay1 <= by1


@pytest.mark.parametrize("count", range(1, 121))
def test_every_count_near_square_and_strapped(count):
    rows, columns = grid_shape(count)
    assert (rows - 1) * columns < count <= rows * columns
    if count <= 8:
        assert (rows, columns) == ((1, count) if count <= 3 else (2, math.ceil(count / 2)))

    cell = capacitor("array", count * unit_value(rules.MIM_MAX_SIDE) * 1e12 * 0.999)
    units = drawn(cell, layers.CAPM)
    assert len(units) == count
    if count > 8:
        assert aspect(cell.bounding_box()) <= 3

    # every unit's via3 lie under one met4 line that leaves the sheet for a bus
    (_, sheet_bottom), (_, sheet_top) = drawn(cell, layers.MET3)[0]
    vias = drawn(cell, layers.VIA3)
    straps = drawn(cell, layers.MET4)
    for unit in units:
        under = [via for via in vias if inside(via, unit)]
        assert under
        assert any(all(inside(via, strap) for via in under)
                   and (strap[1][1] > sheet_top or strap[0][1] < sheet_bottom) for strap in straps)


@pytest.mark.parametrize("size", sorted(CAPACITORS))
def test_units_drawn(size):
    cell = CELLS[f"capacitor_{size}"]()
    units = drawn(cell, layers.CAPM)
    count, side = plan(CAPACITORS[size])
    assert len(units) == count
    for (x0, y0), (x1, y1) in units:
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (side, side)
    assert sorted(label.text for label in cell.labels) == ["bot", "top"]


@pytest.mark.parametrize("size, count, shape, extent", [
    ("huge", 55, (7, 8), (249.54, 218.215)),
    ("ragged", 14, (4, 4), (125.16, 124.66)),
])
def test_large_arrays_near_square(size, count, shape, extent):
    cell = CELLS[f"capacitor_{size}"]()
    assert len(drawn(cell, layers.CAPM)) == count
    assert grid_shape(count) == shape
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (round(x1 - x0, 3), round(y1 - y0, 3)) == extent
    assert aspect(cell.bounding_box()) <= 3


def test_bench_measures_every_library_capacitor():
    deck = (ROOT / "benches/capacitor.sp").read_text()
    instances = re.findall(r"^x\w+ \w+ 0 (capacitor_\w+)$", deck, re.MULTILINE)
    echoed = re.findall(r'^echo "(capacitor_\w+) ', deck, re.MULTILINE)
    assert instances == echoed == list(REQUESTED_PF)


def run_post(*args, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "receivercells.measure.capacitor", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def write(folder, values):
    path = folder / "capacitor_values.txt"
    path.write_text("".join(f"{name} {value:.6E}\n" for name, value in values.items()))
    return path


def exact():
    return {name: value * 1e-12 for name, value in REQUESTED_PF.items()}


def lines():
    return [f"{name} {value:.6E}" for name, value in exact().items()]


def test_case_file():
    result = run_post(ROOT / "tests/cases/capacitor/values.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["value_error_pct_capacitor_small"] == pytest.approx(0.5, abs=1e-6)
    assert values["value_error_pct_capacitor_medium"] == pytest.approx(1.0, abs=1e-6)
    assert values["value_error_pct_capacitor_large"] == pytest.approx(0.3, abs=1e-6)
    assert values["value_error_pct_capacitor_huge"] == pytest.approx(0.8, abs=1e-6)
    assert values["value_error_pct_capacitor_ragged"] == pytest.approx(0.2, abs=1e-6)
    assert result.stdout.splitlines()[-1] == "value_error_pct = 1.000000"


@pytest.mark.parametrize("error", [1.99, 2.01, -1.99, -2.01])
def test_near_the_limit_both_signs(tmp_path, error):
    values = exact()
    values["capacitor_medium"] *= 1 + error / 100
    result = run_post(write(tmp_path, values))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["value_error_pct"] == pytest.approx(abs(error), abs=1e-4)
    assert (figures(result.stdout)["value_error_pct"] > 2) == (abs(error) > 2)


@pytest.mark.parametrize("worst", [next(iter(REQUESTED_PF)), list(REQUESTED_PF)[-1]])
def test_worst_first_or_last(tmp_path, worst):
    values = exact()
    for name in values:
        values[name] *= 1.005
    values[worst] *= 1.03 / 1.005
    result = run_post(write(tmp_path, values))
    assert figures(result.stdout)["value_error_pct"] == pytest.approx(3.0, abs=1e-4)


def test_reads_signoff_dir(tmp_path):
    write(tmp_path, exact())
    result = run_post(signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["value_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("spoil", [
    lambda rows: [],
    lambda rows: rows[:-1],
    lambda rows: rows[:-1] + [rows[-1].split()[0] + " ten"],
    lambda rows: rows[:-1] + [rows[-1].split()[0] + " -1E-11"],
    lambda rows: [rows[0] + " 6E-12"] + rows[1:],
    lambda rows: rows[:1] + rows,
    lambda rows: ["capacitor_tiny 1E-12"] + rows,
], ids=["empty", "missing", "garbled", "negative", "two values", "twice", "unknown"])
def test_bad_input_fails(tmp_path, spoil):
    path = tmp_path / "capacitor_values.txt"
    path.write_text("".join(f"{row}\n" for row in spoil(lines())))
    result = run_post(path)
    assert result.returncode != 0
    assert "value_error_pct" not in result.stdout


def test_missing_file_and_no_folder_fail(tmp_path):
    assert run_post(tmp_path / "none.txt").returncode != 0
    assert run_post().returncode != 0


def test_largest_array_by_hand_against_extraction(tmp_path):
    """Hand value of capacitor_large from the kit's coefficients against its extracted netlist."""
    subprocess.run([sys.executable, "-m", "receivercells.build", "capacitor_large"], cwd=ROOT,
                   check=True, capture_output=True)
    extract = subprocess.run(["signoff", "extract", "signoff/primitives.toml", "capacitor_large"],
                             cwd=ROOT, capture_output=True, text=True)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    netlist = ROOT / "build/extracted/capacitor_large.spice"
    deck = tmp_path / "hand.sp"
    library = "\n".join(library_lines("tt"))
    deck.write_text(
        "capacitor_large against its hand value\n"
        f"{library}\n"
        f".include {netlist}\n"
        "x1 top 0 capacitor_large\n"
        "v1 top 0 dc 1 ac 1\n"
        ".control\n"
        "ac lin 1 100k 100k\n"
        "let c = -imag(i(v1))/(2*pi*real(frequency))\n"
        "echo \"extracted $&c\" > value.txt\n"
        ".endc\n.end\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:]
    extracted_pf = float((tmp_path / "value.txt").read_text().split()[1]) * 1e12
    hand_pf = hand_value_pf(6, 28.705)
    assert hand_pf == pytest.approx(10.0, rel=1e-3)
    assert extracted_pf == pytest.approx(hand_pf, rel=0.03)
