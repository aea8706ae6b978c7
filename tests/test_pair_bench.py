import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# stand-in capacitors in fF: da to s, db to b, da to db
STAND_INS = {
    "pair_interdigitated_small": (10.0, 10.4, 0.0),
    "pair_centroid_small": (10.4, 10.0, 0.0),
    "pair_interdigitated_medium": (20.0, 20.0, 2.0),
    "pair_interdigitated_large": (40.0, 42.0, 0.0),
    "pair_centroid_medium": (20.5, 20.0, 1.0),
    "pair_centroid_large": (41.0, 40.0, 0.0),
}

# the coupling capacitor loads whichever drain is driven
EXPECTED = {name: (ca + cc, cb + cc) for name, (ca, cb, cc) in STAND_INS.items()}

# 40 fF against 42 fF in pair_interdigitated_large
WORST_PCT = 100 * 2 / 41


def stand_in(name, ca, cb, cc):
    return [
        f".subckt {name} da db ga gb s b",
        f"ca da s {ca}f",
        f"cb db b {cb}f",
        f"cc da db {cc}f" if cc else "",
        ".ends",
    ]


def figures(text):
    matches = (re.fullmatch(r"(\w+) = (\S+)", line.strip()) for line in text.splitlines())
    return {match[1]: float(match[2]) for match in matches if match}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    lines = (ROOT / "benches/pair.sp").read_text().splitlines()
    inserted = [".param vdd=2.0"]
    for name, values in STAND_INS.items():
        inserted += stand_in(name, *values)

    # the first line of a deck is its title
    (folder / "pair.sp").write_text("\n".join(lines[:1] + inserted + lines[1:]) + "\n")

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    spice = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, env=env,
                           capture_output=True, text=True, timeout=300)
    assert spice.returncode == 0, spice.stdout + spice.stderr
    assert "error" not in (spice.stdout + spice.stderr).lower(), spice.stdout + spice.stderr

    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    post = subprocess.run([sys.executable, "-m", "receivercells.measure.pair"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    return folder, spice.stdout, post.stdout


def test_caps_file(bench):
    folder, _, _ = bench
    rows = [line.split() for line in (folder / "pair_caps.txt").read_text().splitlines()]
    assert [row[0] for row in rows] == list(STAND_INS)
    for name, ca, cb in rows:
        expected_a, expected_b = EXPECTED[name]
        assert float(ca) == pytest.approx(expected_a * 1e-15, rel=0.01), name
        assert float(cb) == pytest.approx(expected_b * 1e-15, rel=0.01), name


def test_printed_figures(bench):
    _, spice_out, _ = bench
    values = figures(spice_out)
    for name, (expected_a, expected_b) in EXPECTED.items():
        assert values[f"cdrain_a_{name}_ff"] == pytest.approx(expected_a, rel=0.01)
        assert values[f"cdrain_b_{name}_ff"] == pytest.approx(expected_b, rel=0.01)


def test_imbalance(bench):
    _, _, post_out = bench
    values = figures(post_out)
    for name, (ca, cb) in EXPECTED.items():
        assert values[f"imbalance_pct_{name}"] == pytest.approx(100 * abs(ca - cb) / ((ca + cb) / 2), abs=0.01)
    assert values["drain_imbalance_pct"] == pytest.approx(WORST_PCT, abs=0.01)
    assert post_out.splitlines()[-1].startswith("drain_imbalance_pct = ")
