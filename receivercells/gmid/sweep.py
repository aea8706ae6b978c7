"""Sweep the thick-oxide devices in ngspice into gm/ID tables."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy as np

from receivercells.corners import PROCESSES, CornerError, kit_root, library_lines, passives_of
from receivercells.gmid.lookup import table_file, write_table
from receivercells.primitives.device import MODEL

CORNERS = PROCESSES
TEMPERATURES = (0, 27, 85)
WIDTH = 5.0
FINGERS = 1
QUANTITIES = ("id", "gm", "gds", "vdsat", "vth")

# the kit's spinit, plus one thread a run
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Every source is written so that a positive sweep value is a magnitude: the pfet's gate and
# drain sources are reversed, and the bulk source reverses for the nfet, whose bulk sits below
# its source.
NODES = {
    "nfet": {"vg": "g 0", "vd": "d 0", "vb": "0 b"},
    "pfet": {"vg": "0 g", "vd": "0 d", "vb": "b 0"},
}
POLARITY = {"nfet": 1, "pfet": -1}

DECK = """\
gm/ID sweep of {model} at {corner}, {temperature} C
{library}
.temp {temperature}

vg {nodes[vg]} dc 0
vd {nodes[vd]} dc {first_vds}
vb {nodes[vb]} dc 0

{devices}

{saves}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach vsb {vsb}
  alter vb dc = $vsb
  foreach vds {vds}
    alter vd dc = $vds
    dc vg 0 {vgs_stop} {vgs_step}
    wrdata {data} all
    destroy all
  end
end
.endc
.end
"""


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vds: tuple
    vsb: tuple
    vgs_stop: float = 2.8
    vgs_step: float = 0.025

    @property
    def vgs(self):
        count = round(self.vgs_stop / self.vgs_step) + 1
        return np.round(np.arange(count) * self.vgs_step, 9)

    def shape(self):
        return (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))


FULL = Grid(
    lengths=(0.5, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 20),
    vds=(0.05, 0.1, 0.15, 0.2) + tuple(round(0.3 + 0.1 * step, 2) for step in range(26)),
    vsb=(0, 0.1, 0.25, 0.5, 1.0, 1.5, 2.0, 2.8),
)

# the small grid keeps the 25 mV gate step, because at 50 mV a lookup of ID/W near threshold
# is already about 2 percent off the device
SMALL = Grid(lengths=(1, 4), vds=(0.1, 0.5, 1.0, 2.0, 2.8), vsb=(0,))


@dataclass(frozen=True)
class Job:
    device: str
    corner: str
    temperature: float
    model: str
    grid: Grid
    library: tuple
    passives: str
    folder: pathlib.Path
    ngspice: str
    timeout: float

    @property
    def label(self):
        return f"{self.device} {self.corner} {self.temperature:g}C"


def vector(model, index, quantity):
    return f"@m.xm{index}.m{model}[{quantity}]"


def number(value):
    return f"{value:g}"


def deck(job):
    grid = job.grid
    devices = "\n".join(
        f"xm{index} d g 0 b {job.model} l={number(length)} w={number(WIDTH)} nf={FINGERS}"
        for index, length in enumerate(grid.lengths))
    saves = "\n".join(
        ".save " + " ".join(vector(job.model, index, quantity) for quantity in QUANTITIES)
        for index in range(len(grid.lengths)))
    return DECK.format(
        model=job.model, corner=job.corner, temperature=number(job.temperature),
        library="\n".join(job.library), nodes=NODES[job.device], first_vds=number(grid.vds[0]),
        devices=devices, saves=saves + "\n.save v(d) v(b)",
        vsb=" ".join(number(value) for value in grid.vsb),
        vds=" ".join(number(value) for value in grid.vds),
        vgs_stop=number(grid.vgs_stop), vgs_step=number(grid.vgs_step), data="data.txt")


def read_data(path, job):
    """The 4-D arrays (length, vsb, vds, vgs) of one run, in magnitudes."""
    grid = job.grid
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{job.label}: no output {path} ({error.strerror})") from None
    if not lines:
        raise SweepError(f"{job.label}: output {path} is empty")

    header = lines[0]
    names = header.split()
    rows = [line for line in lines[1:] if line != header and line.strip()]
    expected = len(grid.vsb) * len(grid.vds) * len(grid.vgs)
    if len(rows) != expected:
        raise SweepError(f"{job.label}: output {path} holds {len(rows)} points, expected {expected}")
    try:
        values = np.array(" ".join(rows).split(), dtype=float)
    except ValueError:
        raise SweepError(f"{job.label}: output {path} has a line that is not numeric") from None
    if values.size != expected * len(names):
        raise SweepError(f"{job.label}: output {path} has rows of the wrong width")
    values = values.reshape(len(grid.vsb), len(grid.vds), len(grid.vgs), len(names))
    if not np.all(np.isfinite(values)):
        raise SweepError(f"{job.label}: output {path} holds values that are not finite")

    def column(name):
        if name not in names:
            raise SweepError(f"{job.label}: output {path} lacks {name}")
        return values[..., names.index(name)]

    # the sweep order is checked against the node voltages, so a reordered output cannot pass
    polarity = POLARITY[job.device]
    checks = {
        "v-sweep": np.broadcast_to(grid.vgs, values.shape[:3]),
        "d": polarity * np.asarray(grid.vds)[None, :, None],
        "b": -polarity * np.asarray(grid.vsb)[:, None, None],
    }
    for name, expected_values in checks.items():
        if not np.allclose(column(name), expected_values, rtol=0, atol=1e-6):
            raise SweepError(f"{job.label}: output {path} is not in sweep order ({name} differs)")

    arrays = {}
    for quantity in QUANTITIES:
        arrays[quantity] = np.stack([column(vector(job.model, index, quantity))
                                     for index in range(len(grid.lengths))])

    # magnitudes, so the pfet table holds positive numbers as well
    for quantity in ("id", "vdsat", "vth"):
        arrays[quantity] = np.abs(arrays[quantity])
    return arrays


def first_error(log):
    for line in log.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            return line.strip()
    return ""


def run(job):
    start = time.monotonic()
    job.folder.mkdir(parents=True, exist_ok=True)
    for stale in ("data.txt", "table.npz", "table.json", "ngspice.log"):
        (job.folder / stale).unlink(missing_ok=True)
    (job.folder / ".spiceinit").write_text(SPICEINIT)
    (job.folder / "sweep.sp").write_text(deck(job))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = job.folder / "ngspice.log"
    try:
        with log_path.open("w") as log:
            result = subprocess.run([job.ngspice, "-b", "sweep.sp"], cwd=job.folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=job.timeout)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{job.label}: ngspice timed out after {job.timeout:g} s, see {log_path}") from None
    except OSError as error:
        raise SweepError(f"{job.label}: cannot run {job.ngspice} ({error.strerror})") from None
    if result.returncode != 0:
        reason = first_error(log_path.read_text(errors="replace"))
        raise SweepError(f"{job.label}: ngspice exited with {result.returncode}, see {log_path}"
                         + (f": {reason}" if reason else ""))

    arrays = read_data(job.folder / "data.txt", job)
    table_header = header(job)
    (job.folder / "table.json").write_text(json.dumps(table_header, indent=1) + "\n")
    write_table(job.folder / "table.npz", table_header, job.grid.lengths, job.grid.vsb, job.grid.vds,
                job.grid.vgs, id_per_w=arrays["id"] / WIDTH, gm_per_w=arrays["gm"] / WIDTH,
                gds_per_w=arrays["gds"] / WIDTH, vdsat=arrays["vdsat"], vth=arrays["vth"])
    (job.folder / "data.txt").unlink()
    return job, time.monotonic() - start


def header(job):
    return {
        "device": job.device,
        "model": job.model,
        "corner": job.corner,
        "temperature": job.temperature,
        "width": WIDTH,
        "fingers": FINGERS,
        "library": str(kit_root()),
        "passives": job.passives,
        "kit": kit_version(),
        "ngspice": ngspice_version(job.ngspice),
        "axes": {"length": list(job.grid.lengths), "vsb": list(job.grid.vsb),
                 "vds": list(job.grid.vds), "vgs": job.grid.vgs.tolist()},
        "units": {"length": "um", "vsb": "V", "vds": "V", "vgs": "V", "width": "um",
                  "id_per_w": "A/um", "gm_per_w": "S/um", "gds_per_w": "S/um", "vdsat": "V", "vth": "V"},
        "magnitudes": job.device == "pfet",
    }


def ngspice_version(ngspice):
    try:
        text = subprocess.run([ngspice, "--version"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    found = re.search(r"ngspice-\S+", text)
    return found.group(0) if found else "unknown"


def kit_version():
    path = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/.config/nodeinfo.json"
    try:
        return "sky130_fd_pr " + json.loads(path.read_text())["primitive"]["sky130_fd_pr"]
    except (OSError, ValueError, KeyError, TypeError):
        return "unknown"


def corner_library(corner):
    """The include lines of a corner with its passives, as signoff composes the locked corners."""
    try:
        passives = passives_of(corner)
        return passives, tuple(library_lines(corner, passives))
    except CornerError as error:
        raise SweepError(str(error)) from None


def sweep(out, devices=("nfet", "pfet"), corners=CORNERS, temperatures=TEMPERATURES, grid=FULL,
          jobs=None, models=MODEL, ngspice="ngspice", timeout=600, report=print):
    """Run every device, corner and temperature, and write the tables only once all have passed."""
    out = pathlib.Path(out)
    libraries = {corner: corner_library(corner) for corner in corners}
    work = [Job(device, corner, temperature, models[device], grid, libraries[corner][1], libraries[corner][0],
                out / "runs" / f"{device}_{corner}_{temperature:g}", ngspice, timeout)
            for device in devices for corner in corners for temperature in temperatures]
    targets = {job: table_file(out, job.device, job.corner, job.temperature) for job in work}
    for path in targets.values():
        path.unlink(missing_ok=True)
        path.with_suffix(".json").unlink(missing_ok=True)

    done = 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        futures = [pool.submit(run, job) for job in work]
        try:
            for future in concurrent.futures.as_completed(futures):
                job, seconds = future.result()
                done += 1
                report(f"gmid: {done}/{len(work)} {job.label} done in {seconds:.0f} s")
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    for job, path in targets.items():
        os.replace(job.folder / "table.npz", path)
        os.replace(job.folder / "table.json", path.with_suffix(".json"))
    return list(targets.values())


def numbers(text):
    try:
        return tuple(float(field) for field in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None


def names(text):
    return tuple(field for field in text.split(",") if field)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", type=pathlib.Path)
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: all cores)")
    parser.add_argument("--devices", type=names, default=("nfet", "pfet"))
    parser.add_argument("--corners", type=names, default=CORNERS)
    parser.add_argument("--temps", type=numbers, default=TEMPERATURES, help="temperatures in C")
    parser.add_argument("--lengths", type=numbers, default=None, help="channel lengths in um")
    parser.add_argument("--small", action="store_true", help="coarse grid for tests")
    parser.add_argument("--timeout", type=float, default=600, help="seconds for one ngspice run")
    args = parser.parse_args(argv)

    unknown = [device for device in args.devices if device not in MODEL]
    if unknown:
        parser.error(f"unknown device: {', '.join(unknown)}")
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not (args.devices and args.corners and args.temps):
        parser.error("--devices, --corners and --temps need at least one value")
    grid = SMALL if args.small else FULL
    if args.lengths:
        if min(args.lengths) <= 0 or len(set(args.lengths)) != len(args.lengths):
            parser.error("--lengths must be distinct and positive")
        grid = Grid(tuple(sorted(args.lengths)), grid.vds, grid.vsb, grid.vgs_stop, grid.vgs_step)

    start = time.monotonic()
    try:
        tables = sweep(args.out, args.devices, args.corners, args.temps, grid, args.jobs,
                       timeout=args.timeout)
    except SweepError as error:
        print(f"gmid: sweep failed: {error}", file=sys.stderr)
        return 1
    print(f"gmid: {len(tables)} tables in {args.out} after {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
