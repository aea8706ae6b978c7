"""Run a bench deck on stand-in cells, then its post script."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def figures(text):
    matches = (re.fullmatch(r"(\w+) = (\S+)", line.strip()) for line in text.splitlines())
    return {match[1]: float(match[2]) for match in matches if match}


def run_bench(folder, bench, parameters, stand_ins):
    """ngspice on benches/<bench>.sp with the stand-ins after its title, then the post script."""
    lines = (ROOT / f"benches/{bench}.sp").read_text().splitlines()
    inserted = [f".param {parameters}"] + stand_ins

    # the first line of a deck is its title
    (folder / f"{bench}.sp").write_text("\n".join(lines[:1] + inserted + lines[1:]) + "\n")

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    spice = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=env,
                           capture_output=True, text=True, timeout=300)
    assert spice.returncode == 0, spice.stdout + spice.stderr
    assert "error" not in (spice.stdout + spice.stderr).lower(), spice.stdout + spice.stderr

    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    post = subprocess.run([sys.executable, "-m", f"receivercells.measure.{bench}"], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    return spice.stdout, post.stdout
