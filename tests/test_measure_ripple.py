import shutil
from pathlib import Path

import numpy as np
import pytest

from receivercells.measure.ripple import LimitError, hold_limit, main, supply_figures
from receivercells.measure.tran import WaveformError
from tests.benches import assert_fails, call_script, fixed_point_figures as figures, gate_corners, run_script, write_bits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/ripple"
LIMITS = ROOT / "signoff/ask_demodulator.limits.toml"
BIT_US = 1464
VDD = 2.0

# the bench's supply pulse, in V and us
RIPPLE = 0.05
EDGE_US = 0.005


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


# waveforms

def response(pattern, delays_us, ramp_us=20.0, vdd=VDD, high=None):
    """Corners in us of an output that starts low and ramps to each new level a delay into its bit."""
    high = vdd if high is None else high
    corners = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(int(bit) for bit in pattern):
        if bit != level:
            start = index * BIT_US + delays_us[index]
            corners += [(start, level * high), (start + ramp_us, bit * high)]
            level = bit
    return corners


def with_dip(corners, start_us, bottom, width_us=10.0):
    """A dip of the output from vdd to bottom and back, inside the first bit."""
    return corners[:3] + [(start_us, VDD), (start_us + width_us, bottom), (start_us + 2 * width_us, bottom),
                          (start_us + 3 * width_us, VDD)] + corners[3:]


def pulse(total_us, period_us=1.0):
    """Corners in us of a square between -1 and 1 that rises first at 0, with the bench's edges."""
    corners = []
    for start in np.arange(0.0, total_us, period_us):
        corners += [(start, -1.0), (start + EDGE_US, 1.0), (start + period_us / 2, 1.0),
                    (start + period_us / 2 + EDGE_US, -1.0)]
    return corners


def sampled(corners, total_us, step_us=3.7, ripple_corners=()):
    """Samples in s of a piecewise-linear waveform, on a grid that holds every corner of it and of the ripple."""
    grid = np.arange(0.0, total_us, step_us)
    moments = [moment for moment, _ in corners] + [moment for moment, _ in ripple_corners] + [total_us]
    times = np.union1d(grid, [moment for moment in moments if moment <= total_us])
    values = np.interp(times, [moment for moment, _ in corners], [value for _, value in corners])
    return 1e-6 * times, values


def write_wrdata(path, columns):
    names = list(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(path, corners, pattern="101", vdd=VDD, ripple=0.0, supply=RIPPLE, period_us=1.0, total_us=None):
    """A ripple.txt of the output's corners with the supply pulse (supply, V peak-to-peak) on v(vdd), and ripple
    (V peak) added to the output where it sits at a rail."""
    total_us = len(pattern) * BIT_US if total_us is None else total_us
    square = pulse(total_us, period_us)
    gate = gate_corners(pattern, BIT_US)
    time, out = sampled(corners, total_us, ripple_corners=square + gate)
    shape = np.interp(1e6 * time, [moment for moment, _ in square], [value for _, value in square])
    rail = (out == 0) | (out == vdd)
    out = out + np.where(rail, ripple * shape, 0.0)
    write_bits(path.parent, BIT_US, len(pattern))
    return write_wrdata(path, {"time": time, "v(out)": out, "v(vdd)": vdd + supply / 2 * shape,
                               "v(xdut.hold)": np.full_like(time, 0.9 * vdd),
                               "v(gate)": np.interp(1e6 * time, *zip(*gate))})


# running the script

def call(capsys, *args):
    return call_script(capsys, main, "ripple", *args)


def run_module(*args, env=None):
    return run_script("receivercells.measure.ripple", *args, env=env)


def measure(capsys, path, *options, vdd=VDD):
    status, out, err = call(capsys, path, "--vdd", vdd, "--limits", LIMITS, *options)
    assert status == 0, err
    assert err == ""
    return figures(out)


# normal runs

def test_clean_run(capsys, tmp_path):
    path = write_run(tmp_path / "ripple.txt", response("101", [10, 30, 50]))
    status, out, err = call(capsys, path, "--vdd", VDD, "--limits", LIMITS)
    assert status == 0, err
    assert out.splitlines() == [
        "hold_us_bit1 = 1440.000",
        "hold_us_bit2 = 1420.000",
        "hold_us_bit3 = 1400.000",
        "hold_us = 1400.000",
        "bit_errors = 0",
        "extra_transitions = 0",
        "missing_transitions = 0",
        "ripple_mvpp = 50.000",
        "ripple_edges = 4392",
    ]


def test_ripple_on_the_rails_is_not_counted(capsys, tmp_path):
    values = measure(capsys, write_run(tmp_path / "ripple.txt", response("101", [10, 30, 50]), ripple=0.025))
    assert values["hold_us"] == pytest.approx(1400, abs=1e-3)
    assert values["bit_errors"] == 0
    assert values["extra_transitions"] == 0


def test_case_file(capsys):
    status, out, err = call(capsys, CASES / "good.txt", "--vdd", "2",
                            "--limits", CASES / "limits_half_us.toml")
    assert status == 0, err
    assert out.splitlines() == ["hold_us_bit1 = 0.830", "hold_us_bit2 = 0.830", "hold_us_bit3 = 0.830",
                                "hold_us = 0.830", "bit_errors = 0", "extra_transitions = 0",
                                "missing_transitions = 0", "ripple_mvpp = 50.000",
                                "ripple_edges = 3"]

    # the same bits against the locked 1000 us are all short
    assert figures(call(capsys, CASES / "good.txt", "--vdd", "2", "--limits", LIMITS)[1]) \
        ["bit_errors"] == 3


# the supply ripple, just inside and just past its tolerances

@pytest.mark.parametrize("mvpp, passes", [(45.5, True), (44.5, False), (54.5, True), (55.5, False)])
def test_ripple_amplitude(capsys, tmp_path, mvpp, passes):
    path = write_run(tmp_path / "ripple.txt", response("101", [10, 30, 50]), supply=mvpp / 1e3)
    status, out, err = call(capsys, path, "--vdd", VDD, "--limits", LIMITS)
    if passes:
        assert status == 0, err
        assert figures(out)["ripple_mvpp"] == pytest.approx(mvpp, abs=1e-3)
    else:
        assert_fails(status, out, err, 1)
        assert f"{mvpp:.3f} mVpp" in err and str(path) in err


# the run is 4392 us long, so 1 percent of its edges is 43.92
@pytest.mark.parametrize("edges, passes", [(4392 - 43, True), (4392 - 44, False), (4392 + 43, True),
                                           (4392 + 44, False)])
def test_ripple_edges(capsys, tmp_path, edges, passes):
    total_us = 3 * BIT_US
    path = write_run(tmp_path / "ripple.txt", response("101", [10, 30, 50]), period_us=total_us / edges)
    status, out, err = call(capsys, path, "--vdd", VDD, "--limits", LIMITS)
    if passes:
        assert status == 0, err
        assert figures(out)["ripple_edges"] == edges
    else:
        assert_fails(status, out, err, 1)
        assert f"{edges} rising crossings" in err


@pytest.mark.parametrize("vdd", [2.0, 2.8])
def test_edges_cross_the_corner_supply(capsys, tmp_path, vdd):
    path = write_run(tmp_path / "ripple.txt", response("101", [10, 30, 50], vdd=vdd), vdd=vdd)
    assert measure(capsys, path, vdd=vdd)["ripple_edges"] == 4392

    # ripple about another supply never crosses this one
    status, out, err = call(capsys, path, "--vdd", vdd + 0.1, "--limits", LIMITS)
    assert_fails(status, out, err, 1)
    assert "0 rising crossings" in err


# a first sample at vdd counts as below it, and a sample at vdd keeps the side before it
@pytest.mark.parametrize("supply", [
    [1.975, 2.025, 1.975, 2.025, 1.975],
    [2.0, 2.025, 1.975, 2.025, 1.975],
    [1.975, 2.0, 2.025, 2.0, 1.975, 2.0, 2.025],
])
def test_rising_edges(supply):
    time = np.linspace(0.0, 2e-6, len(supply))
    assert supply_figures(time, np.array(supply), VDD, 50, 1) == {"ripple_mvpp": pytest.approx(50),
                                                                  "ripple_edges": 2}


def test_supply_that_starts_high():
    time = np.linspace(0.0, 2e-6, 5)
    with pytest.raises(WaveformError, match="1 rising crossings"):
        supply_figures(time, np.array([2.025, 2.025, 1.975, 2.025, 1.975]), VDD, 50, 1)


def test_ripple_options(capsys, tmp_path):
    path = write_run(tmp_path / "ripple.txt", response("101", [10, 30, 50]), supply=0.1, period_us=2.0)
    assert_fails(*call(capsys, path, "--vdd", VDD, "--limits", LIMITS), 1)
    values = measure(capsys, path, "--ripple-mv", "100", "--ripple-mhz", "0.5")
    assert values["ripple_mvpp"] == pytest.approx(100, abs=1e-3)
    assert values["ripple_edges"] == 2196
    assert values["hold_us"] == pytest.approx(1400, abs=1e-3)


def test_tran_run_is_refused(capsys, tmp_path):
    # a run of the tran bench holds a constant v(vdd)
    gate = gate_corners("101", BIT_US)
    time, output = sampled(response("101", [10, 30, 50]), 3 * BIT_US, ripple_corners=gate)
    write_bits(tmp_path, BIT_US)
    path = write_wrdata(tmp_path / "tran.txt", {"time": time, "v(out)": output, "v(vdd)": np.full_like(time, VDD),
                                                "i(vsupply)": np.full_like(time, -1e-6),
                                                "v(gate)": np.interp(1e6 * time, *zip(*gate))})
    status, out, err = call(capsys, path, "--vdd", VDD, "--limits", LIMITS)
    assert_fails(status, out, err, 1)
    assert "0.000 mVpp" in err and "0 rising crossings" in err and str(path) in err


def test_half_ripple_case_with_its_own_amplitude(capsys):
    status, out, err = call(capsys, CASES / "half_ripple.txt", "--vdd", "2",
                            "--limits", CASES / "limits_half_us.toml", "--ripple-mv", "25")
    assert status == 0, err
    assert figures(out)["ripple_mvpp"] == 25.0
    assert figures(out)["ripple_edges"] == 3


# the bit_hold limit, just made and just missed

def test_locked_limit():
    assert hold_limit(LIMITS) == 1000.0


@pytest.mark.parametrize("hold_us, errors", [(1000.01, 0), (1000.0, 0), (999.99, 1)])
def test_hold_at_the_limit(capsys, tmp_path, hold_us, errors):
    # the 0 bit is valid from 14 us into its 20 us fall until the window ends
    delay = BIT_US - 14 - hold_us
    values = measure(capsys, write_run(tmp_path / "ripple.txt", response("101", [10, delay, 10])))
    assert values["hold_us_bit2"] == pytest.approx(hold_us, abs=1e-4)
    assert values["hold_us"] == values["hold_us_bit2"]
    assert values["bit_errors"] == errors


def test_two_failing_bits(capsys, tmp_path):
    values = measure(capsys, write_run(tmp_path / "ripple.txt", response("101", [10, 500, 600])))
    assert values["hold_us_bit1"] == pytest.approx(1440, abs=1e-3)
    assert values["hold_us_bit2"] == pytest.approx(950, abs=1e-3)
    assert values["hold_us_bit3"] == pytest.approx(850, abs=1e-3)
    assert values["bit_errors"] == 2
    assert values["extra_transitions"] == 0


def test_limit_is_read_from_the_file(capsys, tmp_path):
    path = write_run(tmp_path / "ripple.txt", response("101", [10, 500, 600]))
    limits = tmp_path / "limits.toml"
    limits.write_text((CASES / "limits_half_us.toml").read_text().replace("0.5", "900"))
    status, out, err = call(capsys, path, "--vdd", VDD, "--limits", limits)
    assert status == 0, err
    assert figures(out)["bit_errors"] == 1


# glitches through vdd/2

@pytest.mark.parametrize("bottom, extra", [(1.0 + 1e-6, 0), (1.0, 0), (1.0 - 1e-6, 2), (0.5, 2)])
def test_dip_at_half(capsys, tmp_path, bottom, extra):
    values = measure(capsys, write_run(tmp_path / "ripple.txt", with_dip(response("101", [10, 10, 10]), 600, bottom)))
    assert values["extra_transitions"] == extra

    # the longer run starts where the dip climbs back past 1.4 V
    back = 620 + 10 * (1.4 - bottom) / (VDD - bottom)
    assert values["hold_us_bit1"] == pytest.approx(BIT_US - back, abs=1e-3)
    assert values["bit_errors"] == 1


def test_glitch_in_the_zero(capsys, tmp_path):
    corners = response("101", [10, 10, 10])
    glitch = [(2000, 0.0), (2005, 1.5), (2010, 0.0)]
    corners = corners[:5] + glitch + corners[5:]
    values = measure(capsys, write_run(tmp_path / "ripple.txt", corners))
    assert values["extra_transitions"] == 2
    assert values["hold_us_bit2"] == pytest.approx(2 * BIT_US - (2010 - 0.6 / 1.5 * 5), abs=1e-3)


# the worst bit in both orders

@pytest.mark.parametrize("delays, bit", [([10, 300, 100], 2), ([10, 100, 300], 3), ([300, 100, 10], 1)])
def test_worst_bit(capsys, tmp_path, delays, bit):
    values = measure(capsys, write_run(tmp_path / "ripple.txt", response("101", delays)))
    assert values["hold_us"] == values[f"hold_us_bit{bit}"]
    assert values["hold_us"] == pytest.approx(BIT_US - 314, abs=1e-3)
    assert min(values[f"hold_us_bit{number}"] for number in (1, 2, 3) if number != bit) > values["hold_us"] + 100


def test_longer_pattern(capsys, tmp_path):
    pattern = "10110"
    path = write_run(tmp_path / "ripple.txt", response(pattern, [10, 10, 10, 10, 900]), pattern=pattern)
    values = measure(capsys, path, "--pattern", pattern)
    assert [values[f"hold_us_bit{number}"] for number in range(1, 6)] == pytest.approx(
        [1440, 1440, 1440, 2 * BIT_US - 24 - 1440, BIT_US - 914], abs=1e-3)
    assert values["bit_errors"] == 1
    assert values["extra_transitions"] == 0


# the valid levels follow the supply

@pytest.mark.parametrize("vdd", [2.0, 2.8])
@pytest.mark.parametrize("offset, held", [(-1e-6, False), (0.0, True), (1e-6, True)])
def test_one_level_follows_vdd(capsys, tmp_path, vdd, offset, held):
    corners = response("1", [10], high=0.7 * vdd + offset, vdd=vdd)
    path = write_run(tmp_path / "ripple.txt", corners, pattern="1", vdd=vdd)
    values = measure(capsys, path, "--pattern", "1", vdd=vdd)
    assert (values["hold_us"] > 1400) == held
    assert (values["hold_us"] == 0) == (not held)
    assert values["bit_errors"] == (0 if held else 1)


@pytest.mark.parametrize("vdd", [2.0, 2.8])
@pytest.mark.parametrize("offset, held", [(1e-6, False), (0.0, True), (-1e-6, True)])
def test_zero_level_follows_vdd(capsys, tmp_path, vdd, offset, held):
    floor = 0.3 * vdd + offset
    corners = [(0, 0), (10, 0), (30, vdd), (BIT_US + 10, vdd), (BIT_US + 30, floor)]
    path = write_run(tmp_path / "ripple.txt", corners, pattern="10", vdd=vdd)
    values = measure(capsys, path, "--pattern", "10", vdd=vdd)
    assert (values["hold_us_bit2"] > 1400) == held
    assert values["bit_errors"] == (0 if held else 1)


def test_half_follows_vdd(capsys, tmp_path):
    # a dip to 1.2 V crosses half of 2.8 V and not half of 2.0 V
    corners = with_dip(response("101", [10, 10, 10]), 600, 1.2)
    assert measure(capsys, write_run(tmp_path / "low.txt", corners))["extra_transitions"] == 0
    assert measure(capsys, write_run(tmp_path / "high.txt", corners, vdd=2.8), vdd=2.8)["extra_transitions"] == 2


# limits that must fail

@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("ripple") / "ripple.txt", response("101", [10, 10, 10]))


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "cannot read"),
    ("limits_garbled.toml", "not a TOML file"),
    ("limits_no_bit_hold.toml", "0 rows named bit_hold"),
    ("limits_two_bit_hold.toml", "2 rows named bit_hold"),
    ("limits_spec_not_rows.toml", "not a list of rows"),
    ("limits_min_zero.toml", "no positive min"),
    ("limits_min_negative.toml", "no positive min"),
    ("limits_min_text.toml", "no positive min"),
    ("limits_min_nan.toml", "no positive min"),
    ("limits_min_absent.toml", "no positive min"),
    ("limits_in_ms.toml", "not in us"),
    ("limits_no_unit.toml", "not in us"),
])
def test_bad_limits(capsys, good_run, name, message):
    status, out, err = call(capsys, good_run, "--vdd", VDD, "--limits", CASES / name)
    assert_fails(status, out, err, 1)
    assert message in err and name in err
    with pytest.raises(LimitError, match=message):
        hold_limit(CASES / name)


def test_limits_are_a_directory(capsys, good_run, tmp_path):
    assert_fails(*call(capsys, good_run, "--vdd", VDD, "--limits", tmp_path), 1)


# waveforms that must fail

@pytest.mark.parametrize("name, message", [
    ("no_out.txt", "no column v(out)"),
    ("nan.txt", "line 11"),
    ("ends_early.txt", "before the last bit"),
    ("no_vdd.txt", "no column v(vdd)"),
    ("no_ripple.txt", "0.000 mVpp of ripple and 0 rising crossings"),
    ("half_ripple.txt", "25.000 mVpp of ripple and 3 rising crossings"),
    ("slow_ripple.txt", "50.000 mVpp of ripple and 2 rising crossings"),
])
def test_bad_case_file(capsys, name, message):
    status, out, err = call(capsys, CASES / name, "--vdd", "2", "--limits",
                            CASES / "limits_half_us.toml")
    assert_fails(status, out, err, 1)
    assert name in err and message in err


def test_missing_waveform(capsys, tmp_path):
    assert_fails(*call(capsys, tmp_path / "ripple.txt", "--vdd", VDD, "--limits", LIMITS), 1)
    assert_fails(*call(capsys, tmp_path, "--vdd", VDD, "--limits", LIMITS), 1)


@pytest.mark.parametrize("end_us, passes", [(3 * BIT_US - 0.0005, True), (3 * BIT_US - 0.002, False),
                                            (2 * BIT_US, False)])
def test_end_of_run(capsys, tmp_path, end_us, passes):
    path = write_run(tmp_path / "ripple.txt", response("101", [10, 10, 10]), total_us=end_us)
    status, stdout, err = call(capsys, path, "--vdd", VDD, "--limits", LIMITS)
    if passes:
        assert status == 0, err
        assert figures(stdout)["hold_us_bit3"] == pytest.approx(BIT_US - 24, abs=1e-2)
    else:
        assert_fails(status, stdout, err, 1)


# environment defaults

def test_environment_defaults(capsys, monkeypatch, tmp_path):
    corners = response("101", [10, 10, 10], vdd=2.8)
    write_run(tmp_path / "ripple.txt", corners, vdd=2.8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.8")
    status, out, err = call(capsys, "--limits", LIMITS)
    assert status == 0, err
    assert figures(out)["hold_us"] == pytest.approx(1440, abs=1e-3)

    # --vdd overrides the environment both ways, and the ripple must cross the supply it names
    monkeypatch.setenv("SIGNOFF_VDD", "4.5")
    assert_fails(*call(capsys, "--limits", LIMITS), 1)
    status, out, err = call(capsys, "--limits", LIMITS, "--vdd", "2.8")
    assert status == 0, err
    assert figures(out)["hold_us"] == pytest.approx(1440, abs=1e-3)

    monkeypatch.setenv("SIGNOFF_VDD", "2.8")
    status, out, err = call(capsys, "--limits", LIMITS, "--vdd", "4.5")
    assert_fails(status, out, err, 1)
    assert "crossings of 4.5 V" in err


def test_default_limits_are_the_locked_file(tmp_path):
    write_run(tmp_path / "ripple.txt", response("101", [10, 500, 10]))
    result = run_module(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.0"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bit_errors"] == 1


def test_no_file_given(capsys):
    assert_fails(*call(capsys, "--vdd", VDD), 2)


def test_empty_signoff_dir(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert_fails(*call(capsys, "--vdd", VDD, "--limits", LIMITS), 1)


@pytest.mark.parametrize("vdd", [None, "", "0", "-2.0", "abc", "nan", "inf", "2_0"])
def test_bad_supply(capsys, monkeypatch, vdd):
    if vdd is not None:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert_fails(*call(capsys, CASES / "good.txt"), 2)
    if vdd:
        assert_fails(*call(capsys, CASES / "good.txt", "--vdd", vdd), 2)


# bad options

@pytest.mark.parametrize("option, value", [
    ("--pattern", ""), ("--pattern", "102"), ("--pattern", "1 0"),
    ("--ripple-mv", "0"), ("--ripple-mv", "-50"), ("--ripple-mv", "x"), ("--ripple-mv", "nan"),
    ("--ripple-mv", "inf"), ("--ripple-mv", "5_0"), ("--ripple-mv", ""),
    ("--ripple-mhz", "0"), ("--ripple-mhz", "-1"), ("--ripple-mhz", "x"), ("--ripple-mhz", "nan"),
    ("--ripple-mhz", "inf"), ("--ripple-mhz", "1_0"), ("--ripple-mhz", ""),
])
def test_bad_option(capsys, option, value):
    assert_fails(*call(capsys, CASES / "good.txt", "--vdd", "2", option, value), 2)


# --ripple is a prefix of two options, so argparse takes it for neither
@pytest.mark.parametrize("option", ["--ripple", "--amplitude"])
def test_unknown_option(capsys, option):
    assert_fails(*call(capsys, CASES / "good.txt", "--vdd", "2", option, "1"), 2)


def test_module_faults(tmp_path):
    for result, status in [
        (run_module(), 2),
        (run_module(CASES / "good.txt"), 2),
        (run_module(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.0"}), 1),
        (run_module(CASES / "nan.txt", "--vdd", "2"), 1),
        (run_module(CASES / "no_ripple.txt", "--vdd", "2"), 1),
        (run_module(CASES / "good.txt", "--vdd", "2", "--ripple-mhz", "0"), 2),
        (run_module(CASES / "good.txt", "--vdd", "2", "--limits", CASES / "limits_garbled.toml"), 1),
        (run_module(CASES / "good.txt", "--vdd", "2", "--limits", CASES / "limits_spec_not_rows.toml"), 1),
    ]:
        assert result.returncode == status, result.stderr
        assert len(result.stderr.strip().splitlines()) == 1, result.stderr
        assert result.stderr.startswith("ripple: ")
        assert result.stdout == ""

    shutil.copy(CASES / "ends_early.txt", tmp_path / "ripple.txt")
    shutil.copy(CASES / "bits.txt", tmp_path / "bits.txt")
    result = run_module(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.0"})
    assert result.returncode == 1
    assert str(tmp_path / "ripple.txt") in result.stderr
    assert result.stdout == ""


# transitions of the pattern that never happen

def test_no_one_at_all(capsys, tmp_path):
    values = measure(capsys, write_run(tmp_path / "ripple.txt", [(0, 0), (3 * BIT_US, 0)]))
    assert values["missing_transitions"] == 3
    assert values["extra_transitions"] == 0
    assert values["bit_errors"] == 2


def test_last_one_never_comes(capsys, tmp_path):
    out = [(0, 0), (10, 0), (30, VDD), (BIT_US + 30, VDD), (BIT_US + 50, 0), (3 * BIT_US, 0)]
    values = measure(capsys, write_run(tmp_path / "ripple.txt", out))
    assert values["missing_transitions"] == 1
    assert values["extra_transitions"] == 0
    assert values["bit_errors"] == 1


@pytest.mark.parametrize("delay_us, missing", [(BIT_US - 15, 0), (BIT_US - 5, 1)])
def test_late_one(capsys, tmp_path, delay_us, missing):
    out = [(0, 0), (delay_us, 0), (delay_us + 20, VDD), (1560, VDD), (1580, 0), (2938, 0), (2958, VDD),
           (3 * BIT_US, VDD)]
    values = measure(capsys, write_run(tmp_path / "ripple.txt", out))
    assert values["missing_transitions"] == missing
    assert values["extra_transitions"] == missing
    assert values["bit_errors"] == 1


def test_read_from_the_bit_file(capsys, tmp_path):
    path = write_run(tmp_path / "ripple.txt", response("101", [10, 30, 50]))
    (tmp_path / "bits.txt").unlink()
    status, out, err = call(capsys, path, "--vdd", VDD, "--limits", LIMITS)
    assert_fails(status, out, err, 1)
    assert "bit file" in err
