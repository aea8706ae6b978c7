"""tran and ripple with vthr three measured offset sigma either side of 15 mV, held to the locked rows."""

import argparse
import datetime
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from receivercells.gmid import hand, sizing
from receivercells.gmid.lookup import OutOfTable, TableError
from receivercells.measure.tran import VALID_ONE, WaveformError, read_waveform, runs as level_runs, window
from receivercells.studies import mc, runs
from receivercells.studies.runs import Limit, StudyError

CONFIG = Path("signoff/studies/offset_margin.toml")
OUT = Path("build/offset_margin")
REPORT = Path("doc/reports/offset_margin.rst")
TABLES = Path("build/gmid")

BENCHES = ("tran", "ripple")
SWEPT = "vthr"
SIGMAS = 3
VDD = 2.0
COMPARE = "v(xdut.cmp)"

# whole carrier cycles at the end of the first 1, from trough to trough of the carrier (phase 0), so
# that no low time of the comparator is cut by a cycle's edge
LOW_CYCLES = 20
TROUGH = 0.75

# figure of each run in the table, by bench
COLUMNS = (("tran", "hold_us"), ("tran", "extra_transitions"), ("tran", "missing_transitions"), ("ripple", "hold_us"),
           ("ripple", "bit_errors"), ("ripple", "extra_transitions"), ("ripple", "missing_transitions"))

BITS = ("hold_us_bit1", "hold_us_bit2", "hold_us_bit3")

# time to a valid 1 counted with the simulated low time, over the simulated time; the band is under
# a factor of 2 wide, so that a factor of 2 from anywhere inside it lands outside
DETECTION_BAND = (0.85, 1.65)

LAST_PARAMETER = re.compile(r"^\s*\.param\s+vthr\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Group:
    name: str
    corners: tuple
    vthrs: tuple


@dataclass(frozen=True)
class Verdict:
    limit: Limit
    run: runs.Run
    value: float
    failed: tuple


@dataclass(frozen=True)
class LowTime:
    corner: str
    mean: float
    least: float
    cycles: int
    window: float
    t_open: float
    band: tuple

    @property
    def holds(self):
        low, high = self.band
        return low <= self.least and self.mean <= high


@dataclass(frozen=True)
class HoldEstimate:
    corner: str
    simulated: float
    budget: float
    counted: float
    counted_simulated: float
    cycles: float
    charge: float
    delay: float
    shortest: float
    shortest_bit: int
    bit: float
    t_low: float
    band: tuple = DETECTION_BAND

    @property
    def simulated_time(self):
        return self.bit - self.simulated

    @property
    def counted_time(self):
        return self.bit - self.counted_simulated

    @property
    def ratio(self):
        """Time to a valid 1 counted with the simulated low time, over the simulated one."""
        return self.counted_time / self.simulated_time if self.simulated_time > 0 else math.inf

    @property
    def holds(self):
        low, high = self.band
        return low <= self.ratio <= high


# inputs

def read_sigma(path=mc.SUMMARY):
    """The greatest offset sigma of the last make mc in V, and the summary it came from."""
    summary = mc.read_summary(path)
    return summary.sigma_mv * 1e-3, summary


def thresholds(sigma, vthr=sizing.Design().vthr):
    """vthr at minus and plus three sigma, rounded as signoff prints a swept value."""
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma <= 0:
        raise StudyError(f"an offset sigma of {sigma!r} V is not a positive number")
    return tuple(float(f"{vthr + sign * SIGMAS * sigma:g}") for sign in (-1, 1))


def margin_corners(path=runs.LIMITS, vdd=VDD):
    """The locked corners at the low supply, in the order of the file."""
    found = tuple(corner.name for corner in runs.corners(path) if corner.vdd == vdd)
    processes = sorted({name.split("_")[0] for name in found})
    if len(found) != 6 or processes != ["ff", "ss", "tt"]:
        raise StudyError(f"{path} has {len(found)} corners at {vdd:g} V ({', '.join(found) or 'none'}), "
                         f"not tt, ss and ff at two temperatures")
    return found


def weak_corners(path=CONFIG):
    """The study's own corners, the slow switch M at 120 nA and high cap, as corners of the sizing."""
    entries = runs.read_toml(path, "the study configuration").get("corner", [])
    found = {}
    for entry in entries:
        try:
            name = entry["name"]
            corner = sizing.Corner(entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                   float(entry["params"]["ibias"]), entry["res"])
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{path}: a corner lacks its name, process, temp, vdd, res or ibias") from None
        if entry.get("cap") != corner.passives:
            raise StudyError(f"{path}: corner {name} has res and cap apart")
        found[name] = corner
    if not found:
        raise StudyError(f"{path} defines no corner of its own")
    return found


def bounds(path=runs.LIMITS):
    """The gating rows by bench and figure; tran's extra transitions take the bound of the ripple row."""
    rows = runs.limits(path)
    wanted = {"bit_hold": ("tran", "hold_us", "min"), "ripple_bit_errors": ("ripple", "bit_errors", "max"),
              "ripple_extra_transitions": ("ripple", "extra_transitions", "max")}
    for name, (bench, figure, sense) in wanted.items():
        if name not in rows:
            raise StudyError(f"{path} has no bounded row {name}")
        row = rows[name]
        if (row.bench, row.figure, row.sense, row.gates) != (bench, figure, sense, True):
            raise StudyError(f"row {name} judges {row.bench}.{row.figure} ({row.sense}), not {bench}.{figure} "
                             f"({sense}, gating)")
    extra = rows["ripple_extra_transitions"]
    return [rows["bit_hold"],
            Limit(f"bound of {extra.row}", "tran", "extra_transitions", extra.bound, extra.sense, True),
            Limit("changes of the pattern", "tran", "missing_transitions", 0.0, "max", True),
            rows["ripple_bit_errors"], extra,
            Limit("changes of the pattern", "ripple", "missing_transitions", 0.0, "max", True)]


# the runs

def plan(margin, weak, vthrs):
    low, high = vthrs
    return (Group("margin", tuple(margin), (low, high)), Group("weak", tuple(weak), (high,)))


def expected(group):
    return [(corner, vthr) for corner in group.corners for vthr in group.vthrs]


def deck_vthr(run):
    """The vthr that the deck of a run was given last, which is the one ngspice keeps."""
    path = run.folder / "run.sp"
    try:
        found = LAST_PARAMETER.findall(path.read_text(errors="replace"))
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    if not found:
        raise StudyError(f"{path} sets no vthr")
    try:
        return float(found[-1])
    except ValueError:
        raise StudyError(f"{path}: vthr = {found[-1]!r} is not a number") from None


def gather(out, bench, group, figures):
    """The runs of one bench of a group by (corner, vthr); each expected run once, each with its figures."""
    keys = expected(group)
    found = runs.collect(out, bench, list(group.corners), (SWEPT,))
    table = {}
    for run in found:
        at = dict(run.at)
        if set(at) != {SWEPT} or run.seed is not None:
            raise StudyError(f"{bench} {run.label()} is not a run of {SWEPT} alone")
        key = (run.corner, at[SWEPT])
        if key in table:
            raise StudyError(f"{bench} {run.label()} ran twice")
        table[key] = run
    missing = [f"{corner} {SWEPT}={vthr:g}" for corner, vthr in keys if (corner, vthr) not in table]
    if missing:
        raise StudyError(f"{bench} did not run at {', '.join(missing)}")
    stray = [run.label() for key, run in table.items() if key not in keys]
    if stray:
        raise StudyError(f"{bench} ran at {', '.join(stray)}, which was not asked for")
    runs.require(list(table.values()), figures)
    for (corner, vthr), run in table.items():
        given = deck_vthr(run)
        if not math.isclose(given, vthr, rel_tol=1e-9):
            raise StudyError(f"{bench} {run.label()}: the deck was given vthr = {given:g}")
    return {key: table[key] for key in keys}


def simulate(groups, out, cores=None, schematic=False):
    found = {bench: {} for bench in BENCHES}
    needs = {"tran": ("hold_us", "extra_transitions", "missing_transitions", "rise_latency_us", *BITS),
             "ripple": ("hold_us", "bit_errors", "extra_transitions", "missing_transitions")}
    for group in groups:
        folder = out / group.name
        runs.simulate(CONFIG, BENCHES, folder, corners=group.corners, at={SWEPT: group.vthrs}, cores=cores,
                      schematic=schematic)
        for bench in BENCHES:
            found[bench].update(gather(folder, bench, group, needs[bench]))
    return found


# judging

def judge(found, limits):
    """The worst run of each limit over its bench, and every run outside it."""
    verdicts = []
    for limit in limits:
        own = list(found[limit.bench].values())
        run = runs.worst(own, limit)
        failed = tuple(other for other in own if not limit.holds(other.value(limit.figure)))
        verdicts.append(Verdict(limit, run, run.value(limit.figure), failed))
    return verdicts


# the comparator's low time

def low_times(time, compare, level, start, period, cycles):
    """Time below the level in each of a number of whole cycles from start; a cycle that is never low reads 0.

    Every cycle's edge must find the comparator high, because a low time across an edge would be split.
    """
    if time[0] > start or time[-1] < start + cycles * period:
        raise StudyError(f"the waveform from {time[0]:.6g} s to {time[-1]:.6g} s does not hold "
                         f"{cycles} cycles from {start:.6g} s")
    times = []
    for number in range(cycles):
        begin, end = start + number * period, start + (number + 1) * period
        moments, values = window(time, compare, begin, end)
        if values[0] <= level or values[-1] <= level:
            raise StudyError(f"the comparator is low at the edge of the cycle from {begin * 1e6:.2f} us, "
                             f"so its low time cannot be told")
        times.append(sum(stop - go for go, stop in level_runs(moments, values, level, above=False)))
    return times


def measure_low(folder, vdd, design, settled):
    """Mean and least low time of the comparator per carrier cycle over the last cycles of the first bit."""
    path = Path(folder) / "tran.txt"
    try:
        waveform = read_waveform(path, names=(COMPARE,))
    except WaveformError as error:
        raise StudyError(f"{path}: {error}") from None
    last = math.floor(design.bit / design.period - TROUGH)
    start = (last - LOW_CYCLES + TROUGH) * design.period
    if start < settled:
        raise StudyError(f"{path}: the 1 is detected at {settled * 1e6:.1f} us, after the low time "
                         f"is measured from {start * 1e6:.1f} us")
    times = low_times(waveform["time"], waveform[COMPARE], vdd / 2, start, design.period, LOW_CYCLES)
    return sum(times) / len(times), min(times), len(times)


def hand_window(design, offset):
    """Hand window and t_open of the sizing at an offset, and the band of the hand window +- the recovery."""
    try:
        width = sizing.window(design, offset)
    except ValueError as error:
        raise StudyError(f"no hand window at an offset of {offset * 1e3:g} mV: {error}") from None
    return width, width - design.recovery, (width - design.recovery, width + design.recovery)


def low_time(corner, run, design, offset):
    mean, least, cycles = measure_low(run.folder, corner.vdd, design, run.value("rise_latency_us") * 1e-6)
    width, t_open, band = hand_window(design, offset)
    return LowTime(run.corner, mean, least, cycles, width, t_open, band)


# the hold of the first 1 by hand

def detection(drive, i1, capacitance, threshold, period, start, t_open, cycles=100):
    """Time at which the hold node reaches the threshold, with M's drive in each window from start and
    I1 whenever the node is above 0; None when it never does within the cycles."""
    target = capacitance * threshold
    rise = drive - i1
    if rise <= 0:
        return None
    charge = 0.0
    for number in range(cycles):
        gained = rise * t_open
        if charge + gained >= target:
            return start + number * period + (target - charge) / rise
        charge = max(0.0, charge + gained - i1 * (period - t_open))
    return None


def output_delay(design, tables, devices, corner):
    """Inverter B charging the load to a valid 1 at its current for half the supply; inverter A is left out."""
    pull_up = devices["mb_p"]
    drive = sizing.current(tables("pfet", corner), pull_up.width, pull_up.length, corner.vdd, corner.vdd / 2)
    return design.load_capacitance * VALID_ONE * corner.vdd / drive


def shortest_bit(run):
    """The least hold of a tran run in s and its bit, the first of equals."""
    holds = [run.value(name) for name in BITS]
    least = min(holds)
    return least * 1e-6, holds.index(least) + 1


def hold_estimate(design, tables, devices, run, corner, offset, t_low):
    """Hold of the first 1 by the budget's net charge, and by counting windows with the hand and the
    simulated t_open; I1 is nominal, as in the run."""
    row = sizing.charge(design, tables, devices, corner, offset=offset, sigmas=0.0)
    capacitance = sizing.capacitance(devices, corner.passives)
    delay = output_delay(design, tables, devices, corner)
    drive = (row.value + row.i1 * design.period) / row.t_open

    def held(moment):
        return 0.0 if moment is None else max(0.0, design.bit - moment - delay)

    cycles = hand.cycles_to_threshold(capacitance, row.threshold, row.value) if row.value > 0 else math.inf
    budget = held(None if math.isinf(cycles) else cycles * design.period)

    # the hand window closes where the carrier falls back under ref
    closes = design.period / 2 - math.asin((design.vthr + offset) / design.amplitude) / (2 * math.pi * design.carrier)
    counted = [held(detection(drive, row.i1, capacitance, row.threshold, design.period, closes - width,
                              width)) for width in (row.t_open, t_low)]
    return HoldEstimate(run.corner, run.value("hold_us_bit1") * 1e-6, budget, *counted, cycles, row.value, delay,
                        *shortest_bit(run), design.bit, t_low)


# the report

def where(run):
    return f"{run.corner}, vthr {dict(run.at)[SWEPT] * 1e3:.4g} mV"


def number(value):
    return f"{value:g}" if float(value).is_integer() else f"{value:.1f}"


def heading(name):
    return runs.heading("offset-margin", "offset_margin", "Offset margin", name)


def failure(name, error):
    return runs.failure(heading(name), name, error)


def report(name, sigma, summary, groups, found, verdicts, lows, holds, netlist):
    lines = heading(name)
    margin, weak = groups
    low, high = margin.vthrs
    gating = all(not verdict.failed for verdict in verdicts) and all(item.holds for item in lows) and \
        all(item.holds for item in holds)
    lines += [f"The tran and ripple benches were run {netlist} with the comparator offset moved by "
              f"{SIGMAS} sigma, in run \"{name}\". The sigma is {sigma * 1e3:.3f} mV, the greatest over the "
              f"corners of make mc run \"{summary.run}\" ({summary.runs} samples a corner). A positive offset "
              f"acts as a larger vthr, so vthr was moved from 15 mV to {low * 1e3:.4g} mV and {high * 1e3:.4g} mV "
              f"at the {len(margin.corners)} locked corners at 2.0 V, and to {high * 1e3:.4g} mV alone at "
              f"the corners that switch M is sized for ({', '.join(weak.corners)}: 120 nA, high res and cap). "
              f"Result: {'every gating figure holds' if gating else 'a gating figure fails'}.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Limit", "     - Worst",
              "     - At", "     - Margin", "     - Runs outside"]
    for verdict in verdicts:
        limit = verdict.limit
        relation = "at least" if limit.sense == "min" else "at most"
        lines += [f"   * - {limit.bench} {limit.figure} ({limit.row})", f"     - {relation} {limit.bound:g}",
                  f"     - {number(verdict.value)}", f"     - {where(verdict.run)}",
                  f"     - {number(limit.margin(verdict.value))}",
                  f"     - {len(verdict.failed)} of {len(found[limit.bench])}"]

    lines += ["", "Runs", "----", "", "Holds are in us, of the shortest bit.", "", ".. list-table::",
              "   :header-rows: 1", "", "   * - Corner", "     - vthr (mV)"]
    lines += [f"     - {bench} {figure}" for bench, figure in COLUMNS]
    for group in groups:
        for key in expected(group):
            lines += [f"   * - {key[0]}", f"     - {key[1] * 1e3:.4g}"]
            lines += [f"     - {number(found[bench][key].value(figure))}" for bench, figure in COLUMNS]
    lines += ["", zero_shift(found["tran"], margin)]

    lines += ["", "Comparator low time", "-------------------", "",
              f"The low time of the comparator (v(xdut.cmp) under vdd/2) was measured in every one of the last "
              f"{LOW_CYCLES} carrier cycles of the first 1 of each tran run at vthr {high * 1e3:.4g} mV, and set "
              f"beside the comparison window of the sizing at the same offset, less its 1.5 us of recovery "
              f"(t_open). It must lie within the hand window plus or minus the recovery, so that the least low "
              f"time is not under t_open and the mean is not over the window plus the recovery. Half or twice "
              f"the hand t_open, and the high time of a comparator of the wrong sense, lie outside.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Mean low (us)",
              "     - Least low (us)", "     - Hand window (us)", "     - Hand t_open (us)", "     - Band (us)",
              "     - Verdict"]
    for item in lows:
        lines += [f"   * - {item.corner}", f"     - {item.mean * 1e6:.2f}", f"     - {item.least * 1e6:.2f}",
                  f"     - {item.window * 1e6:.2f}", f"     - {item.t_open * 1e6:.2f}",
                  f"     - {item.band[0] * 1e6:.2f} to {item.band[1] * 1e6:.2f}",
                  f"     - {'inside' if item.holds else 'outside'}"]

    lines += ["", "Hold of the first 1", "-------------------", "",
              "The hold of the first 1 at each of these corners is set beside three hand estimates, each the bit "
              "less the time to reach the upper threshold of inverter A and less the delay of inverter B into "
              "the 50 pF load. The budget form counts C VTH+ over the net charge per cycle of the sizing "
              "(I_M t_open - I1 T, with M's drive at the upper threshold and a nominal I1). The counted forms "
              "follow the hold node window by window from a discharged node, on which I1 draws nothing, with "
              "the hand t_open and with the simulated mean low time.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Simulated (us)",
              "     - Budget form (us)", "     - Cycles, budget form", "     - Counted, hand t_open (us)",
              "     - Counted, simulated t_open (us)", "     - Inverter B delay (us)", "     - Shortest bit (us)"]
    for item in holds:
        lines += [f"   * - {item.corner}", f"     - {item.simulated * 1e6:.1f}", f"     - {item.budget * 1e6:.1f}",
                  f"     - {item.cycles:.2f}", f"     - {item.counted * 1e6:.1f}",
                  f"     - {item.counted_simulated * 1e6:.1f}", f"     - {item.delay * 1e6:.2f}",
                  f"     - {item.shortest * 1e6:.1f} (bit {item.shortest_bit})"]
    if holds:
        lines += ["", accuracy(holds)]
        if all(item.shortest_bit == 2 for item in holds):
            lines += ["", "At each of these corners the shortest bit is the 0, whose hold is set by the fall of the "
                          "hold node."]

    low_band, high_band = DETECTION_BAND
    lines += ["", "Time to a valid 1", "-----------------", "",
              "The counted form with the simulated low time gates the study. Its time to a valid 1, the bit less "
              f"the hold, must lie within {low_band:g} to {high_band:g} times the simulated one. The band is less "
              "than a factor of 2 wide, so a factor of 2 in the time to a valid 1, in the hand form or in the "
              "simulation, fails from anywhere inside it."]
    if holds:
        typical = sum(item.simulated_time for item in holds) / len(holds)
        lines[-1] += (f" At the simulated {typical * 1e6:.1f} us it spans {(1 - high_band) * typical * 1e6:+.0f} "
                      f"to {(1 - low_band) * typical * 1e6:+.0f} us on the hold.")
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Simulated (us)",
              "     - Counted, simulated t_open (us)", "     - Ratio", "     - Band", "     - Verdict"]
    for item in holds:
        lines += [f"   * - {item.corner}", f"     - {item.simulated_time * 1e6:.1f}",
                  f"     - {item.counted_time * 1e6:.1f}", f"     - {item.ratio:.2f}",
                  f"     - {item.band[0]:g} to {item.band[1]:g}", f"     - {'inside' if item.holds else 'outside'}"]
    late = [item.corner for item in holds if item.counted_time - item.simulated_time > item.t_low]
    if late:
        lines += ["", f"At {' and '.join(late)} the counted time exceeds the simulated one by more than the width "
                      "of a window, so the counted node crosses the upper threshold in a later window than the "
                      "simulated node."]
    return "\n".join(lines) + "\n"


def zero_shift(tran_runs, margin):
    """How far the hold of the 0 moves between the two vthr of the locked corners, in words."""
    low, high = margin.vthrs
    shifts = [(tran_runs[(corner, high)].value("hold_us_bit2") - tran_runs[(corner, low)].value("hold_us_bit2"), corner)
              for corner in margin.corners]
    most = max(shifts, key=lambda shift: abs(shift[0]))
    return (f"Moving vthr from {low * 1e3:.4g} mV to {high * 1e3:.4g} mV moves the hold of the 0 (hold_us_bit2) "
            f"by {min(shifts)[0]:+.1f} to {max(shifts)[0]:+.1f} us at the locked corners at {VDD:g} V, the most at "
            f"{most[1]}.")


def accuracy(holds):
    """How far each hand form of the hold lies from the simulation, in words."""
    def errors(name):
        found = [(getattr(item, name) - item.simulated) * 1e6 for item in holds]
        return f"{min(found):+.0f} to {max(found):+.0f} us"

    # the time to a valid 1 is the bit less the hold, in the simulation and in the budget form alike
    ratios = [(item.bit - item.budget) / item.simulated_time for item in holds if item.simulated_time > 0]
    relative = [abs(item.budget - item.simulated) / item.simulated for item in holds if item.simulated > 0]
    if all(item.budget <= item.simulated for item in holds):
        kind = ("It is a bound rather than a prediction, because it takes the recovery off every window, charges "
                "I1 over the whole of every cycle from the first and takes M's drive where it is least, at the "
                "upper threshold. Its cycles are fractional, the node being taken to rise at its mean rate over "
                "each cycle, and it gates nothing.")
    else:
        kind = "It lies over a simulated hold, so it is no bound, and it gates nothing."
    return (f"The budget form lies {errors('budget')} from the simulated holds, at most "
            f"{100 * max(relative, default=math.nan):.1f} percent of the hold, but its time to a valid 1 is "
            f"{min(ratios, default=math.nan):.1f} to {max(ratios, default=math.nan):.1f} times the simulated one. "
            f"{kind} Counting windows with the hand t_open lies {errors('counted')} from the simulation, and with "
            f"the simulated low time {errors('counted_simulated')}. The two counted forms differ in t_open alone.")


# the study

def study(design, sigma, groups, out, cores, tables, devices, weak, schematic=False):
    found = simulate(groups, out, cores, schematic)
    offset = SIGMAS * sigma
    high = groups[0].vthrs[1]
    lows, holds = [], []
    for name in groups[1].corners:
        run = found["tran"][(name, high)]
        item = low_time(weak[name], run, design, offset)
        lows.append(item)
        holds.append(hold_estimate(design, tables, devices, run, weak[name], offset, item.mean))
    return found, lows, holds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=None)
    parser.add_argument("--schematic", action="store_true", help="run the schematic in place of the extracted layout")
    parser.add_argument("--sigma-file", type=Path, default=mc.SUMMARY)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--name", default=f"make offset-margin, {datetime.date.today().isoformat()}")
    args = parser.parse_args(argv)

    design = sizing.Design()
    try:
        netlist = runs.netlist(CONFIG, args.schematic)
        sigma, summary = read_sigma(args.sigma_file)
        weak = weak_corners()
        groups = plan(margin_corners(), weak, thresholds(sigma, design.vthr))
        limits = bounds()
        tables = sizing.Tables(TABLES)
        devices = sizing.read_sizes()
        found, lows, holds = study(design, sigma, groups, args.out, args.cores, tables, devices, weak, args.schematic)
        verdicts = judge(found, limits)
    except (StudyError, sizing.SizingError, TableError, OutOfTable, ValueError) as error:
        print(f"offset-margin: {error}", file=sys.stderr)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(failure(args.name, error))
        return 1

    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(args.name, sigma, summary, groups, found, verdicts, lows, holds, netlist))
    print(f"offset-margin: sigma {sigma * 1e3:.3f} mV from \"{summary.run}\", vthr "
          f"{', '.join(f'{vthr * 1e3:.4g}' for vthr in groups[0].vthrs)} mV")
    for verdict in verdicts:
        limit = verdict.limit
        print(f"{limit.bench} {limit.figure}: worst {verdict.value:g} at {where(verdict.run)}, margin "
              f"{limit.margin(verdict.value):g}, {len(verdict.failed)} of {len(found[limit.bench])} runs outside")
    for item in lows:
        print(f"{item.corner}: comparator low {item.mean * 1e6:.2f} us mean, {item.least * 1e6:.2f} us least, "
              f"band {item.band[0] * 1e6:.2f} to {item.band[1] * 1e6:.2f} us, {'inside' if item.holds else 'OUTSIDE'}")
    for item in holds:
        print(f"{item.corner}: hold of the first 1 {item.simulated * 1e6:.1f} us, hand {item.budget * 1e6:.1f} us "
              f"(budget form), {item.counted * 1e6:.1f} us and {item.counted_simulated * 1e6:.1f} us (counted); "
              f"time to a valid 1 counted over simulated {item.ratio:.2f} in {item.band[0]:g} to {item.band[1]:g}, "
              f"{'inside' if item.holds else 'OUTSIDE'}")
    print(f"offset-margin: wrote {args.report}")
    failed = any(verdict.failed for verdict in verdicts) or not all(item.holds for item in lows) or \
        not all(item.holds for item in holds)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
