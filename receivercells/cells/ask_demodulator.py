"""The ASK demodulator: the comparator under the hold capacitor C, with switch M, the I1
source and inverters A and B in an NMOS row and a PMOS row below it."""

from pathlib import Path

import gdstk

from .. import layers, rules
from ..gmid.sizing import SIZES, read_sizes
from ..primitives.capacitor import BUS as PLATE_BUS, BUS_GAP as PLATE_GAP, PLATE_TAB, capacitor, plan
from ..primitives.device import BUS, STRAP, TAP, body_lines, unit_device
from ..primitives.drawing import Drawing, floor_grid, nm
from ..primitives.guard_ring import RING
from .comparator import (MARGIN, TRACK, VIA_END, Placed, along_x, along_y, comparator, local_box,
                         met2_along_y, place, via)

ROOT = Path(__file__).resolve().parents[2]

PORTS = ("vdd", "vss", "ask", "ref", "ibias", "out")

# drain, gate and source of each device, left to right; a source on "body" is tied to the body
NMOS = {
    "mb_n": ("out", "a", "body"),
    "ma_n3": ("vdd", "a", "xn"),
    "ma_n2": ("a", "hold", "xn"),
    "ma_n1": ("xn", "hold", "sn"),
    "ma_sink": ("sn", "ibias", "body"),
    "ma_feed": ("pbias", "ibias", "body"),
    "mi1": ("hold", "ibias", "body"),
}
PMOS = {
    "ms": ("hold", "cmp", "body"),
    "ma_diode": ("pbias", "pbias", "body"),
    "ma_source": ("sp", "pbias", "body"),
    "ma_p1": ("xp", "hold", "sp"),
    "ma_p2": ("a", "hold", "xp"),
    "ma_p3": ("vss", "a", "xp"),
    "mb_p": ("out", "a", "body"),
}

# met2 tracks of the channel between the rows, top to bottom
TRACKS = ("hold", "cmp", "ibias", "pbias", "sn", "xn", "a", "xp", "sp", "vss", "vdd", "out")

# spacings in nm
RAIL_GAP = 3000          # the comparator to the NMOS row's rail
EDGE = 2000              # the comparator or a row to the cell's side
DROP = 1000              # a port wire past the comparator to its drop
TAB_DROP = 800           # the rail to the via2 of the capacitor's bottom plate
JOIN = 1000              # met1 from the comparator's ring to the rail
SPINE_END = 500          # spines of the two rows that share an x keep this far apart in y
SPINE_STEP = 100
LABEL_INSET = 100        # a port label inside its wire's end

VIA2 = nm(rules.VIA2_1)
VIA3 = nm(rules.VIA3_1)
MET2_PAD = VIA2 + 2 * nm(rules.VIA2_4A)
MET3_WIDTH = 400         # over a via2 (m3.4) and a via3 (via3.5)
MET4_WIDTH = 600


def square(drawing, layer, x, y, side):
    half = side // 2
    drawing.rect(layer, x - half, y - half, x + half, y + half)


def wire_y(drawing, layer, width, x, y0, y1):
    """A wire along y from y0 to y1, reaching half its width past each end."""
    low, high = sorted((y0, y1))
    half = width // 2
    drawing.rect(layer, x - half, low - half, x + half, high + half)


def met3_along_y(drawing, x, y0, y1):
    wire_y(drawing, layers.MET3, MET3_WIDTH, x, y0, y1)


def met4_along_y(drawing, x, y0, y1):
    wire_y(drawing, layers.MET4, MET4_WIDTH, x, y0, y1)


def via2(drawing, x, y):
    """A via2 with its met2 and met3 pads."""
    square(drawing, layers.MET2, x, y, MET2_PAD)
    square(drawing, layers.VIA2, x, y, VIA2)
    met3_along_y(drawing, x, y, y)


def via3(drawing, x, y):
    """A via3 with its met3 and met4 pads."""
    met3_along_y(drawing, x, y, y)
    square(drawing, layers.VIA3, x, y, VIA3)
    met4_along_y(drawing, x, y, y)


def fingers(device, key):
    if device.fingers % 2:
        raise ValueError(f"{key}: {device.fingers} fingers are not whole two-finger units")
    return device.fingers


def label_points(cell):
    """Each label of a cell by its text, in nm."""
    return {label.text: (round(label.origin[0] * 1000), round(label.origin[1] * 1000))
            for label in cell.labels}


class Device:
    """A unit device of the sizes file placed in a row, with where its terminals leave it."""

    def __init__(self, name, key, device, nets, row_kind):
        if device.kind != row_kind:
            raise ValueError(f"{key} is of kind {device.kind}, not {row_kind} like its row")
        rows = []
        self.key = key
        self.nets = dict(zip(("d", "g", "s"), nets))
        self.cell = unit_device(f"{name}_{key}", device.kind, device.finger_width, device.length,
                                fingers(device, key), rows=rows)
        self.row = rows[0]
        self.placed = Placed(self.cell, rows, 0, 0)
        row = self.row
        self.lines = body_lines(row.links[0], row.links[1], row.bottom["source"] - BUS,
                                row.top["source"] + BUS)

        # met2 levels where each terminal leaves the device on its left; an NMOS source
        # leaves by its lower bus and a PMOS one by its upper, the side that faces the channel
        source = (row.bottom["source"] - BUS // 2 if row_kind == "nfet"
                  else row.top["source"] + BUS // 2)
        self.exits = {"d": row.top["drain"] + BUS // 2, "g": row.top["pad"][1], "s": source}
        self.spine_nets = []
        for terminal in ("d", "g", "s"):
            net = self.nets[terminal]
            if net != "body" and net not in self.spine_nets:
                self.spine_nets.append(net)

    def box(self):
        return self.placed.box()

    def point(self, x, y):
        return self.placed.point(x, y)


def place_row(drawing, devices, start, level, line, tracks, spares=(), avoid=()):
    """Place devices left to right from x = start, each with its spines in the gap on its left,
    so that body line `line` (2 lower strip, 3 upper) of every device lies at y = level.

    A spine runs on met1 from its device's exits to its net's track at y = tracks[net], and a
    spare spine from its track to y = level.  A device moves right until none of its spines
    comes near a spine of avoid.  Returns the spines as (net, x, low, high, device or None)
    and the right edge of the row.
    """
    spines = []
    cursor = start
    for index, device in enumerate(devices):
        device.placed.dy = level - device.lines[line]
        nets = (list(spares) if index == 0 else []) + device.spine_nets
        owners = [None] * (len(nets) - len(device.spine_nets)) + [device] * len(device.spine_nets)

        # the drain's spine is the nearest to the device
        nets.reverse()
        owners.reverse()
        spans = []
        for net, owner in zip(nets, owners):
            ys = [tracks[net]]
            if owner is None:
                ys.append(level)
            else:
                ys += [device.point(0, device.exits[terminal])[1]
                       for terminal in ("d", "g", "s") if device.nets[terminal] == net]
            spans.append((min(ys), max(ys)))
        while True:
            xs = [cursor + MARGIN + STRAP // 2 + position * TRACK for position in range(len(nets))]
            if not any(abs(x - other[0]) < TRACK and low < other[2] + SPINE_END and high > other[1] - SPINE_END
                       for x, (low, high) in zip(xs, spans) for other in avoid):
                break
            cursor += SPINE_STEP
        left = xs[-1] + STRAP // 2 + MARGIN
        device.placed.dx = floor_grid(left - local_box(device.cell)[0])
        place(drawing, device.placed)
        spines += [(net, x, low, high, owner)
                   for net, x, (low, high), owner in zip(nets, xs, spans, owners)]
        cursor = device.box()[2]
    return spines, cursor


def ask_demodulator(name="ask_demodulator", sizes=ROOT / SIZES):
    """The demodulator with ports vdd, vss, ask, ref, ibias and out, sized by the sizes file."""
    devices = read_sizes(sizes)
    hold_cap = devices["c"]
    if hold_cap.unit_width != hold_cap.unit_length:
        raise ValueError(f"c has units of {hold_cap.unit_width} um by {hold_cap.unit_length} um, "
                         f"and the capacitor generator draws square units only")
    count, side = plan(hold_cap.value_pf)
    if (count, side) != (hold_cap.units, hold_cap.unit_width):
        raise ValueError(f"c of {hold_cap.value_pf} pF is drawn as {count} units of {side} um, not the "
                         f"{hold_cap.units} units of {hold_cap.unit_width} um of the sizes file")

    drawing = Drawing(name)

    # comparator, and its port wires as it leaves them
    inner = comparator(f"{name}_comparator", sizes)
    compared = Placed(inner, [], 0, 0)
    place(drawing, compared)
    ports = label_points(inner)
    cx0, cy0, cx1, cy1 = compared.box()
    left_edge, right_edge = cx0 - EDGE, cx1 + EDGE

    # rows: NMOS under the comparator with its upper strips joined as the vss rail, the
    # channel, then PMOS with its lower strips joined as the vdd rail
    nmos = [Device(name, key, devices[key], nets, "nfet") for key, nets in NMOS.items()]
    pmos = [Device(name, key, devices[key], nets, "pfet") for key, nets in PMOS.items()]
    start = left_edge + EDGE
    strip_half = TAP // 2
    vss_y = floor_grid(cy0 - RAIL_GAP - strip_half)
    for device in nmos:
        device.placed.dy = vss_y - device.lines[3]
    nmos_bottom = min(device.box()[1] for device in nmos)
    track_y = {}
    for index, net in enumerate(TRACKS):
        track_y[net] = nmos_bottom - MARGIN - BUS // 2 - index * TRACK
    channel_bottom = track_y[TRACKS[-1]] - BUS // 2 - MARGIN
    above = max(local_box(device.cell)[3] - device.lines[2] for device in pmos)
    vdd_y = floor_grid(channel_bottom - above)

    nmos_spines, nmos_right = place_row(drawing, nmos, start, vss_y, 3, track_y, spares=("vss",))
    pmos_spines, pmos_right = place_row(drawing, pmos, start, vdd_y, 2, track_y,
                                        avoid=[spine[1:4] for spine in nmos_spines])
    right_edge = max(right_edge, nmos_right + EDGE, pmos_right + EDGE)

    # one well and one hvi over each row, so that no gap between devices is left
    for devices_of_row, well in ((pmos, True), (nmos, False)):
        boxes = []
        for device in devices_of_row:
            for polygon in device.cell.polygons:
                if (polygon.layer, polygon.datatype) == layers.HVI:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    boxes.append((*device.point(round(x0 * 1000), round(y0 * 1000)),
                                  *device.point(round(x1 * 1000), round(y1 * 1000))))
        box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
               max(b[2] for b in boxes), max(b[3] for b in boxes))
        drawing.rect(layers.HVI, *box)
        if well:
            drawing.rect(layers.NWELL, *box)

    # rails over the strips the rows face away from the channel with
    for level, x_low, x_high in ((vss_y, start, nmos_right), (vdd_y, left_edge, pmos_right)):
        drawing.rect(layers.MET1, x_low, level - strip_half, x_high, level + strip_half)

    # every terminal out to its spine, and every spine to its track
    via_points = {net: [] for net in TRACKS}
    for net, x, low, high, device in nmos_spines + pmos_spines:
        along_y(drawing, x, low, high)
        via(drawing, x, track_y[net])
        via_points[net].append(x)
        if device is None:
            continue
        row = device.row
        for terminal in ("d", "g", "s"):
            if device.nets[terminal] != net:
                continue
            if terminal == "g":
                end = row.top["pad"][0]
                via(drawing, *device.point(*row.top["pad"]))
            else:
                end = row.links[0]
            x_end, y = device.point(end, device.exits[terminal])
            along_x(drawing, x, x_end, y)
            via(drawing, x, y)

    # sources on the body, joined on the right
    for device in nmos + pmos:
        if device.nets["s"] != "body":
            continue
        row = device.row
        x0, y = device.point(row.links[1] + VIA_END, row.top["source"] + BUS // 2)
        x1, _ = device.point(device.lines[1], 0)
        along_x(drawing, x0, x1, y)
        via(drawing, x1, y)

    # vss: the comparator's ring down to the NMOS rail
    ring_y = ports["out"][1] + RING // 2
    rail_left, rail_right = start, nmos_right
    for fraction in (1, 3, 5, 7):
        x = floor_grid(rail_left + (rail_right - rail_left) * fraction // 8)
        drawing.rect(layers.MET1, x - JOIN // 2, vss_y, x + JOIN // 2, ring_y)

    # vdd: the comparator's supply out left and down to the PMOS rail, which the vdd track joins
    vdd_x = left_edge + EDGE // 4
    comparator_vdd = ports["vdd"]
    along_x(drawing, comparator_vdd[0], vdd_x, comparator_vdd[1])
    via(drawing, vdd_x, comparator_vdd[1])
    along_y(drawing, vdd_x, comparator_vdd[1], vdd_y)
    via(drawing, vdd_x, track_y["vdd"])
    via_points["vdd"].append(vdd_x)

    # ask and ref straight out to the cell's sides
    ask = ports["inp"]
    along_x(drawing, ask[0], left_edge + VIA_END, ask[1])
    ref = ports["inn"]
    along_x(drawing, ref[0], right_edge - VIA_END, ref[1])

    # ibias out right, and down on met3 into the channel
    ibias = ports["ibias"]
    ibias_x = cx1 + DROP
    along_x(drawing, ibias[0], right_edge - VIA_END, ibias[1])
    via2(drawing, ibias_x, ibias[1])
    met3_along_y(drawing, ibias_x, ibias[1], track_y["ibias"])
    via2(drawing, ibias_x, track_y["ibias"])
    via_points["ibias"].append(ibias_x)

    # cmp: the comparator's output down on met3 into the channel
    cmp_x, cmp_top = ports["out"]
    cmp_y = cmp_top - DROP
    met2_along_y(drawing, cmp_x, cmp_top + VIA_END, cmp_y)
    via2(drawing, cmp_x, cmp_y)
    met3_along_y(drawing, cmp_x, cmp_y, track_y["cmp"])
    via2(drawing, cmp_x, track_y["cmp"])
    via_points["cmp"].append(cmp_x)

    # out: its track out to the right side
    via_points["out"].append(right_edge - VIA_END)

    # hold capacitor over the comparator, centred on it
    plate = capacitor(f"{name}_c", hold_cap.value_pf)
    px0, py0, px1, py1 = local_box(plate)
    sheet = Placed(plate, [], floor_grid((cx0 + cx1) // 2 - (px0 + px1) // 2),
                   floor_grid((cy0 + cy1) // 2 - (py0 + py1) // 2))
    place(drawing, sheet)
    plate_points = label_points(plate)

    # top plate: down from the lower met4 bus on met4, then met3 and met2 onto the hold track
    top_x, _ = sheet.point(plate_points["top"][0], 0)
    bus_y = sheet.point(0, py0 + PLATE_BUS // 2)[1]
    hold_via = track_y["hold"] - 2 * MET3_WIDTH
    met4_along_y(drawing, top_x, bus_y, hold_via)
    via3(drawing, top_x, hold_via)
    met3_along_y(drawing, top_x, hold_via, track_y["hold"])
    via2(drawing, top_x, track_y["hold"])
    via_points["hold"].append(top_x)

    # bottom plate: its met3 tab down to the vss rail
    tab_x, tab_y = sheet.point(*plate_points["bot"])
    tab_drop = vss_y + TAB_DROP
    met3_along_y(drawing, tab_x, tab_y, tab_drop)
    via2(drawing, tab_x, tab_drop)
    met2_along_y(drawing, tab_x, tab_drop, vss_y)
    via(drawing, tab_x, vss_y)

    # channel tracks
    for net, xs in via_points.items():
        if not xs:
            raise ValueError(f"the channel track of {net} joins nothing")
        along_x(drawing, min(xs), max(xs), track_y[net])

    # ports
    inside = LABEL_INSET
    drawing.label(layers.MET2, "ask", left_edge + inside, ask[1])
    drawing.label(layers.MET2, "ref", right_edge - inside, ref[1])
    drawing.label(layers.MET2, "ibias", right_edge - inside, ibias[1])
    drawing.label(layers.MET2, "out", right_edge - inside, track_y["out"])
    drawing.label(layers.MET1, "vdd", left_edge + inside, vdd_y)
    drawing.label(layers.MET1, "vss", rail_left + inside, vss_y)

    # inner nets that the benches probe
    drawing.label(layers.MET2, "hold", top_x, track_y["hold"])
    drawing.label(layers.MET2, "cmp", cmp_x, cmp_top)
    return drawing.cell

