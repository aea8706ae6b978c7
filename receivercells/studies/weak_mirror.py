"""The current of I1 at the finger width of the weak_discharge_mirror fault, over its own, at the locked corners."""

import argparse
import datetime
import math
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from receivercells.checks import sizes as netlist_check
from receivercells.gmid import sizing
from receivercells.studies import runs
from receivercells.studies.runs import StudyError

CONFIG = Path("signoff/studies/weak_mirror.toml")
DECK = Path("benches/i1_ratio.sp")
PATCH = Path("tests/faults/weak_discharge_mirror.patch")
REPORT = Path("doc/reports/weak_mirror.rst")
OUT = Path("build/weak_mirror")
BENCH = "i1_ratio"

FIGURES = ("i1_ratio", "i1_ua", "weak_ua")
DEVICE = "mi1"
INSTANCES = {"drawn": "xmi1", "fault": "xmweak"}

# the hand check is made at the typical corner only, because the narrow-width terms of the kit move
# the ratio by up to 30 percent at ss and ff; 10 percent leaves a factor of 2 either way well outside
TYPICAL = "tt_0C_2v0"
BAND = 0.10

# the deck prints eleven digits, so its ratio and its two currents agree far closer than this
PRINTED = 1e-6


@dataclass(frozen=True)
class Point:
    corner: str
    ratio: float
    i1_ua: float
    weak_ua: float


@dataclass(frozen=True)
class HandCheck(runs.AgainstHand):
    point: Point
    hand: float
    band: float = BAND

    @property
    def corner(self):
        return self.point.corner

    @property
    def simulated(self):
        return self.point.ratio


# widths of the deck, the sizes file and the fault

def faulted_sizes(patch=PATCH, sizes=sizing.SIZES):
    """The devices of a sizes file as the fault's patch leaves them, applied to a copy."""
    with tempfile.TemporaryDirectory() as folder:
        # the copy takes the path that the patch names, wherever the sizes were read from
        copy = Path(folder) / sizing.SIZES
        copy.parent.mkdir(parents=True)
        try:
            shutil.copy(sizes, copy)
        except OSError as error:
            raise StudyError(f"cannot read {sizes}: {error.strerror}") from None
        try:
            result = subprocess.run(["git", "apply", f"--include={sizing.SIZES}", str(Path(patch).resolve())],
                                    cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise StudyError(f"cannot run git apply: {error.strerror}") from None
        if result.returncode != 0:
            raise StudyError(f"{patch} does not apply to {sizes}: {result.stderr.strip()}")
        try:
            return sizing.read_sizes(copy)
        except sizing.SizingError as error:
            raise StudyError(f"{sizes} with {patch}: {error}") from None


def deck_fingers(path=DECK):
    """Finger width, length and finger count of every kit device of a deck, by instance name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    try:
        for number, line in netlist_check.statements(text):
            words = netlist_check.tokens(line)
            if not words[0].lower().startswith("x"):
                continue
            positional, parameters = netlist_check.split_parameters(words[1:], number)
            if not positional or positional[-1] not in netlist_check.KIND_OF_MODEL:
                continue
            values = [netlist_check.spice_number(parameters.get(key, "")) for key in ("w", "l", "mult", "m")]
            if None in values or values[2] != values[3] or values[2] != int(values[2]):
                raise StudyError(f"{path} line {number}: {words[0]} needs plain w, l and equal whole mult and m")
            found[words[0].lower()] = (values[0], values[1], int(values[2]))
    except netlist_check.Garbled as error:
        raise StudyError(f"{path}: {error}") from None
    return found


def same(fingers, device):
    width, length, count = fingers
    return math.isclose(width, device.finger_width) and math.isclose(length, device.length) \
        and count == device.fingers


def check_deck(deck, drawn, fault):
    """The deck's I1 and its copy must be the sizes file's mi1 and the fault's."""
    found = deck_fingers(deck)
    for role, expected in (("drawn", drawn), ("fault", fault)):
        instance = INSTANCES[role]
        if instance not in found:
            raise StudyError(f"{deck} has no {instance}")
        if not same(found[instance], expected):
            width, length, count = found[instance]
            raise StudyError(f"{deck}: {instance} has {count} fingers of {width:g} by {length:g} um, where the "
                             f"{role} {DEVICE} has {expected.fingers} of {expected.finger_width:g} by "
                             f"{expected.length:g} um")


def widths(deck=DECK, patch=PATCH, sizes=sizing.SIZES):
    """mi1 as drawn and as the fault leaves it, once the deck is held to both."""
    try:
        drawn = sizing.read_sizes(sizes)[DEVICE]
    except sizing.SizingError as error:
        raise StudyError(str(error)) from None
    fault = faulted_sizes(patch, sizes)[DEVICE]
    if drawn == fault:
        raise StudyError(f"{patch} leaves {DEVICE} as it is")
    check_deck(deck, drawn, fault)
    return drawn, fault


def drawn_ratio(drawn, fault):
    return fault.width / drawn.width


# runs

def point(run):
    ratio, i1_ua, weak_ua = (run.value(name) for name in FIGURES)
    if not (i1_ua > 0 and weak_ua > 0):
        raise StudyError(f"{run.label()} gives currents of {i1_ua:g} uA and {weak_ua:g} uA (see {run.folder})")
    if not math.isclose(ratio, weak_ua / i1_ua, rel_tol=PRINTED):
        raise StudyError(f"{run.label()} prints i1_ratio = {ratio:g}, where its currents give "
                         f"{weak_ua / i1_ua:g} (see {run.folder})")
    return Point(run.corner, ratio, i1_ua, weak_ua)


def points(found, names):
    """One point for each corner, in the order of the names; a corner missing or run twice fails."""
    by_corner = {}
    for run in found:
        if run.seed is not None or run.at or run.corner in by_corner:
            raise StudyError(f"run {run.label()} is not one of the corners' own")
        by_corner[run.corner] = run
    missing = [name for name in names if name not in by_corner]
    if missing:
        raise StudyError(f"no {BENCH} run of {', '.join(missing)}")
    return [point(by_corner[name]) for name in names]


def gather(out, names):
    return points(runs.require(runs.collect(out, BENCH, list(names)), FIGURES), names)


def extremes(found):
    """The least and greatest ratio, the first of equals."""
    if not found:
        raise StudyError("no ratio to compare")
    return min(found, key=lambda entry: entry.ratio), max(found, key=lambda entry: entry.ratio)


def hand_check(found, drawn, fault, corner=TYPICAL):
    match = [entry for entry in found if entry.corner == corner]
    if len(match) != 1:
        raise StudyError(f"the hand check needs one run of {corner}, not {len(match)}")
    return HandCheck(match[0], drawn_ratio(drawn, fault))


# report

def heading(name):
    return runs.heading("weak-mirror", "weak_mirror", "Weak discharge mirror", name)


def report(found, check, drawn, fault, name):
    least, greatest = extremes(found)
    result = "holds" if check.holds else "fails"
    lines = heading(name) + [
        f"The planted fault weak_discharge_mirror cuts the fingers of I1 ({DEVICE}) from "
        f"{drawn.finger_width:g} um to {fault.finger_width:g} um. The {BENCH} testbench feeds ibias into the "
        "comparator's bias diode m6, whose gate drives I1 as drawn and a copy at the fault's finger width, "
        f"each with its drain held at vdd/2 and both {drawn.length:g} um long. i1_ratio is the copy's current "
        f"over I1's. The testbench was run on the schematic at the {len(found)} locked corners in run "
        f"\"{name}\". Result: the ratio lies between {least.ratio:.4f} at {least.corner} and "
        f"{greatest.ratio:.4f} at {greatest.corner}, and the hand check {result}.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - i1_ratio", "     - I1 (nA)", "     - I1 at the fault's width (nA)"]
    for entry in found:
        lines += [f"   * - {entry.corner}", f"     - {entry.ratio:.5f}", f"     - {1e3 * entry.i1_ua:.3f}",
                  f"     - {1e3 * entry.weak_ua:.3f}"]
    lines += ["", f"The kit models fingers of {fault.finger_width:g} um with narrow-width terms of their own, so "
              "away from the typical process the ratio need not follow the drawn widths.", "",
              "Hand check", "----------", "",
              f"At {check.corner} the simulated ratio must lie within {100 * check.band:g} percent of the "
              f"ratio of the drawn widths ({fault.finger_width:g} um over {drawn.finger_width:g} um). The check "
              "gates the study, and a factor of 2 either way lies outside.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Drawn ratio", "     - Simulated", "     - Difference (%)",
              "     - Band (%)", "     - Result",
              f"   * - {check.corner}", f"     - {check.hand:.4f}", f"     - {check.simulated:.5f}",
              f"     - {100 * check.error:+.2f}", f"     - {100 * check.band:g}", f"     - {result}"]
    return "\n".join(lines) + "\n"


# command line

def run_study(cores, name, report_path, out=OUT):
    names = [corner.name for corner in runs.corners()]
    drawn, fault = widths()
    runs.simulate(CONFIG, [BENCH], out, corners=names, cores=cores)
    found = gather(out, names)
    check = hand_check(found, drawn, fault)
    least, greatest = extremes(found)

    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(found, check, drawn, fault, name))

    for entry in found:
        print(f"{entry.corner}: i1_ratio {entry.ratio:.5f}, I1 {1e3 * entry.i1_ua:.3f} nA, "
              f"at the fault's width {1e3 * entry.weak_ua:.3f} nA")
    print(f"least {least.ratio:.4f} at {least.corner}, greatest {greatest.ratio:.4f} at {greatest.corner}")
    print(f"{check.corner}: drawn ratio {check.hand:.4f}, simulated {check.simulated:.5f}, "
          f"{100 * check.error:+.2f} % in {100 * check.band:g} %, {'holds' if check.holds else 'fails'}")
    print(f"weak_mirror: wrote {report_path}")
    return 0 if check.holds else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=None)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--name", default=f"make weak-mirror, {datetime.date.today().isoformat()}")
    args = parser.parse_args(argv)

    try:
        return run_study(args.cores, args.name, args.report)
    except StudyError as error:
        print(f"weak_mirror: {error}", file=sys.stderr)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(runs.failure(heading(args.name), args.name, error))
        return 1


if __name__ == "__main__":
    sys.exit(main())
