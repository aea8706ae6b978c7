"""Thick-oxide MOSFET rows and the multi-finger unit device."""

from dataclasses import dataclass, field

import gdstk

from .. import layers, rules

KINDS = ("nfet", "pfet")
MODEL = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}


def nm(value):
    return int(round(value * 1000))


GRID = nm(rules.GRID)

# row geometry, in nm
STRIP = max(nm(rules.DIFFTAP_14), nm(rules.LICON_1 + 2 * rules.LICON_5C),
            nm(rules.LICON_1 + 2 * rules.LICON_11))
CUT = nm(rules.LICON_1)
CUT_PITCH = nm(rules.LICON_1 + rules.LICON_2)
MCON_PITCH = nm(rules.CT_1 + rules.CT_2)
VIA = nm(rules.VIA_1A)
VIA_PITCH = nm(rules.VIA_1A + rules.VIA_2)
STRAP = nm(rules.VIA_1A + 2 * rules.VIA_4A)     # met1 strip width
BUS = nm(rules.VIA_1A + 2 * rules.VIA_5A)       # met2 bus height
GATE_CUT_GAP = 250       # diffusion edge to gate licon, over licon.9 and licon.14
BUS_GAP = 280
GATE_PAD_X = 500         # diffusion edge to the centre of a gate pad
DRAIN_LINK_X = 1000      # diffusion edge to the centre of a drain link
BODY_LINK = 300
BODY_LINK_X = 1400       # diffusion edge to the inner edge of a body link
TAP = nm(rules.DIFFTAP_14)


def check_size(name, value, minimum, maximum=None):
    """Reject a size that is negative, under the minimum, over the maximum or off the grid."""
    if not isinstance(value, (int, float)) or value != value:
        raise ValueError(f"{name} = {value!r} is not a number")
    if value < 0:
        raise ValueError(f"{name} = {value} um is negative")
    if value < minimum - 1e-9:
        raise ValueError(f"{name} = {value} um is under the kit's minimum of {minimum} um")
    if maximum is not None and value > maximum + 1e-9:
        raise ValueError(f"{name} = {value} um is over the largest of {maximum} um")
    if abs(value * 1000 / GRID - round(value * 1000 / GRID)) > 1e-6:
        raise ValueError(f"{name} = {value} um is off the {rules.GRID} um grid")


def check_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"device kind {kind!r} is not one of {', '.join(KINDS)}")


def floor_grid(value):
    return (value // GRID) * GRID


class Drawing:
    """A gdstk cell written in integer nm."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        pin = layers.LABEL_OF[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=pin[0], texttype=pin[1]))

    def cuts(self, layer, low, high, across, size, pitch, margin, vertical=False):
        """A line of square cuts between low and high, each at least margin inside.

        The line runs along x at y = across, or along y at x = across when
        vertical.  Returns the span of the cuts.
        """
        count = (high - low - 2 * margin - size) // pitch + 1
        if count < 1:
            raise ValueError(f"no room for a {layer} cut in {(high - low) / 1000} um")
        span = (count - 1) * pitch + size
        start = low + floor_grid((high - low - span) // 2)
        for index in range(count):
            along = start + index * pitch
            if vertical:
                self.rect(layer, across, along, across + size, along + size)
            else:
                self.rect(layer, along, across, along + size, across + size)
        return start, start + span


@dataclass
class Row:
    """Where a drawn row put its strips, buses and pads, in nm."""

    kind: str
    width: int
    length: int
    letters: str
    dummies: bool
    y: int
    strip_x: list = field(default_factory=list)
    strip_net: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)
    gate_net: list = field(default_factory=list)
    right: int = 0
    mcon_low: int = 0
    mcon_high: int = 0
    links: tuple = (0, 0)
    top: dict = field(default_factory=dict)
    bottom: dict = field(default_factory=dict)

    @property
    def pitch(self):
        return self.length + STRIP


def row_nets(letters, dummies):
    """Gate and strip nets of a row: each letter is a source-drain-source unit."""
    gates, strips = [], ["s"]
    if dummies:
        gates.append("dummy")
        strips.append("s")
    for letter in letters:
        gates += [letter, letter]
        strips += ["d" + letter, "s"]
    if dummies:
        gates.append("dummy")
        strips.append("s")
    return gates, strips


def side_levels(width):
    """y of the gate licons, drain bus and source bus above a row of this width."""
    gate = width + GATE_CUT_GAP
    drain = gate + CUT + 280
    source = drain + BUS + BUS_GAP
    return {"gate": gate, "drain": drain, "source": source, "edge": source + BUS}


def draw_row(drawing, kind, width_um, length_um, letters, dummies, y0, common_gate=False):
    """Draw one row of gates with its contacts, straps and buses.

    Gates of letter A are contacted above the row and their drains run to the
    upper drain bus; letter B uses the lower side.  Both source buses span the
    whole row.  With common_gate, every gate is contacted above on one bus
    that ends at the left pad, and both dummies are contacted below.  Returns
    the Row, whose top and bottom hold the bus levels.
    """
    check_kind(kind)
    width, length = nm(width_um), nm(length_um)
    gates, strips = row_nets(letters, dummies)
    row = Row(kind, width, length, letters, dummies, y0)
    pitch = row.pitch
    for index, net in enumerate(strips):
        row.strip_x.append(index * pitch)
        row.strip_net.append(net)
    for index, net in enumerate(gates):
        row.gate_x.append(index * pitch + STRIP)
        row.gate_net.append(net)
    right = len(gates) * pitch + STRIP
    row.right = right

    drawing.rect(layers.DIFF, 0, y0, right, y0 + width)
    enclosure = nm(rules.NSD_ENCLOSURE)
    implant = layers.NSDM if kind == "nfet" else layers.PSDM
    drawing.rect(implant, -enclosure, y0 - enclosure, right + enclosure, y0 + width + enclosure)
    if kind == "nfet":
        margin = nm(rules.HVNTM_3)
        drawing.rect(layers.HVNTM, -margin, y0 - margin, right + margin, y0 + width + margin)

    # source and drain strips
    cut_margin = nm(rules.LICON_5C)
    li_extra = nm(rules.LI_5)
    for x in row.strip_x:
        low, high = drawing.cuts(layers.LICON, y0, y0 + width, x + (STRIP - CUT) // 2,
                                 CUT, CUT_PITCH, cut_margin, vertical=True)
        centre = x + STRIP // 2
        drawing.rect(layers.LI, centre - CUT // 2, low - li_extra, centre + CUT // 2, high + li_extra)
        row.mcon_low, row.mcon_high = drawing.cuts(
            layers.MCON, low - li_extra, high + li_extra, centre - CUT // 2, CUT, MCON_PITCH, 0,
            vertical=True)

    upper = {key: y0 + value for key, value in side_levels(width).items()}
    lower = {key: y0 + width - value for key, value in side_levels(width).items()}
    row.top, row.bottom = upper, lower

    # gates, contacted above (A, right dummy) or below (B, left dummy)
    over = nm(rules.LICON_8A)
    endcap = nm(rules.POLY_8)
    sides = []
    for index, (x, net) in enumerate(zip(row.gate_x, row.gate_net)):
        if net == "dummy":
            above = index != 0 and not common_gate
        else:
            above = net == "A" or common_gate
        sides.append(above)
        centre = x + length // 2
        cut_x = centre - CUT // 2
        if above:
            cut_y = upper["gate"]
            drawing.rect(layers.POLY, x, y0 - endcap, x + length, cut_y + CUT + over)
        else:
            cut_y = lower["gate"] - CUT
            drawing.rect(layers.POLY, x, cut_y - over, x + length, y0 + width + endcap)
        drawing.rect(layers.LICON, cut_x, cut_y, cut_x + CUT, cut_y + CUT)

    npc = nm(rules.NPC_ENCLOSURE)
    for above in (True, False):
        centres = [x + length // 2 for x, side in zip(row.gate_x, sides) if side == above]
        if not centres:
            continue
        cut_y = upper["gate"] if above else lower["gate"] - CUT
        drawing.rect(layers.NPC, min(centres) - CUT // 2 - npc, cut_y - npc,
                     max(centres) + CUT // 2 + npc, cut_y + CUT + npc)

    # dummy gates tie to the outer source strip
    if dummies:
        for index, strip in ((0, 0), (len(gates) - 1, len(strips) - 1)):
            above = sides[index]
            cut_y = upper["gate"] if above else lower["gate"] - CUT
            gate_centre = row.gate_x[index] + length // 2
            strip_centre = row.strip_x[strip] + STRIP // 2
            x0 = min(gate_centre, strip_centre) - CUT // 2 - li_extra
            x1 = max(gate_centre, strip_centre) + CUT // 2 + li_extra
            drawing.rect(layers.LI, x0, cut_y, x1, cut_y + CUT)
            drawing.rect(layers.MCON, strip_centre - CUT // 2, cut_y, strip_centre + CUT // 2, cut_y + CUT)

    # gate buses on li1, out to a pad left (A) or right (B) of the row
    pads = {}
    buses = (("AB", True),) if common_gate else (("A", True), ("B", False))
    for letter, above in buses:
        centres = [x + length // 2 for x, net in zip(row.gate_x, row.gate_net) if net in letter]
        if not centres:
            continue
        cut_y = upper["gate"] if above else lower["gate"] - CUT
        pad = -GATE_PAD_X if above else right + GATE_PAD_X
        x0 = min(centres + [pad]) - CUT // 2 - li_extra
        x1 = max(centres + [pad]) + CUT // 2 + li_extra
        drawing.rect(layers.LI, x0, cut_y, x1, cut_y + CUT)
        drawing.rect(layers.MCON, pad - CUT // 2, cut_y, pad + CUT // 2, cut_y + CUT)
        pads[letter[0]] = (pad, cut_y + CUT // 2)
    row.top["pad"] = pads.get("A")
    row.bottom["pad"] = pads.get("B")

    # met1 straps: sources span both source buses, drains reach their own bus
    via_end = VIA // 2 + nm(rules.VIA_5A)
    strap_low = row.mcon_low - nm(rules.M1_5)
    strap_high = row.mcon_high + nm(rules.M1_5)
    for x, net in zip(row.strip_x, row.strip_net):
        centre = x + STRIP // 2
        if net == "s":
            y_low, y_high = lower["source"] - BUS // 2 - via_end, upper["source"] + BUS // 2 + via_end
            levels = (upper["source"] + BUS // 2, lower["source"] - BUS // 2)
        elif net == "dA":
            y_low, y_high = strap_low, upper["drain"] + BUS // 2 + via_end
            levels = (upper["drain"] + BUS // 2,)
        else:
            y_low, y_high = lower["drain"] - BUS // 2 - via_end, strap_high
            levels = (lower["drain"] - BUS // 2,)
        drawing.rect(layers.MET1, centre - STRAP // 2, y_low, centre + STRAP // 2, y_high)
        for level in levels:
            drawing.rect(layers.VIA, centre - VIA // 2, level - VIA // 2, centre + VIA // 2, level + VIA // 2)

    # met2 buses; each drain bus runs from its link to the far end of the row
    bus_end = VIA // 2 + nm(rules.M2_5)
    left_link, right_link = -DRAIN_LINK_X, right + DRAIN_LINK_X
    row.links = (left_link, right_link)
    buses = [(upper["source"], left_link, right_link), (lower["source"] - BUS, left_link, right_link)]
    if "A" in letters:
        buses.append((upper["drain"], left_link, right))
    if "B" in letters:
        buses.append((lower["drain"] - BUS, 0, right_link))
    for level, x0, x1 in buses:
        if x0 < 0:
            x0 -= bus_end
        if x1 > right:
            x1 += bus_end
        drawing.rect(layers.MET2, x0, level, x1, level + BUS)
    return row


def draw_link(drawing, x, y0, y1, vias=(True, True)):
    """A vertical met1 link from y0 to y1, with a via to met2 at the ends named in vias."""
    via_end = VIA // 2 + nm(rules.VIA_5A)
    low, high = sorted((y0, y1))
    drawing.rect(layers.MET1, x - STRAP // 2, low - via_end, x + STRAP // 2, high + via_end)
    for y, via in zip((y0, y1), vias):
        if via:
            drawing.rect(layers.VIA, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def draw_pad(drawing, x, y):
    """met1 over a gate bus mcon, large enough for m1.6."""
    drawing.rect(layers.MET1, x - STRAP // 2, y - CUT // 2 - 100, x + STRAP // 2, y + CUT // 2 + 100)


def draw_tap_strip(drawing, kind, x0, x1, y0):
    """A contacted tap strip from x0 to x1 with its bottom at y0; returns its met1 centre."""
    top = y0 + TAP
    drawing.rect(layers.TAP, x0, y0, x1, top)
    enclosure = nm(rules.NSD_ENCLOSURE)
    implant = layers.PSDM if kind == "nfet" else layers.NSDM
    drawing.rect(implant, x0 - enclosure, y0 - enclosure, x1 + enclosure, top + enclosure)
    cut_y = y0 + (TAP - CUT) // 2
    low, high = drawing.cuts(layers.LICON, x0, x1, cut_y, CUT, CUT_PITCH, nm(rules.LICON_7))
    li_extra = nm(rules.LI_5)
    drawing.rect(layers.LI, low - li_extra, cut_y, high + li_extra, cut_y + CUT)
    low, high = drawing.cuts(layers.MCON, low - li_extra, high + li_extra, cut_y,
                             CUT, MCON_PITCH, 0)
    metal = nm(rules.M1_5)
    drawing.rect(layers.MET1, low - metal, cut_y - metal, high + metal, cut_y + CUT + metal)
    return cut_y + CUT // 2


def draw_body(drawing, kind, left, right, bottom, top):
    """Tap strips above and below the rows, met1 links at both ends, wells and markers.

    left, right, bottom and top bound the rows' diffusion and buses.  Returns
    the point where the body port is labelled.
    """
    x0 = left - BODY_LINK_X - BODY_LINK
    x1 = right + BODY_LINK_X + BODY_LINK
    upper_tap = top + 400
    lower_tap = bottom - 400 - TAP
    y_top = draw_tap_strip(drawing, kind, x0, x1, upper_tap)
    y_bottom = draw_tap_strip(drawing, kind, x0, x1, lower_tap)
    for x in (x0, x1 - BODY_LINK):
        drawing.rect(layers.MET1, x, y_bottom, x + BODY_LINK, y_top)
    if kind == "pfet":
        well = nm(rules.DIFFTAP_19)
        box = (x0 - well, lower_tap - well, x1 + well, upper_tap + TAP + well)
        drawing.rect(layers.NWELL, *box)
        drawing.rect(layers.HVI, *box)
    else:
        margin = nm(rules.HVI_ENCLOSURE)
        drawing.rect(layers.HVI, x0 - margin, lower_tap - margin, x1 + margin, upper_tap + TAP + margin)
    return ((x0 + x1) // 2, y_top)


def unit_device(name, kind, width, length, fingers):
    """A multi-finger device with ports d, g, s and b.

    width and length are per finger in um; fingers must be even, because the
    device is drawn as source-drain-source units that share their sources.
    """
    check_kind(kind)
    check_size("width", width, rules.MIN_W_G5V0D10V5)
    check_size("length", length, rules.MIN_L_G5V0D10V5, rules.MAX_L_MODEL)
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers = {fingers!r} must be an even whole number of 2 or more")
    drawing = Drawing(name)
    row = draw_row(drawing, kind, width, length, "A" * (fingers // 2), False, 0)
    left, right = row.links
    body = draw_body(drawing, kind, left, right, row.bottom["source"] - BUS, row.top["source"] + BUS)
    pad_x, pad_y = row.top["pad"]
    draw_pad(drawing, pad_x, pad_y)
    drawing.label(layers.MET1, "g", pad_x, pad_y)
    drawing.label(layers.MET2, "d", left, row.top["drain"] + BUS // 2)
    drawing.label(layers.MET2, "s", row.right // 2, row.top["source"] + BUS // 2)
    drawing.label(layers.MET1, "b", *body)
    return drawing.cell
