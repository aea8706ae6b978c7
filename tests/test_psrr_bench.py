"""The ac figures of the psrr bench, held to a transient run of the same servo with sines of 27 kHz."""

import math

import numpy as np
import pytest

from receivercells.gmid import sizing
from receivercells.measure.tran import read_waveform
from tests.benches import ROOT, build_netlist, corner_header, figures, run_deck

DECK = ROOT / "tests/cases/psrr/tran.sp"
CORNER = sizing.Corner("tt", 0, 2.0, 100e-9, "nom")
CARRIER = 27e3

# 1 mV on the supply moves the output by about as much; 5 uV on the input, times the gain of
# about 84 dB, moves it by some 85 mV, which is still well inside the linear range
SUPPLY_SINE = 1e-3
INPUT_SINE = 5e-6

# the sines start at the operating point; ten cycles pass before ten are fitted
SETTLE_CYCLES = 10
FIT_CYCLES = 10


@pytest.fixture(scope="module")
def netlist():
    return build_netlist()


def amplitude(time, value):
    """Peak amplitude and mean of the 27 kHz part over whole cycles, with a slow drift fitted out."""
    period = 1 / CARRIER
    grid = np.linspace(SETTLE_CYCLES * period, (SETTLE_CYCLES + FIT_CYCLES) * period, 200 * FIT_CYCLES,
                       endpoint=False)
    assert time[-1] >= grid[-1], f"the run ends at {time[-1]:g} s, before the fit does"
    samples = np.interp(grid, time, value)
    phase = 2 * math.pi * CARRIER * grid
    drift = (grid - grid.mean()) / period
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid), drift, drift ** 2])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(coefficients[0], coefficients[1]), coefficients[2]


@pytest.fixture(scope="module")
def runs(tmp_path_factory, netlist):
    folder = tmp_path_factory.mktemp("psrr")
    ac = figures(run_deck(folder, ROOT / "benches/psrr.sp", corner_header(CORNER, netlist)))

    swings = {}
    for name, supply, signal in (("supply", SUPPLY_SINE, 0.0), ("input", 0.0, INPUT_SINE)):
        run_deck(folder, DECK, corner_header(CORNER, netlist, [("supply_sine", supply), ("input_sine", signal)]), name)
        wave = read_waveform(folder / "psrr_tran.txt", ("v(xdut.cmp)",))
        swings[name] = amplitude(wave["time"], wave["v(xdut.cmp)"])
    return ac, swings


def test_servo_holds_the_output_at_half_supply(runs):
    ac, swings = runs
    assert ac["trip_v"] == pytest.approx(CORNER.vdd / 2, abs=0.05)
    for _, mean in swings.values():
        assert mean == pytest.approx(ac["trip_v"], abs=1e-3)


def test_gains_agree(runs):
    ac, swings = runs
    gain = 20 * math.log10(swings["input"][0] / INPUT_SINE)
    supply_gain = 20 * math.log10(swings["supply"][0] / SUPPLY_SINE)
    print(f"differential gain {gain:.3f} dB by tran, {ac['gain_27k_db']:.3f} dB by ac; "
          f"supply gain {supply_gain:.3f} dB by tran, {ac['supply_gain_27k_db']:.3f} dB by ac")
    assert gain == pytest.approx(ac["gain_27k_db"], abs=1.0)
    assert supply_gain == pytest.approx(ac["supply_gain_27k_db"], abs=1.0)


def test_psrr_agrees(runs):
    ac, swings = runs
    psrr = 20 * math.log10((swings["input"][0] / INPUT_SINE) / (swings["supply"][0] / SUPPLY_SINE))
    print(f"psrr at 27 kHz {psrr:.3f} dB by tran, {ac['psrr_27k_db']:.3f} dB by ac")
    assert psrr == pytest.approx(ac["psrr_27k_db"], abs=1.0)
    # ngspice prints seven significant digits, so the difference of two printed gains near 80 dB
    # and 2 dB may differ from the printed psrr by some 1e-5 dB
    assert ac["psrr_27k_db"] == pytest.approx(ac["gain_27k_db"] - ac["supply_gain_27k_db"], abs=1e-4)


def test_fit_reads_a_known_sine():
    time = np.linspace(0, (SETTLE_CYCLES + FIT_CYCLES) / CARRIER, 9001)
    value = 1.0 + 1e-3 * np.sin(2 * math.pi * CARRIER * time + 0.7) + 2e-3 * np.exp(-time / 3e-4)
    swing, mean = amplitude(time, value)
    assert swing == pytest.approx(1e-3, rel=1e-3)
    assert mean == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(AssertionError, match="before the fit"):
        amplitude(time[:-2000], value[:-2000])
