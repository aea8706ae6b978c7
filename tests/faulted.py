"""A copy of the generators with a planted fault applied, for tests that build from it."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def patched_copy(folder, patch):
    """receivercells copied into folder and patched with tests/faults/<patch>; returns folder."""
    shutil.copytree(ROOT / "receivercells", folder / "receivercells", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults" / patch)], cwd=folder, check=True)
    return folder
