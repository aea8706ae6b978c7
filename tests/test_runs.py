import math
import re
import subprocess
from types import SimpleNamespace

import pytest

from receivercells.studies import runs
from tests.benches import ROOT, record_commands

CORNERS = ["tt_0C_2v0", "tt_0C_2v8", "ss_0C_2v0"]


def make_run(folder, name, run_log="", post_log=None):
    path = folder / "spec" / "tran" / name
    path.mkdir(parents=True)
    (path / "run.log").write_text(run_log)
    if post_log is not None:
        (path / "post.log").write_text(post_log)
    return path


# the specification

def test_limits_of_the_locked_file():
    found = runs.limits(ROOT / runs.LIMITS)
    assert found["bit_hold"] == runs.Limit("bit_hold", "tran", "hold_us", 1000.0, "min", True)
    assert found["supply_current"].sense == "max"
    assert not found["psrr_1meg"].gates
    assert "area" in found


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"), ("[[spec\n", "cannot read"),
    ("[[spec]]\nfigure = \"tran.hold_us\"\nmin = 1\n", "without a name"),
    ("[[spec]]\nname = \"bit_hold\"\nfigure = \"tran.hold_us\"\nmin = \"1000\"\n", "not a number"),
    ("[[spec]]\nname = \"bit_hold\"\nfigure = \"tran.hold_us\"\nmin = true\n", "not a number"),
    ("[[spec]]\nname = \"bit_hold\"\nfigure = \"tran.hold_us\"\nmin = nan\n", "not a number"),
])
def test_garbled_limits(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(runs.StudyError, match=message):
        runs.limits(path)


@pytest.mark.parametrize("text", [None, b"[[corner\n", b"name = \"\xff\"\n"])
def test_unreadable_toml_names_what_it_is(tmp_path, text):
    path = tmp_path / "offset_sigma.toml"
    if text is not None:
        path.write_bytes(text)
    with pytest.raises(runs.StudyError, match=f"cannot read the offset summary {re.escape(str(path))}: "):
        runs.read_toml(path, "the offset summary")


def test_two_sided_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = \"window\"\nfigure = \"tran.hold_us\"\nmin = 1000\nmax = 1400\n")
    with pytest.raises(runs.StudyError, match="both a min and a max"):
        runs.limits(path)


def test_missing_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nmin = 40\n")
    with pytest.raises(runs.StudyError, match="no bounded row bit_hold"):
        runs.limit("bit_hold", path)


@pytest.mark.parametrize("sense, value, holds", [
    ("min", 1000.0, True), ("min", 999.999, False), ("max", 5.0, True), ("max", 5.001, False),
])
def test_limit_just_past_and_at_the_bound(sense, value, holds):
    bound = 1000.0 if sense == "min" else 5.0
    limit = runs.Limit("row", "tran", "figure", bound, sense, True)
    assert limit.holds(value) is holds
    assert (limit.margin(value) >= 0) is holds


# the command line of signoff sim

def test_command_line_of_the_extracted_netlist():
    command = runs.sim_command("signoff/studies/prbs.toml", ["prbs"], "build/prbs/prbs",
                               corners=["tt_0C_2v0", "ss_0C_2v0"], at={"vthr": (0.01044, 0.01956)}, seed=2, cores=4,
                               schematic=False)
    assert command == ["signoff", "sim", "signoff/studies/prbs.toml", "prbs", "--out", "build/prbs/prbs",
                       "--corner", "tt_0C_2v0,ss_0C_2v0", "--at", "vthr=0.01044,0.01956", "--seed", "2", "-j", "4"]


def test_command_line_of_the_schematic():
    command = runs.sim_command("signoff/studies/prbs.toml", ["prbs"], "build/prbs/prbs", schematic=True)
    assert command == ["signoff", "sim", "signoff/studies/prbs.toml", "prbs", "--out", "build/prbs/prbs", "--schematic"]


@pytest.fixture
def signoff_sim(monkeypatch):
    return record_commands(monkeypatch, runs, stdout="tran tt_0C_2v0: hold_us=1300\n")


@pytest.mark.parametrize("schematic", [False, True])
def test_simulate_runs_its_command_line_into_an_emptied_folder(tmp_path, signoff_sim, schematic):
    out = tmp_path / "out"
    make_run(out, "tt_0C_2v0", "hold_us = 900\n")
    printed = runs.simulate("signoff/studies/crossings.toml", ["tran"], out, corners=["tt_0C_2v0"], schematic=schematic)
    assert printed == "tran tt_0C_2v0: hold_us=1300\n"
    assert signoff_sim == [runs.sim_command("signoff/studies/crossings.toml", ["tran"], out, corners=["tt_0C_2v0"],
                                            schematic=schematic)]
    assert ("--schematic" in signoff_sim[0]) is schematic
    assert not out.exists()


def test_simulate_reports_a_failed_run(monkeypatch, tmp_path):
    monkeypatch.setattr(runs.subprocess, "run",
                        lambda command, **_: subprocess.CompletedProcess(command, 2, "", "no layout\n"))
    with pytest.raises(runs.StudyError, match="out exited with 2: no layout"):
        runs.simulate("signoff/studies/crossings.toml", ["tran"], tmp_path / "out", schematic=False)


# what a study reports it ran on

@pytest.mark.parametrize("name", ["crossings", "offset_margin", "prbs"])
def test_study_configurations_run_the_extracted_netlist(name):
    config = ROOT / f"signoff/studies/{name}.toml"
    assert runs.netlist(config, False) == "on the extracted netlist (parasitics c)"
    assert runs.netlist(config, True) == "on the schematic"


@pytest.mark.parametrize("library, words", [
    ('layout = "a.gds"\nparasitics = "rc"\n', "on the extracted netlist (parasitics rc)"),
    ('layout = "a.gds"\n', "on the extracted netlist (parasitics c)"),
])
def test_netlist_names_the_parasitics(tmp_path, library, words):
    config = tmp_path / "study.toml"
    config.write_text(f"[library]\ncells = [\"ask_demodulator\"]\n{library}")
    assert runs.netlist(config, False) == words


@pytest.mark.parametrize("text", ['[library]\nlayout = ""\n', 'name = "study"\n'])
def test_configuration_without_a_layout_runs_only_the_schematic(tmp_path, text):
    config = tmp_path / "study.toml"
    config.write_text(text)
    with pytest.raises(runs.StudyError, match="names no layout, so only --schematic can run it"):
        runs.netlist(config, False)
    assert runs.netlist(config, True) == "on the schematic"


# figures read back from a run's folder

def test_figures_of_both_logs(tmp_path):
    folder = make_run(tmp_path, "tt_0C_2v0",
                      "offset_v            =  -2.652154e-03\nDoing analysis at TEMP = 0.000000 and TNOM = 27.0\n",
                      "hold_us = 1150.404\nnote: hold = long\n")
    assert runs.read_figures(folder) == {"offset_v": -2.652154e-03, "hold_us": 1150.404}


def test_same_value_printed_twice_is_one_figure(tmp_path):
    folder = make_run(tmp_path, "tt_0C_2v0", "hold_us = 1150.4\n", "hold_us = 1150.4\n")
    assert runs.read_figures(folder) == {"hold_us": 1150.4}


def test_two_values_under_one_name_fail(tmp_path):
    folder = make_run(tmp_path, "tt_0C_2v0", "hold_us = 1150.4\nhold_us = 1200\n")
    with pytest.raises(runs.StudyError, match="printed as"):
        runs.read_figures(folder)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(tmp_path, value):
    folder = make_run(tmp_path, "tt_0C_2v0", f"offset_mv = {value}\n")
    with pytest.raises(runs.StudyError, match="offset_mv"):
        runs.read_figures(folder)


def test_folder_without_logs_fails(tmp_path):
    folder = tmp_path / "spec" / "tran" / "tt_0C_2v0"
    folder.mkdir(parents=True)
    with pytest.raises(runs.StudyError, match="no run.log"):
        runs.read_figures(folder)


# run folders by name

@pytest.mark.parametrize("name, expected", [
    ("tt_0C_2v0", ("tt_0C_2v0", (), None)),
    ("tt_0C_2v0_sample_12", ("tt_0C_2v0", (), 12)),
    ("tt_0C_2v0_vthr_0.0195", ("tt_0C_2v0", (("vthr", 0.0195),), None)),
    ("ss_0C_2v0_vdd_2.1_vthr_-0.01_sample_10003", ("ss_0C_2v0", (("vdd", 2.1), ("vthr", -0.01)), 10003)),
])
def test_split_name(name, expected):
    assert runs.split_name(name, CORNERS, ("vthr", "vdd")) == expected


def test_longest_corner_wins():
    assert runs.split_name("ff_0C_2v0_high80", ["ff_0C_2v0", "ff_0C_2v0_high80"], ()) == ("ff_0C_2v0_high80", (), None)


@pytest.mark.parametrize("name, message", [
    ("fs_0C_2v0", "no corner"), ("tt_0C_2v0_phase_0.5", "names no swept value"),
    ("tt_0C_2v0_vthr_x", "not a number"), ("tt_0C_2v0x", "no corner"),
])
def test_bad_folder_names(name, message):
    with pytest.raises(runs.StudyError, match=message):
        runs.split_name(name, CORNERS, ("vthr",))


def test_collect_orders_corners_then_seeds(tmp_path):
    for name in ["ss_0C_2v0_sample_2", "tt_0C_2v8_sample_1", "ss_0C_2v0_sample_1", "tt_0C_2v0"]:
        make_run(tmp_path, name, "hold_us = 1200\n")
    found = runs.collect(tmp_path, "tran", CORNERS, expected=4)
    assert [(run.corner, run.seed) for run in found] == [("tt_0C_2v0", None), ("tt_0C_2v8", 1),
                                                         ("ss_0C_2v0", 1), ("ss_0C_2v0", 2)]
    assert found[2].label() == "ss_0C_2v0 seed 1"


def test_collect_counts_the_runs(tmp_path):
    make_run(tmp_path, "tt_0C_2v0", "hold_us = 1200\n")
    with pytest.raises(runs.StudyError, match="holds 1 runs of tran, not 2"):
        runs.collect(tmp_path, "tran", CORNERS, expected=2)


def test_collect_without_the_bench_fails(tmp_path):
    with pytest.raises(runs.StudyError, match="did not run"):
        runs.collect(tmp_path, "tran", CORNERS)


def test_voided_run_fails_require(tmp_path):
    make_run(tmp_path, "tt_0C_2v0", "hold_us = 1200\n")
    make_run(tmp_path, "tt_0C_2v8", "Error: no such vector\n")
    found = runs.collect(tmp_path, "tran", CORNERS)
    with pytest.raises(runs.StudyError, match="1 runs printed no figure: tt_0C_2v8"):
        runs.require(found, ["hold_us"])
    with pytest.raises(runs.StudyError, match="printed no hold_us"):
        found[1].value("hold_us")


# statistics

def run_of(value, corner="tt_0C_2v0"):
    return runs.Run("tran", corner, (), None, {"hold_us": value}, None)


@pytest.mark.parametrize("values, index", [((1200.0, 1100.0), 1), ((1100.0, 1200.0), 0), ((1100.0, 1100.0), 0)])
def test_worst_of_a_min_row_in_both_orders(values, index):
    limit = runs.Limit("bit_hold", "tran", "hold_us", 1000.0, "min", True)
    found = [run_of(value, corner) for value, corner in zip(values, CORNERS)]
    assert runs.worst(found, limit) is found[index]


@pytest.mark.parametrize("values, index", [((4.0, 4.5), 1), ((4.5, 4.0), 0)])
def test_worst_of_a_max_row_in_both_orders(values, index):
    limit = runs.Limit("supply_current", "tran", "hold_us", 5.0, "max", True)
    found = [run_of(value, corner) for value, corner in zip(values, CORNERS)]
    assert runs.worst(found, limit) is found[index]


def test_worst_of_nothing_fails():
    with pytest.raises(runs.StudyError):
        runs.worst([], runs.Limit("bit_hold", "tran", "hold_us", 1000.0, "min", True))


# judging

HOLD = runs.Limit("bit_hold", "tran", "hold_us", 1000.0, "min", True)


@pytest.mark.parametrize("values, failed", [((1000.0, 1200.0), 0), ((999.999, 1200.0), 1), ((1200.0, 999.999), 1)])
def test_exit_status_just_past_a_gating_bound(values, failed):
    judged = runs.judge([run_of(value, corner) for value, corner in zip(values, CORNERS)], [HOLD])
    assert len(judged[0].failed) == failed
    assert runs.exit_status(judged, []) == failed


def test_stretch_bound_does_not_fail_the_study():
    stretch = runs.Limit("psrr_1meg", "tran", "hold_us", 1000.0, "min", False)
    judged = runs.judge([run_of(999.0)], [stretch])
    assert judged[0].failed and runs.exit_status(judged, []) == 0


@pytest.mark.parametrize("held, status", [((True, True), 0), ((True, False), 1), ((False, True), 1)])
def test_failed_comparison_fails_the_study(held, status):
    judged = runs.judge([run_of(1200.0)], [HOLD])
    assert runs.exit_status(judged, [SimpleNamespace(holds=holds) for holds in held]) == status


def test_judged_line_names_the_worst_run():
    judged, = runs.judge([run_of(1200.0), run_of(999.5, "tt_0C_2v8")], [HOLD])
    assert judged.describe(2) == "hold_us: worst 999.5 at tt_0C_2v8, margin -0.5, 1 of 2 runs outside"


def test_sigma_is_the_sample_deviation():
    assert runs.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(runs.StudyError):
        runs.sigma([1.0])


@pytest.mark.parametrize("value", ["1.2.3", "-0.5e", "2,0"])
def test_mangled_number_fails(tmp_path, value):
    folder = make_run(tmp_path, "tt_0C_2v0", f"offset_mv = {value}\n")
    with pytest.raises(runs.StudyError, match="not a number"):
        runs.read_figures(folder)


def test_word_after_a_name_is_no_figure(tmp_path):
    folder = make_run(tmp_path, "tt_0C_2v0", "mode = hsa\nhold_us = 1200\n")
    assert runs.read_figures(folder) == {"hold_us": 1200.0}
