"""The tran bench on the schematic netlist, with its figures held to the hand figures of the sizing."""

import dataclasses
import os
import subprocess
import sys

import numpy as np
import pytest

from receivercells.gmid import sizing
from tests.benches import ROOT, build_netlist, corner_header, figures, run_deck
from tests.conftest import SIZES

# the locked corners of the two runs, as in signoff/ask_demodulator.limits.toml
SLOW_FALL = sizing.Corner("ss", 0, 2.8, 80e-9, "high")
TYPICAL_COLD = sizing.Corner("tt", 0, 2.0, 100e-9, "nom")


@pytest.fixture(scope="module")
def netlist():
    return build_netlist()


def run_tran(folder, corner, netlist):
    """benches/tran.sp at one corner, as signoff composes it, and the post script's figures."""
    run_deck(folder, ROOT / "benches/tran.sp", corner_header(corner, netlist), timeout=600)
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
