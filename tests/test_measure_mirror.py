import os
import subprocess
import sys
from pathlib import Path

import pytest

from receivercells.measure.mirror import RATIOS

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/mirror/currents.txt"
CELLS = tuple(RATIOS)


def run(*args, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", "receivercells.measure.mirror", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def write_currents(folder, rows):
    path = folder / "mirror_currents.txt"
    path.write_text("".join(f"{name} {iin} {iout}\n" for name, iin, iout in rows))
    return path


def row(name, iin, error):
    return (name, f"{iin:.5E}", f"{RATIOS[name] * iin * (1 + error):.5E}")


def exact_rows():
    return [row(name, 1e-7, 0) for name in CELLS]


def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "ratio_error_pct" not in result.stdout


# normal runs

def test_case_file():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert len(values) == len(CELLS) + 1
    assert values["ratio_error_pct_mirror_small"] == pytest.approx(0.944, abs=1e-6)
    assert values["ratio_error_pct_mirror_medium"] == pytest.approx(100 * (6.05665 / (6 * 0.99998) - 1), abs=1e-6)
    assert values["ratio_error_pct_mirror_large"] == pytest.approx(2.5, abs=1e-6)
    assert values["ratio_error_pct_mirror_load"] == pytest.approx(1.0, abs=1e-6)
    assert values["ratio_error_pct"] == pytest.approx(2.5, abs=1e-6)
    assert result.stdout.splitlines()[-1].startswith("ratio_error_pct = ")


def test_reads_signoff_dir(tmp_path):
    write_currents(tmp_path, exact_rows())
    result = run(signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ratio_error_pct"] == 0


def test_fixed_point(tmp_path):
    rows = exact_rows()
    rows[1] = ("mirror_medium", "1.00000E-07", "6.00001E-07")
    result = run(write_currents(tmp_path, rows))
    assert result.returncode == 0, result.stderr
    assert "ratio_error_pct_mirror_medium = 0.000167" in result.stdout.splitlines()


@pytest.mark.parametrize("name", CELLS)
def test_ratio_per_cell(tmp_path, name):
    ratio = RATIOS[name]
    rows = exact_rows()
    rows[CELLS.index(name)] = (name, "1.00000E-07", f"{ratio * 1e-7:.5E}")
    values = figures(run(write_currents(tmp_path, rows)).stdout)
    assert values[f"ratio_error_pct_{name}"] == 0

    # the unit current, read against the cell's own ratio
    rows[CELLS.index(name)] = (name, "1.00000E-07", "1.00000E-07")
    values = figures(run(write_currents(tmp_path, rows)).stdout)
    assert values[f"ratio_error_pct_{name}"] == pytest.approx(100 * (1 - 1 / ratio), abs=1e-6)


# 1.99 % and 2.01 % around the 2 % limit, output high and low, on the 1:6 cell
@pytest.mark.parametrize("iout, expected", [
    ("6.11940E-07", 1.99),
    ("6.12060E-07", 2.01),
    ("5.88060E-07", 1.99),
    ("5.87940E-07", 2.01),
])
def test_near_limit(tmp_path, iout, expected):
    rows = exact_rows()
    rows[1] = ("mirror_medium", "1.00000E-07", iout)
    result = run(write_currents(tmp_path, rows))
    assert result.returncode == 0, result.stderr
    worst = figures(result.stdout)["ratio_error_pct"]
    assert worst == pytest.approx(expected, abs=1e-5)
    assert (worst > 2) == (expected > 2)


@pytest.mark.parametrize("name", CELLS)
def test_sign_of_error(tmp_path, name):
    high = exact_rows()
    high[CELLS.index(name)] = row(name, 1e-7, 0.03)
    low = exact_rows()
    low[CELLS.index(name)] = row(name, 1e-7, -0.03)
    first = figures(run(write_currents(tmp_path, high)).stdout)
    second = figures(run(write_currents(tmp_path, low)).stdout)
    assert first["ratio_error_pct"] == pytest.approx(3, abs=1e-6)
    assert first == second


@pytest.mark.parametrize("worst", [0, len(CELLS) - 1])
def test_worst_mirror(tmp_path, worst):
    rows = [row(name, 1e-7, 0.005 + 0.001 * index) for index, name in enumerate(CELLS)]
    rows[worst] = row(CELLS[worst], 9e-8, -0.04)
    values = figures(run(write_currents(tmp_path, rows)).stdout)
    assert values[f"ratio_error_pct_{CELLS[worst]}"] == pytest.approx(4, abs=1e-4)
    assert values["ratio_error_pct"] == values[f"ratio_error_pct_{CELLS[worst]}"]


# inputs that must fail

def test_no_signoff_dir():
    assert_fails(run())


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "mirror_currents.txt"))
    assert_fails(run(signoff_dir=tmp_path))


def test_empty_file(tmp_path):
    path = tmp_path / "mirror_currents.txt"
    path.write_text("")
    assert_fails(run(path))
    path.write_text("\n\n")
    assert_fails(run(path))


@pytest.mark.parametrize("line", [
    "mirror_load 1E-07",
    "mirror_load 1E-07 1E-07 1E-07",
    "mirror_load 1E-07 nA",
    "mirror_load = 1E-07",
    "mirror_huge 1E-07 1E-07",
])
def test_garbled_line(tmp_path, line):
    rows = exact_rows()
    del rows[3]
    path = write_currents(tmp_path, rows)
    path.write_text(path.read_text() + line + "\n")
    assert_fails(run(path))


def test_unknown_cell(tmp_path):
    path = write_currents(tmp_path, exact_rows())
    path.write_text(path.read_text() + "mirror_huge 1E-07 1E-07\n")
    assert_fails(run(path))


@pytest.mark.parametrize("value", ["0", "0.0E+00", "-1E-07", "nan", "inf"])
def test_bad_value(tmp_path, value):
    for column in (1, 2):
        rows = exact_rows()
        cells = list(rows[2])
        cells[column] = value
        rows[2] = tuple(cells)
        assert_fails(run(write_currents(tmp_path, rows)))


def test_duplicated_cell(tmp_path):
    rows = exact_rows()
    rows.append(rows[1])
    assert_fails(run(write_currents(tmp_path, rows)))


@pytest.mark.parametrize("index", range(len(CELLS)))
def test_missing_cell(tmp_path, index):
    rows = exact_rows()
    del rows[index]
    assert_fails(run(write_currents(tmp_path, rows)))
