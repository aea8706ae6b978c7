"""Run the tran bench at the crossings of the operating ranges and write a short report."""

import argparse
import datetime
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass

CONFIG = pathlib.Path("signoff/studies/crossings.toml")
LIMITS = pathlib.Path("signoff/ask_demodulator.limits.toml")
REPORT = pathlib.Path("doc/reports/crossings.rst")
OUT = pathlib.Path("build/crossings")

# eight starting phases of the carrier, in radians as they are printed, so that runs can be matched
PHASES = tuple(float(f"{2 * math.pi * step / 8:g}") for step in range(8))

# each group is one signoff sim: its corners, and the phases swept at each of them
GROUPS = (
    (("sf_0C_2v0_high120", "fs_0C_2v0_high120",
      "ss_0C_2v0_low120", "ss_0C_2v8_low120", "ss_85C_2v0_low120", "ss_85C_2v8_low120",
      "ff_0C_2v0_high80", "ff_0C_2v8_high80", "ff_85C_2v0_high80", "ff_85C_2v8_high80"), (0.0,)),
    (("ff_0C_2v0", "ff_85C_2v0"), PHASES),
)

FIGURES = ("hold_us", "supply_current_ua", "rise_latency_us", "fall_latency_us", "extra_transitions")
LINE = re.compile(r"^tran (\S+)(?: phase=(\S+))?: (.*)$")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    phase: float
    figures: dict
    swept: bool = False


@dataclass(frozen=True)
class Limit:
    figure: str
    bound: float
    sense: str
    row: str
    gates: bool


def limits(path=LIMITS):
    """The bounds of the tran rows, read from the locked specification."""
    try:
        spec = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the limits {path}: {error}") from None
    found = []
    for row in spec.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != "tran":
            continue
        for sense in ("min", "max"):
            if sense in row:
                found.append(Limit(figure, float(row[sense]), sense, row["name"], not row.get("stretch", False)))
    if not {limit.figure for limit in found} >= {"hold_us", "supply_current_ua"}:
        raise StudyError(f"{path} has no tran rows for hold_us and supply_current_ua")

    # the pattern itself has three transitions, so any more is a glitch of the output
    found.append(Limit("extra_transitions", 0, "max", "three transitions of the pattern", True))
    return found


def parse(text, expected, swept=False):
    """The runs printed by signoff sim; every expected (corner, phase) must appear once."""
    runs = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, phase, rest = match.groups()
        try:
            phase = float(phase) if phase is not None else 0.0
            figures = {}
            for field in rest.split(", "):
                name, value = field.split("=")
                figures[name.strip()] = float(value)
        except ValueError:
            raise StudyError(f"unparsed run line: {line.strip()!r}") from None
        key = (corner, phase)
        if key in runs:
            raise StudyError(f"run {corner} at phase {phase:g} printed twice")
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise StudyError(f"run {corner} at phase {phase:g} lacks {', '.join(missing)}")
        if not all(math.isfinite(value) for value in figures.values()):
            raise StudyError(f"run {corner} at phase {phase:g} has a figure that is not finite")
        runs[key] = Run(corner, phase, figures, swept)
    absent = [f"{corner} at phase {phase:g}" for corner, phase in expected if (corner, phase) not in runs]
    if absent:
        raise StudyError(f"no figures for {', '.join(absent)}")
    extra = [f"{corner} at phase {phase:g}" for corner, phase in runs if (corner, phase) not in expected]
    if extra:
        raise StudyError(f"figures for runs that were not asked for: {', '.join(extra)}")
    return [runs[key] for key in expected]


def holds(limit, value):
    return value >= limit.bound if limit.sense == "min" else value <= limit.bound


def worst(runs, limit):
    """The run with the worst value of a figure, the first of equals."""
    pick = min if limit.sense == "min" else max
    return pick(runs, key=lambda run: run.figures[limit.figure])


def judge(runs, bounds):
    rows = []
    for limit in bounds:
        run = worst(runs, limit)
        value = run.figures[limit.figure]
        failed = [other for other in runs if not holds(limit, other.figures[limit.figure])]
        rows.append((limit, run, value, failed))
    return rows


def where(run):
    return f"{run.corner}, phase {run.phase:g}" if run.swept else run.corner


def report(runs, rows, name):
    verdict = "every gating figure holds" if all(not failed for limit, _, _, failed in rows if limit.gates) \
        else "a gating figure fails"
    lines = [f".. generated by make crossings (python -m receivercells.studies.crossings) in run \"{name}\"",
             "", "Crossings", "=========", "",
             f"The tran bench was run on the schematic at {len(runs)} crossings of the operating ranges that "
             f"the locked corners leave out, in run \"{name}\". Result: {verdict}.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Limit", "     - Worst",
             "     - At", "     - Runs outside"]
    for limit, run, value, failed in rows:
        relation = "at least" if limit.sense == "min" else "at most"
        note = "" if limit.gates else " (stretch)"
        lines += [f"   * - {limit.figure}", f"     - {relation} {limit.bound:g}{note}", f"     - {value:g}",
                  f"     - {where(run)}", f"     - {len(failed)}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Run"]
    lines += [f"     - {figure}" for figure in FIGURES]
    for run in runs:
        lines.append(f"   * - {where(run)}")
        lines += [f"     - {run.figures[figure]:g}" for figure in FIGURES]
    return "\n".join(lines) + "\n"


def simulate(corners, phases, out, cores=None):
    command = ["signoff", "sim", str(CONFIG), "tran", "--schematic", "--corner", ",".join(corners),
               "--out", str(out)]
    if len(phases) > 1 or phases[0] != 0:
        command += ["--at", "phase=" + ",".join(f"{phase:g}" for phase in phases)]
    if cores:
        command += ["-j", str(cores)]
    result = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise StudyError(f"{' '.join(command)} exited with {result.returncode}: {result.stderr.strip()[-2000:]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default=REPORT, type=pathlib.Path)
    parser.add_argument("--name", default=f"make crossings, {datetime.date.today().isoformat()}")
    parser.add_argument("--cores", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        bounds = limits()
        runs = []
        for index, (corners, phases) in enumerate(GROUPS):
            text = simulate(corners, phases, OUT / f"group{index + 1}", args.cores)
            runs += parse(text, [(corner, phase) for corner in corners for phase in phases], len(phases) > 1)
        rows = judge(runs, bounds)
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(runs, rows, args.name))
    for limit, run, value, failed in rows:
        print(f"{limit.figure}: worst {value:g} at {where(run)}, {len(failed)} of {len(runs)} runs outside")
    print(f"crossings: wrote {args.report}")
    return 1 if any(failed for limit, _, _, failed in rows if limit.gates) else 0


if __name__ == "__main__":
    sys.exit(main())
