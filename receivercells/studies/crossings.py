"""Run the tran and ripple benches at the crossings of the operating ranges and write a short report."""

import argparse
import datetime
import math
import pathlib
import sys
from dataclasses import dataclass

from receivercells.gmid import sizing
from receivercells.studies import runs as signoff_runs
from receivercells.studies.runs import Limit, StudyError

CONFIG = pathlib.Path("signoff/studies/crossings.toml")
LIMITS = pathlib.Path("signoff/ask_demodulator.limits.toml")
REPORT = pathlib.Path("doc/reports/crossings.rst")
OUT = pathlib.Path("build/crossings")
TABLES = pathlib.Path("build/gmid")

# eight starting phases of the carrier, in radians as they are printed, so that runs can be matched
PHASES = tuple(float(f"{2 * math.pi * step / 8:g}") for step in range(8))

# each group is one signoff sim: its corners, and the phases swept at each of them
GROUPS = (
    (("sf_0C_2v0_high120", "fs_0C_2v0_high120",
      "ss_0C_2v0_low120", "ss_0C_2v8_low120", "ss_85C_2v0_low120", "ss_85C_2v8_low120",
      "ff_0C_2v0_high80", "ff_0C_2v8_high80", "ff_85C_2v0_high80", "ff_85C_2v8_high80"), (0.0,)),
    (("ff_0C_2v0", "ff_85C_2v0"), PHASES),
    (("ss_0C_2v0", "ss_85C_2v0", "ss_0C_2v8", "sf_0C_2v0"), PHASES),
)

# the figures that every run of a bench must print, in the order of the report's tables
FIGURES = {
    "tran": ("hold_us", "supply_current_ua", "rise_latency_us", "fall_latency_us", "extra_transitions",
             "missing_transitions"),
    "ripple": ("hold_us_bit1", "hold_us_bit2", "hold_us_bit3", "hold_us", "bit_errors", "extra_transitions",
               "missing_transitions"),
}
BENCHES = tuple(FIGURES)

# the hold of the 0, which the hand check needs beside the table's figures
ZERO = "hold_us_bit2"
NEEDS = {"tran": (*FIGURES["tran"], ZERO), "ripple": FIGURES["ripple"]}

HOLD_ROW = "bit_hold"

# relative bands of the hand check, as in the tran bench's own tests
HOLD_BAND = 0.05
SUPPLY_BAND = 0.10


@dataclass(frozen=True)
class Run:
    corner: str
    phase: float
    figures: dict
    swept: bool = False
    bench: str = "tran"


def limits(path=LIMITS):
    """The bounds of the tran and ripple rows, read from the locked specification."""
    rows = signoff_runs.limits(path)
    found = [limit for limit in rows.values() if limit.bench == "tran"]
    if not {limit.figure for limit in found} >= {"hold_us", "supply_current_ua"}:
        raise StudyError(f"{path} has no tran rows for hold_us and supply_current_ua")

    # the pattern itself has three transitions, so any more is a glitch of the output
    found.append(Limit("three transitions of the pattern", "tran", "extra_transitions", 0.0, "max", True))
    found.append(Limit("changes of the pattern", "tran", "missing_transitions", 0.0, "max", True))

    ripple = [limit for limit in rows.values() if limit.bench == "ripple"]
    if not {limit.figure for limit in ripple} >= {"bit_errors", "extra_transitions"}:
        raise StudyError(f"{path} has no ripple rows for bit_errors and extra_transitions")

    # the ripple bench is held to the same hold of a bit as the tran bench
    hold = rows.get(HOLD_ROW)
    if hold is None or hold.sense != "min" or hold.figure != "hold_us":
        raise StudyError(f"{path} has no row {HOLD_ROW} with a min for hold_us")
    ripple.append(Limit(HOLD_ROW, "ripple", "hold_us", hold.bound, "min", hold.gates))
    ripple.append(Limit("changes of the pattern", "ripple", "missing_transitions", 0.0, "max", True))
    return found + ripple


def gather(out, corners, phases, benches=BENCHES):
    """The runs of one signoff sim, read at full precision from their folders; every corner must have run
    once at every phase for each bench, and printed every figure of its bench."""
    swept = len(phases) > 1 or phases[0] != 0
    found = []
    for bench in benches:
        runs = signoff_runs.collect(out, bench, list(corners), ("phase",) if swept else (),
                                    expected=len(corners) * len(phases))
        signoff_runs.require(runs, NEEDS[bench])
        keyed = {}
        for run in runs:
            phase = dict(run.at).get("phase", 0.0)
            if run.seed is not None or (run.corner, phase) in keyed:
                raise StudyError(f"{bench} run {run.label()} is not one of the crossings")
            keyed[(run.corner, phase)] = run
        for corner in corners:
            for phase in phases:
                run = keyed.get((corner, phase))
                if run is None:
                    raise StudyError(f"no {bench} run of {corner} at phase {phase:g}")
                found.append(Run(corner, phase, run.figures, swept, bench))
    return found


def holds(limit, value):
    return limit.holds(value)


def worst(runs, limit):
    """The run of the limit's bench with the worst value of its figure, the first of equals."""
    own = [run for run in runs if run.bench == limit.bench]
    if not own:
        raise StudyError(f"no {limit.bench} runs to judge {limit.row}")
    pick = min if limit.sense == "min" else max
    return pick(own, key=lambda run: run.figures[limit.figure])


def judge(runs, bounds):
    rows = []
    for limit in bounds:
        run = worst(runs, limit)
        value = run.figures[limit.figure]
        failed = [other for other in runs
                  if other.bench == limit.bench and not holds(limit, other.figures[limit.figure])]
        rows.append((limit, run, value, failed))
    return rows


def where(run):
    return f"{run.corner}, phase {run.phase:g}" if run.swept else run.corner


# the hand check

@dataclass(frozen=True)
class HandCheck(signoff_runs.AgainstHand):
    figure: str
    run: Run
    simulated: float
    hand: float
    band: float


def hand_corners(config=CONFIG, path=LIMITS):
    """The study's crossings and the locked corners by name, each with the fields the sizing needs."""
    found = {corner.name: corner for corner in signoff_runs.corners(path)}
    found.update({corner.name: corner for corner in signoff_runs.corners(config)})
    return found


def hand_hold(corner, tables, devices):
    """The bit less the fall of the hold node to inverter A's lower threshold, with a typical I1, in us."""
    return 1e6 * sizing.Design().bit - signoff_runs.typical_fall(corner, tables, devices)


def check_hand(rows, corners, tables, devices):
    """The least tran hold and the greatest supply current, each beside the sizing at its own crossing."""
    checks = []
    for figure, band, hand in (("hold_us", HOLD_BAND, hand_hold), ("supply_current_ua", SUPPLY_BAND, signoff_runs.typical_supply_current)):
        row = next((row for row in rows if row[0].bench == "tran" and row[0].figure == figure), None)
        if row is None:
            raise StudyError(f"no tran row judges {figure}, so the hand check has nothing to compare")
        run = row[1]
        if run.corner not in corners:
            raise StudyError(f"{where(run)} is a corner of neither the study nor the limits")

        # bit less the fall is the hold of a 0, so the least hold must be that of the 0
        if figure == "hold_us" and not math.isclose(run.figures[ZERO], run.figures["hold_us"], abs_tol=1e-3):
            raise StudyError(f"the least tran hold, {run.figures['hold_us']:g} us at {where(run)}, is not of "
                             f"the 0 ({ZERO} = {run.figures[ZERO]:g} us)")

        value = hand(corners[run.corner], tables, devices)
        if not value > 0:
            raise StudyError(f"hand {figure} at {where(run)} is {value:g}")
        checks.append(HandCheck(figure, run, run.figures[figure], value, band))
    return checks


# report

def heading(name):
    return signoff_runs.heading("crossings", "crossings", "Crossings", name)


def failure(name, error):
    return signoff_runs.failure(heading(name), name, error)


def report(runs, rows, checks, name, netlist):
    verdict = "every gating figure holds" if all(not failed for limit, _, _, failed in rows if limit.gates) \
        else "a gating figure fails"
    agreed = all(check.holds for check in checks)
    crossings = len({(run.corner, run.phase) for run in runs})
    benches = [bench for bench in BENCHES if any(run.bench == bench for run in runs)]
    lines = heading(name) + [
        f"The {' and '.join(benches)} benches were run {netlist} at {crossings} crossings of the "
        f"operating ranges that the locked corners leave out, in run \"{name}\". The ripple bench is the "
        f"tran bench with 50 mVpp of 1 MHz square ripple on the supply. Result: {verdict}, and the hand "
        f"check {'holds' if agreed else 'fails'}.", "",
        ".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Figure", "     - Limit",
        "     - Worst", "     - Margin", "     - At", "     - Runs outside"]
    for limit, run, value, failed in rows:
        relation = "at least" if limit.sense == "min" else "at most"
        note = "" if limit.gates else " (stretch)"
        lines += [f"   * - {limit.bench}", f"     - {limit.figure}", f"     - {relation} {limit.bound:g}{note}",
                  f"     - {value:g}", f"     - {limit.margin(value):g}", f"     - {where(run)}",
                  f"     - {len(failed)}"]

    lines += ["", "Hand check", "----------", "",
              "The least tran hold and the greatest supply current are set beside the sizing at the crossing "
              "where each occurs, with a typical I1. The hold, which is that of the 0, must lie within "
              f"{100 * HOLD_BAND:g} percent of the bit less the hand fall of the hold node from vdd to inverter "
              f"A's lower threshold. The supply current must lie within {100 * SUPPLY_BAND:g} percent of the "
              "hand sum of the bias, the tail, the sink, I1, inverter A's bias and the charge of both loads. "
              "Both gate the study, and a factor of 2 in the fall or in the current lies outside.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Worst", "     - At",
              "     - Hand", "     - Difference (%)", "     - Band (%)", "     - Result"]
    for check in checks:
        places = 1 if check.figure == "hold_us" else 3
        lines += [f"   * - tran {check.figure}", f"     - {check.simulated:g}", f"     - {where(check.run)}",
                  f"     - {check.hand:.{places}f}", f"     - {100 * check.error:+.2f}", f"     - {100 * check.band:g}",
                  f"     - {'holds' if check.holds else 'fails'}"]

    for bench in benches:
        lines += ["", f".. list-table:: {bench} bench", "   :header-rows: 1", "", "   * - Run"]
        lines += [f"     - {figure}" for figure in FIGURES[bench]]
        for run in runs:
            if run.bench != bench:
                continue
            lines.append(f"   * - {where(run)}")
            lines += [f"     - {run.figures[figure]:g}" for figure in FIGURES[bench]]
    return "\n".join(lines) + "\n"


def simulate(corners, phases, out, cores=None, schematic=False):
    at = {"phase": phases} if len(phases) > 1 or phases[0] != 0 else None
    return signoff_runs.simulate(CONFIG, BENCHES, out, corners=corners, at=at, cores=cores, schematic=schematic)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default=REPORT, type=pathlib.Path)
    parser.add_argument("--name", default=f"make crossings, {datetime.date.today().isoformat()}")
    parser.add_argument("--cores", type=int, default=None)
    parser.add_argument("--schematic", action="store_true", help="run the schematic in place of the extracted layout")
    args = parser.parse_args(argv)

    try:
        netlist = signoff_runs.netlist(CONFIG, args.schematic)
        bounds = limits()
        corners = hand_corners()
        tables, devices = sizing.Tables(TABLES), sizing.read_sizes()
        runs = []
        for index, (names, phases) in enumerate(GROUPS):
            out = OUT / f"group{index + 1}"
            simulate(names, phases, out, args.cores, args.schematic)
            runs += gather(out, names, phases)
        rows = judge(runs, bounds)
        checks = check_hand(rows, corners, tables, devices)
    except (StudyError, sizing.SizingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(failure(args.name, error))
        return 1

    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(runs, rows, checks, args.name, netlist))
    for limit, run, value, failed in rows:
        count = sum(other.bench == limit.bench for other in runs)
        print(f"{limit.bench} {limit.figure}: worst {value:g} at {where(run)}, margin {limit.margin(value):g}, "
              f"{len(failed)} of {count} runs outside")
    for check in checks:
        print(f"tran {check.figure}: {check.simulated:g} at {where(check.run)}, hand {check.hand:.5g}, "
              f"{100 * check.error:+.2f} percent against {100 * check.band:g}, {'holds' if check.holds else 'fails'}")
    print(f"crossings: wrote {args.report}")
    failing = any(failed for limit, _, _, failed in rows if limit.gates) or not all(check.holds for check in checks)
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
