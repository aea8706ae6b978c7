import os
import subprocess
import sys
from pathlib import Path

import pytest

from receivercells.measure.pair import CELLS

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/pair/caps.txt"


def run(*args, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", "receivercells.measure.pair", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def write_caps(folder, rows):
    path = folder / "pair_caps.txt"
    path.write_text("".join(f"{name} {ca} {cb}\n" for name, ca, cb in rows))
    return path


def balanced_rows():
    return [(name, "2.00000E-14", "2.00000E-14") for name in CELLS]


def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "drain_imbalance_pct" not in result.stdout


# normal runs

def test_case_file():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert len(values) == len(CELLS) + 1
    assert values["imbalance_pct_pair_centroid_small"] == 0
    assert values["imbalance_pct_pair_interdigitated_medium"] == pytest.approx(100 * 0.02 / 2.39, abs=1e-6)
    assert values["drain_imbalance_pct"] == pytest.approx(100 * 0.02 / 2.39, abs=1e-6)


def test_reads_signoff_dir(tmp_path):
    write_caps(tmp_path, balanced_rows())
    result = run(signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["drain_imbalance_pct"] == 0


# 4.99 % and 5.01 % around the 5 % limit, mean 1e-14
@pytest.mark.parametrize("ca, cb, expected", [
    ("1.02495E-14", "9.75050E-15", 4.99),
    ("1.02505E-14", "9.74950E-15", 5.01),
])
def test_near_limit(tmp_path, ca, cb, expected):
    rows = balanced_rows()
    rows[2] = (CELLS[2], ca, cb)
    result = run(write_caps(tmp_path, rows))
    assert result.returncode == 0, result.stderr
    worst = figures(result.stdout)["drain_imbalance_pct"]
    assert worst == pytest.approx(expected, abs=1e-5)
    assert (worst > 5) == (expected > 5)


def test_order_of_drains(tmp_path):
    forward = balanced_rows()
    forward[0] = (CELLS[0], "1.04000E-14", "1.00000E-14")
    backward = balanced_rows()
    backward[0] = (CELLS[0], "1.00000E-14", "1.04000E-14")
    first = figures(run(write_caps(tmp_path, forward)).stdout)
    second = figures(run(write_caps(tmp_path, backward)).stdout)
    assert first["drain_imbalance_pct"] == pytest.approx(100 * 0.4 / 10.2, abs=1e-6)
    assert first == second


@pytest.mark.parametrize("worst", [0, len(CELLS) - 1])
def test_worst_pair(tmp_path, worst):
    rows = [(name, "1.00000E-14", f"{(1.01 + 0.001 * index) * 1e-14:.5E}") for index, name in enumerate(CELLS)]
    rows[worst] = (CELLS[worst], "1.08000E-14", "1.00000E-14")
    values = figures(run(write_caps(tmp_path, rows)).stdout)
    assert values[f"imbalance_pct_{CELLS[worst]}"] == pytest.approx(100 * 0.08 / 1.04, abs=1e-6)
    assert values["drain_imbalance_pct"] == values[f"imbalance_pct_{CELLS[worst]}"]


# inputs that must fail

def test_no_signoff_dir():
    assert_fails(run())


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "pair_caps.txt"))
    assert_fails(run(signoff_dir=tmp_path))


def test_empty_file(tmp_path):
    path = tmp_path / "pair_caps.txt"
    path.write_text("")
    assert_fails(run(path))
    path.write_text("\n\n")
    assert_fails(run(path))


@pytest.mark.parametrize("line", [
    "pair_centroid_small 1.2E-14",
    "pair_centroid_small 1.2E-14 1.2E-14 1.2E-14",
    "pair_centroid_small 1.2E-14 fF",
    "pair_centroid_small = 1.2E-14",
    "pair_centroid_tiny 1.2E-14 1.2E-14",
])
def test_garbled_line(tmp_path, line):
    path = write_caps(tmp_path, balanced_rows())
    path.write_text(path.read_text() + line + "\n")
    assert_fails(run(path))


@pytest.mark.parametrize("value", ["0", "0.0E+00", "-1.2E-14", "nan", "inf"])
def test_bad_value(tmp_path, value):
    for column in (1, 2):
        rows = balanced_rows()
        row = list(rows[3])
        row[column] = value
        rows[3] = tuple(row)
        assert_fails(run(write_caps(tmp_path, rows)))


def test_duplicated_cell(tmp_path):
    rows = balanced_rows()
    rows.append((CELLS[4], "2.00000E-14", "2.00000E-14"))
    assert_fails(run(write_caps(tmp_path, rows)))


@pytest.mark.parametrize("index", range(len(CELLS)))
def test_missing_cell(tmp_path, index):
    rows = balanced_rows()
    del rows[index]
    assert_fails(run(write_caps(tmp_path, rows)))
