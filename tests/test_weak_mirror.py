import re
from dataclasses import replace
from pathlib import Path

import pytest

from receivercells.gmid import sizing
from receivercells.studies import runs, weak_mirror
from receivercells.studies.runs import Run, StudyError
from tests.benches import ROOT

NAMES = ["tt_0C_2v0", "ss_0C_2v0", "ff_0C_2v8"]
DRAWN = sizing.Device("nfet", 5.05, 8.0, 2, "ask_demodulator", "discharge current I1")
FAULT = replace(DRAWN, finger_width=0.505)


def run(corner, ratio=0.1, i1_ua=0.1, weak_ua=None, seed=None, folder=Path(".")):
    weak_ua = ratio * i1_ua if weak_ua is None else weak_ua
    return Run("i1_ratio", corner, (), seed, dict(i1_ratio=ratio, i1_ua=i1_ua, weak_ua=weak_ua), folder)


def write_run(out, corner, text):
    folder = out / "spec" / "i1_ratio" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def log(ratio=0.1, i1_ua=0.1, weak_ua=0.01):
    return f"i1_ratio = {ratio}\ni1_ua = {i1_ua}\nweak_ua = {weak_ua}\n"


# least and greatest

@pytest.mark.parametrize("ratios, least, greatest", [
    ((0.10, 0.08, 0.13), "ss_0C_2v0", "ff_0C_2v8"),
    ((0.10, 0.13, 0.08), "ff_0C_2v8", "ss_0C_2v0"),
])
def test_least_and_greatest_in_both_orders(ratios, least, greatest):
    found = weak_mirror.points([run(name, ratio) for name, ratio in zip(NAMES, ratios)], NAMES)
    low, high = weak_mirror.extremes(found)
    assert (low.corner, high.corner) == (least, greatest)
    assert (low.ratio, high.ratio) == (min(ratios), max(ratios))


def test_points_keep_the_order_of_the_corners():
    found = weak_mirror.points([run(name) for name in reversed(NAMES)], NAMES)
    assert [entry.corner for entry in found] == NAMES


def test_no_points_fail():
    with pytest.raises(StudyError, match="no ratio"):
        weak_mirror.extremes([])


# missing and garbled runs

def test_missing_corner_fails():
    with pytest.raises(StudyError, match="no i1_ratio run of ss_0C_2v0"):
        weak_mirror.points([run("tt_0C_2v0"), run("ff_0C_2v8")], NAMES)


def test_sample_or_second_run_fails():
    with pytest.raises(StudyError, match="not one of"):
        weak_mirror.points([run(name) for name in NAMES] + [run("tt_0C_2v0", seed=10001)], NAMES)
    with pytest.raises(StudyError, match="not one of"):
        weak_mirror.points([run(name) for name in NAMES] + [run("tt_0C_2v0")], NAMES)


@pytest.mark.parametrize("entry, message", [
    (run("ss_0C_2v0", i1_ua=0.0, weak_ua=0.0), "currents"),
    (run("ss_0C_2v0", i1_ua=-0.08, weak_ua=-0.008), "currents"),
    (run("ss_0C_2v0", ratio=0.1, i1_ua=0.08, weak_ua=0.0065), "its currents give"),
])
def test_inconsistent_run_fails(entry, message):
    with pytest.raises(StudyError, match=message):
        weak_mirror.points([run("tt_0C_2v0"), entry, run("ff_0C_2v8")], NAMES)


def test_gather_reads_every_corner(tmp_path):
    for name in NAMES:
        write_run(tmp_path, name, log())
    found = weak_mirror.gather(tmp_path, NAMES)
    assert [entry.ratio for entry in found] == [0.1] * 3


@pytest.mark.parametrize("corner, text, message", [
    ("ss_0C_2v0", None, "no i1_ratio run of ss_0C_2v0"),
    ("ss_0C_2v0", "i1_ua = 0.1\nweak_ua = 0.01\n", "printed no figure"),
    ("ss_0C_2v0", log(ratio="nan"), "i1_ratio is nan"),
    ("ss_0C_2v0", log(ratio="inf"), "i1_ratio is inf"),
    ("ss_0C_2v0", log(ratio="0.1.2"), "not a number"),
    ("ss_0C_2v0", log(i1_ua="1e-0x7"), "not a number"),
    ("ss_0C_2v0", log() + "i1_ratio = 0.2\n", "printed as"),
    ("ss_0C_2v8", log(), "no corner asked for"),
])
def test_gather_fails_on_a_missing_or_garbled_run(tmp_path, corner, text, message):
    for name in NAMES:
        if name != "ss_0C_2v0":
            write_run(tmp_path, name, log())
    if text is not None:
        write_run(tmp_path, corner, text)
    with pytest.raises(StudyError, match=message):
        weak_mirror.gather(tmp_path, NAMES)


def test_gather_fails_without_runs(tmp_path):
    with pytest.raises(StudyError, match="did not run"):
        weak_mirror.gather(tmp_path, NAMES)


# hand check

def check(simulated):
    found = weak_mirror.points([run("tt_0C_2v0", simulated), run("ss_0C_2v0"), run("ff_0C_2v8")], NAMES)
    return weak_mirror.hand_check(found, DRAWN, FAULT)


@pytest.mark.parametrize("simulated, holds", [
    (0.1099, True), (0.1101, False), (0.0901, True), (0.0899, False),
])
def test_hand_band_edges(simulated, holds):
    result = check(simulated)
    assert result.hand == pytest.approx(0.1)
    assert result.holds is holds


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_lies_outside(factor):
    assert not check(0.1 * factor).holds


def test_hand_check_needs_the_typical_corner():
    found = weak_mirror.points([run("ss_0C_2v0"), run("ff_0C_2v8")], ["ss_0C_2v0", "ff_0C_2v8"])
    with pytest.raises(StudyError, match="one run of tt_0C_2v0"):
        weak_mirror.hand_check(found, DRAWN, FAULT)


def test_drawn_ratio_counts_fingers():
    assert weak_mirror.drawn_ratio(DRAWN, replace(FAULT, fingers=1)) == pytest.approx(0.05)


# widths of the deck, the sizes and the patch

def test_deck_holds_the_sizes_and_the_fault():
    drawn, fault = weak_mirror.widths(ROOT / weak_mirror.DECK, ROOT / weak_mirror.PATCH, ROOT / sizing.SIZES)
    assert drawn == sizing.read_sizes(ROOT / sizing.SIZES)["mi1"]
    assert fault == replace(drawn, finger_width=0.505)
    deck = weak_mirror.deck_fingers(ROOT / weak_mirror.DECK)
    assert deck["xmi1"] == (drawn.finger_width, drawn.length, drawn.fingers)
    assert deck["xmweak"] == (0.505, drawn.length, drawn.fingers)


def test_patch_adds_exactly_the_fault_width():
    text = (ROOT / weak_mirror.PATCH).read_text()
    assert re.findall(r"^\+finger_width = (\S+)$", text, re.MULTILINE) == ["0.505"]
    assert re.findall(r"^\+W=(\S+)$", text, re.MULTILINE) == ["0.505"]


@pytest.mark.parametrize("old, new, message", [
    ("W=0.505", "W=0.42", "where the fault"),
    ("XMI1 hold ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=5.05", "XMI1 hold ibias 0 0 "
     "sky130_fd_pr__nfet_g5v0d10v5 L=8 W=5", "where the drawn"),
    ("XMWEAK", "XMTHIN", "has no xmweak"),
    ("mult=2 m=2\nvweak", "mult=2 m=1\nvweak", "equal whole mult and m"),
])
def test_deck_other_than_the_sizes_fails(tmp_path, old, new, message):
    text = (ROOT / weak_mirror.DECK).read_text()
    assert old in text
    deck = tmp_path / "i1_ratio.sp"
    deck.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=message):
        weak_mirror.widths(deck, ROOT / weak_mirror.PATCH, ROOT / sizing.SIZES)


def test_patch_that_leaves_mi1_fails(tmp_path):
    patch = tmp_path / "other.patch"
    text = (ROOT / weak_mirror.PATCH).read_text()
    patch.write_text(text[:text.index("diff --git a/design")] + text[text.index("diff --git a/schematic"):])
    with pytest.raises(StudyError, match="leaves mi1 as it is"):
        weak_mirror.widths(ROOT / weak_mirror.DECK, patch, ROOT / sizing.SIZES)


def test_patch_that_does_not_apply_fails(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text((ROOT / sizing.SIZES).read_text().replace("finger_width = 5.05\nlength = 8.0\nfingers = 2\n\n[c]",
                                                              "finger_width = 5.0\nlength = 8.0\nfingers = 2\n\n[c]"))
    with pytest.raises(StudyError, match="does not apply"):
        weak_mirror.faulted_sizes(ROOT / weak_mirror.PATCH, sizes)


# the patch's own words against the committed report

def report_ratios(path):
    """Corner and ratio of every row of the report's table of runs, ahead of its hand check."""
    locked = {corner.name for corner in runs.corners(ROOT / runs.LIMITS)}
    lines = path.read_text().split("Hand check")[0].splitlines()
    found = {}
    for line, following in zip(lines, lines[1:]):
        match = re.fullmatch(r"   \* - (\w+)", line)
        if match and match[1] in locked:
            found[match[1]] = float(following.removeprefix("     - "))
    return found


def test_patch_states_the_range_of_the_report():
    ratios = report_ratios(ROOT / weak_mirror.REPORT)
    assert set(ratios) == {corner.name for corner in runs.corners(ROOT / runs.LIMITS)}
    head = (ROOT / weak_mirror.PATCH).read_text().split("diff --git")[0]
    assert head.startswith("deliberate test bug: ")
    words = " ".join(head.split())
    match = re.search(r"(\d\.\d+) \((\w+)\) to (\d\.\d+) \((\w+)\)", words)
    assert match, "the patch states no range"
    least, greatest = min(ratios, key=ratios.get), max(ratios, key=ratios.get)
    for value, corner, expected in ((match[1], match[2], least), (match[3], match[4], greatest)):
        digits = len(value.split(".")[1])
        assert corner == expected
        assert round(ratios[expected], digits) == float(value)

    slower = re.search(r"(\d+\.\d) to (\d+\.\d) times more slowly", words)
    assert slower, "the patch states no slowdown"
    assert (float(slower[1]), float(slower[2])) == (round(1 / ratios[greatest], 1), round(1 / ratios[least], 1))


def test_report_reads_the_table(tmp_path):
    path = tmp_path / "report.rst"
    path.write_text("   * - Corner\n     - i1_ratio\n   * - tt_0C_2v0\n     - 0.10209\n"
                    "   * - ss_0C_2v0\n     - 0.08083\n")
    assert report_ratios(path) == {"tt_0C_2v0": 0.10209, "ss_0C_2v0": 0.08083}


# report

def test_report_names_its_run_and_the_extremes():
    found = weak_mirror.points([run("tt_0C_2v0", 0.102), run("ss_0C_2v0", 0.0808), run("ff_0C_2v8", 0.1295)], NAMES)
    text = weak_mirror.report(found, weak_mirror.hand_check(found, DRAWN, FAULT), DRAWN, FAULT, "make weak-mirror, x")
    assert text.startswith(".. generated by make weak-mirror")
    assert "run \"make weak-mirror, x\"" in text
    assert "between 0.0808 at ss_0C_2v0 and 0.1295 at ff_0C_2v8, and the hand check holds" in text


def test_failed_study_writes_a_failed_report(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise StudyError("signoff sim exited with 1")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(runs, "simulate", broken)
    report = tmp_path / "weak_mirror.rst"
    assert weak_mirror.main(["--report", str(report), "--name", "test"]) == 1
    assert "did not complete" in report.read_text()


def test_failed_hand_check_fails_the_study(tmp_path, monkeypatch):
    def fake(config, benches, out, **kwargs):
        for corner in runs.corners():
            ratio = 0.2 if corner.name == weak_mirror.TYPICAL else 0.1
            write_run(Path(out), corner.name, log(ratio=ratio, weak_ua=ratio * 0.1))

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(runs, "simulate", fake)
    report = tmp_path / "weak_mirror.rst"
    assert weak_mirror.run_study(None, "test", report, out=tmp_path / "out") == 1
    assert "the hand check fails" in report.read_text()
