import math
import tomllib

import pytest

from receivercells.gmid import sizing
from receivercells.studies import mc, runs
from receivercells.studies.runs import StudyError
from tests.benches import ROOT

CORNERS = ("tt_0C_2v0", "tt_85C_2v8")


def write_runs(out, values, seed=1, text="offset_v = {volts:.6e}\noffset_mv = {value:.6e}\n"):
    """Run folders as signoff sim leaves them, one for each sample of each corner."""
    for corner, own in values.items():
        for number, value in enumerate(own, 1):
            folder = out / "spec" / "offset" / f"{corner}_sample_{seed * runs.SEED_STRIDE + number}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("No. of Data Rows : 401\n" + text.format(volts=value / 1e3, value=value))
    return out


def gather(out, seed=1, count=4, corners=CORNERS):
    found = runs.collect(out, "offset", list(corners), expected=count * len(corners))
    return mc.offsets(found, corners, seed, count)


def pair(sigma):
    # two samples at plus and minus sigma / sqrt(2) have exactly that sigma
    return [sigma / math.sqrt(2), -sigma / math.sqrt(2)]


@pytest.fixture(scope="module")
def limit():
    return runs.limit(mc.ROW)


# the specification

def test_corners_come_from_the_row():
    assert mc.row_corners() == CORNERS


@pytest.mark.parametrize("row, message", [
    ('[[spec]]\nname = "offset_sigma"\nmax = 4\n', "no list of corners"),
    ('[[spec]]\nname = "offset_sigma"\nmax = 4\ncorners = []\n', "no list of corners"),
    ('[[spec]]\nname = "offset_sigma"\nmax = 4\ncorners = ["tt_0C_2v0", "tt_9C_2v0"]\n', "not defined: tt_9C_2v0"),
    ('[[spec]]\nname = "offset_sigma"\nmax = 4\ncorners = ["tt_0C_2v0", "tt_0C_2v0"]\n', "a corner twice"),
    ('[[spec]]\nname = "supply_current"\nmax = 5\n', "0 rows named offset_sigma"),
    ('[[spec\n', "cannot read"),
])
def test_faulty_rows_fail(tmp_path, row, message):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_0C_2v0"\nprocess = "tt"\n\n' + row)
    with pytest.raises(StudyError, match=message):
        mc.row_corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        mc.row_corners(tmp_path / "absent.toml")


# reading the samples back

def test_every_sample_is_read_in_seed_order(tmp_path):
    values = {"tt_0C_2v0": [-1.5, 0.25, 2.0, -0.75], "tt_85C_2v8": [-1.6, 0.3, 2.1, -0.8]}
    assert gather(write_runs(tmp_path, values)) == values


def test_seeds_follow_the_seed_of_the_study(tmp_path):
    values = {"tt_0C_2v0": [1.0, 2.0], "tt_85C_2v8": [3.0, 4.0]}
    write_runs(tmp_path, values, seed=7)
    assert gather(tmp_path, seed=7, count=2) == values
    with pytest.raises(StudyError, match="missing, the first seed 10001"):
        gather(tmp_path, seed=1, count=2)


def test_a_missing_sample_fails(tmp_path):
    write_runs(tmp_path, {"tt_0C_2v0": [1.0, 2.0, 3.0, 4.0], "tt_85C_2v8": [1.0, 2.0, 3.0, 4.0]})
    (tmp_path / "spec/offset/tt_85C_2v8_sample_10003/run.log").unlink()
    (tmp_path / "spec/offset/tt_85C_2v8_sample_10003").rmdir()
    with pytest.raises(StudyError, match="holds 7 runs of offset, not 8"):
        gather(tmp_path)


def test_a_sample_of_another_seed_fails(tmp_path):
    write_runs(tmp_path, {"tt_0C_2v0": [1.0, 2.0, 3.0, 4.0], "tt_85C_2v8": [1.0, 2.0, 3.0, 4.0]})
    folder = tmp_path / "spec/offset"
    (folder / "tt_0C_2v0_sample_10004").rename(folder / "tt_0C_2v0_sample_10005")
    with pytest.raises(StudyError, match="tt_0C_2v0: 1 of 4 samples are missing, the first seed 10004"):
        gather(tmp_path)


def test_a_run_without_mismatch_fails(tmp_path):
    write_runs(tmp_path, {"tt_0C_2v0": [1.0, 2.0], "tt_85C_2v8": [1.0, 2.0]})
    nominal = tmp_path / "spec/offset/tt_0C_2v0"
    nominal.mkdir()
    (nominal / "run.log").write_text("offset_mv = 0.05\n")
    found = runs.collect(tmp_path, "offset", list(CORNERS))
    with pytest.raises(StudyError, match="tt_0C_2v0: runs of seeds that were not asked for: None"):
        mc.offsets(found, CORNERS, 1, 2)


def test_a_corner_of_no_row_fails(tmp_path):
    write_runs(tmp_path, {"tt_0C_2v0": [1.0, 2.0], "tt_85C_2v8": [1.0, 2.0]})
    with pytest.raises(StudyError):
        gather(tmp_path, count=2, corners=("tt_0C_2v0",))


def test_a_voided_sample_fails(tmp_path):
    write_runs(tmp_path, {"tt_0C_2v0": [1.0, 2.0], "tt_85C_2v8": [1.0, 2.0]})
    (tmp_path / "spec/offset/tt_85C_2v8_sample_10002/run.log").write_text(
        "Error: measure  offset_v  (WHEN) : out of interval\nmeas dc offset_v failed!\n")
    with pytest.raises(StudyError, match="tt_85C_2v8 seed 10002 \\(offset_mv\\)"):
        gather(tmp_path, count=2)


def test_a_folder_without_a_log_fails(tmp_path):
    write_runs(tmp_path, {"tt_0C_2v0": [1.0, 2.0], "tt_85C_2v8": [1.0, 2.0]})
    (tmp_path / "spec/offset/tt_0C_2v0_sample_10001/run.log").unlink()
    with pytest.raises(StudyError, match="holds no run.log"):
        gather(tmp_path, count=2)


@pytest.mark.parametrize("text", ["offset_mv = 1.2.3\n", "offset_mv = nan\n", "offset_mv = -2.6 mV\n",
                                  "offset_mv = 1.0\noffset_mv = 2.0\n"])
def test_a_garbled_value_fails(tmp_path, text):
    write_runs(tmp_path, {"tt_0C_2v0": [1.0, 2.0], "tt_85C_2v8": [1.0, 2.0]})
    (tmp_path / "spec/offset/tt_0C_2v0_sample_10002/run.log").write_text(text)
    with pytest.raises(StudyError):
        gather(tmp_path, count=2)


# statistics

def test_spread_of_known_values():
    item = mc.spread("c", [1.0, 2.0, 3.0, 4.0])
    assert (item.samples, item.mean, item.least, item.greatest, item.beyond) == (4, 2.5, 1.0, 4.0, 0)
    assert item.sigma == pytest.approx(math.sqrt(5 / 3))


def test_samples_beyond_three_design_sigmas_are_counted():
    assert mc.TAIL_MV == pytest.approx(7.5)
    assert mc.spread("c", [7.5, -7.5, 7.501, -7.501, 0.0]).beyond == 2


def test_a_single_sample_has_no_sigma():
    with pytest.raises(StudyError, match="two values or more"):
        mc.spread("c", [1.0])


@pytest.mark.parametrize("sigmas, corner", [((1.2, 1.5), "b"), ((1.5, 1.2), "a")])
def test_the_widest_corner_is_picked(sigmas, corner):
    spreads = [mc.spread(name, pair(sigma)) for name, sigma in zip("ab", sigmas)]
    assert mc.widest(spreads).corner == corner


@pytest.mark.parametrize("sigma, holds, verdict", [(3.999, True, "within"), (4.001, False, "beyond")])
def test_a_sigma_either_side_of_the_limit(limit, sigma, holds, verdict):
    spreads = [mc.spread("tt_0C_2v0", pair(1.0)), mc.spread("tt_85C_2v8", pair(sigma))]
    worst = mc.widest(spreads)
    assert worst.sigma == pytest.approx(sigma)
    assert limit.holds(worst.sigma) is holds
    values = {item.corner: pair(item.sigma) for item in spreads}
    assert f"tt_85C_2v8, {verdict} the limit of at most 4 mV" in mc.report(spreads, values, limit, "x", 1, 2)


def test_bins_hold_their_lower_edge_and_keep_empty_ones():
    rows = mc.histogram({"a": [-1.0, -0.51, 0.49, 1.5], "b": [0.0, 0.5]})
    assert rows == [(-1.0, [2, 0]), (-0.5, [0, 0]), (0.0, [1, 1]), (0.5, [0, 1]), (1.0, [0, 0]), (1.5, [1, 0])]


def test_bins_count_every_sample():
    values = {"a": [0.37 * number - 3.0 for number in range(17)], "b": [-0.2, 0.2]}
    rows = mc.histogram(values)
    assert [sum(counts[index] for _, counts in rows) for index in range(2)] == [17, 2]


# the whole study, with the simulation replaced by written folders

@pytest.fixture
def faked(tmp_path, monkeypatch):
    def run(values):
        def simulate(config, benches, out, corners, samples, seed, cores):
            assert (benches, list(corners), samples) == (["offset"], list(CORNERS), len(values[CORNERS[0]]))
            write_runs(out, values, seed=seed)
        monkeypatch.setattr(mc.runs, "simulate", simulate)
        paths = [tmp_path / "rst" / "mc.rst", tmp_path / "toml" / "offset_sigma.toml"]
        status = mc.main(["--runs", str(len(values[CORNERS[0]])), "--seed", "3", "--out", str(tmp_path / "out"),
                          "--report", str(paths[0]), "--summary", str(paths[1]), "--name", "make mc, test"])
        return status, paths
    return run


def test_study_writes_a_summary_that_reads_back(faked):
    status, (report, path) = faked({"tt_0C_2v0": [-1.0, 0.5, 2.0], "tt_85C_2v8": [-3.0, 0.5, 4.0]})
    assert status == 0
    read = mc.read_summary(path)
    assert (read.run, read.runs, read.seed) == ("make mc, test", 3, 3)
    assert read.sigma_mv == pytest.approx(3.5, abs=1e-3)
    assert [corner.name for corner in read.corners] == list(CORNERS)
    assert read.corners[0] == mc.CornerSummary("tt_0C_2v0", 3, 0.5, 1.5, -1.0, 2.0)
    text = report.read_text()
    assert text.startswith('.. generated by make mc (python -m receivercells.studies.mc) in run "make mc, test"')
    assert "seeds 30001 to 30003" in text and "3.500 mV at tt_85C_2v8, within" in text
    assert path.read_text().startswith("# generated by make mc")


def test_study_past_the_limit_fails_but_writes_its_report(faked):
    status, (report, path) = faked({"tt_0C_2v0": pair(1.0), "tt_85C_2v8": pair(4.001)})
    assert status == 1
    assert "beyond the limit" in report.read_text()
    assert mc.read_summary(path).sigma_mv == pytest.approx(4.001)


def test_study_with_a_voided_sample_writes_nothing(faked, tmp_path):
    status, paths = faked({"tt_0C_2v0": [1.0, 2.0], "tt_85C_2v8": [1.0, float("nan")]})
    assert status == 1
    assert not any(path.exists() for path in paths)


# the summary reader

GOOD = """\
run = "make mc RUNS=3 SEED=1, test"
runs = 3
seed = 1
sigma_mv = 1.5

[[corner]]
name = "tt_0C_2v0"
samples = 3
mean_mv = 0.1
sigma_mv = 1.4
least_mv = -2.0
greatest_mv = 2.0

[[corner]]
name = "tt_85C_2v8"
samples = 3
mean_mv = 0.1
sigma_mv = 1.5
least_mv = -2.0
greatest_mv = 2.0
"""


def written(tmp_path, text):
    path = tmp_path / "offset_sigma.toml"
    path.write_text(text)
    return path


def test_good_summary_reads(tmp_path):
    read = mc.read_summary(written(tmp_path, GOOD))
    assert read.sigma_mv == 1.5 and [corner.sigma_mv for corner in read.corners] == [1.4, 1.5]


@pytest.mark.parametrize("old, new, message", [
    ('run = "make mc RUNS=3 SEED=1, test"\n', "", "names no run"),
    ("runs = 3\n", "", "has no runs"),
    ("seed = 1\n", "", "has no seed"),
    ("sigma_mv = 1.5\n\n", "\n", "has no sigma_mv"),
    ('name = "tt_0C_2v0"\n', "", "corner 1 has no name"),
    ("mean_mv = 0.1\nsigma_mv = 1.4\n", "sigma_mv = 1.4\n", "tt_0C_2v0 has no mean_mv"),
    ("greatest_mv = 2.0\n\n", "\n", "tt_0C_2v0 has no greatest_mv"),
    ("sigma_mv = 1.5\n\n", 'sigma_mv = "1.5"\n\n', "is not a number"),
    ("sigma_mv = 1.5\n\n", "sigma_mv = true\n\n", "is not a number"),
    ("sigma_mv = 1.5\n\n", "sigma_mv = nan\n\n", "is not a number"),
    ("runs = 3\n", "runs = 3.0\n", "is not a whole number"),
    ("least_mv = -2.0\ngreatest_mv = 2.0\n\n", 'least_mv = "low"\ngreatest_mv = 2.0\n\n', "is not a number"),
    ("sigma_mv = 1.4\n", "sigma_mv = 0.0\n", "sigma_mv = 0 is not positive"),
    ("sigma_mv = 1.5\n\n", "sigma_mv = 0.0\n\n", "sigma_mv = 0 is not positive"),
    ("sigma_mv = 1.4\n", "sigma_mv = -1.4\n", "sigma_mv = -1.4 is not positive"),
    ("sigma_mv = 1.5\n\n", "sigma_mv = 1.4\n\n", "1.4 is not the greatest of the corners, 1.5"),
    ("sigma_mv = 1.5\n\n", "sigma_mv = 1.6\n\n", "1.6 is not the greatest of the corners, 1.5"),
    ("samples = 3\nmean_mv = 0.1\nsigma_mv = 1.5\n", "samples = 2\nmean_mv = 0.1\nsigma_mv = 1.5\n", "2 samples"),
    ("mean_mv = 0.1\nsigma_mv = 1.4\n", "mean_mv = 2.1\nsigma_mv = 1.4\n", "does not lie between"),
    ('name = "tt_85C_2v8"', 'name = "tt_0C_2v0"', "a corner twice"),
    ("runs = 3\n", "runs = 1\n", "two samples or more"),
    ("sigma_mv = 1.5\n\n", "sigma_mv = 1.5\n\n[[corner\n", "cannot read"),
])
def test_faulty_summaries_fail(tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(StudyError, match=message):
        mc.read_summary(written(tmp_path, GOOD.replace(old, new, 1)))


@pytest.mark.parametrize("first, second", [(1.4, 1.5), (1.5, 1.4)])
def test_top_sigma_is_the_greatest_in_either_order(tmp_path, first, second):
    head, one, two = GOOD.split("[[corner]]")
    text = "[[corner]]".join([head, one.replace("sigma_mv = 1.4", f"sigma_mv = {first}"),
                              two.replace("sigma_mv = 1.5", f"sigma_mv = {second}")])
    assert mc.read_summary(written(tmp_path, text)).sigma_mv == 1.5
    with pytest.raises(StudyError, match="not the greatest"):
        mc.read_summary(written(tmp_path, text.replace("sigma_mv = 1.5\n\n", "sigma_mv = 1.4\n\n", 1)))


def test_summary_without_corners_fails(tmp_path):
    with pytest.raises(StudyError, match="has no \\[\\[corner\\]\\]"):
        mc.read_summary(written(tmp_path, GOOD.split("[[corner]]")[0]))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read the offset summary"):
        mc.read_summary(tmp_path / "absent.toml")


def test_binary_summary_fails(tmp_path):
    path = tmp_path / "offset_sigma.toml"
    path.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(StudyError, match="cannot read the offset summary"):
        mc.read_summary(path)


# the committed summary held to the hand model

def hand_corner(name):
    spec = tomllib.loads((ROOT / runs.LIMITS).read_text())
    entry = next(entry for entry in spec["corner"] if entry["name"] == name)
    return sizing.Corner(entry["process"], entry["temp"], entry["vdd"], entry["params"]["ibias"],
                         entry.get("res", "nom"))


def test_committed_summary_matches_the_hand_offset(tables, design, devices):
    read = mc.read_summary(ROOT / mc.SUMMARY)
    assert [corner.name for corner in read.corners] == list(mc.row_corners(ROOT / runs.LIMITS))
    for corner in read.corners:
        hand = sizing.offset_sigma(design, tables, devices, hand_corner(corner.name)) * 1e3
        print(f"{corner.name}: sigma {corner.sigma_mv:.3f} mV over {corner.samples} samples of run "
              f"\"{read.run}\", hand {hand:.3f} mV, ratio {corner.sigma_mv / hand:.2f}")

        # the band fails a factor of 2 either way
        assert 0.7 * hand <= corner.sigma_mv <= 1.4 * hand
