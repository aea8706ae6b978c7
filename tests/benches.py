"""Run bench decks and post scripts as signoff would, for the tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from receivercells.corners import library_lines
from receivercells.gmid.sweep import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/ask_demodulator.spice"
FIXED_POINT = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?)")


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


# decks on the schematic netlist

def build_netlist():
    result = subprocess.run(["make", "--no-print-directory", "netlist"], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return NETLIST


def corner_header(corner, netlist, parameters=(), seed=None):
    """The lines that signoff puts after a deck's title at a corner, with mismatch drawn from the seed where one
    is given."""
    lines = library_lines(corner.process, corner.passives, mismatch=seed is not None)
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}", f".param ibias={corner.ibias:g}",
                    *(f".param {name}={value:g}" for name, value in parameters), f".include {netlist}"]


def run_deck(folder, deck, header, name=None, timeout=300):
    """ngspice on a deck with the header after its title, run as <name>.sp in the folder; returns its stdout."""
    lines = deck.read_text().splitlines()
    name = name or deck.stem
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    spice = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                           timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = (spice.stdout + spice.stderr).lower()
    assert spice.returncode == 0, spice.stdout[-3000:] + spice.stderr[-2000:]
    assert "error" not in output and "failed" not in output, spice.stdout[-3000:] + spice.stderr[-2000:]
    return spice.stdout


# post scripts

def call_script(capsys, main, prog, *args):
    """A post script's main in this process, with its exit status, stdout and stderr."""
    try:
        status = main([prog, *map(str, args)])
    except SystemExit as exit:
        status = exit.code
    out, err = capsys.readouterr()
    return status, out, err


def run_script(module, *args, env=None):
    """A post script in its own process, without the SIGNOFF_DIR and SIGNOFF_VDD of this one."""
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    environment.update(env or {})
    command = [sys.executable, "-m", module, *map(str, args)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def fixed_point_figures(stdout):
    """Figures by name, where every line printed must be a figure in fixed point."""
    values = {}
    for line in stdout.splitlines():
        match = FIXED_POINT.fullmatch(line)
        assert match, f"not a fixed-point figure line: {line!r}"
        values[match[1]] = float(match[2])
    return values


def assert_fails(status, out, err, status_expected):
    assert status == status_expected
    assert len(err.strip().splitlines()) == 1, err
    assert out == ""


# the carrier's gate and the bit file that the pattern decks write

def gate_corners(pattern, bit_us, ramp_us=1.0):
    """Corners in us of the gate of a pattern, shut at 0 and ramping at each change of level."""
    corners = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(int(bit) for bit in pattern):
        if bit != level:
            corners += [(index * bit_us, level), (index * bit_us + ramp_us, bit)]
            level = bit
    return corners


def write_bits(folder, bit_us, count=3):
    (folder / "bits.txt").write_text(f"bit = {1e-6 * bit_us:.12e}\nbits = {count:.12e}\n")


# the counted figures of the pattern benches, each gated at most 0
COUNTED = (("tran", "extra_transitions"), ("tran", "missing_transitions"), ("ripple", "bit_errors"),
           ("ripple", "extra_transitions"), ("ripple", "missing_transitions"))


def record_commands(monkeypatch, module, stdout=""):
    """Stand in for module.subprocess.run with a call that succeeds and prints stdout; the
    commands it was given."""
    commands = []

    def run(command, **_):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, stdout, "")
    monkeypatch.setattr(module.subprocess, "run", run)
    return commands
