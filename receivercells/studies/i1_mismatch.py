"""Run tran with mismatch at the corners of the slowest fall and set its spread beside the hand value."""

import argparse
import datetime
import math
import statistics
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from receivercells.gmid import sizing
from receivercells.gmid.lookup import BadQuery, OutOfTable, TableError
from receivercells.measure import tran
from receivercells.studies import runs
from receivercells.studies.runs import Limit, StudyError

CONFIG = Path("signoff/ask_demodulator.toml")
REPORT = Path("doc/reports/i1_mismatch.rst")
OUT = Path("build/i1_mismatch")
TABLES = Path("build/gmid")
BENCH = "tran"

SAMPLES = 40
SEED = 1
ZERO_BIT = 2

# the corners of the slowest fall: ss at the high supply, with the least reference current and high passives
SLOW_FALL = {"process": "ss", "vdd": 2.8, "ibias": 80e-9, "passives": "high"}

# inverter A's devices whose gates are on the hold node
THRESHOLD_DEVICES = ("ma_n1", "ma_n2", "ma_p1", "ma_p2")

FIGURES = ("hold_us", f"hold_us_bit{ZERO_BIT}", "fall_latency_us", "extra_transitions", "missing_transitions")

# the pattern itself has three transitions, so any more is a glitch of the output
EXTRA = Limit("extra_transitions", BENCH, "extra_transitions", 0.0, "max", True)
MISSING = Limit("missing_transitions", BENCH, "missing_transitions", 0.0, "max", True)

# the band of the comparison is this many standard deviations of a sample sigma each way
Z = 3.0


# corners of the specification

def slow_fall(locked):
    """The corners whose fields are those of the slowest fall, in the order of the limits."""
    found = [corner for corner in locked
             if corner.process == SLOW_FALL["process"] and corner.passives == SLOW_FALL["passives"]
             and math.isclose(corner.vdd, SLOW_FALL["vdd"]) and math.isclose(corner.ibias, SLOW_FALL["ibias"])]
    if not found:
        raise StudyError("the limits hold no corner at ss, 2.8 V, 80 nA and high passives")
    return found


# runs

def group(all_runs, names, expected_seeds):
    """The nominal run and the samples of each corner; every seed must be there once."""
    found = {}
    for name in names:
        own = [run for run in all_runs if run.corner == name]
        nominal = [run for run in own if run.seed is None]
        if len(nominal) != 1:
            raise StudyError(f"{name} has {len(nominal)} runs without mismatch, not 1")
        drawn = sorted(run.seed for run in own if run.seed is not None)
        if drawn != sorted(expected_seeds):
            absent = sorted(set(expected_seeds) - set(drawn))
            extra = sorted(set(drawn) - set(expected_seeds)) + sorted({seed for seed in drawn if drawn.count(seed) > 1})
            raise StudyError(f"{name}: samples of seeds {absent[:5]} are missing and of {extra[:5]} not asked for")
        found[name] = (nominal[0], [run for run in own if run.seed is not None])
    return found


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float


def spread(values):
    values = list(values)
    return Spread(statistics.fmean(values), runs.sigma(values))


@dataclass(frozen=True)
class Summary:
    corner: runs.LockedCorner
    nominal: runs.Run
    samples: tuple
    least: runs.Run
    fall: Spread
    zero_hold: Spread


def summarize(corner, nominal, samples):
    if not samples:
        raise StudyError(f"{corner.name} has no samples")
    least = min(samples, key=lambda run: run.value("hold_us"))
    return Summary(corner, nominal, tuple(samples), least,
                   spread(run.value("fall_latency_us") for run in samples),
                   spread(run.value(f"hold_us_bit{ZERO_BIT}") for run in samples))


# hand estimate

@dataclass(frozen=True)
class Hand:
    fall: float
    i1: float
    threshold: float
    lower: float
    vdd: float

    @property
    def threshold_share(self):
        return self.threshold / (self.vdd - self.lower)

    @property
    def relative(self):
        return math.hypot(self.i1, self.threshold_share)

    @property
    def sigma_us(self):
        return 1e6 * self.fall * self.relative


def threshold_sigma(devices):
    """Sigma of inverter A's lower threshold, every gate on the hold node moving it by its own vth."""
    return math.sqrt(sum((sizing.mismatch_coefficient(devices[name].kind)
                          / math.sqrt(devices[name].width * devices[name].length)) ** 2
                         for name in THRESHOLD_DEVICES))


def hand(corner, tables, devices, design=None):
    """Sigma of the fall from vdd to the lower threshold, from I1 and the threshold in quadrature.

    The fall is the sizing's with I1 at its typical value, not three sigma low.
    """
    design = design or sizing.Design()
    try:
        fall = sizing.fall(replace(design, sigmas=0.0), tables, devices, corner).value
        i1 = sizing.i1_sigma(design, tables, devices, corner)
        lower = sizing.schmitt_thresholds(design, tables, devices, corner).falling
        threshold = threshold_sigma(devices)
    except (sizing.SizingError, TableError, OutOfTable, BadQuery) as error:
        raise StudyError(f"hand estimate at {corner.name}: {error}") from None
    return Hand(fall, i1, threshold, lower, corner.vdd)


def band(samples, z=Z):
    """Range of a sample sigma over the true one, z standard deviations each way.

    The chi-square of n - 1 degrees of freedom is taken in the Wilson-Hilferty form.
    """
    if samples < 2:
        raise StudyError(f"a sigma needs two samples or more, not {samples}")
    step = 2 / (9 * (samples - 1))
    low = max(0.0, 1 - step - z * math.sqrt(step)) ** 3
    high = (1 - step + z * math.sqrt(step)) ** 3
    low, high = math.sqrt(low), math.sqrt(high)
    if low <= 0.5 or high >= 2:
        raise StudyError(f"{samples} samples give a band of {low:.2f} to {high:.2f}, which a factor of 2 "
                         f"does not leave")
    return low, high


@dataclass(frozen=True)
class Comparison:
    corner: str
    measured: float
    hand: Hand
    band: tuple

    @property
    def ratio(self):
        return self.measured / self.hand.sigma_us

    @property
    def holds(self):
        return self.band[0] <= self.ratio <= self.band[1]


# the fall in the waveform

@dataclass(frozen=True)
class FallParts:
    start: float
    lower: float
    slope: float


def fall_parts(folder, number=ZERO_BIT):
    """Hold node at the edge of the 0 bit, at the output's crossing of vdd/2, and its slope between."""
    path = Path(folder) / tran.FILE_NAME
    try:
        bit, _ = tran.read_bits(Path(folder) / tran.BIT_FILE)
        wave = tran.read_waveform(path, ("v(out)", "v(vdd)", "v(xdut.hold)"))
        time, out, hold = wave["time"], wave["v(out)"], wave["v(xdut.hold)"]
        start, end = (number - 1) * bit, number * bit
        tran.check_span(time, end)
    except tran.WaveformError as error:
        raise StudyError(f"{path}: {error}") from None
    supply = tran.value_at(time, wave["v(vdd)"], start, True)
    times, values = tran.window(time, out, start, end)
    latency = tran.first_past(times, values, supply / 2, False)
    if not latency:
        raise StudyError(f"{path}: the output never falls below vdd/2 in bit {number}")

    # the middle half of the fall, clear of the edge's ramp and of inverter A's switching
    early, late = start + latency / 4, start + 3 * latency / 4
    slope = (tran.value_at(time, hold, early, True) - tran.value_at(time, hold, late, True)) / (late - early)
    return FallParts(tran.value_at(time, hold, start, True), tran.value_at(time, hold, start + latency, True), slope)


@dataclass(frozen=True)
class Breakdown:
    start: float
    lower: float
    slope: float


def breakdown(parts):
    """Sigma of the start level and the lower threshold in V, and of the slope over its mean."""
    parts = list(parts)
    slopes = [part.slope for part in parts]
    return Breakdown(runs.sigma(part.start for part in parts), runs.sigma(part.lower for part in parts),
                     runs.sigma(slopes) / statistics.fmean(slopes))


# report

def heading(name):
    return runs.heading("i1-mismatch", "i1_mismatch", "I1 mismatch", name)


def failure(name, error):
    return runs.failure(heading(name), name, error)


def report(summaries, judged, comparisons, breakdowns, name, samples, seed):
    gating = [entry for entry in judged if entry.limit.gates]
    held = not any(entry.failed for entry in gating)
    agreed = all(comparison.holds for comparison in comparisons)
    hold = next(entry for entry in judged if entry.limit.row == "bit_hold")
    first, last = runs.seeds(seed, samples)[0], runs.seeds(seed, samples)[-1]
    zero = [run for summary in summaries for run in (summary.nominal, *summary.samples)
            if run.value("hold_us") == run.value(f"hold_us_bit{ZERO_BIT}")]
    total = sum(1 + len(summary.samples) for summary in summaries)
    failing = {id(run) for entry in gating for run in entry.failed}
    failures = "No run fails a limit" if not failing else f"{len(failing)} of {total} runs fail a limit"
    shortest = (f"The 0 (bit {ZERO_BIT}) is the shortest bit in every run, so its hold and the fall latency "
                "move together." if len(zero) == total else
                f"The 0 (bit {ZERO_BIT}) is the shortest bit in {len(zero)} of {total} runs.")
    where = " and ".join(f"{summary.corner.name} ({summary.corner.describe()})" for summary in summaries)
    lines = heading(name) + [
        f"The tran testbench was run on the schematic at {where}, the locked corners of the slowest fall "
        f"of the hold node, in run \"{name}\". Each corner was run once without mismatch and then with "
        f"{samples} mismatch samples of seeds {first} to {last} (signoff sim --samples {samples} --seed "
        f"{seed}). Mismatch is drawn for every device of the demodulator, not for the I1 mirror alone. "
        f"Every run is held to {hold.limit.row} (hold_us at least {hold.limit.bound:g} us) and to no "
        f"extra or missing transition. Result: {'every run holds' if held else 'a run fails'}, and the spread of "
        f"the fall {'agrees' if agreed else 'does not agree'} with the hand estimate.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - Nominal hold_us", "     - Least hold_us", "     - Its seed",
        "     - fall_latency_us, mean", "     - sigma", "     - hold_us_bit2, mean", "     - sigma",
        "     - Most extra transitions", "     - Most missing transitions"]
    for summary in summaries:
        extra = max(run.value("extra_transitions") for run in summary.samples)
        missing = max(run.value("missing_transitions") for run in summary.samples)
        lines += [f"   * - {summary.corner.name}", f"     - {summary.nominal.value('hold_us'):g}",
                  f"     - {summary.least.value('hold_us'):g}", f"     - {summary.least.seed}",
                  f"     - {summary.fall.mean:.2f}", f"     - {summary.fall.sigma:.2f}",
                  f"     - {summary.zero_hold.mean:.2f}", f"     - {summary.zero_hold.sigma:.2f}",
                  f"     - {extra:g}", f"     - {missing:g}"]
    lines += ["", f"The least hold is {hold.value:g} us at {hold.worst.label()}, "
              f"{hold.limit.margin(hold.value):g} us above the limit. "
              f"{failures}. {shortest}", "",
              "Comparison with the hand estimate", "---------------------------------", "",
              "The hand estimate of the sigma of the fall is the fall of the sizing from vdd to inverter A's "
              "lower threshold with a typical I1, times the relative sigma of I1 and the threshold's share "
              "in quadrature. The threshold's sigma takes each of the four gates on the hold node (ma_n1, "
              "ma_n2, ma_p1, ma_p2) to move the threshold by its own vth mismatch, which errs on the high side. "
              f"The measured sigma of fall_latency_us must lie within {Z:g} standard deviations of a sample "
              f"sigma of {samples} runs, which a factor of 2 does not.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Hand fall (us)", "     - i1_sigma", "     - Threshold sigma (mV)",
              "     - Hand sigma (us)", "     - Measured sigma (us)", "     - Ratio", "     - Band",
              "     - Result"]
    for comparison in comparisons:
        estimate = comparison.hand
        lines += [f"   * - {comparison.corner}", f"     - {estimate.fall * 1e6:.1f}",
                  f"     - {estimate.i1 * 100:.2f} %", f"     - {estimate.threshold * 1e3:.2f}",
                  f"     - {estimate.sigma_us:.2f}", f"     - {comparison.measured:.2f}",
                  f"     - {comparison.ratio:.3f}", f"     - {comparison.band[0]:.2f} to {comparison.band[1]:.2f}",
                  f"     - {'holds' if comparison.holds else 'fails'}"]
    lines += ["", "The waveforms of the samples split the spread into its parts. The slope of the hold node "
              "over the middle half of the fall is I1 over C, the level at the output's crossing is the "
              "lower threshold, and the level at the edge is where the fall starts. None of these "
              "gates the study.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Slope sigma over mean", "     - i1_sigma", "     - Threshold sigma (mV)",
              "     - Hand (mV)", "     - Start level sigma (mV)"]
    for comparison in comparisons:
        parts = breakdowns[comparison.corner]
        lines += [f"   * - {comparison.corner}", f"     - {parts.slope * 100:.2f} %",
                  f"     - {comparison.hand.i1 * 100:.2f} %", f"     - {parts.lower * 1e3:.2f}",
                  f"     - {comparison.hand.threshold * 1e3:.2f}", f"     - {parts.start * 1e3:.2f}"]
    lines += ["", "The study was run on the schematic only, at these two corners only, and with the carrier "
              "at phase 0."]
    return "\n".join(lines) + "\n"


# command line

def run_study(samples, seed, cores, name, report_path):
    locked = runs.corners()
    chosen = slow_fall(locked)
    names = [corner.name for corner in chosen]
    bounds = [runs.limit("bit_hold"), EXTRA, MISSING]
    if samples < SAMPLES:
        raise StudyError(f"{samples} samples, where the review asks for {SAMPLES} or more")
    ranges = band(samples)

    runs.simulate(CONFIG, [BENCH], OUT, corners=names, samples=samples, seed=seed, cores=cores)
    all_runs = runs.require(runs.collect(OUT, BENCH, names, expected=len(names) * (samples + 1)), FIGURES)
    grouped = group(all_runs, names, runs.seeds(seed, samples))

    summaries = [summarize(corner, *grouped[corner.name]) for corner in chosen]
    judged = runs.judge(all_runs, bounds)

    tables, devices = sizing.Tables(TABLES), sizing.read_sizes()
    comparisons = [Comparison(summary.corner.name, summary.fall.sigma,
                              hand(summary.corner.hand, tables, devices), ranges) for summary in summaries]
    breakdowns = {summary.corner.name: breakdown(fall_parts(run.folder) for run in summary.samples)
                  for summary in summaries}

    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(summaries, judged, comparisons, breakdowns, name, samples, seed))

    for summary in summaries:
        print(f"{summary.corner.name}: nominal hold {summary.nominal.value('hold_us'):g} us, least "
              f"{summary.least.value('hold_us'):g} us (seed {summary.least.seed}), fall {summary.fall.mean:.2f} "
              f"sigma {summary.fall.sigma:.2f} us, bit 2 hold {summary.zero_hold.mean:.2f} "
              f"sigma {summary.zero_hold.sigma:.2f} us")
    for entry in judged:
        print(entry.describe(len(all_runs)))
    for comparison in comparisons:
        print(f"{comparison.corner}: sigma of the fall {comparison.measured:.2f} us, hand "
              f"{comparison.hand.sigma_us:.2f} us, ratio {comparison.ratio:.3f} in {ranges[0]:.2f} to "
              f"{ranges[1]:.2f}, {'holds' if comparison.holds else 'fails'}")
    print(f"i1_mismatch: wrote {report_path}")
    return runs.exit_status(judged, comparisons)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=None)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--name", default=None)
    args = parser.parse_args(argv)
    name = args.name or (f"make i1-mismatch (--samples {args.samples} --seed {args.seed}), "
                         f"{datetime.date.today().isoformat()}")

    try:
        return run_study(args.samples, args.seed, args.cores, name, args.report)
    except (StudyError, sizing.SizingError) as error:
        print(f"i1_mismatch: {error}", file=sys.stderr)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(failure(name, error))
        return 1


if __name__ == "__main__":
    sys.exit(main())
