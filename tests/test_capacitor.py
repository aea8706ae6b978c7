import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from receivercells import rules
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


@pytest.mark.parametrize("count, shape", [(1, (1, 1)), (3, (1, 3)), (4, (2, 2)), (6, (2, 3)), (7, (2, 4))])
def test_grid_shape(count, shape):
    assert grid_shape(count) == shape


@pytest.mark.parametrize("size", sorted(CAPACITORS))
def test_units_drawn(size):
    cell = CELLS[f"capacitor_{size}"]()
    units = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (89, 44)]
    count, side = plan(CAPACITORS[size])
    assert len(units) == count
    for unit in units:
        (x0, y0), (x1, y1) = unit.bounding_box()
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (side, side)
    assert sorted(label.text for label in cell.labels) == ["bot", "top"]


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


def test_case_file():
    result = run_post(ROOT / "tests/cases/capacitor/values.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["value_error_pct_capacitor_small"] == pytest.approx(0.5, abs=1e-6)
    assert values["value_error_pct_capacitor_medium"] == pytest.approx(1.0, abs=1e-6)
    assert values["value_error_pct_capacitor_large"] == pytest.approx(0.3, abs=1e-6)
    assert result.stdout.splitlines()[-1] == "value_error_pct = 1.000000"


@pytest.mark.parametrize("error", [1.99, 2.01, -1.99, -2.01])
def test_near_the_limit_both_signs(tmp_path, error):
    values = exact()
    values["capacitor_medium"] *= 1 + error / 100
    result = run_post(write(tmp_path, values))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["value_error_pct"] == pytest.approx(abs(error), abs=1e-4)
    assert (figures(result.stdout)["value_error_pct"] > 2) == (abs(error) > 2)


@pytest.mark.parametrize("worst", ["capacitor_small", "capacitor_large"])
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


@pytest.mark.parametrize("text", [
    "",
    "capacitor_small 1E-12\ncapacitor_medium 5E-12\n",
    "capacitor_small 1E-12\ncapacitor_medium 5E-12\ncapacitor_large ten\n",
    "capacitor_small 1E-12\ncapacitor_medium 5E-12\ncapacitor_large -1E-11\n",
    "capacitor_small 1E-12\ncapacitor_medium 5E-12 6E-12\ncapacitor_large 1E-11\n",
    "capacitor_small 1E-12\ncapacitor_small 1E-12\ncapacitor_medium 5E-12\ncapacitor_large 1E-11\n",
    "capacitor_tiny 1E-12\ncapacitor_small 1E-12\ncapacitor_medium 5E-12\ncapacitor_large 1E-11\n",
])
def test_bad_input_fails(tmp_path, text):
    path = tmp_path / "capacitor_values.txt"
    path.write_text(text)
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
