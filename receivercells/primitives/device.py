"""Thick-oxide MOSFET rows, their body taps and the multi-finger unit device."""

from dataclasses import dataclass, field

from .. import layers, rules
from .drawing import CUT, CUT_PITCH, GRID, MCON_PITCH, Drawing, floor_grid, half, nm
from .guard_ring import RING, draw_ring

KINDS = ("nfet", "pfet")
MODEL = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
BODIES = ("strips", "ring")
RING_KIND = {"nfet": "ptap", "pfet": "nwell"}

# row geometry, in nm
STRIP = max(nm(rules.DIFFTAP_14), nm(rules.LICON_1 + 2 * rules.LICON_5C),
            nm(rules.LICON_1 + 2 * rules.LICON_11))
VIA = nm(rules.VIA_1A)
VIA_PITCH = nm(rules.VIA_1A + rules.VIA_2)
STRAP = nm(rules.VIA_1A + 2 * rules.VIA_4A)     # met1 strip width
BUS = nm(rules.VIA_1A + 2 * rules.VIA_5A)       # met2 bus height
GATE_CUT_GAP = 250       # diffusion edge to gate licon, over licon.9 and licon.14
BUS_GAP = 280
GATE_PAD_X = 500         # diffusion edge to the centre of a gate pad
DRAIN_LINK_X = 1000      # diffusion edge to the centre of a drain link
BODY_LINK = 300
BODY_LINK_X = 1400       # drain link to the inner edge of a body link
TAP_GAP = 400            # outer bus edge to the body tap
TAP = nm(rules.DIFFTAP_14)
LATCH_UP = nm(rules.LU_2)
LINK_PITCH = 700         # between the links of neighbouring drain buses of one side
BUS_PITCH = BUS + BUS_GAP


def check_size(name, value, minimum, maximum=None):
    """Reject a size that is negative, under the minimum, over the maximum or off the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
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


def check_body(body):
    if body not in BODIES:
        raise ValueError(f"body {body!r} is not one of {', '.join(BODIES)}")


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
    drains: dict = field(default_factory=dict)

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


def side_levels(width, buses=1):
    """y of the gate licons, first drain bus and source bus above a row of this width.

    Further drain buses of the side stack outward from the first, one
    BUS_PITCH apart, before the source bus.
    """
    gate = width + GATE_CUT_GAP
    drain = gate + CUT + 280
    source = drain + buses * BUS_PITCH
    return {"gate": gate, "drain": drain, "source": source, "edge": source + BUS}


def row_length(gates, length):
    """x extent in nm of a row of this many gates of this finger length."""
    return gates * (length + STRIP) + STRIP


def draw_row(drawing, kind, width_um, length_um, letters, dummies, y0, common_gate=False,
             x0=0, links=None, below="B"):
    """Draw one row of gates with its contacts, straps and buses.

    Gates of letter A are contacted above the row and their drains run to the
    upper drain bus; letter B uses the lower side.  Both source buses span the
    row from link to link.  With common_gate, every gate is contacted above on
    one bus that ends at the left pad, both dummies are contacted below and
    the drain bus of A ends at the last drain of A.  The row starts at x0, and
    links (left, right) moves its link points out to those of a longer row.
    below names the letters whose drains have a bus under the row, nearest
    first; a bus of each letter is drawn where the row holds that letter, and
    the bus of the k-th letter reaches its own link, k LINK_PITCH right of the
    right link.  More than one letter below needs common_gate.
    Returns the Row, whose top and bottom hold the bus levels and whose
    drains hold the centre of each lower drain bus by letter.
    """
    check_kind(kind)
    width, length = nm(width_um), nm(length_um)
    gates, strips = row_nets(letters, dummies)
    row = Row(kind, width, length, letters, dummies, y0)
    stray = sorted(set(letters) - {"A"} - set(below))
    if stray or "A" in below or len(set(below)) != len(below):
        raise ValueError(f"row letters {letters!r} do not fit the lower buses {below!r}")
    if len(below) > 1 and not common_gate:
        raise ValueError(f"the lower buses {below!r} of a row with more than one drain bus below "
                         f"need a common gate")
    pitch = row.pitch
    for index, net in enumerate(strips):
        row.strip_x.append(x0 + index * pitch)
        row.strip_net.append(net)
    for index, net in enumerate(gates):
        row.gate_x.append(x0 + index * pitch + STRIP)
        row.gate_net.append(net)
    right = x0 + row_length(len(gates), length)
    row.right = right
    left_link, right_link = links or (x0 - DRAIN_LINK_X, right + DRAIN_LINK_X)
    row.links = (left_link, right_link)

    drawing.rect(layers.DIFF, x0, y0, right, y0 + width)
    enclosure = nm(rules.NSD_ENCLOSURE)
    implant = layers.NSDM if kind == "nfet" else layers.PSDM
    drawing.rect(implant, x0 - enclosure, y0 - enclosure, right + enclosure, y0 + width + enclosure)
    if kind == "nfet":
        margin = nm(rules.HVNTM_3)
        drawing.rect(layers.HVNTM, x0 - margin, y0 - margin, right + margin, y0 + width + margin)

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
    lower = {key: y0 + width - value for key, value in side_levels(width, len(below)).items()}
    row.top, row.bottom = upper, lower
    row.drains = {letter: lower["drain"] - index * BUS_PITCH - BUS // 2
                  for index, letter in enumerate(below)}

    # gates, contacted above (A, right dummy) or below (B, left dummy)
    over = nm(rules.LICON_8A)
    endcap = nm(rules.POLY_8)
    centres = [x + half(length) for x in row.gate_x]
    sides = []
    for index, (x, net) in enumerate(zip(row.gate_x, row.gate_net)):
        if net == "dummy":
            above = index != 0 and not common_gate
        else:
            above = net == "A" or common_gate
        sides.append(above)
        cut_x = centres[index] - CUT // 2
        if above:
            cut_y = upper["gate"]
            drawing.rect(layers.POLY, x, y0 - endcap, x + length, cut_y + CUT + over)
        else:
            cut_y = lower["gate"] - CUT
            drawing.rect(layers.POLY, x, cut_y - over, x + length, y0 + width + endcap)
        drawing.rect(layers.LICON, cut_x, cut_y, cut_x + CUT, cut_y + CUT)

    npc = nm(rules.NPC_ENCLOSURE)
    for above in (True, False):
        placed = [centre for centre, side in zip(centres, sides) if side == above]
        if not placed:
            continue
        cut_y = upper["gate"] if above else lower["gate"] - CUT
        drawing.rect(layers.NPC, min(placed) - CUT // 2 - npc, cut_y - npc,
                     max(placed) + CUT // 2 + npc, cut_y + CUT + npc)

    # dummy gates tie to the outer source strip
    if dummies:
        for index, strip in ((0, 0), (len(gates) - 1, len(strips) - 1)):
            above = sides[index]
            cut_y = upper["gate"] if above else lower["gate"] - CUT
            strip_centre = row.strip_x[strip] + STRIP // 2
            x_low = min(centres[index], strip_centre) - CUT // 2 - li_extra
            x_high = max(centres[index], strip_centre) + CUT // 2 + li_extra
            drawing.rect(layers.LI, x_low, cut_y, x_high, cut_y + CUT)
            drawing.rect(layers.MCON, strip_centre - CUT // 2, cut_y, strip_centre + CUT // 2, cut_y + CUT)

    # gate buses on li1, out to a pad left (A) or right (B) of the row
    pads = {}
    buses = (("A" + below, True),) if common_gate else (("A", True), ("B", False))
    for letter, above in buses:
        placed = [centre for centre, net in zip(centres, row.gate_net) if net in letter]
        if not placed:
            continue
        cut_y = upper["gate"] if above else lower["gate"] - CUT
        pad = left_link + DRAIN_LINK_X - GATE_PAD_X if above else right_link - DRAIN_LINK_X + GATE_PAD_X
        x_low = min(placed + [pad]) - CUT // 2 - li_extra
        x_high = max(placed + [pad]) + CUT // 2 + li_extra
        drawing.rect(layers.LI, x_low, cut_y, x_high, cut_y + CUT)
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
            level = row.drains[net[1]]
            y_low, y_high = level - via_end, strap_high
            levels = (level,)
        drawing.rect(layers.MET1, centre - STRAP // 2, y_low, centre + STRAP // 2, y_high)
        for level in levels:
            drawing.rect(layers.VIA, centre - VIA // 2, level - VIA // 2, centre + VIA // 2, level + VIA // 2)

    # met2 buses, each drain bus from its link to the far end of the row
    bus_end = VIA // 2 + nm(rules.M2_5)
    left_end, right_end = left_link - bus_end, right_link + bus_end
    buses = [(upper["source"], left_end, right_end), (lower["source"] - BUS, left_end, right_end)]
    if "A" in letters:
        last = right
        if common_gate:
            last = max(x for x, net in zip(row.strip_x, row.strip_net) if net == "dA") + STRIP // 2 + bus_end
        buses.append((upper["drain"], left_end, last))
    for index, letter in enumerate(below):
        if letter in letters:
            buses.append((row.drains[letter] - BUS // 2, x0, right_end + index * LINK_PITCH))
    for level, x_low, x_high in buses:
        drawing.rect(layers.MET2, x_low, level, x_high, level + BUS)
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


def tap_reach(body):
    """Outer bus edge to the centre line of the body tap's contacts, in nm."""
    return TAP_GAP + (TAP if body == "strips" else RING) // 2


def latch_up_distance(spans, top, bottom):
    """Greatest distance in nm from a point of the diffusion spans to the nearer tap line."""
    middle = (top + bottom) / 2
    worst = 0
    for low, high in spans:
        if low <= middle <= high:
            distance = (top - bottom) / 2
        elif high < middle:
            distance = high - bottom
        else:
            distance = top - low
        worst = max(worst, distance)
    return worst


def widest_finger(rows=1, body="strips"):
    """The widest finger in um that a stack of rows takes within the latch-up distance.

    The body taps lie above the top row and below the bottom row, so the
    diffusion farthest from both is in the middle of the stack.
    """
    check_body(body)
    if not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows = {rows!r} must be a whole number of 1 or more")
    edge = side_levels(0)["edge"]
    reach = edge + tap_reach(body)
    gap = 2 * edge - BUS                   # between the diffusion of neighbouring rows
    shared = rows - 1 if rows % 2 else rows - 2
    return floor_grid((2 * LATCH_UP - 2 * reach - shared * gap) // rows) / 1000


def body_lines(left, right, bottom, top):
    """Centres of the body links (x, left and right) and of the tap strips (y, lower and upper)
    that draw_body puts around rows bounded by left, right, bottom and top."""
    return (left - BODY_LINK_X - BODY_LINK // 2, right + BODY_LINK_X + BODY_LINK // 2,
            bottom - TAP_GAP - TAP // 2, top + TAP_GAP + TAP // 2)


def draw_body(drawing, kind, rows, left, right, bottom, top, body="strips"):
    """Body taps above and below the rows, closed at both ends, with wells and markers.

    With body "strips" these are two tap strips joined by met1 links, and with
    "ring" a guard ring of the kind that suits the device sits in their place.
    left, right, bottom and top bound the rows' links and buses.  A row whose
    diffusion lies beyond the latch-up distance of both taps is refused.
    Returns the point where the body port is labelled.
    """
    check_body(body)
    upper_tap = top + TAP_GAP
    lower_tap = bottom - TAP_GAP
    reach = tap_reach(body) - TAP_GAP
    spans = [(row.y, row.y + row.width) for row in rows]
    distance = latch_up_distance(spans, upper_tap + reach, lower_tap - reach)
    if distance > LATCH_UP:
        widths = ", ".join(sorted({f"{row.width / 1000:g}" for row in rows}))
        stack = "1 row" if len(rows) == 1 else f"{len(rows)} stacked rows"
        raise ValueError(f"width = {widths} um leaves diffusion {distance / 1000:g} um from the "
                         f"body taps of {stack}, over the latch-up distance of {rules.LU_2:g} um "
                         f"(LU.2, LU.3)")

    if body == "ring":
        inner = (left - BODY_LINK_X, lower_tap, right + BODY_LINK_X, upper_tap)
        draw_ring(drawing, RING_KIND[kind], *inner)
        return ((inner[0] + inner[2]) // 2, upper_tap + RING // 2)

    left_line, right_line, _, _ = body_lines(left, right, bottom, top)
    x0, x1 = left_line - BODY_LINK // 2, right_line + BODY_LINK // 2
    y_top = draw_tap_strip(drawing, kind, x0, x1, upper_tap)
    y_bottom = draw_tap_strip(drawing, kind, x0, x1, lower_tap - TAP)
    for x in (x0, x1 - BODY_LINK):
        drawing.rect(layers.MET1, x, y_bottom, x + BODY_LINK, y_top)
    if kind == "pfet":
        well = nm(rules.DIFFTAP_19)
        box = (x0 - well, lower_tap - TAP - well, x1 + well, upper_tap + TAP + well)
        drawing.rect(layers.NWELL, *box)
        drawing.rect(layers.HVI, *box)
    else:
        margin = nm(rules.HVI_ENCLOSURE)
        drawing.rect(layers.HVI, x0 - margin, lower_tap - TAP - margin, x1 + margin, upper_tap + TAP + margin)
    return ((x0 + x1) // 2, y_top)


def unit_device(name, kind, width, length, fingers, body="strips", rows=None):
    """A multi-finger device with ports d, g, s and b.

    width and length are per finger in um; fingers must be even, because the
    device is drawn as source-drain-source units that share their sources.
    body is "strips" for its own tap strips or "ring" for a guard ring in
    their place.  A list given as rows receives the drawn row.
    """
    check_kind(kind)
    check_body(body)
    check_size("width", width, rules.MIN_W_G5V0D10V5)
    check_size("length", length, rules.MIN_L_G5V0D10V5, rules.MAX_L_MODEL)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers = {fingers!r} must be an even whole number of 2 or more")
    drawing = Drawing(name)
    row = draw_row(drawing, kind, width, length, "A" * (fingers // 2), False, 0)
    if rows is not None:
        rows.append(row)
    left, right = row.links
    label = draw_body(drawing, kind, [row], left, right, row.bottom["source"] - BUS,
                      row.top["source"] + BUS, body)
    pad_x, pad_y = row.top["pad"]
    draw_pad(drawing, pad_x, pad_y)
    drawing.label(layers.MET1, "g", pad_x, pad_y)
    drawing.label(layers.MET2, "d", left, row.top["drain"] + BUS // 2)
    drawing.label(layers.MET2, "s", row.right // 2, row.top["source"] + BUS // 2)
    drawing.label(layers.MET1, "b", *label)
    return drawing.cell
