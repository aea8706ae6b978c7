"""The locked limits, signoff sim for the studies, and the figures of each run read back from its own folder."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from receivercells.gmid import sizing
from receivercells.gmid.lookup import TableError

LIMITS = Path("signoff/ask_demodulator.limits.toml")

# signoff sim --seed S draws the samples S * 10000 + 1 onwards
SEED_STRIDE = 10000

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
SAMPLE = re.compile(r"(.*)_sample_(\d+)")

# signoff writes the deck's output to run.log and the post script's to post.log
LOGS = ("run.log", "post.log")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    at: tuple
    seed: int | None
    figures: dict
    folder: Path

    def value(self, name):
        if name not in self.figures:
            raise StudyError(f"{self.label()} printed no {name} (see {self.folder})")
        return self.figures[name]

    def label(self):
        parts = [self.corner, *(f"{name}={value:g}" for name, value in self.at)]
        if self.seed is not None:
            parts.append(f"seed {self.seed}")
        return " ".join(parts)


@dataclass(frozen=True)
class Limit:
    row: str
    bench: str
    figure: str
    bound: float
    sense: str
    gates: bool

    def holds(self, value):
        return value >= self.bound if self.sense == "min" else value <= self.bound

    def margin(self, value):
        return value - self.bound if self.sense == "min" else self.bound - value


@dataclass(frozen=True)
class LockedCorner:
    name: str
    process: str
    temperature: float
    vdd: float
    ibias: float
    passives: str

    @property
    def hand(self):
        return sizing.Corner(self.process, self.temperature, self.vdd, self.ibias, self.passives)

    def describe(self):
        return (f"{self.process}, {self.temperature:g} C, {self.vdd:g} V, {self.ibias * 1e9:g} nA, "
                f"{self.passives} passives")


@dataclass(frozen=True)
class Judged:
    limit: Limit
    worst: Run
    value: float
    failed: list

    def describe(self, total):
        return (f"{self.limit.figure}: worst {self.value:g} at {self.worst.label()}, "
                f"margin {self.limit.margin(self.value):g}, {len(self.failed)} of {total} runs outside")


# the specification

def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"cannot read {what} {path}: {error.strerror}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {what} {path}: {error}") from None


def limits(path=LIMITS):
    """Every bounded row of a limits file by name."""
    spec = read_toml(path, "the limits")
    found = {}
    for row in spec.get("spec", []):
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise StudyError(f"{path} has a spec row without a name")
        bench, _, figure = str(row.get("figure", "")).partition(".")
        senses = [sense for sense in ("min", "max") if sense in row]

        # a limit holds one bound, and a window row would be judged on one side only
        if len(senses) > 1:
            raise StudyError(f"{path}: row {row['name']} has both a min and a max, which the studies do not judge")
        for sense in senses:
            bound = row[sense]
            if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
                raise StudyError(f"{path}: row {row['name']} has {sense} = {bound!r}, not a number")
            found[row["name"]] = Limit(row["name"], bench, figure, float(bound), sense, not row.get("stretch", False))
    return found


def limit(name, path=LIMITS):
    found = limits(path)
    if name not in found:
        raise StudyError(f"{path} has no bounded row {name}")
    return found[name]


def field_number(path, name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{path}: corner {name} has {key} = {value!r}, not a number")
    return float(value)


def corners(path=LIMITS):
    """Every corner of a limits file, in its order."""
    spec = read_toml(path, "the limits")
    found = []
    for entry in spec.get("corner", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise StudyError(f"{path} has a corner without a name")
        name = entry["name"]
        params = entry.get("params", {})
        if not isinstance(entry.get("process"), str) or not isinstance(params, dict) or "ibias" not in params \
                or "vdd" not in entry or "temp" not in entry:
            raise StudyError(f"{path}: corner {name} lacks its process, vdd, temp or ibias")
        passives = {entry.get("res", "nom"), entry.get("cap", "nom")}
        if len(passives) != 1:
            raise StudyError(f"{path}: corner {name} has res and cap at different corners")
        found.append(LockedCorner(name, entry["process"], field_number(path, name, "temp", entry["temp"]),
                                  field_number(path, name, "vdd", entry["vdd"]),
                                  field_number(path, name, "ibias", params["ibias"]), passives.pop()))
    if not found:
        raise StudyError(f"{path} has no corners")
    names = [corner.name for corner in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise StudyError(f"{path} names the corner {', '.join(twice)} twice")
    return found


# running

def sim_command(config, benches, out, corners=None, samples=None, at=None, seed=None, cores=None, schematic=True):
    """The signoff sim command line of a study's runs."""
    command = ["signoff", "sim", str(config), *benches, "--out", str(out)]
    if schematic:
        command.append("--schematic")
    if corners:
        command += ["--corner", ",".join(corners)]
    if samples is not None:
        command += ["--samples", str(samples)]
    for name, values in (at or {}).items():
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    if seed is not None:
        command += ["--seed", str(seed)]
    if cores:
        command += ["-j", str(cores)]
    return command


def simulate(config, benches, out, corners=None, samples=None, at=None, seed=None, cores=None, schematic=True):
    """signoff sim into an emptied folder; returns what it printed."""
    command = sim_command(config, benches, out, corners, samples, at, seed, cores, schematic)

    # runs left by an earlier study would be read back as this one's
    shutil.rmtree(out, ignore_errors=True)
    result = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise StudyError(f"{' '.join(command)} exited with {result.returncode}: "
                         f"{(result.stderr or result.stdout).strip()[-2000:]}")
    return result.stdout


def netlist(config, schematic):
    """What the runs of a configuration simulate, in the words of a report."""
    if schematic:
        return "on the schematic"
    library = read_toml(config, "the study configuration").get("library", {})

    # signoff sim falls back to the schematic without a layout, which the report would misname
    if not isinstance(library, dict) or not library.get("layout"):
        raise StudyError(f"{config} names no layout, so only --schematic can run it")
    return f"on the extracted netlist (parasitics {library.get('parasitics', 'c')})"


# reading the runs back

def read_figures(folder):
    """Every 'name = number' line of a run's logs; a name printed twice with two values is an error."""
    figures = {}
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise StudyError(f"{folder} holds no run.log")
    for path in logs:
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.fullmatch(line)
            if not match:
                continue
            name = match[1]
            try:
                value = float(match[2])
            except ValueError:
                # a word is no figure, but a mangled number is a garbled one
                if re.match(r"[-+]?\.?\d", match[2]):
                    raise StudyError(f"{path}: {name} is {match[2]!r}, not a number") from None
                continue
            if not math.isfinite(value):
                raise StudyError(f"{path}: {name} is {match[2]}")
            if name in figures and figures[name] != value:
                raise StudyError(f"{path}: {name} is printed as {figures[name]:g} and as {value:g}")
            figures[name] = value
    return figures


def split_name(name, corners, at_names):
    """Corner, swept values and seed of a run folder's name, such as ss_0C_2v0_vthr_0.0195_sample_3."""
    seed = None
    match = SAMPLE.fullmatch(name)
    if match:
        name, seed = match[1], int(match[2])

    # the longest corner first, because one corner's name can begin another's
    corner = next((corner for corner in sorted(corners, key=len, reverse=True)
                   if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        raise StudyError(f"run folder {name} is of no corner asked for")
    rest = name[len(corner):]

    at = []
    pattern = re.compile(r"_(" + "|".join(map(re.escape, sorted(at_names, key=len, reverse=True))) + r")_([^_]+)") \
        if at_names else None
    while rest:
        match = pattern.match(rest) if pattern else None
        if not match:
            raise StudyError(f"run folder {corner}{rest} has a part {rest!r} that names no swept value")
        try:
            at.append((match[1], float(match[2])))
        except ValueError:
            raise StudyError(f"run folder {name}: {match[2]!r} is not a number") from None
        rest = rest[match.end():]
    return corner, tuple(sorted(at)), seed


def collect(out, bench, corners, at_names=(), expected=None):
    """The runs of one bench in a signoff sim folder, in a fixed order.

    expected, where given, is the number of runs that must be there.
    """
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise StudyError(f"{folder} does not exist, so {bench} did not run")
    runs = []
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        corner, at, seed = split_name(path.name, corners, at_names)
        runs.append(Run(bench, corner, at, seed, read_figures(path), path))
    if expected is not None and len(runs) != expected:
        raise StudyError(f"{folder} holds {len(runs)} runs of {bench}, not {expected}")
    return sorted(runs, key=lambda run: (corners.index(run.corner) if run.corner in corners else len(corners),
                                         run.at, -1 if run.seed is None else run.seed))


def require(runs, names):
    """Every run must have printed every figure named; a voided run fails the study."""
    missing = [f"{run.label()} ({', '.join(name for name in names if name not in run.figures)})"
               for run in runs if any(name not in run.figures for name in names)]
    if missing:
        raise StudyError(f"{len(missing)} runs printed no figure: {'; '.join(missing[:5])}"
                         + (" and more" if len(missing) > 5 else ""))
    return runs


def worst(runs, limit):
    """The run with the worst value of the limit's figure, the first of equals."""
    if not runs:
        raise StudyError(f"no runs to judge {limit.row}")
    pick = min if limit.sense == "min" else max
    return pick(runs, key=lambda run: run.value(limit.figure))


def judge(runs, bounds):
    """The worst run of each bound and every run outside it."""
    found = []
    for limit in bounds:
        run = worst(runs, limit)
        found.append(Judged(limit, run, run.value(limit.figure),
                            [other for other in runs if not limit.holds(other.value(limit.figure))]))
    return found


def exit_status(judged, comparisons):
    """1 where a gating bound has a run outside it or a comparison fails, else 0."""
    failed = any(entry.failed for entry in judged if entry.limit.gates) or \
        not all(comparison.holds for comparison in comparisons)
    return 1 if failed else 0


def seeds(seed, count):
    """The seeds of count samples drawn with signoff sim --seed seed."""
    return [seed * SEED_STRIDE + number for number in range(1, count + 1)]


def sigma(values):
    """Sample standard deviation, n - 1 in the denominator."""
    values = list(values)
    if len(values) < 2:
        raise StudyError(f"a sigma needs two values or more, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# hand figures

class AgainstHand:
    """A simulated figure beside its hand value, held within a band given as a share of the hand value."""

    @property
    def error(self):
        return self.simulated / self.hand - 1

    @property
    def holds(self):
        return abs(self.error) <= self.band


def typical(inequality, what, corner, tables, devices):
    """An inequality of the sizing at a corner with a typical I1, in its own unit."""
    design = replace(sizing.Design(), sigmas=0.0)
    try:
        return inequality(design, tables, devices, corner.hand).value
    except (sizing.SizingError, TableError, ValueError) as error:
        raise StudyError(f"hand {what} at {corner.name}: {error}") from None


def typical_fall(corner, tables, devices):
    """Fall of the hold node from vdd to inverter A's lower threshold in us, with a typical I1."""
    return 1e6 * typical(sizing.fall, "fall", corner, tables, devices)


def typical_supply_current(corner, tables, devices):
    """The sizing's sum of the supply current of a 1 bit in uA, with a typical I1."""
    return 1e6 * typical(sizing.supply_current, "supply current", corner, tables, devices)


# reports

def heading(target, module, title, name):
    return [f".. generated by make {target} (python -m receivercells.studies.{module}) in run \"{name}\"", "",
            title, "=" * len(title), ""]


def failure(heading_lines, name, error):
    """The report of a run that stopped before it was judged, so that no earlier result stands in for it."""
    return "\n".join(heading_lines + [f"Run \"{name}\" did not complete and judges nothing: {error}"]) + "\n"
