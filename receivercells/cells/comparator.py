"""The demodulator's comparator, drawn from the library's primitives inside a p-tap guard ring."""

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import layers
from ..gmid.sizing import SIZES, read_sizes
from ..primitives.device import BUS, LINK_PITCH, STRAP, VIA, body_lines, unit_device
from ..primitives.drawing import Drawing, floor_grid
from ..primitives.guard_ring import RING, RING_GAP, draw_ring
from ..primitives.mirror import bias_mirror, mirror
from ..primitives.pair import pair

ROOT = Path(__file__).resolve().parents[2]

PORTS = ("vdd", "vss", "inp", "inn", "ibias", "out")

# spacings in nm
WELL_GAP = 2000          # n-well of a PMOS block to the taps and diffusion of an NMOS block
CLEAR = 500              # an input route to the block below it
TRACK = 700              # between neighbouring routes
MARGIN = 800             # a route or block to the ring and the blocks beside it
VIA_END = VIA // 2 + 85  # a wire's end past the centre of its via


@dataclass
class Placed:
    """A primitive copied into the cell: turned about its origin, then moved by dx, dy (nm)."""

    cell: gdstk.Cell
    rows: list
    dx: int
    dy: int
    turn: str = "none"       # "none", "mirror" (x to -x) or "half" (x to -x and y to -y)

    def point(self, x, y):
        if self.turn in ("mirror", "half"):
            x = -x
        if self.turn == "half":
            y = -y
        return x + self.dx, y + self.dy

    def box(self):
        x0, y0, x1, y1 = local_box(self.cell)
        xs, ys = zip(self.point(x0, y0), self.point(x1, y1))
        return min(xs), min(ys), max(xs), max(ys)

    def body(self):
        """Centres of the body links (x) and tap strips (y) as drawn, before the turn.

        The right link is that of a block with one drain bus below its rows; a bias mirror's
        lies further out by its further output links, and only its left one is read here.
        """
        left, right = self.rows[0].links
        return body_lines(left, right, self.rows[-1].bottom["source"] - BUS,
                          self.rows[0].top["source"] + BUS)

    def links(self):
        return self.body()[:2]

    def strips(self):
        _, _, bottom, top = self.body()
        return top, bottom


def local_box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)


def place(drawing, placed):
    """Copy every shape of the placed cell into the drawing; its labels stay behind."""
    for polygon in placed.cell.polygons:
        points = [placed.point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
        drawing.cell.add(gdstk.Polygon([(x / 1000, y / 1000) for x, y in points],
                                       layer=polygon.layer, datatype=polygon.datatype))
    return placed


# wires: met2 runs along x and met1 along y, each past its ends by the end of a via

def along_x(drawing, x0, x1, y):
    low, high = sorted((x0, x1))
    drawing.rect(layers.MET2, low - VIA_END, y - BUS // 2, high + VIA_END, y + BUS // 2)


def along_y(drawing, x, y0, y1):
    low, high = sorted((y0, y1))
    drawing.rect(layers.MET1, x - STRAP // 2, low - VIA_END, x + STRAP // 2, high + VIA_END)


def via(drawing, x, y):
    drawing.rect(layers.VIA, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def met2_along_y(drawing, x, y0, y1):
    low, high = sorted((y0, y1))
    drawing.rect(layers.MET2, x - BUS // 2, low - VIA_END, x + BUS // 2, high + VIA_END)


def tie(drawing, x0, x1, y):
    """A source bus at y carried from x0 out to the body link at x1, and a via onto the link."""
    along_x(drawing, x0, x1, y)
    via(drawing, x1, y)


def units(device):
    """Two-finger units of a device of the sizes file."""
    if device.fingers % 2:
        raise ValueError(f"{device.role}: {device.fingers} fingers are not whole two-finger units")
    return device.fingers // 2


def comparator(name="comparator", sizes=ROOT / SIZES):
    """The comparator with ports vdd, vss, inp, inn, ibias and out, sized by the sizes file."""
    devices = read_sizes(sizes)
    m1, m2, m3, m4, m5, m6 = (devices[key] for key in ("m1", "m2", "m3", "m4", "m5", "m6"))
    if (m1.finger_width, m1.length, m1.fingers) != (m2.finger_width, m2.length, m2.fingers):
        raise ValueError("m1 and m2 differ, so they cannot be drawn as one pair")
    # the reference of a drawn mirror is one unit of two fingers
    for key, device in (("m3", m3), ("m6", m6)):
        if device.fingers != 2:
            raise ValueError(f"{key} has {device.fingers} fingers, not the one two-finger unit that "
                             f"a mirror's reference is drawn as")
    if (m3.finger_width, m3.length) != (m4.finger_width, m4.length) or m4.fingers % m3.fingers:
        raise ValueError("m4 is no whole multiple of m3's unit, so the load cannot be drawn as a "
                         "mirror")
    copies = {key: device for key, device in devices.items()
              if device.part == "comparator" and device.unit == "m6"}
    if sorted(copies) != ["m7", "m8"]:
        raise ValueError(f"the bias mirror must give m7 and m8 from m6, not {sorted(copies)}")

    drawing = Drawing(name)

    # blocks
    rows = []
    pair_cell = pair(f"{name}_pair", m1.kind, m1.finger_width, m1.length, units(m1), "centroid",
                     rows=rows)
    input_pair = place(drawing, Placed(pair_cell, rows, 0, 0))
    top_row, bottom_row = rows

    rows = []
    load_cell = mirror(f"{name}_load", m3.kind, m3.finger_width, m3.length,
                       m4.fingers // m3.fingers, rows=rows)
    inp_y = top_row.top["pad"][1]
    load_top = local_box(load_cell)[3]
    load = Placed(load_cell, rows, 0, inp_y - BUS // 2 - CLEAR - load_top, "mirror")
    load.dx = input_pair.box()[0] - WELL_GAP + local_box(load_cell)[0]
    place(drawing, load)

    channel_top = min(input_pair.box()[1], load.box()[1]) - MARGIN
    track_x = channel_top - BUS // 2
    track_tail = track_x - TRACK

    rows = []
    outputs = {"tail": copies["m7"].units, "sink": copies["m8"].units}
    bias_cell = bias_mirror(f"{name}_bias", m6.kind, m6.finger_width, m6.length, outputs,
                            rows=rows)
    bias_top = track_tail - BUS // 2 - MARGIN
    bias = Placed(bias_cell, rows, 0, bias_top - local_box(bias_cell)[3], "mirror")

    rows = []
    second_cell = unit_device(f"{name}_second", m5.kind, m5.finger_width, m5.length, m5.fingers,
                              rows=rows)
    second = Placed(second_cell, rows, 0, 0, "half")
    second.dy = bias_top + local_box(second_cell)[1]

    # widths: the pair sits in the middle of the ring so that both inputs are as long, and the
    # bias tier (second stage, three routes, bias mirror) sets the width
    gap = 4 * TRACK
    bias_width = local_box(bias_cell)[2] - local_box(bias_cell)[0]
    second_width = local_box(second_cell)[2] - local_box(second_cell)[0]
    tier = MARGIN + second_width + gap + bias_width + MARGIN
    centre = (top_row.strip_x[0] + top_row.right) // 2
    half = max(math.ceil(tier / 2), centre - (load.box()[0] - MARGIN - TRACK))
    half = math.ceil(half / 10) * 10
    ring_left, ring_right = centre - half, centre + half
    second.dx = ring_left + MARGIN + local_box(second_cell)[2]
    bias.dx = ring_right - MARGIN + local_box(bias_cell)[0]
    place(drawing, second)
    place(drawing, bias)
    ring_top = input_pair.box()[3] + MARGIN
    ring_bottom = bias.box()[1] - MARGIN
    outer_left, outer_right = ring_left - RING, ring_right + RING

    # inputs, each from its outer gate pad straight out over the ring, as images of each other
    # through the pair's centre
    inp_x, inp_y = top_row.top["pad"]
    inn_x, inn_y = bottom_row.bottom["pad"]
    via(drawing, inp_x, inp_y)
    along_x(drawing, inp_x, outer_left + VIA_END, inp_y)
    via(drawing, inn_x, inn_y)
    along_x(drawing, inn_x, outer_right - VIA_END, inn_y)
    drawing.label(layers.MET2, "inp", outer_left, inp_y)
    drawing.label(layers.MET2, "inn", outer_right, inn_y)

    # d1: the pair's a drains, down their link to the load's reference drains
    left_link = top_row.links[0]
    load_in = load.point(load.rows[1].links[0], load.rows[1].top["drain"] + BUS // 2)
    via(drawing, left_link, load_in[1])
    along_x(drawing, left_link, load_in[0], load_in[1])

    # x: the pair's b drains, out left under the load to the second stage's gate and round to
    # the load's outputs
    x_drop = (input_pair.box()[0] + load.box()[2]) // 2
    x_bus = bottom_row.drains["B"]
    along_x(drawing, bottom_row.strip_x[0], x_drop, x_bus)
    via(drawing, x_drop, x_bus)
    along_y(drawing, x_drop, x_bus, track_x)
    via(drawing, x_drop, track_x)

    load_out = load.point(load.rows[-1].links[1], load.rows[-1].drains["B"])
    x_rise = load.box()[0] - MARGIN
    along_x(drawing, x_drop, x_rise, track_x)
    via(drawing, x_rise, track_x)
    along_y(drawing, x_rise, track_x, load_out[1])
    via(drawing, x_rise, load_out[1])
    along_x(drawing, x_rise, load_out[0], load_out[1])

    second_right = second.box()[2]
    x_down = second_right + TRACK
    out_down = x_down + TRACK
    tail_down = out_down + TRACK
    gate = second.point(*second.rows[0].top["pad"])
    via(drawing, x_down, track_x)
    along_y(drawing, x_down, track_x, gate[1])
    via(drawing, x_down, gate[1])
    along_x(drawing, x_down, gate[0], gate[1])
    via(drawing, *gate)

    # tail: the pair's sources, dropped on met2 past its lower taps, to the bias mirror's tail
    tail_bus = bottom_row.bottom["source"] - BUS // 2
    tail_x = bottom_row.strip_x[0]
    met2_along_y(drawing, tail_x, tail_bus, track_tail)
    along_x(drawing, tail_x, tail_down, track_tail)
    via(drawing, tail_down, track_tail)
    tail = bias.point(bias.rows[0].links[1], bias.rows[0].drains["B"])
    along_y(drawing, tail_down, track_tail, tail[1])
    via(drawing, tail_down, tail[1])
    along_x(drawing, tail_down, tail[0], tail[1])

    # out: the second stage's drain to the bias mirror's sink, and down over the ring
    drain = second.point(second.rows[0].links[0], second.rows[0].top["drain"] + BUS // 2)
    sink = bias.point(bias.rows[0].links[1] + LINK_PITCH, bias.rows[0].drains["C"])
    along_x(drawing, drain[0], out_down, drain[1])
    via(drawing, out_down, drain[1])
    out_end = ring_bottom + RING_GAP // 2
    along_y(drawing, out_down, drain[1], out_end)
    via(drawing, out_down, sink[1])
    along_x(drawing, out_down, sink[0], sink[1])
    via(drawing, out_down, out_end)
    met2_along_y(drawing, out_down, out_end, ring_bottom - RING + VIA_END)
    drawing.label(layers.MET2, "out", out_down, ring_bottom - RING)

    # ibias: the bias mirror's reference, out right over the ring
    reference = [row for row in bias.rows if "A" in row.letters][0]
    ibias = bias.point(reference.links[0], reference.top["drain"] + BUS // 2)
    along_x(drawing, ibias[0], outer_right - VIA_END, ibias[1])
    drawing.label(layers.MET2, "ibias", outer_right, ibias[1])

    # vdd: each PMOS block's sources onto its body, the two bodies joined, and out left
    for block in (load, second):
        source = block.rows[0].top["source"] + BUS // 2
        x0, y = block.point(block.rows[0].links[1] + VIA_END, source)
        x1, _ = block.point(block.links()[1], source)
        tie(drawing, x0, x1, y)
    load_strip = load.point(0, load.strips()[1])[1]
    second_strip = second.point(0, second.strips()[1])[1]
    join = floor_grid((load.point(load.links()[1], 0)[0] + second.point(second.links()[0], 0)[0]) // 2)
    along_y(drawing, join, load_strip, second_strip)
    vdd_link = second.point(second.links()[1], 0)[0]
    vdd_y = second.point(0, second.rows[0].y + second.rows[0].width // 2)[1]
    via(drawing, vdd_link, vdd_y)
    along_x(drawing, vdd_link, outer_left + VIA_END, vdd_y)
    drawing.label(layers.MET2, "vdd", outer_left, vdd_y)

    # vss: the bias mirror's sources onto its body, the pair's and the mirror's bodies to the ring
    source = bias.rows[0].top["source"] + BUS // 2
    x0, y = bias.point(bias.rows[0].links[0] - VIA_END, source)
    x1, _ = bias.point(bias.links()[0], source)
    tie(drawing, x0, x1, y)
    pair_strip = input_pair.point(0, input_pair.strips()[0])[1]
    along_y(drawing, centre, pair_strip, ring_top + RING // 2)
    bias_centre, bias_strip = bias.point((bias.rows[0].links[0] + bias.rows[0].links[1]) // 2,
                                         bias.strips()[1])
    along_y(drawing, bias_centre, bias_strip, ring_bottom - RING // 2)

    draw_ring(drawing, "ptap", ring_left, ring_bottom, ring_right, ring_top)
    drawing.label(layers.MET1, "vss", centre, ring_top + RING // 2)
    return drawing.cell
