from pathlib import Path

import pytest

from receivercells.studies import crossings
from tests.benches import COUNTED, record_commands

ROOT = Path(__file__).resolve().parents[1]

FIGURES = dict(hold_us=1300.0, supply_current_ua=3.8, rise_latency_us=20.0, fall_latency_us=120.0,
               extra_transitions=0.0, missing_transitions=0.0, hold_us_bit2=1300.0)
RIPPLE = dict(hold_us_bit1=1400.0, hold_us_bit2=1260.0, hold_us_bit3=1410.0, hold_us=1260.0, bit_errors=0.0,
              extra_transitions=0.0, missing_transitions=0.0)
DEFAULTS = {"tran": FIGURES, "ripple": RIPPLE}
EXTRACTED = "on the extracted netlist (parasitics c)"


def line(corner, phase=None, bench="tran", **changes):
    figures = dict(DEFAULTS[bench], **changes)
    where = corner if phase is None else f"{corner} phase={phase:g}"
    return f"{bench} {where}: " + ", ".join(f"{name}={value:g}" for name, value in figures.items())


def both(corner, phase=None, **changes):
    return line(corner, phase, "tran", **changes) + "\n" + line(corner, phase, "ripple", **changes)


def runs(*values, figure="hold_us", bench="tran"):
    return [crossings.Run(f"c{index}", 0.0, dict(DEFAULTS[bench], **{figure: value}), bench=bench)
            for index, value in enumerate(values)]


@pytest.fixture(scope="module")
def bounds():
    return crossings.limits()


def bound(bounds, figure, bench="tran"):
    return next(limit for limit in bounds if limit.figure == figure and limit.bench == bench)


# the limits come from the locked specification

def test_limits_are_the_specification_rows(bounds):
    found = {(limit.bench, limit.figure): (limit.sense, limit.bound, limit.gates) for limit in bounds}
    assert found[("tran", "hold_us")] == ("min", 1000, True)
    assert found[("tran", "supply_current_ua")] == ("max", 5, True)
    assert found[("tran", "rise_latency_us")] == ("max", 148.1, False)
    assert found[("tran", "extra_transitions")] == ("max", 0, True)
    assert found[("tran", "missing_transitions")] == ("max", 0, True)
    assert found[("ripple", "hold_us")] == ("min", 1000, True)
    assert found[("ripple", "bit_errors")] == ("max", 0, True)
    assert found[("ripple", "extra_transitions")] == ("max", 0, True)
    assert found[("ripple", "missing_transitions")] == ("max", 0, True)
    assert len(bounds) == 9


@pytest.mark.parametrize("text", ["", "kind = \"analog\"", "[[spec\n"])
def test_limits_without_tran_rows_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(crossings.StudyError):
        crossings.limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(crossings.StudyError, match="cannot read"):
        crossings.limits(tmp_path / "absent.toml")


LOCKED = (ROOT / crossings.LIMITS).read_text()


@pytest.mark.parametrize("cut, message", [
    ("ripple_bit_errors", "no ripple rows"),
    ("ripple_extra_transitions", "no ripple rows"),
    ("bit_hold", "no tran rows"),
])
def test_limits_without_a_ripple_row_fail(tmp_path, cut, message):
    blocks = LOCKED.split("[[spec]]")
    kept = [block for block in blocks if f'name = "{cut}"' not in block]
    assert len(kept) == len(blocks) - 1
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]".join(kept))
    with pytest.raises(crossings.StudyError, match=message):
        crossings.limits(path)


def test_ripple_hold_follows_the_bit_hold_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LOCKED.replace("min = 1000", "min = 1100"))
    assert bound(crossings.limits(path), "hold_us", "ripple").bound == 1100


def test_bit_hold_without_a_min_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LOCKED.replace("min = 1000", "max = 1000"))
    with pytest.raises(crossings.StudyError, match="no row bit_hold with a min"):
        crossings.limits(path)


def test_garbled_bound_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LOCKED.replace("min = 1000", 'min = "1000"'))
    with pytest.raises(crossings.StudyError, match="not a number"):
        crossings.limits(path)


# reading the runs back from their folders

def write_run(out, bench, corner, phase=None, **changes):
    name = corner if phase is None else f"{corner}_phase_{phase:g}" if phase else f"{corner}_phase_0.0"
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("No. of Data Rows : 9155\n")
    figures = dict(DEFAULTS[bench], **changes)
    (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()
                                             if value is not None))
    return folder


def write_both(out, corner, phase=None, **changes):
    write_run(out, "tran", corner, phase, **changes)
    write_run(out, "ripple", corner, phase, **changes)


def test_gather_reads_every_run(tmp_path):
    write_both(tmp_path, "a")
    write_run(tmp_path, "tran", "b", hold_us=1200)
    write_run(tmp_path, "ripple", "b", bit_errors=1)
    found = crossings.gather(tmp_path, ("a", "b"), (0.0,))
    assert [(run.bench, run.corner) for run in found] == [("tran", "a"), ("tran", "b"), ("ripple", "a"),
                                                          ("ripple", "b")]
    assert found[1].figures["hold_us"] == 1200
    assert found[3].figures["bit_errors"] == 1
    assert found[2].figures["hold_us_bit2"] == 1260
    assert not found[0].swept


def test_gather_keeps_full_precision(tmp_path):
    # signoff sim prints five digits, which would read 999.996 us as a pass
    write_both(tmp_path, "a", hold_us=999.996)
    found = crossings.gather(tmp_path, ("a",), (0.0,))
    assert found[0].figures["hold_us"] == 999.996
    assert not bound(crossings.limits(), "hold_us").holds(found[0].figures["hold_us"])


def test_gather_reads_phases(tmp_path):
    for phase in crossings.PHASES:
        write_both(tmp_path, "ff_0C_2v0", phase)
    found = crossings.gather(tmp_path, ("ff_0C_2v0",), crossings.PHASES)
    assert [run.phase for run in found if run.bench == "ripple"] == list(crossings.PHASES)
    assert all(run.swept for run in found)


@pytest.mark.parametrize("build, message", [
    (lambda out: write_both(out, "a"), "holds 1 runs of tran, not 2"),
    (lambda out: (write_both(out, "a"), write_run(out, "tran", "b")), "holds 1 runs of ripple, not 2"),
    (lambda out: (write_both(out, "a"), write_both(out, "b"), write_both(out, "c")), "no corner"),
    (lambda out: (write_both(out, "a"), write_both(out, "b", extra_transitions=None)),
     "printed no figure: b \\(extra_transitions\\)"),
    (lambda out: (write_both(out, "a"), write_both(out, "b", missing_transitions=None)),
     "printed no figure: b \\(missing_transitions\\)"),
    (lambda out: (write_both(out, "a"), write_run(out, "tran", "b"), write_run(out, "ripple", "b",
                                                                             missing_transitions=None)),
     "printed no figure: b \\(missing_transitions\\)"),
    (lambda out: (write_both(out, "a"), write_both(out, "b", missing_transitions="none")), "printed no figure"),
    (lambda out: (write_both(out, "a"), write_run(out, "tran", "b"), write_run(out, "ripple", "b", bit_errors=None)),
     "printed no figure: b \\(bit_errors\\)"),
    (lambda out: (write_both(out, "a"), write_both(out, "b", hold_us="fast")), "printed no figure"),
    (lambda out: (write_both(out, "a"), write_both(out, "b", hold_us="1.2.3")), "not a number"),
    (lambda out: (write_both(out, "a"), write_both(out, "b", hold_us="nan")), "hold_us is nan"),
])
def test_gather_refuses_missing_or_garbled_runs(tmp_path, build, message):
    build(tmp_path)
    with pytest.raises(crossings.StudyError, match=message):
        crossings.gather(tmp_path, ("a", "b"), (0.0,))


def test_ripple_run_missing_fails(tmp_path):
    write_both(tmp_path, "a", 0.785398)
    write_run(tmp_path, "tran", "b", 0.785398)
    write_run(tmp_path, "ripple", "b", 1.5708)
    with pytest.raises(crossings.StudyError, match="no ripple run of b at phase 0.785398"):
        crossings.gather(tmp_path, ("a", "b"), (0.785398,))


def test_phase_not_asked_for_fails(tmp_path):
    write_both(tmp_path, "a", 0.785398)
    write_both(tmp_path, "a", 1.5708)
    with pytest.raises(crossings.StudyError, match="no tran run of a at phase 3.14159"):
        crossings.gather(tmp_path, ("a",), (0.785398, 3.14159))


# worst picks in both orders

@pytest.mark.parametrize("values, corner", [((1100.0, 1300.0), "c0"), ((1300.0, 1100.0), "c1")])
@pytest.mark.parametrize("bench", ["tran", "ripple"])
def test_least_hold_is_picked(bounds, values, corner, bench):
    assert crossings.worst(runs(*values, bench=bench), bound(bounds, "hold_us", bench)).corner == corner


@pytest.mark.parametrize("values, corner", [((4.5, 3.5), "c0"), ((3.5, 4.5), "c1")])
def test_greatest_current_is_picked(bounds, values, corner):
    assert crossings.worst(runs(*values, figure="supply_current_ua"), bound(bounds, "supply_current_ua")).corner \
        == corner


@pytest.mark.parametrize("bench, figure", COUNTED)
@pytest.mark.parametrize("values, corner", [((2.0, 1.0), "c0"), ((1.0, 2.0), "c1")])
def test_most_errors_are_picked(bounds, bench, figure, values, corner):
    assert crossings.worst(runs(*values, figure=figure, bench=bench), bound(bounds, figure, bench)).corner \
        == corner


def test_worst_looks_at_its_own_bench(bounds):
    # a tran run's short hold is no ripple run's
    mixed = runs(900.0) + runs(1200.0, 1100.0, bench="ripple")
    limit = bound(bounds, "hold_us", "ripple")
    assert crossings.worst(mixed, limit).bench == "ripple"
    assert crossings.worst(mixed, limit).figures["hold_us"] == 1100.0
    rows = crossings.judge(mixed, [limit])
    assert rows[0][3] == []
    with pytest.raises(crossings.StudyError, match="no ripple runs"):
        crossings.worst(runs(1200.0), limit)


# a case just past each limit

@pytest.mark.parametrize("bench, figure, inside, past", [
    ("tran", "hold_us", 1000.0, 999.999),
    ("tran", "supply_current_ua", 5.0, 5.001),
    ("tran", "extra_transitions", 0.0, 1.0),
    ("tran", "missing_transitions", 0.0, 1.0),
    ("tran", "rise_latency_us", 148.1, 148.2),
    ("ripple", "hold_us", 1000.0, 999.999),
    ("ripple", "bit_errors", 0.0, 1.0),
    ("ripple", "extra_transitions", 0.0, 1.0),
    ("ripple", "missing_transitions", 0.0, 1.0),
])
def test_just_past_each_limit(bounds, bench, figure, inside, past):
    limit = bound(bounds, figure, bench)
    assert crossings.holds(limit, inside)
    assert not crossings.holds(limit, past)
    rows = crossings.judge(runs(inside, past, figure=figure, bench=bench), [limit])
    assert [run.corner for run in rows[0][3]] == ["c1"]
    assert limit.margin(rows[0][2]) < 0


# the report

def checks_of(sample, hold=1300.0, current=3.8):
    found = {run.corner: run for run in sample if run.bench == "tran"}
    first = next(iter(found.values()))
    return [crossings.HandCheck("hold_us", first, first.figures["hold_us"], hold, crossings.HOLD_BAND),
            crossings.HandCheck("supply_current_ua", first, first.figures["supply_current_ua"], current,
                                crossings.SUPPLY_BAND)]


def test_report_names_the_run_the_benches_and_the_verdict(bounds):
    sample = runs(1300.0, 1200.0) + runs(1250.0, 1350.0, bench="ripple")
    text = crossings.report(sample, crossings.judge(sample, bounds), checks_of(sample), "make crossings, test",
                            EXTRACTED)
    assert text.startswith(".. generated by make crossings")
    assert '"make crossings, test"' in text and "every gating figure holds, and the hand check holds" in text
    assert "The tran and ripple benches were run on the extracted netlist (parasitics c) at 2 crossings" in text
    assert ".. list-table:: tran bench" in text and ".. list-table:: ripple bench" in text
    assert "   * - ripple\n     - hold_us\n     - at least 1000\n     - 1250\n     - 250\n     - c0\n     - 0" in text
    assert "   * - tran hold_us\n     - 1300\n     - c0\n     - 1300.0\n     - +0.00\n     - 5\n     - holds" in text

    failing = runs(1300.0) + runs(0.0, 1.0, figure="bit_errors", bench="ripple")
    assert "a gating figure fails" in crossings.report(failing, crossings.judge(failing, bounds),
                                                       checks_of(failing), "x", EXTRACTED)
    text = crossings.report(sample, crossings.judge(sample, bounds), checks_of(sample, current=7.6), "x", EXTRACTED)
    assert "the hand check fails" in text
    assert "   * - tran supply_current_ua\n     - 3.8\n     - c0\n     - 7.600\n     - -50.00\n     - 10\n" \
        "     - fails" in text


def test_report_of_the_schematic_says_so(bounds):
    sample = runs(1300.0) + runs(1250.0, bench="ripple")
    text = crossings.report(sample, crossings.judge(sample, bounds), checks_of(sample), "x", "on the schematic")
    assert "The tran and ripple benches were run on the schematic at 1 crossings" in text
    assert "extracted" not in text


def test_stretch_miss_does_not_fail_the_report(bounds):
    sample = runs(160.0, figure="rise_latency_us") + runs(1300.0, bench="ripple")
    text = crossings.report(sample, crossings.judge(sample, bounds), checks_of(sample), "x", EXTRACTED)
    assert "every gating figure holds" in text and "(stretch)" in text


# the hand check

@pytest.mark.parametrize("figure, band", [("hold_us", crossings.HOLD_BAND),
                                          ("supply_current_ua", crossings.SUPPLY_BAND)])
@pytest.mark.parametrize("step, holds", [(-0.0001, True), (0.0001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_hand_bands_just_inside_and_past(figure, band, step, holds, sign):
    check = crossings.HandCheck(figure, runs(1000.0)[0], (1 + sign * (band + step)) * 1149.5, 1149.5, band)
    assert check.holds is holds


def test_hand_bands_are_those_of_the_tran_bench_tests():
    assert (crossings.HOLD_BAND, crossings.SUPPLY_BAND) == (0.05, 0.10)


@pytest.mark.parametrize("simulated, hand, band", [
    (1464.0 - 2 * 314.5, 1149.5, crossings.HOLD_BAND),       # the fall doubled
    (1464.0 - 314.5 / 2, 1149.5, crossings.HOLD_BAND),       # the fall halved
    (2 * 4.091, 4.091, crossings.SUPPLY_BAND),
    (4.091 / 2, 4.091, crossings.SUPPLY_BAND),
])
def test_hand_check_fails_a_factor_of_two(simulated, hand, band):
    assert not crossings.HandCheck("x", runs(1000.0)[0], simulated, hand, band).holds


def test_hand_corners_hold_the_crossings_and_the_locked_corners():
    corners = crossings.hand_corners()
    assert corners["ff_0C_2v8_high80"].hand == crossings.sizing.Corner("ff", 0.0, 2.8, 80e-9, "high")
    assert corners["ss_85C_2v8_low120"].hand == crossings.sizing.Corner("ss", 85.0, 2.8, 120e-9, "low")
    assert corners["ff_0C_2v0"].hand == crossings.sizing.Corner("ff", 0.0, 2.0, 120e-9, "low")
    assert all(name in corners for group, _ in crossings.GROUPS for name in group)


@pytest.fixture
def hand(monkeypatch):
    asked = []

    def value(figure, number):
        def hand_figure(corner, tables, devices):
            asked.append((figure, corner.name))
            return number
        return hand_figure
    monkeypatch.setattr(crossings, "hand_hold", value("hold_us", 1200.0))
    monkeypatch.setattr(crossings.signoff_runs, "typical_supply_current", value("supply_current_ua", 4.0))
    return asked


def named(corner, **changes):
    return crossings.Run(corner, 0.0, dict(FIGURES, **changes))


def tran_rows(sample, bounds):
    return crossings.judge(sample, [limit for limit in bounds if limit.bench == "tran"])


@pytest.mark.parametrize("order", [1, -1])
def test_hand_check_takes_the_worst_runs_in_both_orders(bounds, hand, order):
    sample = [named("ff_0C_2v8_high80", hold_us=1150.0, hold_us_bit2=1150.0, supply_current_ua=2.6),
              named("ss_85C_2v8_low120", hold_us=1300.0, hold_us_bit2=1300.0, supply_current_ua=3.9)][::order]
    checks = crossings.check_hand(tran_rows(sample, bounds), crossings.hand_corners(), None, None)
    assert hand == [("hold_us", "ff_0C_2v8_high80"), ("supply_current_ua", "ss_85C_2v8_low120")]
    assert [(check.run.corner, check.simulated, check.hand) for check in checks] == \
        [("ff_0C_2v8_high80", 1150.0, 1200.0), ("ss_85C_2v8_low120", 3.9, 4.0)]
    assert all(check.holds for check in checks)


def test_hand_check_of_a_least_hold_not_of_the_0_fails(bounds, hand):
    sample = [named("ff_0C_2v8_high80", hold_us=1150.0, hold_us_bit2=1300.0)]
    with pytest.raises(crossings.StudyError, match="is not of the 0"):
        crossings.check_hand(tran_rows(sample, bounds), crossings.hand_corners(), None, None)


def test_hand_check_of_an_unknown_corner_fails(bounds, hand):
    sample = [named("elsewhere")]
    with pytest.raises(crossings.StudyError, match="neither the study nor the limits"):
        crossings.check_hand(tran_rows(sample, bounds), crossings.hand_corners(), None, None)


def test_hand_check_without_a_hand_figure_fails(bounds, monkeypatch):
    monkeypatch.setattr(crossings, "hand_hold", lambda *_: 0.0)
    sample = [named("ff_0C_2v8_high80")]
    with pytest.raises(crossings.StudyError, match="hand hold_us at ff_0C_2v8_high80 is 0"):
        crossings.check_hand(tran_rows(sample, bounds), crossings.hand_corners(), None, None)
    with pytest.raises(crossings.StudyError, match="no tran row judges hold_us"):
        crossings.check_hand([], crossings.hand_corners(), None, None)


def test_hand_figures_at_the_worst_crossings(tables, devices):
    corners = crossings.hand_corners()
    hold = crossings.hand_hold(corners["ff_0C_2v8_high80"], tables, devices)
    current = crossings.signoff_runs.typical_supply_current(corners["ss_85C_2v8_low120"], tables, devices)
    assert hold == pytest.approx(1149.5, abs=3.0)
    assert current == pytest.approx(4.09, abs=0.05)
    run = named("ff_0C_2v8_high80")
    assert crossings.HandCheck("hold_us", run, 1149.05, hold, crossings.HOLD_BAND).holds
    assert crossings.HandCheck("supply_current_ua", run, 3.889, current, crossings.SUPPLY_BAND).holds


def test_hand_figures_without_tables_fail(tmp_path, devices):
    corner = crossings.hand_corners()["ff_0C_2v8_high80"]
    with pytest.raises(crossings.StudyError, match="hand fall at ff_0C_2v8_high80"):
        crossings.hand_hold(corner, crossings.sizing.Tables(tmp_path), devices)
    with pytest.raises(crossings.StudyError, match="hand supply current at ff_0C_2v8_high80"):
        crossings.signoff_runs.typical_supply_current(corner, crossings.sizing.Tables(tmp_path), devices)


# the whole study on made-up runs

def fake_simulate(changes=None, asked=None):
    # a change keyed by corner goes to both benches, one keyed by (bench, corner) to that bench only
    changes = changes or {}

    def simulate(corners, phases, out, cores=None, schematic=False):
        if asked is not None:
            asked.append(schematic)
        swept = len(phases) > 1 or phases[0] != 0
        for corner in corners:
            for phase in phases:
                for bench in crossings.BENCHES:
                    own = {**changes.get(corner, {}), **changes.get((bench, corner), {})}
                    write_run(out, bench, corner, phase if swept else None, **own)
        return ""
    return simulate


@pytest.fixture
def study(tmp_path, monkeypatch, hand):
    monkeypatch.setattr(crossings, "OUT", tmp_path / "out")

    def start(changes=None, options=(), asked=None):
        monkeypatch.setattr(crossings, "simulate", fake_simulate(changes, asked))
        path = tmp_path / "crossings.rst"
        return crossings.main(["--report", str(path), "--name", "make crossings, test", *options]), path.read_text()
    return start


def test_study_checks_the_worst_runs_by_hand(study, hand):
    status, text = study({"ff_0C_2v8_high80": dict(hold_us=1150.0, hold_us_bit2=1150.0),
                          "ss_85C_2v8_low120": dict(supply_current_ua=3.9)})
    assert status == 0
    assert "every gating figure holds, and the hand check holds" in text
    assert hand == [("hold_us", "ff_0C_2v8_high80"), ("supply_current_ua", "ss_85C_2v8_low120")]


@pytest.mark.parametrize("options, schematic, words", [((), False, EXTRACTED),
                                                        (("--schematic",), True, "on the schematic")])
def test_study_runs_the_extracted_netlist_unless_asked(study, options, schematic, words):
    asked = []
    status, text = study({"ff_0C_2v8_high80": dict(hold_us=1150.0, hold_us_bit2=1150.0)}, options, asked)
    assert status == 0
    assert asked == [schematic] * len(crossings.GROUPS)
    assert f"The tran and ripple benches were run {words} at 58 crossings" in text


@pytest.mark.parametrize("options, schematic", [({}, False), ({"schematic": True}, True)])
def test_command_line_has_schematic_only_when_asked(tmp_path, monkeypatch, options, schematic):
    commands = record_commands(monkeypatch, crossings.signoff_runs)
    crossings.simulate(("ss_0C_2v0", "sf_0C_2v0"), crossings.PHASES, tmp_path / "out", **options)
    command, = commands
    assert command[:5] == ["signoff", "sim", str(crossings.CONFIG), "tran", "ripple"]
    assert ("--schematic" in command) is schematic
    assert "--at" in command


def test_configuration_without_a_layout_stops_the_study(study, tmp_path, monkeypatch):
    config = tmp_path / "crossings.toml"
    config.write_text(crossings.CONFIG.read_text().replace('layout = "build/gds/ask_demodulator.gds"', 'layout = ""'))
    monkeypatch.setattr(crossings, "CONFIG", config)
    status, text = study()
    assert status == 1
    assert "names no layout, so only --schematic can run it" in text


def test_study_fails_a_hand_check(study):
    status, text = study({"ff_0C_2v8_high80": dict(hold_us=1100.0, hold_us_bit2=1100.0)})
    assert status == 1
    assert "every gating figure holds, and the hand check fails" in text


@pytest.mark.parametrize("bench", crossings.BENCHES)
@pytest.mark.parametrize("missing, status, verdict, at, outside", [
    (0, 0, "every gating figure holds", "sf_0C_2v0_high120", 0),
    (1, 1, "a gating figure fails", "ss_85C_2v0_low120", 1),
])
def test_study_gates_a_missing_transition(study, bench, missing, status, verdict, at, outside):
    found, text = study({"ff_0C_2v8_high80": dict(hold_us=1150.0, hold_us_bit2=1150.0),
                         (bench, "ss_85C_2v0_low120"): dict(missing_transitions=missing)})
    assert found == status
    assert f"{verdict}, and the hand check holds" in text
    assert f"   * - {bench}\n     - missing_transitions\n     - at most 0\n     - {missing}\n     - {-missing}\n" \
        f"     - {at}\n     - {outside}\n" in text


def test_a_stopped_study_overwrites_the_report(tmp_path, monkeypatch):
    def broken(*arguments, **options):
        raise crossings.StudyError("signoff sim exited with 2")
    monkeypatch.setattr(crossings, "OUT", tmp_path / "out")
    monkeypatch.setattr(crossings, "simulate", broken)
    path = tmp_path / "crossings.rst"
    path.write_text("Result: every gating figure holds.\n")
    assert crossings.main(["--report", str(path), "--name", "make crossings, test"]) == 1
    text = path.read_text()
    assert text.startswith(".. generated by make crossings (python -m receivercells.studies.crossings) in run "
                           "\"make crossings, test\"")
    assert 'Run "make crossings, test" did not complete and judges nothing: signoff sim exited with 2' in text
    assert "every gating figure holds" not in text


def test_a_voided_run_overwrites_the_report(study):
    status, text = study({"fs_0C_2v0_high120": dict(hold_us=None)})
    assert status == 1
    assert "did not complete" in text and "fs_0C_2v0_high120" in text
