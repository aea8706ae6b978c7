import shutil
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from receivercells.measure.tran import WaveformError, bit_figures, crossings, main, read_waveform, transitions
from tests.benches import FIXED_POINT as FIGURE, assert_fails, call_script, fixed_point_figures as figures, gate_corners, \
    run_script, write_bits as write_bits_file

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/tran"
BIT_US = 1464
VDD = 2.0


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


# waveforms

def evaluate(corners, times):
    """A piecewise-linear waveform at sorted times in us; at a repeated time it steps through its corners."""
    xs = np.array([moment for moment, _ in corners], dtype=float)
    ys = np.array([value for _, value in corners], dtype=float)
    values = np.interp(times, xs, ys)
    for moment in set(xs):
        own = ys[xs == moment]
        where = np.flatnonzero(times == moment)
        values[where] = own[np.minimum(np.arange(len(where)), len(own) - 1)]
    return values


def sampled(out, current=((0, -1e-6),), total_us=3 * BIT_US, count=700):
    """Non-uniform samples in s of out and i(vsupply), given as corners in us, holding every corner."""
    steps = 1 + 0.8 * np.sin(1.3 * np.arange(count))
    grid = np.concatenate(([0], np.cumsum(steps))) * total_us / steps.sum()
    repeats = Counter(moment for moment, _ in out)
    for moment, number in Counter(moment for moment, _ in current).items():
        repeats[moment] = max(repeats[moment], number)
    times = np.array(sorted([moment for moment in grid if moment not in repeats]
                            + [moment for moment, number in repeats.items() for _ in range(number)]))
    return 1e-6 * times, evaluate(out, times), evaluate(current, times)


def write_wrdata(path, columns):
    names = list(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return path


def gate(pattern, bit_us=BIT_US):
    return gate_corners(pattern, bit_us)


def write_bits(folder, bit_us=BIT_US, count=3):
    write_bits_file(folder, bit_us, count)


def write_run(path, out, current=((0, -1e-6),), total_us=None, pattern="101", bit_us=BIT_US):
    """A run of the pattern with its bit file beside it; the waveform may end elsewhere than its last bit."""
    total_us = len(pattern) * bit_us if total_us is None else total_us
    time, voltage, supply = sampled(out, current, total_us)
    write_bits(path.parent, bit_us, len(pattern))
    return write_wrdata(path, {"time": time, "v(out)": voltage, "v(vdd)": np.full_like(time, VDD),
                               "i(vsupply)": supply, "v(gate)": evaluate(gate(pattern, bit_us), 1e6 * time)})


def response(pattern, delays_us, ramp_us=20.0, vdd=VDD, bit_us=BIT_US):
    """Corners of an output that starts low and ramps to each new level a delay into its bit."""
    corners = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(int(bit) for bit in pattern):
        if bit != level:
            start = index * bit_us + delays_us[index]
            corners += [(start, level * vdd), (start + ramp_us, bit * vdd)]
            level = bit
    return corners


def steps(values_ua, bit_us=BIT_US):
    """Corners of i(vsupply) for a supply current that is constant over each bit."""
    corners = []
    for index, value in enumerate(values_ua):
        corners += [(index * bit_us, -1e-6 * value), ((index + 1) * bit_us, -1e-6 * value)]
    return corners


# running the script

def call(capsys, *args):
    return call_script(capsys, main, "tran", *args)


def run_module(*args, env=None):
    return run_script("receivercells.measure.tran", *args, env=env)


def measure(capsys, path, *options):
    status, out, err = call(capsys, path, "--vdd", VDD, *options)
    assert status == 0, err
    return figures(out), err


# normal runs

def test_case_file(capsys):
    status, out, err = call(capsys, CASES / "good.txt", "--vdd", "2")
    assert status == 0, err
    assert err == ""
    assert out.splitlines() == [
        "hold_us_bit1 = 0.760",
        "hold_us_bit2 = 0.760",
        "hold_us_bit3 = 0.760",
        "supply_current_ua_bit1 = 1.500",
        "supply_current_ua_bit2 = 1.500",
        "supply_current_ua_bit3 = 1.500",
        "hold_us = 0.760",
        "supply_current_ua = 1.500",
        "rise_latency_us = 0.200",
        "fall_latency_us = 0.200",
        "extra_transitions = 0",
        "missing_transitions = 0",
    ]


def test_clean_run(capsys, tmp_path):
    path = write_run(tmp_path / "tran.txt", response("101", [10, 15, 20]), steps([1.0, 1.2, 1.1]))
    values, err = measure(capsys, path)
    assert err == ""
    assert values["hold_us_bit1"] == pytest.approx(1464 - 24, abs=1e-3)
    assert values["hold_us_bit2"] == pytest.approx(1464 - 29, abs=1e-3)
    assert values["hold_us_bit3"] == pytest.approx(1464 - 34, abs=1e-3)
    assert values["hold_us"] == values["hold_us_bit3"]
    assert values["supply_current_ua"] == pytest.approx(1.2, abs=1e-3)
    assert values["rise_latency_us"] == pytest.approx(30, abs=1e-3)
    assert values["fall_latency_us"] == pytest.approx(25, abs=1e-3)
    assert values["extra_transitions"] == 0


def test_reads_signoff_environment(tmp_path):
    write_run(tmp_path / "tran.txt", response("101", [10, 15, 20]))
    result = run_module(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.0"})
    assert result.returncode == 0, result.stderr
    explicit = run_module(tmp_path / "tran.txt", "--vdd", "2.0", "--pattern", "101")
    assert explicit.returncode == 0, explicit.stderr
    assert result.stdout == explicit.stdout
    assert figures(result.stdout)["hold_us"] == pytest.approx(1430, abs=1e-3)


def test_options_override_environment(capsys, monkeypatch, tmp_path):
    shutil.copy(CASES / "good.txt", tmp_path / "good.txt")
    shutil.copy(CASES / "bits.txt", tmp_path / "bits.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_VDD", "5.0")
    status, out, err = call(capsys, tmp_path / "good.txt", "--vdd", "2.0")
    assert status == 0, err
    assert figures(out)["hold_us"] == pytest.approx(0.76, abs=1e-3)


def test_supply_scales_the_levels(capsys, tmp_path):
    path = write_run(tmp_path / "tran.txt", response("101", [10, 10, 10], vdd=2.8))
    status, out, err = call(capsys, path, "--vdd", "2.8")
    assert status == 0, err
    values = figures(out)
    assert values["hold_us"] == pytest.approx(1464 - 24, abs=1e-3)
    assert values["rise_latency_us"] == pytest.approx(20, abs=1e-3)


def test_step_at_a_window_edge(capsys, tmp_path):
    out = [(0, 0), (10, 0), (30, VDD), (1464, VDD), (1464, 0), (2928, 0), (2928, VDD)]
    values, _ = measure(capsys, write_run(tmp_path / "tran.txt", out))
    assert values["hold_us_bit1"] == pytest.approx(1440, abs=1e-3)
    assert values["hold_us_bit2"] == pytest.approx(1464, abs=1e-3)
    assert values["hold_us_bit3"] == pytest.approx(1464, abs=1e-3)
    assert values["fall_latency_us"] == 0
    assert values["rise_latency_us"] == pytest.approx(20, abs=1e-3)
    assert values["extra_transitions"] == 0


def test_longer_pattern(capsys, tmp_path):
    pattern = "0110"
    out = response(pattern, [0, 10, 0, 10])
    path = write_run(tmp_path / "tran.txt", out, pattern=pattern)
    values, _ = measure(capsys, path, "--pattern", pattern)
    assert [values[f"hold_us_bit{number}"] for number in range(1, 5)] == pytest.approx(
        [1464, 1464 - 24, 1464, 1464 - 24], abs=1e-3)
    assert values["rise_latency_us"] == pytest.approx(20, abs=1e-3)
    assert values["fall_latency_us"] == pytest.approx(20, abs=1e-3)
    assert values["extra_transitions"] == 0


def test_pattern_without_zero(capsys, tmp_path):
    path = write_run(tmp_path / "tran.txt", response("111", [10, 0, 0]), pattern="111")
    values, _ = measure(capsys, path)
    assert "fall_latency_us" not in values
    assert values["rise_latency_us"] == pytest.approx(20, abs=1e-3)
    assert values["hold_us"] == pytest.approx(1440, abs=1e-3)


# valid levels, just missed and just made

def one_bit_peak(peak):
    return [(0, 0), (10, 0), (30, peak), (1474, peak), (1494, 0), (2938, 0), (2958, VDD)]


def zero_bit_floor(floor):
    return [(0, 0), (10, 0), (30, VDD), (1474, VDD), (1494, floor), (2938, floor), (2958, VDD)]


@pytest.mark.parametrize("peak, held", [(1.4 - 1e-6, False), (1.4, True), (1.4 + 1e-6, True)])
def test_one_level(capsys, tmp_path, peak, held):
    values, _ = measure(capsys, write_run(tmp_path / "tran.txt", one_bit_peak(peak)))
    assert (values["hold_us_bit1"] > 1400) == held
    assert (values["hold_us_bit1"] == 0) == (not held)
    assert (values["hold_us"] == 0) == (not held)
    assert values["rise_latency_us"] == pytest.approx(10 + 20 * 1.0 / peak, abs=1e-3)


@pytest.mark.parametrize("floor, held", [(0.6 + 1e-6, False), (0.6, True), (0.6 - 1e-6, True)])
def test_zero_level(capsys, tmp_path, floor, held):
    values, _ = measure(capsys, write_run(tmp_path / "tran.txt", zero_bit_floor(floor)))
    assert (values["hold_us_bit2"] > 1400) == held
    assert (values["hold_us_bit2"] == 0) == (not held)
    assert values["fall_latency_us"] == pytest.approx(10 + 20 * 1.0 / 1.4, abs=1e-3)


# vdd/2, just missed and just made

@pytest.mark.parametrize("peak, crossed", [(1.0 - 1e-6, False), (1.0, False), (1.0 + 1e-6, True)])
def test_rise_at_half(capsys, tmp_path, peak, crossed):
    out = zero_bit_floor(0)[:-1] + [(2958, peak)]
    values, err = measure(capsys, write_run(tmp_path / "tran.txt", out))
    if crossed:
        assert values["rise_latency_us"] == pytest.approx(10 + 20 * 1.0 / peak, abs=1e-3)
        assert err == ""
    else:
        assert values["rise_latency_us"] == pytest.approx(BIT_US, abs=1e-9)
        assert "bit 3" in err
    assert values["extra_transitions"] == 0
    assert values["missing_transitions"] == (0 if crossed else 1)


@pytest.mark.parametrize("floor, crossed", [(1.0 + 1e-6, False), (1.0, False), (1.0 - 1e-6, True)])
def test_fall_at_half(capsys, tmp_path, floor, crossed):
    values, err = measure(capsys, write_run(tmp_path / "tran.txt", zero_bit_floor(floor)))
    if crossed:
        assert values["fall_latency_us"] == pytest.approx(10 + 20, abs=1e-3)
        assert values["rise_latency_us"] == pytest.approx(20, abs=1e-3)
        assert values["missing_transitions"] == 0
    else:
        # the output never falls, so the rise of bit 3 never happens either
        assert values["fall_latency_us"] == pytest.approx(BIT_US, abs=1e-9)
        assert values["rise_latency_us"] == pytest.approx(BIT_US, abs=1e-9)
        assert values["missing_transitions"] == 2
        assert "bit 2" in err
    assert values["hold_us_bit2"] == 0
    assert values["extra_transitions"] == 0


@pytest.mark.parametrize("dip, extra", [(1.0 + 1e-6, 0), (1.0, 0), (1.0 - 1e-6, 2)])
def test_dip_at_half(capsys, tmp_path, dip, extra):
    out = one_bit_peak(VDD)[:3] + [(600, VDD), (610, dip), (620, dip), (630, VDD)] + one_bit_peak(VDD)[3:]
    values, _ = measure(capsys, write_run(tmp_path / "tran.txt", out))
    assert values["extra_transitions"] == extra


# worst bit first and last

@pytest.mark.parametrize("worst", ["first", "last"])
def test_worst_bit(capsys, tmp_path, worst):
    pattern = "10101"
    delays = [60, 50, 10, 15, 20]
    currents = [3.0, 1.0, 1.5, 1.0, 2.0]
    if worst == "last":
        delays.reverse()
        currents.reverse()
    path = write_run(tmp_path / "tran.txt", response(pattern, delays), steps(currents), pattern=pattern)
    values, _ = measure(capsys, path)

    bit = 1 if worst == "first" else 5
    assert values["hold_us"] == values[f"hold_us_bit{bit}"]
    assert values["hold_us"] == pytest.approx(1464 - 74, abs=1e-3)
    assert min(values[f"hold_us_bit{number}"] for number in range(1, 6) if number != bit) > 1395
    assert values[f"supply_current_ua_bit{bit}"] == pytest.approx(3.0, abs=1e-9)
    assert values["supply_current_ua"] == values[f"supply_current_ua_bit{bit}"]
    assert values["rise_latency_us"] == pytest.approx(70, abs=1e-3)
    assert values["fall_latency_us"] == pytest.approx(60, abs=1e-3)


# exact holds

@pytest.mark.parametrize("level", [1, 0])
def test_hold_is_interpolated(level):
    times = 1e-6 * np.array([0, 7, 19, 33, 52, 80, 400, 900, 1300, 1464])
    rise = np.array([0, 0, 0, 14 / 33 * 2, 2, 2, 2, 2, 2, 0])
    out = rise if level else VDD - rise
    bits = bit_figures(times, out, np.zeros_like(times), VDD, 1464e-6, [level])

    # 1.4 V (or 0.6 V) is passed at 19 + 0.7 * 33 us on the way in and at 1300 + 0.3 * 164 us on the way out
    assert 1e6 * bits[0]["hold"] == pytest.approx(1349.2 - 42.1, abs=1e-6)
    assert 1e6 * bits[0]["latency"] == pytest.approx(19 + 0.5 * 33, abs=1e-6)


def test_hold_across_window_edges():
    times = 1e-6 * np.array([0, 100, 1400, 1500, 2800, 3000])
    out = np.array([0, 2, 2, 2, 2, 0])
    bits = bit_figures(times, out, np.zeros_like(times), VDD, 1464e-6, [1, 1])
    assert 1e6 * bits[0]["hold"] == pytest.approx(1464 - 70, abs=1e-6)
    assert 1e6 * bits[1]["hold"] == pytest.approx(2800 + 0.3 * 200 - 1464, abs=1e-6)
    assert bits[1]["latency"] == 0


@pytest.mark.parametrize("dip_us, longer", [(500, (526, 1464)), (1000, (24, 1004))])
def test_glitch(capsys, tmp_path, dip_us, longer):
    out = (one_bit_peak(VDD)[:3] + [(dip_us, VDD), (dip_us + 10, 0.5), (dip_us + 20, 0.5), (dip_us + 30, VDD)]
           + one_bit_peak(VDD)[3:])
    values, _ = measure(capsys, write_run(tmp_path / "tran.txt", out))
    assert values["extra_transitions"] == 2
    assert values["hold_us_bit1"] == pytest.approx(longer[1] - longer[0], abs=1e-3)
    assert values["rise_latency_us"] == pytest.approx(20, abs=1e-3)


def test_weak_discharge(tmp_path):
    path = write_run(tmp_path / "tran.txt", [(0, 0), (10, 0), (30, VDD)])
    result = run_module(path, "--vdd", "2.0")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "hold_us = 0.000" in result.stdout.splitlines()
    assert values["hold_us_bit2"] == 0
    assert values["fall_latency_us"] == pytest.approx(BIT_US, abs=1e-9)
    assert values["rise_latency_us"] == pytest.approx(BIT_US, abs=1e-9)
    assert values["extra_transitions"] == 0
    assert values["missing_transitions"] == 2
    assert "bit 2" in result.stderr and "bit 3" in result.stderr


# supply current

@pytest.mark.parametrize("current, expected", [(-2.5e-6, 2.5), (2.5e-6, -2.5), (0.0, 0.0)])
def test_constant_current(capsys, tmp_path, current, expected):
    path = write_run(tmp_path / "tran.txt", response("101", [10, 10, 10]), [(0, current)])
    values, _ = measure(capsys, path)
    for number in (1, 2, 3):
        assert values[f"supply_current_ua_bit{number}"] == pytest.approx(expected, abs=1e-9)
    assert values["supply_current_ua"] == pytest.approx(expected, abs=1e-9)


def test_current_step_in_a_window(capsys, tmp_path):
    current = [(0, -1e-6), (1864, -1e-6), (1864, -4e-6), (2928, -4e-6), (2928, -1e-6)]
    values, _ = measure(capsys, write_run(tmp_path / "tran.txt", response("101", [10, 10, 10]), current))
    assert values["supply_current_ua_bit1"] == pytest.approx(1.0, abs=1e-9)
    assert values["supply_current_ua_bit2"] == pytest.approx((400 * 1 + 1064 * 4) / 1464, abs=1e-3)
    assert values["supply_current_ua_bit3"] == pytest.approx(1.0, abs=1e-9)
    assert values["supply_current_ua"] == values["supply_current_ua_bit2"]


def test_current_edges_interpolated():
    times = 1e-6 * np.array([0, 1000, 1000, 2000, 3500, 4392])
    current = -6e-6 * times / 4392e-6
    out = np.zeros_like(times)
    bits = bit_figures(times, out, current, VDD, 1464e-6, [0, 0, 0])
    assert [1e6 * entry["current"] for entry in bits] == pytest.approx([1, 3, 5], abs=1e-9)


def test_uneven_steps_are_weighted():
    times = 1e-6 * np.array([0, 1, 2, 1464])
    current = -1e-6 * np.array([100, 100, 1, 1])
    bits = bit_figures(times, np.zeros_like(times), current, VDD, 1464e-6, [0])
    assert 1e6 * bits[0]["current"] == pytest.approx((100 + 50.5 + 1462) / 1464, abs=1e-9)


# counting

@pytest.mark.parametrize("values, count", [
    ([0, 2, 0], 2),
    ([0, 1, 1, 0], 0),
    ([0, 1, 2, 1, 0], 2),
    ([1, 1, 2], 1),
    ([1, 0], 0),
    ([2, 1, 0], 1),
])
def test_transitions(values, count):
    assert transitions(np.array(values, dtype=float), 1.0) == count


def test_crossings_sit_where_the_old_side_is_left():
    """A sample exactly at the level keeps the state before it, so the rise is placed at 2 s, not 3 s."""
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.5, 1.0, 1.0, 2.0, 0.0])
    moments, senses = crossings(time, values, 1.0)
    assert list(moments) == pytest.approx([2.0, 4.5])
    assert list(senses) == [1, -1]
    assert transitions(values, 1.0) == len(moments)


# format

def test_fixed_point(capsys, tmp_path):
    current = steps([1e-6, 1234.5678, -0.0])
    path = write_run(tmp_path / "tran.txt", response("101", [10, 10, 10]), current)
    status, out, _ = call(capsys, path, "--vdd", VDD)
    assert status == 0
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "hold_us_bit1", "hold_us_bit2", "hold_us_bit3",
        "supply_current_ua_bit1", "supply_current_ua_bit2", "supply_current_ua_bit3",
        "hold_us", "supply_current_ua", "rise_latency_us", "fall_latency_us", "extra_transitions",
        "missing_transitions",
    ]
    for line in lines:
        assert FIGURE.fullmatch(line)
        assert "e" not in line.split(" = ")[1].lower()
    assert "supply_current_ua_bit1 = 0.000" in lines
    assert "supply_current_ua_bit2 = 1234.568" in lines
    assert "supply_current_ua_bit3 = 0.000" in lines
    assert "extra_transitions = 0" in lines
    assert "missing_transitions = 0" in lines


# inputs that must fail

@pytest.mark.parametrize("name", [
    "empty.txt", "header_only.txt", "no_header.txt", "no_current.txt", "two_scales.txt", "unparsable.txt",
    "nan.txt", "short_row.txt", "time_backward.txt", "ends_early.txt", "starts_late.txt",
])
def test_bad_case_file(capsys, name):
    status, out, err = call(capsys, CASES / name, "--vdd", "2")
    assert_fails(status, out, err, 1)
    assert name in err


def test_missing_file(capsys, tmp_path):
    assert_fails(*call(capsys, tmp_path / "tran.txt", "--vdd", VDD), 1)
    assert_fails(*call(capsys, tmp_path, "--vdd", VDD), 1)


def test_blank_file(capsys, tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("\n  \n\n")
    assert_fails(*call(capsys, path, "--vdd", VDD), 1)


@pytest.mark.parametrize("value", ["nan", "-nan", "NaN", "inf", "-inf", "infinity", "1_0", "2.0.0", "0x10",
                                   "1e", "--", "2,0"])
@pytest.mark.parametrize("column", [0, 1, 3])
def test_bad_number(capsys, tmp_path, value, column):
    lines = (CASES / "good.txt").read_text().splitlines()
    fields = lines[5].split()
    fields[column] = value
    lines[5] = " ".join(fields)
    path = tmp_path / "tran.txt"
    write_bits(tmp_path, 1)
    path.write_text("\n".join(lines) + "\n")
    status, out, err = call(capsys, path, "--vdd", "2")
    assert_fails(status, out, err, 1)
    assert "line 6" in err


@pytest.mark.parametrize("missing", ["time", "v(out)", "i(vsupply)", "v(gate)"])
def test_missing_column(capsys, tmp_path, missing):
    time, out, current = sampled(response("101", [10, 10, 10]))
    columns = {"time": time, "v(out)": out, "v(vdd)": np.full_like(time, VDD), "i(vsupply)": current,
               "v(gate)": evaluate(gate("101"), 1e6 * time)}
    del columns[missing]
    write_bits(tmp_path)
    path = write_wrdata(tmp_path / "tran.txt", columns)
    status, out, err = call(capsys, path, "--vdd", VDD)
    assert_fails(status, out, err, 1)
    assert missing in err


def test_columns_by_name(capsys, tmp_path):
    time, out, current = sampled(response("101", [10, 15, 20]), [(0, -3e-6)])
    columns = {"v(gate)": evaluate(gate("101"), 1e6 * time), "i(vsupply)": current, "v(out)": out, "time": time}
    write_bits(tmp_path)
    values, _ = measure(capsys, write_wrdata(tmp_path / "tran.txt", columns))
    assert values["hold_us"] == pytest.approx(1430, abs=1e-3)
    assert values["supply_current_ua"] == pytest.approx(3.0, abs=1e-9)


def test_extra_value_in_row(capsys, tmp_path):
    lines = (CASES / "good.txt").read_text().splitlines()
    lines[3] += " 0.00000000e+00"
    path = tmp_path / "tran.txt"
    write_bits(tmp_path, 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*call(capsys, path, "--vdd", "2"), 1)


@pytest.mark.parametrize("end_us, passes", [(3 * BIT_US - 0.0005, True), (3 * BIT_US - 0.002, False),
                                            (3 * BIT_US + 0.0005, True), (3 * BIT_US + 0.002, False)])
def test_end_of_run(capsys, tmp_path, end_us, passes):
    path = write_run(tmp_path / "tran.txt", response("101", [10, 10, 10]), total_us=end_us)
    status, out, err = call(capsys, path, "--vdd", VDD)
    if passes:
        assert status == 0, err
        assert figures(out)["hold_us_bit3"] == pytest.approx(1464 - 24, abs=1e-2)
    else:
        assert_fails(status, out, err, 1)


def test_start_after_zero(capsys, tmp_path):
    time, out, current = sampled(response("101", [10, 10, 10]))
    time[0] = 1e-9
    write_bits(tmp_path)
    path = write_wrdata(tmp_path / "tran.txt", {"time": time, "v(out)": out, "i(vsupply)": current,
                                                "v(gate)": evaluate(gate("101"), 1e6 * time)})
    assert_fails(*call(capsys, path, "--vdd", VDD), 1)


def test_read_waveform_faults():
    with pytest.raises(WaveformError):
        read_waveform(CASES / "nan.txt")
    waveform = read_waveform(CASES / "good.txt")
    assert set(waveform) == {"time", "v(out)", "i(vsupply)"}
    assert len(waveform["time"]) == 16


def test_no_file_given(capsys):
    assert_fails(*call(capsys, "--vdd", VDD), 2)


@pytest.mark.parametrize("vdd", [None, "", "0", "-2.0", "abc", "nan", "inf", "2.0V", "2_0"])
def test_bad_supply(capsys, monkeypatch, vdd):
    if vdd is not None:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert_fails(*call(capsys, CASES / "good.txt"), 2)
    if vdd:
        assert_fails(*call(capsys, CASES / "good.txt", "--vdd", vdd), 2)


@pytest.mark.parametrize("option, value", [
    ("--pattern", ""), ("--pattern", "102"), ("--pattern", "1 0"), ("--pattern", "abc"),
])
def test_bad_option(capsys, option, value):
    assert_fails(*call(capsys, CASES / "good.txt", "--vdd", "2", option, value), 2)


def test_unknown_option(capsys):
    assert_fails(*call(capsys, CASES / "good.txt", "--vdd", "2", "--slope", "1"), 2)


def test_module_faults(tmp_path):
    for result, status in [
        (run_module(), 2),
        (run_module(CASES / "good.txt"), 2),
        (run_module(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.0"}), 1),
        (run_module(CASES / "nan.txt", "--vdd", "2"), 1),
        (run_module(CASES / "good.txt", env={"SIGNOFF_VDD": "zero"}), 2),
    ]:
        assert result.returncode == status, result.stderr
        assert len(result.stderr.strip().splitlines()) == 1, result.stderr
        assert result.stdout == ""

    shutil.copy(CASES / "short_row.txt", tmp_path / "tran.txt")
    shutil.copy(CASES / "bits.txt", tmp_path / "bits.txt")
    result = run_module(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.0"})
    assert result.returncode == 1
    assert str(tmp_path / "tran.txt") in result.stderr
    assert result.stdout == ""


# transitions of the pattern that never happen

def test_no_one_at_all(capsys, tmp_path):
    values, err = measure(capsys, write_run(tmp_path / "tran.txt", [(0, 0)]))
    assert values["missing_transitions"] == 3
    assert values["extra_transitions"] == 0
    assert values["rise_latency_us"] == pytest.approx(BIT_US, abs=1e-9)
    assert values["fall_latency_us"] == pytest.approx(BIT_US, abs=1e-9)
    assert values["hold_us"] == 0
    assert {"bit 1", "bit 2", "bit 3"} <= set(note.split(" (")[0].split(": ")[-1] for note in err.splitlines())


def test_last_one_never_comes(capsys, tmp_path):
    out = [(0, 0), (10, 0), (30, VDD), (1474, VDD), (1494, 0)]
    values, err = measure(capsys, write_run(tmp_path / "tran.txt", out))
    assert values["missing_transitions"] == 1
    assert values["extra_transitions"] == 0
    assert values["rise_latency_us"] == pytest.approx(BIT_US, abs=1e-9)
    assert values["fall_latency_us"] == pytest.approx(20, abs=1e-3)
    assert "bit 3" in err


@pytest.mark.parametrize("delay_us, missing", [(1400, 0), (BIT_US - 15, 0), (BIT_US - 5, 1), (1500, 1)])
def test_late_one(capsys, tmp_path, delay_us, missing):
    """The first 1 crosses vdd/2 10 us after its delay, inside its bit or in the 0 after it."""
    out = [(0, 0), (delay_us, 0), (delay_us + 20, VDD), (1500 + 60, VDD), (1500 + 80, 0), (2938, 0), (2958, VDD)]
    values, _ = measure(capsys, write_run(tmp_path / "tran.txt", out))
    assert values["missing_transitions"] == missing
    if missing:
        # the rise lands in the 0, which then holds a rise and a fall of which only the fall is its own
        assert values["rise_latency_us"] == pytest.approx(BIT_US, abs=1e-9)
        assert values["extra_transitions"] == 1
    else:
        assert values["rise_latency_us"] == pytest.approx(delay_us + 10, abs=1e-3)
        assert values["extra_transitions"] == 0
    assert values["fall_latency_us"] == pytest.approx(1500 + 70 - BIT_US, abs=1e-3)


def test_early_fall(capsys, tmp_path):
    out = [(0, 0), (10, 0), (30, VDD), (1400, VDD), (1420, 0), (2938, 0), (2958, VDD)]
    values, _ = measure(capsys, write_run(tmp_path / "tran.txt", out))
    assert values["missing_transitions"] == 1
    assert values["extra_transitions"] == 1
    assert values["fall_latency_us"] == pytest.approx(BIT_US, abs=1e-9)


def test_glitch_and_missing_change_both_count(capsys, tmp_path):
    """A glitch in the first 1 and a last 1 that never comes leave the total of crossings at three."""
    out = [(0, 0), (10, 0), (30, VDD), (600, VDD), (610, 0), (620, 0), (630, VDD), (1474, VDD), (1494, 0)]
    values, _ = measure(capsys, write_run(tmp_path / "tran.txt", out))
    assert values["extra_transitions"] == 2
    assert values["missing_transitions"] == 1


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_latency_is_the_worst_bit(capsys, tmp_path, order):
    pattern = "10101"
    delays = [10, 300, 10, 15, 500]
    if order == "fall first":
        delays = [500, 15, 10, 300, 10]
    path = write_run(tmp_path / "tran.txt", response(pattern, delays), pattern=pattern)
    values, _ = measure(capsys, path)
    assert values["rise_latency_us"] == pytest.approx(510, abs=1e-3)
    assert values["fall_latency_us"] == pytest.approx(310, abs=1e-3)
    assert values["missing_transitions"] == 0


# bit time, count and pattern read from the run

@pytest.mark.parametrize("bit_us", [BIT_US, 1000, 2000.5])
def test_bit_time_of_the_run(capsys, tmp_path, bit_us):
    path = write_run(tmp_path / "tran.txt", response("101", [10, 15, 20], bit_us=bit_us), bit_us=bit_us)
    values, err = measure(capsys, path)
    assert err == ""
    assert values["hold_us_bit2"] == pytest.approx(bit_us - 29, abs=1e-3)
    assert values["fall_latency_us"] == pytest.approx(25, abs=1e-3)
    assert values["missing_transitions"] == 0


def test_bit_file_option(capsys, tmp_path):
    path = write_run(tmp_path / "tran.txt", response("101", [10, 15, 20]))
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    (tmp_path / "bits.txt").rename(elsewhere / "run_bits.txt")
    assert_fails(*call(capsys, path, "--vdd", VDD), 1)
    values, _ = measure(capsys, path, "--bits", elsewhere / "run_bits.txt")
    assert values["hold_us"] == pytest.approx(1430, abs=1e-3)


def test_pattern_from_the_gate(capsys, tmp_path):
    path = write_run(tmp_path / "tran.txt", response("0110", [0, 10, 0, 10]), pattern="0110")
    values, _ = measure(capsys, path, "--pattern", "0110")
    assert values["hold_us_bit1"] == pytest.approx(BIT_US, abs=1e-3)
    status, out, err = call(capsys, path, "--vdd", VDD, "--pattern", "101")
    assert_fails(status, out, err, 1)
    assert "0110" in err


@pytest.mark.parametrize("text", [
    "", "bit = 1.464e-03\n", "bits = 3\n", "bit = 1.464e-03\nbits = 3.5\n", "bit = 0\nbits = 3\n",
    "bit = -1.464e-03\nbits = 3\n", "bit = nan\nbits = 3\n", "bit = 1.464e-03\nbits = 3\nbits = 3\n",
    "bit = 1.464e-03\nbits = 3\nstop = 4.392e-03\n", "bit 1.464e-03\nbits = 3\n", "bit = 1.464ms\nbits = 3\n",
])
def test_bad_bit_file(capsys, tmp_path, text):
    path = write_run(tmp_path / "tran.txt", response("101", [10, 15, 20]))
    (tmp_path / "bits.txt").write_text(text)
    status, out, err = call(capsys, path, "--vdd", VDD)
    assert_fails(status, out, err, 1)
    assert "bit file" in err


@pytest.mark.parametrize("count", [2, 4])
def test_bit_count_disagrees(capsys, tmp_path, count):
    path = write_run(tmp_path / "tran.txt", response("101", [10, 15, 20]))
    write_bits(tmp_path, BIT_US, count)
    assert_fails(*call(capsys, path, "--vdd", VDD), 1)


def run_with_gate(folder, corners):
    """A clean 1 0 1 run whose gate has the given corners in us."""
    path = write_run(folder / "tran.txt", response("101", [10, 15, 20]))
    time = 1e-6 * np.linspace(0, 3 * BIT_US, 9001)
    out = evaluate(response("101", [10, 15, 20]), 1e6 * time)
    return write_wrdata(path, {"time": time, "v(out)": out, "i(vsupply)": np.full_like(time, -1e-6),
                               "v(gate)": evaluate(corners, 1e6 * time)})


@pytest.mark.parametrize("shift_us, passes", [(0.01 * BIT_US - 1.5, True), (0.01 * BIT_US + 0.5, False),
                                              (-0.01 * BIT_US + 0.5, True), (-0.01 * BIT_US - 0.5, False)])
def test_gate_edge_off_a_bit_edge(capsys, tmp_path, shift_us, passes):
    """A gate drawn with another bit time than the one printed; its crossing is 0.5 us into its ramp."""
    corners = [(0, 0), (1, 1), (BIT_US + shift_us, 1), (BIT_US + shift_us + 1, 0), (2 * BIT_US, 0),
               (2 * BIT_US + 1, 1)]
    status, out, err = call(capsys, run_with_gate(tmp_path, corners), "--vdd", VDD)
    if passes:
        assert status == 0, err
    else:
        assert_fails(status, out, err, 1)
        assert "away from every edge" in err


@pytest.mark.parametrize("level, passes", [(0.9905, True), (0.9895, False), (0.5, False)])
def test_gate_in_the_middle_of_a_bit(capsys, tmp_path, level, passes):
    corners = [(0, 0), (1, level), (BIT_US, level), (BIT_US + 1, 0), (2 * BIT_US, 0), (2 * BIT_US + 1, 1)]
    status, out, err = call(capsys, run_with_gate(tmp_path, corners), "--vdd", VDD)
    if passes:
        assert status == 0, err
    else:
        assert_fails(status, out, err, 1)
        assert "middle of bit 1" in err
