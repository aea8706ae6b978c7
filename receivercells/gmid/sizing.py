"""Size the ASK demodulator from the gm/ID tables and check its design budget.

The sizing is the design form of the hand method: each choice is made at the corner that is
worst for it, and every inequality of the budget is then evaluated on the sizes, from the tables.
PMOS quantities are magnitudes (VSG, VSD, VBS), as in the tables.
"""

import argparse
import math
import pathlib
import sys
import tomllib
from dataclasses import dataclass, field, replace

from receivercells.checks.sizes import positive, read_entries
from receivercells.gmid import hand
from receivercells.gmid.lookup import OutOfTable, TableError, open_table
from receivercells.primitives import capacitor
from receivercells.corners import kit_root

SIZES = pathlib.Path("design/ask_demodulator_sizes.toml")
FINGER_STEP = 0.05
PAIR_STEP = 4


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    temperature: float
    vdd: float
    ibias: float
    passives: str

    @property
    def name(self):
        return f"{self.process}_{self.temperature:g}C_{self.vdd:g}V_{self.ibias * 1e9:g}nA_{self.passives}"


# corners of the design budget
HEADROOM = Corner("fs", 0, 2.0, 120e-9, "high")
LOAD = Corner("sf", 0, 2.0, 120e-9, "high")
CHARGE = Corner("sf", 0, 2.0, 120e-9, "high")
FALL = (Corner("ss", 0, 2.8, 80e-9, "high"), Corner("ss", 85, 2.8, 80e-9, "high"))
DROOP = Corner("ff", 85, 2.0, 120e-9, "low")
SUPPLY = (Corner("ff", 0, 2.8, 120e-9, "low"), Corner("ff", 85, 2.8, 120e-9, "low"),
          Corner("ff", 85, 2.0, 120e-9, "low"))
TYPICAL = Corner("tt", 27, 2.0, 100e-9, "nom")
SINK = tuple(Corner(process, temperature, 2.8, 100e-9, "nom")
             for process in ("tt", "ss", "ff", "sf", "fs") for temperature in (0, 27, 85))


@dataclass(frozen=True)
class Design:
    """Choices and conditions that the sizing starts from; tests move them to probe a limit."""

    ibias: float = 100e-9
    carrier: float = 27e3
    amplitude: float = 30e-3
    vthr: float = 15e-3
    offset_sigma: float = 2.5e-3          # design target of the comparator
    recovery: float = 1.5e-6              # comparator time lost from each window
    headroom_margin: float = 60e-3
    tail_fraction: float = 0.95
    sink_error_limit: float = 0.15
    supply_limit: float = 5e-6
    offset_limit: float = 2.5e-3
    bit: float = 1464e-6
    load_capacitance: float = 50e-12
    fall_budget: float = hand.FALL_BUDGET
    hysteresis_margin: float = hand.HYSTERESIS_MARGIN
    detect_cycles: int = 8
    stretch_cycles: int = 4
    sigmas: float = 3.0
    capacitance_pf: float = 10.0

    unit_length: float = 8.0
    unit_gm_id: float = 18.0
    tail_units: int = 10
    sink_units: int = 20
    pair_length: float = 4.0
    pair_finger: float = 10.0
    load_length: float = 8.0
    load_gm_id: float = 12.0
    second_stage_length: float = 2.0
    switch_length: float = 20.0

    # inverter A and inverter B are fixed choices, held to the budget below
    schmitt: dict = field(default_factory=lambda: {
        "ma_n1": ("nfet", 2.0, 1.0, 2), "ma_n2": ("nfet", 2.0, 1.0, 2), "ma_n3": ("nfet", 0.42, 20.0, 2),
        "ma_p1": ("pfet", 4.0, 1.0, 2), "ma_p2": ("pfet", 4.0, 1.0, 2), "ma_p3": ("pfet", 0.42, 20.0, 2),
    })
    output: dict = field(default_factory=lambda: {
        "mb_n": ("nfet", 0.5, 0.5, 2), "mb_p": ("pfet", 1.0, 0.5, 2),
    })

    @property
    def period(self):
        return 1 / self.carrier

    def common_mode(self, vdd):
        return vdd / 2 + self.vthr


# the kit's vth mismatch coefficients (models_global.spice), V um per device
MISMATCH = {"nfet": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
            "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"}


def mismatch_coefficient(kind, pdk_root=None):
    path = kit_root(pdk_root) / "continuous/models_global.spice"
    name = MISMATCH[kind]
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        fields = line.lstrip("+ ").split("=")
        if len(fields) >= 2 and fields[0].strip() == name:
            try:
                return float(fields[1].split(";")[0])
            except ValueError:
                break
    raise SizingError(f"{path} gives no value for {name}")


def mim_parameters(passives, pdk_root=None):
    """Area coefficient in F/um2 and width bias in um of cap_mim_m3_1 at nom, high or low."""
    path = kit_root(pdk_root) / f"continuous/parameters_cap_{passives}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            if line.startswith(f".param {name} ="):
                # {A+corner_factor*B}, with corner_factor = 1 in every corner section
                try:
                    body = line.split("{", 1)[1].split("}", 1)[0]
                    base, step = body.split("+corner_factor*")
                    found[name] = float(base) + float(step)
                except (IndexError, ValueError):
                    raise SizingError(f"{path}: unparsed line {line.strip()!r}") from None
    if len(found) != 2:
        raise SizingError(f"{path} lacks the MiM area coefficient or width bias")
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_capacitance(unit_width, unit_length, units, passives, pdk_root=None):
    area, bias = mim_parameters(passives, pdk_root)
    return units * area * (unit_width + bias) * (unit_length + bias)


# device currents from the tables

class Tables:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.cache = {}
        self.thresholds = {}

    def __call__(self, kind, corner):
        key = (kind, corner.process, corner.temperature)
        if key not in self.cache:
            self.cache[key] = open_table(self.folder, kind, corner.process, corner.temperature)
        return self.cache[key]


def current(table, width, length, vgs, vds, vsb=0.0):
    """Drain current of a device of total width, extended linearly in VDS under the table's least."""
    if vds < 0:
        raise SizingError(f"{table.path.name}: negative VDS {vds:g}")
    vgs = min(max(vgs, 0.0), float(table.axes["vgs"][-1]))
    vsb = max(vsb, 0.0)
    least = float(table.axes["vds"][0])
    if vds >= least:
        return width * table.point(length, vds, vsb, vgs).id_per_w
    return width * table.point(length, least, vsb, vgs).id_per_w * vds / least


def bisect(function, low, high, tolerance=1e-4, label="root"):
    """Root of a function that changes sign once between low and high."""
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    if (at_low > 0) == (at_high > 0):
        raise SizingError(f"{label}: no root between {low:g} and {high:g}")
    while high - low > tolerance:
        middle = (low + high) / 2
        at_middle = function(middle)
        if (at_middle > 0) == (at_low > 0):
            low, at_low = middle, at_middle
        else:
            high = middle
    return (low + high) / 2


def diode_vgs(table, width, length, drain_current):
    top = float(table.axes["vgs"][-1])
    return bisect(lambda vgs: current(table, width, length, vgs, vgs) - drain_current, 0.05, top,
                  label=f"diode of {table.path.name}")


def gate_for_current(table, width, length, drain_current, vds, vsb=0.0):
    top = float(table.axes["vgs"][-1])
    return bisect(lambda vgs: current(table, width, length, vgs, vds, vsb) - drain_current, 0.0, top,
                  label=f"gate of {table.path.name}")


# sizes

@dataclass(frozen=True)
class Device:
    kind: str
    finger_width: float
    length: float
    fingers: int
    part: str
    role: str
    unit: str = ""
    units: int = 0

    @property
    def width(self):
        return self.finger_width * self.fingers


@dataclass(frozen=True)
class Capacitor:
    value_pf: float
    unit_width: float
    unit_length: float
    units: int
    part: str = "ask_demodulator"
    role: str = "hold capacitor C"
    kind: str = "cap_mim_m3_1"


def round_up(value, step=FINGER_STEP):
    return round(math.ceil(value / step - 1e-9) * step, 3)


def unit_device(design, tables):
    # the unit is a two-finger device at the tail's gm/ID, at tt 27 C
    table = tables("nfet", TYPICAL)
    point = table.at_gm_id(design.unit_gm_id, design.unit_length, 0.5)
    return round_up(design.ibias / point.id_per_w / 2)


def size(design, tables):
    finger = unit_device(design, tables)
    devices = {}

    def copy(name, units, part, role):
        devices[name] = Device("nfet", finger, design.unit_length, 2 * units, part, role, "m6", units)

    devices["m6"] = Device("nfet", finger, design.unit_length, 2, "comparator", "bias unit, diode on ibias")
    copy("m7", design.tail_units, "comparator", "tail")
    copy("m8", design.sink_units, "comparator", "second stage sink")

    # load mirror at its gm/ID, sized at sf 0 C
    branch = design.tail_units * design.ibias / 2
    load = tables("pfet", LOAD).at_gm_id(design.load_gm_id, design.load_length, 1.0)
    load_finger = round_up(branch / load.id_per_w / 2)
    devices["m3"] = Device("pfet", load_finger, design.load_length, 2, "comparator", "load mirror, diode")
    devices["m4"] = Device("pfet", load_finger, design.load_length, 2, "comparator", "load mirror, output")

    # input pair, the fewest two-finger units that leave the headroom at fs 0 C, in steps of four
    # so that the pair can be drawn in common centroid
    pair_units = PAIR_STEP
    while True:
        pair = Device("nfet", design.pair_finger, design.pair_length, 2 * pair_units, "comparator", "")
        trial = dict(devices, m1=pair, m2=pair)
        if headroom(design, tables, trial).holds or pair_units >= 64:
            break
        pair_units += PAIR_STEP
    devices["m1"] = replace(pair, role="input pair, ask side")
    devices["m2"] = replace(pair, role="input pair, ref side")

    # second stage: carries the sink's current at the load's VSG, so the first stage is balanced
    # at the trip point; a short channel keeps its gate, which the first stage must slew, small
    table = tables("pfet", LOAD)
    vsg_load = diode_vgs(table, devices["m3"].width, design.load_length, branch)
    sink = design.sink_units * design.ibias
    per_width = current(table, 1.0, design.second_stage_length, vsg_load, LOAD.vdd / 2)
    devices["m5"] = Device("pfet", round_up(sink / per_width / 2), design.second_stage_length, 2,
                           "comparator", "second stage")

    # discharge current I1, its own device of the unit's size
    devices["mi1"] = Device("nfet", finger, design.unit_length, 2, "ask_demodulator", "discharge current I1")

    # inverter A with its bias copies, and inverter B
    copy("ma_sink", 1, "ask_demodulator", "inverter A, pull-down bias")
    copy("ma_feed", 1, "ask_demodulator", "inverter A, feed of the pmos bias diode")
    devices["ma_diode"] = Device("pfet", finger, design.unit_length, 2, "ask_demodulator",
                                 "inverter A, pmos bias diode")
    devices["ma_source"] = Device("pfet", finger, design.unit_length, 2, "ask_demodulator",
                                  "inverter A, pull-up bias", "ma_diode", 1)
    roles = {"ma_n1": "lower pull-down", "ma_n2": "upper pull-down", "ma_n3": "pull-down feedback",
             "ma_p1": "upper pull-up", "ma_p2": "lower pull-up", "ma_p3": "pull-up feedback"}
    for name, (kind, width, length, fingers) in design.schmitt.items():
        devices[name] = Device(kind, width, length, fingers, "ask_demodulator", f"inverter A, {roles[name]}")
    for name, (kind, width, length, fingers) in design.output.items():
        role = "inverter B, pull-down" if kind == "nfet" else "inverter B, pull-up"
        devices[name] = Device(kind, width, length, fingers, "ask_demodulator", role)

    count, side = capacitor.plan(design.capacitance_pf)
    devices["c"] = Capacitor(design.capacitance_pf, side, side, count)

    # switch M: its current is in proportion to its width, so the width follows from the charge,
    # the larger of the +3 sigma case at sf 0 C and four-cycle detection at tt
    devices["ms"] = Device("pfet", 1.0, design.switch_length, 2, "ask_demodulator", "switch M")
    widths = []
    for row in (charge(design, tables, devices), detection(design, tables, devices)):
        corner = row.at
        per_width = switch_current(design, tables, devices, corner, corner.vdd - row.threshold) / devices["ms"].width
        widths.append((row.limit + row.i1 * design.period) / row.t_open / per_width)
    devices["ms"] = replace(devices["ms"], finger_width=max(0.42, round_up(max(widths) / 2)))
    return order(devices)


ORDER = ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "ms", "mi1", "c", "ma_sink", "ma_feed",
         "ma_diode", "ma_source", "ma_n1", "ma_n2", "ma_n3", "ma_p1", "ma_p2", "ma_p3", "mb_n", "mb_p")


def order(devices):
    return {name: devices[name] for name in ORDER if name in devices}


# operating points

def bias_gate(design, tables, devices, corner):
    unit = devices["m6"]
    return diode_vgs(tables("nfet", corner), unit.width, unit.length, corner.ibias)


def copy_current(design, tables, devices, name, corner, vds):
    """Current of a copy of the bias unit with its drain at vds."""
    device = devices[name]
    table = tables(device.kind, corner)
    return current(table, device.width, device.length, bias_gate(design, tables, devices, corner), vds)


def i1_sigma(design, tables, devices, corner):
    """Relative sigma of I1 against the bias unit, from the kit's vth mismatch and the gm/ID."""
    unit, output = devices["m6"], devices["mi1"]
    coefficient = mismatch_coefficient("nfet")
    gate = bias_gate(design, tables, devices, corner)
    gm_id = tables("nfet", corner).point(unit.length, gate, 0.0, gate).gm_id
    spread = math.hypot(coefficient / math.sqrt(unit.width * unit.length),
                        coefficient / math.sqrt(output.width * output.length))
    return gm_id * spread


def offset_sigma(design, tables, devices, corner=TYPICAL):
    """Input-referred offset sigma of the comparator from the pair and the load mirror."""
    pair, load = devices["m1"], devices["m3"]
    branch = design.tail_units * corner.ibias / 2
    vdd = corner.vdd
    vsg = diode_vgs(tables("pfet", corner), load.width, load.length, branch)
    gm_id_load = tables("pfet", corner).point(load.length, vsg, 0.0, vsg).gm_id
    tail = 0.1
    vgs = gate_for_current(tables("nfet", corner), pair.width, pair.length, branch,
                           vdd - vsg - tail, tail)
    gm_id_pair = tables("nfet", corner).point(pair.length, vdd - vsg - tail, tail, vgs).gm_id
    n_coefficient, p_coefficient = mismatch_coefficient("nfet"), mismatch_coefficient("pfet")
    pair_part = n_coefficient * math.sqrt(2 / (pair.width * pair.length))
    load_part = p_coefficient * math.sqrt(2 / (load.width * load.length)) * gm_id_load / gm_id_pair
    return math.hypot(pair_part, load_part)


@dataclass(frozen=True)
class Thresholds:
    rising: float
    falling: float

    @property
    def hysteresis(self):
        return self.rising - self.falling


SCHMITT = ("m6", "ma_sink", "ma_feed", "ma_diode", "ma_source", "ma_n1", "ma_n2", "ma_n3", "ma_p1", "ma_p2",
           "ma_p3")


def schmitt_thresholds(design, tables, devices, corner):
    """Thresholds of inverter A, kept for each set of its sizes, because each takes seconds."""
    key = (corner, tuple(devices[name] for name in SCHMITT))
    if key not in tables.thresholds:
        tables.thresholds[key] = solve_schmitt(design, tables, devices, corner)
    return tables.thresholds[key]


def solve_schmitt(design, tables, devices, corner):
    """Switching points of inverter A, each where its inner device outpulls the opposite stack.

    On a rising input the feedback device ma_n3 holds the node xn one VGS under the output,
    and the output falls once ma_n2, still in weak inversion, draws more than the pull-up stack
    can source; the falling input is the mirror case.
    """
    vdd = corner.vdd
    n, p = tables("nfet", corner), tables("pfet", corner)
    nbias = bias_gate(design, tables, devices, corner)
    sink, source = devices["ma_sink"], devices["ma_source"]
    n1, n2, n3 = devices["ma_n1"], devices["ma_n2"], devices["ma_n3"]
    p1, p2, p3 = devices["ma_p1"], devices["ma_p2"], devices["ma_p3"]
    settled = 0.1            # output this far from its rail when the opposite stack is judged

    # pmos bias: the diode takes the current of the nmos feed at its drain
    feed, diode = devices["ma_feed"], devices["ma_diode"]
    vsg_bias = bisect(lambda vsg: current(p, diode.width, diode.length, vsg, vsg)
                      - current(n, feed.width, feed.length, nbias, vdd - vsg), 0.05, vdd,
                      label="pmos bias of inverter A")

    def sink_current(sn):
        return current(n, sink.width, sink.length, nbias, sn)

    def source_current(sp):
        return current(p, source.width, source.length, vsg_bias, vdd - sp)

    def n_lower(vin, xn):
        # ma_sink under ma_n1, with ma_n1's drain at xn
        if xn <= 0:
            return 0.0
        sn = bisect(lambda sn: sink_current(sn) - current(n, n1.width, n1.length, vin - sn, xn - sn, sn),
                    0.0, xn, label="node sn")
        return sink_current(sn)

    def p_upper(vin, xp):
        if xp >= vdd:
            return 0.0
        sp = bisect(lambda sp: source_current(sp) - current(p, p1.width, p1.length, sp - vin, sp - xp, vdd - sp),
                    xp, vdd, label="node sp")
        return source_current(sp)

    def node_xn(vin):
        # output high: ma_n3 feeds xn from vdd, ma_n2 is still off
        return bisect(lambda xn: current(n, n3.width, n3.length, vdd - xn, vdd - xn, xn) - n_lower(vin, xn),
                      0.0, vdd, label="node xn")

    def node_xp(vin):
        return bisect(lambda xp: current(p, p3.width, p3.length, xp, xp, vdd - xp) - p_upper(vin, xp),
                      0.0, vdd, label="node xp")

    def pull_up(vin, out):
        # ma_source, ma_p1 and ma_p2 in series into the output
        return bisect(lambda xp: p_upper(vin, xp) - current(p, p2.width, p2.length, xp - vin, xp - out, vdd - xp),
                      out, vdd, label="pull-up stack")

    def pull_down(vin, out):
        return bisect(lambda xn: n_lower(vin, xn) - current(n, n2.width, n2.length, vin - xn, out - xn, xn),
                      0.0, out, label="pull-down stack")

    def rising(vin):
        out = vdd - settled
        xn = node_xn(vin)
        drawn = current(n, n2.width, n2.length, vin - xn, out - xn, xn)
        xp = pull_up(vin, out)
        return drawn - p_upper(vin, xp)

    def falling(vin):
        out = settled
        xp = node_xp(vin)
        drawn = current(p, p2.width, p2.length, xp - vin, xp - out, vdd - xp)
        xn = pull_down(vin, out)
        return n_lower(vin, xn) - drawn

    return Thresholds(bisect(rising, 0.0, vdd, 1e-3, "rising threshold"),
                      bisect(falling, 0.0, vdd, 1e-3, "falling threshold"))


def window(design, offset):
    return hand.comparison_window(design.amplitude, design.vthr + offset, design.period)


def switch_current(design, tables, devices, corner, vsd):
    switch = devices["ms"]
    return current(tables("pfet", corner), switch.width, switch.length, corner.vdd, vsd)


def capacitance(devices, passives):
    unit = devices["c"]
    return mim_capacitance(unit.unit_width, unit.unit_length, unit.units, passives)


# the budget

@dataclass(frozen=True)
class Inequality:
    name: str
    corner: str
    value: float
    limit: float
    sense: str          # "max" or "min"
    unit: str
    scale: float = 1.0

    def __post_init__(self):
        if self.sense not in ("max", "min"):
            raise ValueError(f"{self.name}: sense must be max or min, got {self.sense!r}")
        for name in ("value", "limit"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{self.name}: {name} {value!r} is not a finite number")

    @property
    def margin(self):
        return self.limit - self.value if self.sense == "max" else self.value - self.limit

    @property
    def holds(self):
        return self.margin >= 0

    def line(self):
        relation = "<=" if self.sense == "max" else ">="
        verdict = "holds" if self.holds else "FAILS"
        return (f"{self.name:<28} {self.corner:<24} {self.value * self.scale:10.4g} {relation} "
                f"{self.limit * self.scale:<10.4g} {self.unit:<3} margin {self.margin * self.scale:+.4g} {verdict}")


@dataclass(frozen=True)
class Charge(Inequality):
    threshold: float = 0.0
    i1: float = 0.0
    t_open: float = 0.0
    at: Corner = None


def headroom(design, tables, devices, corner=HEADROOM):
    """VGS of the pair plus the tail's VDS at 95 percent of its current, under the common mode."""
    n, p = tables("nfet", corner), tables("pfet", corner)
    tail = devices["m7"]
    gate = bias_gate(design, tables, devices, corner)
    full = current(n, tail.width, tail.length, gate, gate)
    vds_tail = bisect(lambda vds: current(n, tail.width, tail.length, gate, vds) - design.tail_fraction * full,
                      0.0, gate, label="tail VDS")
    branch = full / 2
    vsg_load = diode_vgs(p, devices["m3"].width, devices["m3"].length, branch)
    pair = devices["m1"]
    vds_pair = corner.vdd - vsg_load - vds_tail
    vgs = gate_for_current(n, pair.width, pair.length, branch, vds_pair, vds_tail)
    return Inequality("pair and tail headroom", corner.name, vgs + vds_tail,
                      design.common_mode(corner.vdd) - design.headroom_margin, "max", "mV", 1e3)


def supply_floor(design, tables, devices, corner=LOAD, stage="m3"):
    """Inequality (1) of the paper, with the load or the second stage as the PMOS."""
    n, p = tables("nfet", corner), tables("pfet", corner)
    gate = bias_gate(design, tables, devices, corner)
    tail = devices["m7"]
    vdsat_tail = n.point(tail.length, 0.5, 0.0, gate).vdsat
    branch = design.tail_units * corner.ibias / 2
    load = devices["m3"]
    vsg_load = diode_vgs(p, load.width, load.length, branch)
    pair = devices["m1"]
    vgs = gate_for_current(n, pair.width, pair.length, branch, 0.5, 0.1)
    vdsat_pair = n.point(pair.length, 0.5, 0.1, vgs).vdsat
    if stage == "m3":
        vsg = vsg_load
    else:
        second = devices["m5"]
        vsg = gate_for_current(p, second.width, second.length, design.sink_units * corner.ibias, corner.vdd / 2)
    floor = hand.supply_floor(vdsat_tail, vdsat_pair, vsg)
    return Inequality(f"inequality (1), {stage}", corner.name, floor, corner.vdd, "max", "V")


def charge(design, tables, devices, corner=CHARGE, offset=None, cycles=None, sigmas=None,
           name="charge of M per cycle"):
    """Net charge of M per carrier cycle at the upper threshold, with a +3 sigma offset and I1 high."""
    offset = design.sigmas * design.offset_sigma if offset is None else offset
    cycles = design.detect_cycles if cycles is None else cycles
    sigmas = design.sigmas if sigmas is None else sigmas
    thresholds = schmitt_thresholds(design, tables, devices, corner)
    t_open = window(design, offset) - design.recovery
    if t_open <= 0:
        raise SizingError(f"the recovery {design.recovery:g} s leaves no comparison window")
    drive = switch_current(design, tables, devices, corner, corner.vdd - thresholds.rising)
    i1 = (copy_current(design, tables, devices, "mi1", corner, thresholds.rising)
          * (1 + sigmas * i1_sigma(design, tables, devices, corner)))
    gained = hand.net_charge(drive, i1, design.period, t_open)
    needed = hand.required_charge(capacitance(devices, corner.passives), thresholds.rising, cycles)
    return Charge(name, corner.name, gained, needed, "min", "pC", 1e12,
                  threshold=thresholds.rising, i1=i1, t_open=t_open, at=corner)


def detection(design, tables, devices, corner=TYPICAL):
    """Four-cycle detection of the paper at tt, with no offset and a typical I1."""
    return charge(design, tables, devices, corner, offset=0.0, cycles=design.stretch_cycles, sigmas=0.0,
                  name="charge of M, four cycles")


def fall(design, tables, devices, corner):
    """Fall of the hold node from vdd to the lower threshold with I1 three sigma low."""
    thresholds = schmitt_thresholds(design, tables, devices, corner)
    i1 = (copy_current(design, tables, devices, "mi1", corner, thresholds.falling)
          * (1 - design.sigmas * i1_sigma(design, tables, devices, corner)))
    time = hand.fall_time(capacitance(devices, corner.passives), corner.vdd, thresholds.falling, i1)
    return Inequality("fall to the lower threshold", corner.name, time, design.fall_budget, "max", "us", 1e6)


def hold_node(design, tables, devices, corner=DROOP):
    """Hysteresis, peak and trough of the hold node in the 1 state, with I1 three sigma high."""
    thresholds = schmitt_thresholds(design, tables, devices, corner)
    t_open = window(design, design.sigmas * design.offset_sigma) - design.recovery
    i1 = (copy_current(design, tables, devices, "mi1", corner, corner.vdd)
          * (1 + design.sigmas * i1_sigma(design, tables, devices, corner)))
    smallest = capacitance(devices, corner.passives)
    budget = hand.hysteresis_budget(i1, design.period, t_open, smallest, design.hysteresis_margin)

    # the peak is where M's charge in the window just balances what I1 removes in a cycle
    def balance(vsd):
        return switch_current(design, tables, devices, corner, vsd) * t_open - i1 * design.period

    # a switch that cannot match I1 even across the whole supply leaves the node at vss
    if balance(corner.vdd) < 0:
        peak = 0.0
    else:
        peak = corner.vdd - bisect(balance, 0.0, corner.vdd, label="peak of the hold node")
    trough = peak - hand.droop(i1, design.period, t_open, smallest)
    return [Inequality("hysteresis of inverter A", corner.name, thresholds.hysteresis, budget, "min", "V"),
            Inequality("upper threshold under peak", corner.name, thresholds.rising, peak, "max", "V"),
            Inequality("lower threshold under trough", corner.name, thresholds.falling, trough, "max", "V")]


def sink_error(design, tables, devices, corner):
    """Ratio error of the sink with its drain at vdd, against its diode."""
    sink = devices["m8"]
    gate = bias_gate(design, tables, devices, corner)
    table = tables("nfet", corner)
    error = current(table, sink.width, sink.length, gate, corner.vdd) / current(
        table, sink.width, sink.length, gate, gate) - 1
    return Inequality("ratio error of the sink", corner.name, abs(error), design.sink_error_limit, "max", "%", 100)


def supply_current(design, tables, devices, corner):
    """Mean current of the 1 bit: bias, tail, sink, I1, inverter A's bias and the charge of both loads."""
    gate = bias_gate(design, tables, devices, corner)
    n = tables("nfet", corner)
    unit = devices["m6"]
    per_unit = current(n, unit.width, unit.length, gate, gate)
    tail = current(n, devices["m7"].width, unit.length, gate, 0.3)
    sink = current(n, devices["m8"].width, unit.length, gate, corner.vdd)
    i1 = per_unit * (1 + design.sigmas * i1_sigma(design, tables, devices, corner))
    feed = copy_current(design, tables, devices, "ma_feed", corner, corner.vdd / 2)
    loads = (design.load_capacitance + capacitance(devices, corner.passives)) * corner.vdd / design.bit
    total = corner.ibias + tail + sink + i1 + feed + loads
    return Inequality("supply current", corner.name, total, design.supply_limit, "max", "uA", 1e6)


def offset(design, tables, devices, corner=TYPICAL):
    return Inequality("offset sigma, design target", corner.name, offset_sigma(design, tables, devices, corner),
                      design.offset_limit, "max", "mV", 1e3)


def budget(design, tables, devices):
    rows = [headroom(design, tables, devices),
            supply_floor(design, tables, devices, stage="m3"),
            supply_floor(design, tables, devices, stage="m5"),
            charge(design, tables, devices),
            detection(design, tables, devices)]
    rows += [fall(design, tables, devices, corner) for corner in FALL]
    rows += hold_node(design, tables, devices)
    rows.append(max((sink_error(design, tables, devices, corner) for corner in SINK), key=lambda row: row.value))
    rows.append(max((supply_current(design, tables, devices, corner) for corner in SUPPLY),
                    key=lambda row: row.value))
    rows.append(offset(design, tables, devices))
    return rows


# sizes file

def read_sizes(path=SIZES):
    """The devices of a sizes file, refused on the first file fault that the netlist check finds."""
    path = pathlib.Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not TOML: {error}") from None
    entries, faults = read_entries(raw)
    for name, entry in raw.items():
        if isinstance(entry, dict) and not isinstance(entry.get("role"), str):
            faults.append(f"sizes: {name} has no role")
        if isinstance(entry, dict) and entry.get("kind") == "cap_mim_m3_1" and positive(entry, "value_pf") is None:
            faults.append(f"sizes: {name}.value_pf is not a positive number")
    if faults:
        raise SizingError(f"{path}: {'; '.join(faults)}")

    devices = {}
    for name, entry in raw.items():
        if entry["kind"] == "cap_mim_m3_1":
            devices[name] = Capacitor(float(entry["value_pf"]), float(entry["unit_width"]),
                                      float(entry["unit_length"]), entry["units"], entry["part"], entry["role"])
        else:
            devices[name] = Device(entry["kind"], float(entry["finger_width"]), float(entry["length"]),
                                   entries[name.lower()].count, entry["part"], entry["role"],
                                   entry.get("unit", ""), entry.get("units", 0))
    missing = [name for name in ORDER if name not in devices]
    if missing:
        raise SizingError(f"{path} lacks {', '.join(missing)}")
    return devices


def number(value):
    return f"{value:g}" if value != int(value) else f"{value:.1f}"


def write_sizes(devices, path=SIZES):
    lines = ["# generated by make sizes (python -m receivercells.gmid.sizing) from the gm/ID tables; "
             "change the sizing, not this file",
             "# widths and lengths in um; a device of units is that many copies of its unit, "
             "each of the unit's fingers"]
    for name, device in devices.items():
        lines += ["", f"[{name}]", f'part = "{device.part}"', f'role = "{device.role}"', f'kind = "{device.kind}"']
        if isinstance(device, Capacitor):
            lines += [f"value_pf = {number(device.value_pf)}", f"unit_width = {number(device.unit_width)}",
                      f"unit_length = {number(device.unit_length)}", f"units = {device.units}"]
            continue
        lines += [f"finger_width = {number(device.finger_width)}", f"length = {number(device.length)}"]
        if device.unit:
            lines += [f'unit = "{device.unit}"', f"units = {device.units}"]
        else:
            lines.append(f"fingers = {device.fingers}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# tables for the reference manual

DOC = pathlib.Path("doc/generated")
NOTICE = ".. generated by make sizes (python -m receivercells.gmid.sizing) from {source}; do not edit"


def size_text(device):
    if isinstance(device, Capacitor):
        return f"{device.units} x {device.unit_width:g} x {device.unit_length:g}", f"{device.value_pf:g} pF"
    count = f"{device.units} x {device.unit}" if device.unit else f"{device.fingers} fingers"
    return f"{device.finger_width:g} / {device.length:g}", count


def sizes_table(devices):
    lines = [NOTICE.format(source=SIZES), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Device", "     - Part", "     - Role", "     - Kind", "     - W / L (um), a finger",
             "     - Fingers or units"]
    for name, device in devices.items():
        shape, count = size_text(device)
        lines += [f"   * - {name}", f"     - {device.part}", f"     - {device.role}", f"     - {device.kind}",
                  f"     - {shape}", f"     - {count}"]
    return "\n".join(lines) + "\n"


def budget_table(rows, run):
    lines = [NOTICE.format(source=f"the gm/ID tables in run \"{run}\""), "", ".. list-table::",
             "   :header-rows: 1", "", "   * - Inequality", "     - Corner", "     - Value", "     - Limit",
             "     - Margin"]
    for row in rows:
        relation = "at most" if row.sense == "max" else "at least"
        lines += [f"   * - {row.name}", f"     - {row.corner}", f"     - {row.value * row.scale:.4g} {row.unit}",
                  f"     - {relation} {row.limit * row.scale:.4g} {row.unit}",
                  f"     - {row.margin * row.scale:+.4g} {row.unit}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid", type=pathlib.Path)
    parser.add_argument("--out", default=SIZES, type=pathlib.Path)
    parser.add_argument("--check", action="store_true", help="evaluate the budget on the committed sizes only")
    parser.add_argument("--doc", type=pathlib.Path, default=None,
                        help="also write the sizes and budget tables of the reference manual here")
    parser.add_argument("--run", default="make sizes", help="run named in the budget table")
    args = parser.parse_args(argv)

    design = Design()
    tables = Tables(args.tables)
    try:
        if args.check:
            devices = read_sizes(args.out)
        else:
            devices = size(design, tables)
            write_sizes(devices, args.out)
            print(f"sizes: wrote {args.out}")
        rows = budget(design, tables, devices)
    except (SizingError, TableError, OutOfTable, ValueError) as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(row.line())
    if args.doc:
        args.doc.mkdir(parents=True, exist_ok=True)
        (args.doc / "sizes.inc").write_text(sizes_table(devices))
        (args.doc / "budget.inc").write_text(budget_table(rows, args.run))
    failed = [row.name for row in rows if not row.holds]
    if failed:
        print(f"sizes: budget fails: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
