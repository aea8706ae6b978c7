import math
from pathlib import Path

import numpy as np
import pytest

from receivercells.gmid import sizing
from receivercells.studies import i1_mismatch, runs
from receivercells.studies.runs import Run, StudyError
from tests.benches import gate_corners

BIT = 1464e-6
CORNER = """
[[corner]]
name = "{name}"
process = "ss"
vdd = {vdd}
temp = 85
res = "high"
cap = "{cap}"
params = {{ibias = {ibias}}}
"""


def limits_file(tmp_path, *entries, text=None):
    path = tmp_path / "limits.toml"
    path.write_text(text if text is not None else "".join(
        CORNER.format(**dict(dict(name="c", vdd=2.8, cap="high", ibias=8e-08), **entry)) for entry in entries))
    return path


def sample(corner="a", seed=None, hold=1150.0, fall=314.0, extra=0.0, missing=0.0, folder=Path(".")):
    figures = dict(hold_us=hold, hold_us_bit2=hold, fall_latency_us=fall, extra_transitions=extra,
                   missing_transitions=missing)
    return Run("tran", corner, (), seed, figures, folder)


# corners of the specification

def test_locked_corners_are_read_by_their_fields():
    locked = runs.corners()
    assert len(locked) == 12 and locked[0].name == "tt_0C_2v0"
    chosen = i1_mismatch.slow_fall(locked)
    assert [corner.name for corner in chosen] == ["ss_0C_2v8", "ss_85C_2v8"]
    assert chosen[1].hand == sizing.Corner("ss", 85.0, 2.8, 80e-9, "high")
    assert locked[0].passives == "nom"


def test_slow_fall_goes_by_fields_not_names(tmp_path):
    path = limits_file(tmp_path, dict(name="ss_0C_2v8", vdd=2.0), dict(name="odd"),
                       dict(name="odd_cap", cap="low"), dict(name="more", ibias=1.2e-07))
    with pytest.raises(StudyError, match="different corners"):
        runs.corners(path)
    path = limits_file(tmp_path, dict(name="ss_0C_2v8", vdd=2.0), dict(name="odd"), dict(name="more", ibias=1.2e-07))
    assert [corner.name for corner in i1_mismatch.slow_fall(runs.corners(path))] == ["odd"]


def test_no_slow_fall_corner_fails(tmp_path):
    with pytest.raises(StudyError, match="no corner at ss"):
        i1_mismatch.slow_fall(runs.corners(limits_file(tmp_path, dict(vdd=2.0))))


@pytest.mark.parametrize("text, message", [
    ("", "no corners"),
    ("[[corner]]\nprocess = \"ss\"\n", "without a name"),
    ("[[corner]]\nname = \"a\"\nprocess = \"ss\"\nvdd = 2.8\ntemp = 0\n", "lacks"),
    (CORNER.format(name="a", vdd='"2.8"', cap="high", ibias=8e-08), "not a number"),
    (CORNER.format(name="a", vdd="true", cap="high", ibias=8e-08), "not a number"),
    (CORNER.format(name="a", vdd=2.8, cap="high", ibias="nan"), "not a number"),
    (CORNER.format(name="a", vdd=2.8, cap="high", ibias=8e-08) * 2, "twice"),
    ("[[corner]\n", "cannot read"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        runs.corners(limits_file(tmp_path, text=text))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        runs.corners(tmp_path / "absent.toml")


# the runs of each corner

def test_seeds_are_those_of_signoff():
    assert runs.seeds(1, 3) == [10001, 10002, 10003]
    assert runs.seeds(7, 2) == [70001, 70002]


def test_group_takes_the_nominal_run_and_every_sample():
    all_runs = [sample("a"), sample("a", 10001), sample("a", 10002), sample("b"), sample("b", 10001),
                sample("b", 10002)]
    grouped = i1_mismatch.group(all_runs, ["a", "b"], [10001, 10002])
    nominal, samples = grouped["b"]
    assert nominal.seed is None and [run.seed for run in samples] == [10001, 10002]


@pytest.mark.parametrize("all_runs, message", [
    ([sample("a", 10001), sample("a", 10002)], "0 runs without mismatch"),
    ([sample("a"), sample("a"), sample("a", 10001), sample("a", 10002)], "2 runs without mismatch"),
    ([sample("a"), sample("a", 10001)], r"seeds \[10002\] are missing"),
    ([sample("a"), sample("a", 10001), sample("a", 10002), sample("a", 10003)], r"of \[10003\] not asked"),
    ([sample("a"), sample("a", 10001), sample("a", 10001)], "missing"),
])
def test_missing_or_extra_runs_fail(all_runs, message):
    with pytest.raises(StudyError, match=message):
        i1_mismatch.group(all_runs, ["a"], [10001, 10002])


# summary statistics

def test_spread_is_the_mean_and_the_sample_sigma():
    found = i1_mismatch.spread([1.0, 2.0, 3.0, 4.0])
    assert found.mean == 2.5
    assert found.sigma == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(StudyError, match="two values"):
        i1_mismatch.spread([1.0])


@pytest.mark.parametrize("holds, seed", [((1140.0, 1130.0, 1150.0), 10002), ((1130.0, 1140.0, 1130.0), 10001)])
def test_least_hold_sample_in_both_orders(holds, seed):
    corner = runs.corners()[5]
    samples = [sample(seed=10001 + index, hold=hold, fall=1464.0 - hold) for index, hold in enumerate(holds)]
    summary = i1_mismatch.summarize(corner, sample(), samples)
    assert summary.least.seed == seed
    assert summary.fall.mean == pytest.approx(1464.0 - sum(holds) / 3)
    assert summary.zero_hold.sigma == pytest.approx(summary.fall.sigma)


def test_summary_of_a_voided_sample_fails():
    voided = Run("tran", "a", (), 10002, {"hold_us": 1150.0}, Path("."))
    with pytest.raises(StudyError, match="printed no fall_latency_us"):
        i1_mismatch.summarize(runs.corners()[5], sample(), [sample(seed=10001), voided])


@pytest.mark.parametrize("figure, inside, past", [("hold_us", 1000.0, 999.999), ("extra_transitions", 0.0, 1.0),
                                                  ("missing_transitions", 0.0, 1.0)])
def test_just_past_each_limit(figure, inside, past):
    limit = {"hold_us": runs.limit("bit_hold"), "extra_transitions": i1_mismatch.EXTRA,
             "missing_transitions": i1_mismatch.MISSING}[figure]
    good, bad = sample(seed=1), sample(seed=2)
    good.figures[figure], bad.figures[figure] = inside, past
    for order in ((good, bad), (bad, good)):
        judged, = runs.judge(list(order), [limit])
        assert judged.failed == [bad] and judged.worst is bad


# the band and the hand estimate

def test_band_of_forty_samples():
    low, high = i1_mismatch.band(40)
    assert low == pytest.approx(0.673, abs=2e-3)
    assert high == pytest.approx(1.349, abs=2e-3)


def test_band_of_too_few_samples_fails():
    with pytest.raises(StudyError, match="factor of 2"):
        i1_mismatch.band(10)
    with pytest.raises(StudyError, match="two samples"):
        i1_mismatch.band(1)


HAND = i1_mismatch.Hand(fall=310e-6, i1=0.02, threshold=8e-3, lower=0.6, vdd=2.8)


def test_hand_sigma_adds_the_terms_in_quadrature():
    assert HAND.sigma_us == pytest.approx(310 * math.hypot(0.02, 8e-3 / 2.2))


@pytest.mark.parametrize("factor, holds", [(1.0, True), (0.68, True), (1.34, True), (0.66, False), (1.36, False),
                                           (0.5, False), (2.0, False)])
def test_comparison_fails_a_factor_of_two(factor, holds):
    comparison = i1_mismatch.Comparison("a", factor * HAND.sigma_us, HAND, i1_mismatch.band(40))
    assert comparison.holds is holds


def test_hand_estimate_at_the_hot_corner(tables, devices, design):
    corner = sizing.Corner("ss", 85, 2.8, 80e-9, "high")
    estimate = i1_mismatch.hand(corner, tables, devices, design)
    assert estimate.i1 == pytest.approx(0.0196, abs=5e-4)

    # the sizing's fall has I1 three sigma low, so the typical fall is that much shorter
    low = sizing.fall(design, tables, devices, corner).value
    assert estimate.fall == pytest.approx(low * (1 - 3 * estimate.i1), rel=1e-9)
    assert estimate.sigma_us == pytest.approx(1e6 * estimate.fall * math.hypot(
        estimate.i1, estimate.threshold / (2.8 - estimate.lower)))
    assert 5.0 < estimate.sigma_us < 7.5


def test_threshold_sigma_from_the_kit_coefficients(devices):
    # ma_n1 and ma_n2 are 4 um by 1 um, ma_p1 and ma_p2 8 um by 1 um
    expected = math.sqrt(2 * (8.2e-3 / math.sqrt(4)) ** 2 + 2 * (12e-3 / math.sqrt(8)) ** 2)
    assert i1_mismatch.threshold_sigma(devices) == pytest.approx(expected)


# the fall in a waveform

def write_bits(path, bit=BIT):
    path.mkdir(parents=True, exist_ok=True)
    (path / "bits.txt").write_text(f"bit = {bit:.12e}\nbits = 3\n")


def waveform(path, start=2.75, slope=7000.0, lower=0.5, vdd=2.8, falls=True, bit=BIT, rise=20e-6):
    """A 1 0 1 run whose hold node falls at the slope from the edge of bit 2 to the lower threshold."""
    time = np.linspace(0, 3 * bit, 3001)
    fall = (start - lower) / slope
    hold = np.where(time < bit, start, start - slope * (time - bit))
    hold = np.where(time > 2 * bit, start, np.maximum(hold, 0.0))
    zero = (time > bit + fall) & (time < 2 * bit + rise) & falls
    out = np.where((time < rise) | zero, 0.0, vdd)
    corners = np.array(gate_corners("101", 1e6 * bit)) * [1e-6, 1]
    gate = np.interp(time, corners[:, 0], corners[:, 1])
    columns = [time, out, np.full_like(time, vdd), np.full_like(time, -2e-6), gate, hold, np.zeros_like(time)]
    lines = ["time v(out) v(vdd) i(vsupply) v(gate) v(xdut.hold) v(xdut.cmp)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    write_bits(path, bit)
    (path / "tran.txt").write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("bit", [BIT, 1000e-6])
def test_fall_parts_of_a_known_waveform(tmp_path, bit):
    parts = i1_mismatch.fall_parts(waveform(tmp_path, bit=bit))
    assert parts.start == pytest.approx(2.75)
    assert parts.slope == pytest.approx(7000.0, rel=1e-6)
    assert parts.lower == pytest.approx(0.5, abs=7000.0 * bit / 1000)


def test_fall_parts_of_a_waveform_that_never_falls(tmp_path):
    with pytest.raises(StudyError, match="never falls"):
        i1_mismatch.fall_parts(waveform(tmp_path, falls=False))


def test_fall_parts_without_a_waveform(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        i1_mismatch.fall_parts(tmp_path)
    write_bits(tmp_path)
    with pytest.raises(StudyError, match="cannot read"):
        i1_mismatch.fall_parts(tmp_path)
    (tmp_path / "tran.txt").write_text("time v(out) v(vdd)\n0 1 2\n")
    with pytest.raises(StudyError, match="no column v\\(xdut.hold\\)"):
        i1_mismatch.fall_parts(tmp_path)


@pytest.mark.parametrize("text", ["bit = fast\nbits = 3\n", "bits = 3\n", "bit = -1.464e-03\nbits = 3\n", ""])
def test_fall_parts_with_a_garbled_bit_file(tmp_path, text):
    (waveform(tmp_path) / "bits.txt").write_text(text)
    with pytest.raises(StudyError, match="bit file"):
        i1_mismatch.fall_parts(tmp_path)


def test_breakdown_of_known_parts():
    parts = [i1_mismatch.FallParts(2.7 + step, 0.5 - step, 7000.0 * (1 + step)) for step in (-0.01, 0.0, 0.01)]
    found = i1_mismatch.breakdown(parts)
    assert found.start == pytest.approx(0.01) and found.lower == pytest.approx(0.01)
    assert found.slope == pytest.approx(0.01)


# the whole study on made-up runs

def fake_simulate(damage=None):
    def simulate(config, benches, out, corners=None, samples=None, seed=None, **_):
        rng = np.random.default_rng(5)
        for corner in corners:
            for number in (None, *runs.seeds(seed, samples)):
                name = corner if number is None else f"{corner}_sample_{number}"
                slope = 7000.0 * (1 + 0.02 * rng.standard_normal()) if number else 7000.0
                folder = waveform(Path(out) / "spec/tran" / name, slope=slope)
                fall = 1e6 * 2.25 / slope
                figures = dict(hold_us=1464 - fall, hold_us_bit2=1464 - fall, fall_latency_us=fall,
                               extra_transitions=0, missing_transitions=0)
                lines = [f"{key} = {value:.3f}" for key, value in figures.items()]
                if damage and damage[0] == name:
                    lines = damage[1](lines)
                (folder / "post.log").write_text("\n".join(lines) + "\n")
        return ""
    return simulate


@pytest.fixture
def study(tmp_path, monkeypatch):
    monkeypatch.setattr(i1_mismatch, "OUT", tmp_path / "out")

    # a fall of 321 us with 2 percent of I1 and a small threshold term
    monkeypatch.setattr(i1_mismatch, "hand", lambda corner, *_: i1_mismatch.Hand(321e-6, 0.02, 4e-3, 0.5, 2.8))

    def start(damage=None, samples=40):
        monkeypatch.setattr(runs, "simulate", fake_simulate(damage))
        return i1_mismatch.run_study(samples, 1, None, "test run", tmp_path / "i1.rst")
    return start


def test_study_reports_every_corner(study, tmp_path):
    assert study() == 0
    text = (tmp_path / "i1.rst").read_text()
    assert text.startswith('.. generated by make i1-mismatch (python -m receivercells.studies.i1_mismatch) '
                           'in run "test run"')
    assert "40 mismatch samples of seeds 10001 to 10040" in text
    assert "ss_0C_2v8" in text and "ss_85C_2v8" in text and "every run holds" in text
    assert "to no extra or missing transition" in text


def test_study_fails_a_short_hold(study):
    assert study(("ss_85C_2v8_sample_10007", lambda lines: ["hold_us = 999.000", *lines[1:]])) == 1


@pytest.mark.parametrize("name", ["ss_0C_2v8", "ss_85C_2v8_sample_10007"])
@pytest.mark.parametrize("missing, status", [("0.000", 0), ("1.000", 1)])
def test_study_gates_a_missing_transition(study, tmp_path, name, missing, status):
    def damage(lines):
        return [line.replace("missing_transitions = 0.000", f"missing_transitions = {missing}") for line in lines]
    assert study((name, damage)) == status
    text = (tmp_path / "i1.rst").read_text()
    assert ("every run holds" if status == 0 else "a run fails") in text


@pytest.mark.parametrize("damage, message", [
    (("ss_0C_2v8_sample_10003", lambda lines: lines[:2]), "printed no figure"),
    (("ss_0C_2v8_sample_10003", lambda lines: lines[:-1]), r"printed no figure: .*\(missing_transitions\)"),
    (("ss_85C_2v8", lambda lines: [line.replace("missing_transitions = ", "missing_transitions = x")
                                   for line in lines]), "printed no figure"),
    (("ss_0C_2v8", lambda lines: [line.replace("fall_latency_us = ", "fall_latency_us = x") for line in lines]),
     "printed no figure"),
    (("ss_85C_2v8_sample_10040", lambda lines: lines + ["hold_us = 1.0"]), "printed as"),
])
def test_voided_or_garbled_samples_fail(study, damage, message):
    with pytest.raises(StudyError, match=message):
        study(damage)


def test_study_refuses_fewer_samples_than_the_review(study):
    with pytest.raises(StudyError, match="40 or more"):
        study(samples=39)


@pytest.mark.parametrize("arguments, message", [
    ([], "signoff sim exited with 2"),
    (["--samples", "39"], "39 samples, where the review asks for 40 or more"),
])
def test_a_stopped_study_overwrites_the_report(tmp_path, monkeypatch, arguments, message):
    def broken(*arguments, **options):
        raise StudyError("signoff sim exited with 2")
    monkeypatch.setattr(i1_mismatch, "OUT", tmp_path / "out")
    monkeypatch.setattr(runs, "simulate", broken)
    path = tmp_path / "i1.rst"
    path.write_text("Result: every run holds\n")
    assert i1_mismatch.main([*arguments, "--report", str(path), "--name", "make i1-mismatch, test"]) == 1
    text = path.read_text()
    assert text.startswith(".. generated by make i1-mismatch (python -m receivercells.studies.i1_mismatch) in run "
                           '"make i1-mismatch, test"')
    assert f'Run "make i1-mismatch, test" did not complete and judges nothing: {message}' in text
    assert "every run holds" not in text
