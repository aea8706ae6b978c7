"""The tran bench on the schematic netlist, with its figures held to the hand figures of the sizing."""

import dataclasses
import os
import subprocess
import sys

import numpy as np
import pytest

from receivercells.gmid import sizing
from receivercells.measure.tran import read_waveform
from tests.benches import ROOT, build_netlist, corner_header, figures, run_deck
from tests.conftest import SIZES

# the locked corners of the two runs, as in signoff/ask_demodulator.limits.toml
SLOW_FALL = sizing.Corner("ss", 0, 2.8, 80e-9, "high")
TYPICAL_COLD = sizing.Corner("tt", 0, 2.0, 100e-9, "nom")


@pytest.fixture(scope="module")
def netlist():
    return build_netlist()


def post(folder, corner):
    return subprocess.run([sys.executable, "-m", "receivercells.measure.tran"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{corner.vdd:g}"))


def run_tran(folder, corner, netlist, deck=ROOT / "benches/tran.sp"):
    """A tran deck at one corner, as signoff composes it, and the post script's figures."""
    run_deck(folder, deck, corner_header(corner, netlist), name="tran", timeout=600)
    result = post(folder, corner)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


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
    waveform = read_waveform(tmp_path / "tran.txt", ("v(xdut.cmp)",))
    time, compare = waveform["time"], waveform["v(xdut.cmp)"]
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


# the bit time is set in the deck alone

def test_deck_of_another_bit_time(tmp_path, netlist):
    deck = tmp_path / "deck" / "short_bits.sp"
    deck.parent.mkdir()
    text = (ROOT / "benches/tran.sp").read_text()
    assert ".param bit=1464u\n" in text
    deck.write_text(text.replace(".param bit=1464u\n", ".param bit=1000u\n"))
    printed = run_tran(tmp_path, TYPICAL_COLD, netlist, deck)

    # each bit is 1000 us long, and the 1 that is held for most of a 1464 us bit fills this one
    assert 900 < printed["hold_us_bit1"] < 1000
    assert printed["missing_transitions"] == 0 and printed["extra_transitions"] == 0
    tran = read_waveform(tmp_path / "tran.txt", ("v(out)",))
    assert tran["time"][-1] == pytest.approx(3000e-6, abs=1e-9)


def test_deck_whose_gate_disagrees(tmp_path, netlist):
    deck = tmp_path / "deck" / "fixed_gate.sp"
    deck.parent.mkdir()
    text = (ROOT / "benches/tran.sp").read_text()
    gate = "vgate gate 0 pwl(0 0 1u 1 {bit} 1 {bit+1u} 0 {2*bit} 0 {2*bit+1u} 1)"
    assert gate in text
    fixed = "vgate gate 0 pwl(0 0 1u 1 1464u 1 1465u 0 2928u 0 2929u 1)"
    deck.write_text(text.replace(gate, fixed).replace(".param bit=1464u\n", ".param bit=1000u\n"))
    run_deck(tmp_path, deck, corner_header(TYPICAL_COLD, netlist), name="tran", timeout=600)
    result = post(tmp_path, TYPICAL_COLD)
    assert result.returncode == 1
    assert "away from every edge" in result.stderr and result.stdout == ""
