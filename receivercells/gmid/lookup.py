"""Read the gm/ID tables and interpolate them.

The pfet is tabulated in magnitudes, so its vgs, vds and vsb are VSG, VSD and VBS. Figures are
linear in VGS, VDS, VSB and log(L) between tabulated points, except ID/W, which is interpolated
as log(ID/W) because it is close to exponential in VGS below threshold. A query value that is not
a finite number raises BadQuery, and one outside the table raises OutOfTable.
"""

import json
import math
import os
import pathlib
import zipfile
import zlib
from dataclasses import dataclass
from numbers import Real

import numpy as np

AXES = ("length", "vsb", "vds", "vgs")
ARRAYS = ("id_per_w", "gm_per_w", "gds_per_w", "vdsat", "vth")
HEADER = ("device", "model", "corner", "temperature", "width")


class TableError(Exception):
    pass


class OutOfTable(ValueError):
    pass


class BadQuery(ValueError):
    pass


# query checks

def _is_number(value):
    return isinstance(value, Real) and not isinstance(value, bool)


def _shown(value):
    return repr(float(value)) if _is_number(value) else repr(value)


def _finite(value, name, where):
    if _is_number(value) and math.isfinite(value):
        return float(value)
    raise BadQuery(f"{where}: {name} {_shown(value)} is not a finite number")


def _finite_array(values, name, where):
    """A scalar as a float, an array as a float array."""
    if _is_number(values):
        return _finite(values, name, where)
    try:
        array = np.asarray(values)
    except ValueError:
        array = None
    if array is None or array.dtype.kind not in "iuf":
        raise BadQuery(f"{where}: {name} {values!r} is not a finite number")
    if array.size == 0:
        raise BadQuery(f"{where}: {name} holds no values")
    if not np.all(np.isfinite(array)):
        bad = array[~np.isfinite(array)].flat[0]
        raise BadQuery(f"{where}: {name} {_shown(bad)} is not a finite number")
    return array.astype(float)


def table_file(folder, device, corner, temperature):
    return pathlib.Path(folder) / f"{device}_{corner}_{temperature:g}C.npz"


def write_table(path, header, length, vsb, vds, vgs, **arrays):
    path = pathlib.Path(path)
    partial = path.with_name(path.name + ".partial")
    with partial.open("wb") as stream:
        np.savez_compressed(stream, header=np.array(json.dumps(header)), length=np.asarray(length, float),
                            vsb=np.asarray(vsb, float), vds=np.asarray(vds, float),
                            vgs=np.asarray(vgs, float), **arrays)
    os.replace(partial, path)


def load_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"gm/ID table {path} is missing")

    # every array is read here, because numpy reads an npz lazily and a damaged member
    # would otherwise only show up at the first lookup
    try:
        with np.load(path, allow_pickle=False) as stored:
            contents = {name: stored[name] for name in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"gm/ID table {path} cannot be read ({error or type(error).__name__})") from None

    missing = [name for name in ("header",) + AXES + ARRAYS if name not in contents]
    if missing:
        raise TableError(f"gm/ID table {path} lacks {', '.join(missing)}")
    try:
        header = json.loads(str(contents["header"]))
        absent = [key for key in HEADER if key not in header]
    except (ValueError, TypeError):
        raise TableError(f"gm/ID table {path} has a header that is not JSON") from None
    if absent:
        raise TableError(f"gm/ID table {path} has no {', '.join(absent)} in its header")

    axes = {name: contents[name] for name in AXES}
    for name, axis in axes.items():
        if axis.ndim != 1 or axis.size == 0 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise TableError(f"gm/ID table {path}: axis {name} is not a rising list of numbers")
    if axes["length"][0] <= 0:
        raise TableError(f"gm/ID table {path}: lengths must be positive")
    shape = tuple(axis.size for axis in axes.values())
    arrays = {name: contents[name] for name in ARRAYS}
    for name, values in arrays.items():
        if values.shape != shape:
            raise TableError(f"gm/ID table {path}: {name} has shape {values.shape}, expected {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"gm/ID table {path}: {name} holds values that are not finite")
    for name in ("id_per_w", "gm_per_w", "gds_per_w"):
        if np.any(arrays[name] <= 0):
            raise TableError(f"gm/ID table {path}: {name} is not positive everywhere")
    return Table(path, header, axes, arrays)


def weights(axis, value, name, log=False):
    """Neighbouring indices on an axis and their weights, for a value inside it."""
    value = float(value)
    span = axis[-1] - axis[0]
    slack = 1e-9 * max(1.0, abs(span))
    if not axis[0] - slack <= value <= axis[-1] + slack:
        raise OutOfTable(f"{name} {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    if axis.size == 1:
        return [(0, 1.0)]
    value = min(max(value, axis[0]), axis[-1])
    index = min(int(np.searchsorted(axis, value, side="right")) - 1, axis.size - 2)
    low, high, at = axis[index], axis[index + 1], value
    if log:
        low, high, at = np.log(low), np.log(high), np.log(at)
    fraction = (at - low) / (high - low)
    return [(index, 1.0 - fraction), (index + 1, fraction)]


@dataclass(frozen=True)
class Point:
    vgs: float
    gm_id: float
    id_per_w: float
    gm_gds: float
    vdsat: float
    vth: float


class Curve:
    """One device at fixed L, VDS and VSB, as a function of VGS."""

    def __init__(self, vgs, gm_id, id_per_w, gm_gds, vdsat, vth, label="curve"):
        self.vgs = np.asarray(vgs, float)
        self.gm_id_values = np.asarray(gm_id, float)
        self.log_id_values = np.log(np.asarray(id_per_w, float))
        self.gm_gds_values = np.asarray(gm_gds, float)
        self.vdsat_values = np.asarray(vdsat, float)
        self.vth_values = np.asarray(vth, float)
        self.label = label

    def _at(self, values, vgs):
        vgs = _finite_array(vgs, "VGS", self.label)
        low, high = np.min(vgs), np.max(vgs)
        if low < self.vgs[0] - 1e-9 or high > self.vgs[-1] + 1e-9:
            raise OutOfTable(f"{self.label}: VGS {low if low < self.vgs[0] else high:g} is outside "
                             f"the table ({self.vgs[0]:g} to {self.vgs[-1]:g})")
        result = np.interp(vgs, self.vgs, values)
        return float(result) if np.ndim(result) == 0 else result

    def gm_id(self, vgs):
        return self._at(self.gm_id_values, vgs)

    def id_per_w(self, vgs):
        result = np.exp(self._at(self.log_id_values, vgs))
        return float(result) if np.ndim(result) == 0 else result

    def gm_gds(self, vgs):
        return self._at(self.gm_gds_values, vgs)

    def vdsat(self, vgs):
        return self._at(self.vdsat_values, vgs)

    def vth(self, vgs):
        return self._at(self.vth_values, vgs)

    def branch(self):
        """First index of the falling run of gm/ID that ends at the top of the VGS sweep."""
        rising = np.nonzero(np.diff(self.gm_id_values) >= 0)[0]
        return int(rising[-1]) + 1 if rising.size else 0

    def vgs_at(self, gm_id):
        gm_id = _finite(gm_id, "gm/ID", self.label)
        start = self.branch()
        falling = self.gm_id_values[start:]
        top, bottom = falling[0], falling[-1]
        if gm_id > top:
            peak = int(np.argmax(self.gm_id_values))
            raise OutOfTable(
                f"{self.label}: gm/ID {gm_id:g} is above the top of the falling branch, {top:.3f} at "
                f"VGS {self.vgs[start]:g} V (the table's largest is {self.gm_id_values[peak]:.3f} "
                f"at VGS {self.vgs[peak]:g} V)")
        if gm_id < bottom:
            raise OutOfTable(f"{self.label}: gm/ID {gm_id:g} is below the table's least, {bottom:.3f} "
                             f"at VGS {self.vgs[-1]:g} V")
        if falling.size == 1:
            return float(self.vgs[start])
        return float(np.interp(gm_id, falling[::-1], self.vgs[start:][::-1]))

    def at_gm_id(self, gm_id):
        vgs = self.vgs_at(gm_id)
        return Point(vgs=vgs, gm_id=self.gm_id(vgs), id_per_w=self.id_per_w(vgs),
                     gm_gds=self.gm_gds(vgs), vdsat=self.vdsat(vgs), vth=self.vth(vgs))


class Table:
    def __init__(self, path, header, axes, arrays):
        self.path = pathlib.Path(path)
        self.header = header
        self.axes = axes
        self.device = header["device"]
        self.corner = header["corner"]
        self.temperature = header["temperature"]
        self.width = header["width"]
        self.arrays = arrays
        self._derived = {
            "gm_id": arrays["gm_per_w"] / arrays["id_per_w"],
            "log_id": np.log(arrays["id_per_w"]),
            "gm_gds": arrays["gm_per_w"] / arrays["gds_per_w"],
            "vdsat": arrays["vdsat"],
            "vth": arrays["vth"],
        }

    def __repr__(self):
        return f"Table({self.device} {self.corner} {self.temperature:g}C, {self.path})"

    def curve(self, length, vds, vsb=0.0):
        length = _finite(length, "L", self.path.name)
        vds = _finite(vds, "VDS", self.path.name)
        vsb = _finite(vsb, "VSB", self.path.name)
        label = f"{self.device} {self.corner} {self.temperature:g}C L={length:g} VDS={vds:g} VSB={vsb:g}"
        try:
            corners = [
                (i, k, j, wl * wb * wd)
                for i, wl in weights(self.axes["length"], length, "L", log=True)
                for k, wb in weights(self.axes["vsb"], vsb, "VSB")
                for j, wd in weights(self.axes["vds"], vds, "VDS")
            ]
        except OutOfTable as error:
            raise OutOfTable(f"{self.path.name}: {error}") from None
        mixed = {name: sum(weight * values[i, k, j] for i, k, j, weight in corners)
                 for name, values in self._derived.items()}
        return Curve(self.axes["vgs"], mixed["gm_id"], np.exp(mixed["log_id"]), mixed["gm_gds"],
                     mixed["vdsat"], mixed["vth"], label=label)

    def point(self, length, vds, vsb, vgs):
        """ID/W, gm/ID, vdsat and vth at one bias, interpolated in all four axes."""
        where = self.path.name
        values = [_finite(value, name, where) for value, name in
                  ((length, "L"), (vsb, "VSB"), (vds, "VDS"), (vgs, "VGS"))]
        try:
            axes = [weights(self.axes["length"], values[0], "L", log=True),
                    weights(self.axes["vsb"], values[1], "VSB"),
                    weights(self.axes["vds"], values[2], "VDS"),
                    weights(self.axes["vgs"], values[3], "VGS")]
        except OutOfTable as error:
            raise OutOfTable(f"{where}: {error}") from None
        mixed = dict.fromkeys(("gm_id", "log_id", "gm_gds", "vdsat", "vth"), 0.0)
        for i, wl in axes[0]:
            for k, wb in axes[1]:
                for j, wd in axes[2]:
                    for g, wg in axes[3]:
                        weight = wl * wb * wd * wg
                        for name in mixed:
                            mixed[name] += weight * self._derived[name][i, k, j, g]
        return Point(vgs=values[3], gm_id=float(mixed["gm_id"]), id_per_w=float(np.exp(mixed["log_id"])),
                     gm_gds=float(mixed["gm_gds"]), vdsat=float(mixed["vdsat"]), vth=float(mixed["vth"]))

    def vgs(self, gm_id, length, vds, vsb=0.0):
        return self.curve(length, vds, vsb).vgs_at(gm_id)

    def at_gm_id(self, gm_id, length, vds, vsb=0.0):
        return self.curve(length, vds, vsb).at_gm_id(gm_id)


def open_table(folder, device, corner, temperature):
    return load_table(table_file(folder, device, corner, temperature))
