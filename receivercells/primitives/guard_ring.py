"""Closed guard rings: a p-tap ring, or an n-tap ring in n-well."""

from .. import layers, rules
from .drawing import CUT, CUT_PITCH, MCON_PITCH, Drawing, floor_grid, nm

KINDS = ("ptap", "nwell")
RING = nm(rules.LICON_1 + 2 * rules.LICON_7)        # tap width
STRIP = nm(rules.LICON_1 + 2 * rules.LI_5)          # li1 and met1 width
RING_GAP = 800                                      # guarded shapes to the ring's inner edge
JUMPER = 400


def check_ring_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")


def loop(drawing, layer, x0, y0, x1, y1, width):
    """Four rectangles that close a loop of the given width outside the box."""
    drawing.rect(layer, x0 - width, y1, x1 + width, y1 + width)
    drawing.rect(layer, x0 - width, y0 - width, x1 + width, y0)
    drawing.rect(layer, x0 - width, y0, x0, y1)
    drawing.rect(layer, x1, y0, x1 + width, y1)


def draw_ring(drawing, kind, x0, y0, x1, y1):
    """A contacted tap ring whose inner edge is the box x0, y0, x1, y1 (nm).

    Returns the outer box of the ring's wells and markers.
    """
    check_ring_kind(kind)
    loop(drawing, layers.TAP, x0, y0, x1, y1, RING)
    enclosure = nm(rules.NSD_ENCLOSURE)
    implant = layers.PSDM if kind == "ptap" else layers.NSDM
    loop(drawing, implant, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure,
         RING + 2 * enclosure)

    # li1 and met1 loops on the ring's centre line
    inset = (RING - STRIP) // 2
    for layer in (layers.LI, layers.MET1):
        loop(drawing, layer, x0 - inset, y0 - inset, x1 + inset, y1 + inset, STRIP)

    # cuts along every side; the corners take one of each
    centre = RING // 2
    end = inset + nm(rules.M1_5)
    for layer, pitch in ((layers.LICON, CUT_PITCH), (layers.MCON, MCON_PITCH)):
        for across in (y1 + centre, y0 - centre):
            drawing.cuts(layer, x0 - RING + end, x1 + RING - end, across - CUT // 2, CUT, pitch, 0)
        start, stop = y0 - centre + CUT // 2 + pitch - CUT, y1 + centre - CUT // 2 - pitch + CUT
        for across in (x0 - centre, x1 + centre):
            drawing.cuts(layer, start, stop, across - CUT // 2, CUT, pitch, 0, vertical=True)

    outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    if kind == "nwell":
        well = nm(rules.DIFFTAP_19)
        box = (outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
        drawing.rect(layers.NWELL, *box)
    else:
        margin = nm(rules.HVI_ENCLOSURE)
        box = (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
    drawing.rect(layers.HVI, *box)
    return box


def guarded(name, kind, inner, body="b"):
    """The cell inner, copied flat, inside a ring tied to its body port.

    This is the ring around a cell that keeps its own body taps, such as one
    built of several primitives.  A primitive drawn with body "ring" has its
    ring in place of its strips instead.  The ring is joined on met1 to the
    outermost met1 of the inner cell at mid height on the left and right, and
    labelled with the body port.
    """
    check_ring_kind(kind)
    drawing = Drawing(name)
    for polygon in inner.polygons:
        drawing.cell.add(polygon.copy())
    for label in inner.labels:
        drawing.cell.add(label.copy())
    (left, bottom), (right, top) = inner.bounding_box()
    x0, y0, x1, y1 = (nm(left) - RING_GAP, nm(bottom) - RING_GAP,
                      nm(right) + RING_GAP, nm(top) + RING_GAP)
    draw_ring(drawing, kind, x0, y0, x1, y1)

    # jumpers from the ring to the outermost met1 of the inner cell, at mid height
    metal = [polygon.bounding_box() for polygon in inner.polygons
             if (polygon.layer, polygon.datatype) == layers.MET1]
    middle = floor_grid((y0 + y1) // 2)
    reach = [box for box in metal if nm(box[0][1]) <= middle - JUMPER and nm(box[1][1]) >= middle + JUMPER]
    if not reach:
        raise ValueError(f"{inner.name} has no met1 across its middle for the ring to join")
    inner_left = min(nm(box[0][0]) for box in reach)
    inner_right = max(nm(box[1][0]) for box in reach)
    inset = (RING - STRIP) // 2
    drawing.rect(layers.MET1, x0 - inset, middle - JUMPER // 2, inner_left + STRIP, middle + JUMPER // 2)
    drawing.rect(layers.MET1, inner_right - STRIP, middle - JUMPER // 2, x1 + inset, middle + JUMPER // 2)
    drawing.label(layers.MET1, body, (x0 + x1) // 2, y1 + RING // 2)
    return drawing.cell
