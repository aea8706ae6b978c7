"""The tran bench on the schematic netlist, with its figures held to the hand figures of the sizing."""

import dataclasses
import os
import subprocess
import sys

import numpy as np
import pytest

from receivercells.corners import library_lines
from receivercells.gmid import sizing
from receivercells.gmid.sweep import SPICEINIT
from tests.benches import ROOT, figures
from tests.conftest import SIZES

NETLIST = ROOT / "build/netlist/ask_demodulator.spice"

# the locked corners of the two runs, as in signoff/ask_demodulator.limits.toml
SLOW_FALL = sizing.Corner("ss", 0, 2.8, 80e-9, "high")
TYPICAL_COLD = sizing.Corner("tt", 0, 2.0, 100e-9, "nom")


@pytest.fixture(scope="module")
def netlist():
    result = subprocess.run(["make", "--no-print-directory", "netlist"], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return NETLIST


def run_tran(folder, corner, netlist):
    """benches/tran.sp at one corner, as signoff composes it, and the post script's figures."""
    deck = (ROOT / "benches/tran.sp").read_text().splitlines()
    header = library_lines(corner.process, corner.passives) + [
        f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}", f".param ibias={corner.ibias:g}",
        f".include {netlist}"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "tran.sp").write_text("\n".join(deck[:1] + header + deck[1:]) + "\n")
    spice = subprocess.run(["ngspice", "-b", "tran.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                           env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert spice.returncode == 0, spice.stdout[-3000:] + spice.stderr[-2000:]
    post = subprocess.run([sys.executable, "-m", "receivercells.measure.tran"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{corner.vdd:g}"))
    assert post.returncode == 0, post.stderr
    return figures(post.stdout)


@pytest.fixture(scope="module")
def slow_fall(tmp_path_factory, netlist):
    folder = tmp_path_factory.mktemp("tran_slow_fall")
    return folder, run_tran(folder, SLOW_FALL, netlist)


def test_hold_of_the_zero_matches_the_hand_fall(slow_fall, tables):
    folder, printed = slow_fall
    design = dataclasses.replace(sizing.Design(), sigmas=0.0)
    devices = sizing.read_sizes(SIZES)
    fall = sizing.fall(design, tables, devices, SLOW_FALL).value

    # the 0 bit is held from the fall to the lower threshold until the next bit starts
    hand = design.bit - fall
    print(f"0 bit held {printed['hold_us_bit2']:.1f} us, hand {hand * 1e6:.1f} us; shortest bit {printed['hold_us']:.1f} us")
    assert printed["hold_us_bit2"] * 1e-6 == pytest.approx(hand, rel=0.05)
    assert printed["hold_us"] == printed["hold_us_bit2"]
    assert printed["hold_us_bit1"] > printed["hold_us_bit2"] + 100


def test_supply_current_matches_the_hand_sum(slow_fall, tables):
    _, printed = slow_fall
    design = dataclasses.replace(sizing.Design(), sigmas=0.0)
    devices = sizing.read_sizes(SIZES)
    hand = sizing.supply_current(design, tables, devices, SLOW_FALL).value
    print(f"supply current {printed['supply_current_ua']:.3f} uA, hand {hand * 1e6:.3f} uA")
    assert printed["supply_current_ua"] * 1e-6 == pytest.approx(hand, rel=0.1)


def test_comparator_low_time_lies_inside_the_hand_window(tmp_path, netlist):
    run_tran(tmp_path, TYPICAL_COLD, netlist)
    data = np.loadtxt(tmp_path / "tran.txt", skiprows=1)
    time, compare = data[:, 0], data[:, 5]
    design = sizing.Design()

    # whole carrier cycles of the first bit, once the hold node is up
    start, cycles = 400e-6, 25
    stop = start + cycles * design.period
    inside = (time >= start) & (time <= stop)
    low = np.interp(np.linspace(start, stop, 200001), time[inside], compare[inside]) < TYPICAL_COLD.vdd / 2
    low_time = low.mean() * design.period
    window = sizing.window(design, 0.0)
    print(f"comparator low {low_time * 1e6:.2f} us a cycle, hand window {window * 1e6:.2f} us, "
          f"hand t_open {(window - design.recovery) * 1e6:.2f} us")

    # the budget takes the recovery off each window; a comparator of the wrong sense would stay
    # low for the rest of the cycle instead
    assert window - design.recovery <= low_time <= window + design.recovery
