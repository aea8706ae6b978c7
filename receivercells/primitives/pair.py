"""Matched pairs: one interdigitated row, or two rows in common centroid."""

from .. import layers, rules
from .device import (BUS, check_body, check_kind, check_size, draw_body, draw_link, draw_pad,
                     draw_row)
from .drawing import Drawing

STYLES = ("interdigitated", "centroid")


def row_letters(units, style):
    """Letters of each row: ABBA repeated, and for the centroid BAAB under it."""
    if style == "interdigitated":
        pattern = "ABBA" * (units // 2)
        return [pattern]
    pattern = "ABBA" * (units // 4)
    return [pattern, pattern.translate(str.maketrans("AB", "BA"))]


def check_units(units, style):
    step = 2 if style == "interdigitated" else 4
    if not isinstance(units, int) or units < step or units % step:
        raise ValueError(f"units = {units!r} must be a whole multiple of {step} for a {style} pair")


def pair(name, kind, width, length, units, style, body="strips", rows=None):
    """A pair with ports da, db, ga, gb, s and b.

    Each device has units source-drain-source units of two fingers, each
    finger width by length um.  The rows carry a dummy gate at both ends,
    tied to the source.  body is "strips" for the cell's own tap strips or
    "ring" for a guard ring in their place.  A list given as rows receives the
    drawn rows, top first, for a cell that routes to them.
    """
    check_kind(kind)
    check_body(body)
    if style not in STYLES:
        raise ValueError(f"pair style {style!r} is not one of {', '.join(STYLES)}")
    check_size("width", width, rules.MIN_W_G5V0D10V5)
    check_size("length", length, rules.MIN_L_G5V0D10V5, rules.MAX_L_MODEL)
    check_units(units, style)

    drawing = Drawing(name)
    rows = [] if rows is None else rows
    y = 0
    for letters in row_letters(units, style):
        row = draw_row(drawing, kind, width, length, letters, True, y)
        rows.append(row)
        # the next row shares this row's lower source bus
        shared = row.bottom["source"] - BUS
        y = shared - (row.top["source"] - row.y)
    first, last = rows[0], rows[-1]
    left, right = first.links

    for upper, lower in zip(rows, rows[1:]):
        draw_link(drawing, left, upper.top["drain"] + BUS // 2, lower.top["drain"] + BUS // 2)
        draw_link(drawing, right, upper.bottom["drain"] - BUS // 2, lower.bottom["drain"] - BUS // 2)
        for side in ("top", "bottom"):
            x, y_upper = getattr(upper, side)["pad"]
            _, y_lower = getattr(lower, side)["pad"]
            draw_link(drawing, x, y_upper, y_lower, vias=(False, False))
    for row in rows:
        for side in ("top", "bottom"):
            draw_pad(drawing, *getattr(row, side)["pad"])

    label = draw_body(drawing, kind, rows, left, right, last.bottom["source"] - BUS,
                      first.top["source"] + BUS, body)
    drawing.label(layers.MET2, "da", left, first.top["drain"] + BUS // 2)
    drawing.label(layers.MET2, "db", right, first.bottom["drain"] - BUS // 2)
    drawing.label(layers.MET1, "ga", *first.top["pad"])
    drawing.label(layers.MET1, "gb", *first.bottom["pad"])
    drawing.label(layers.MET2, "s", first.right // 2, first.top["source"] + BUS // 2)
    drawing.label(layers.MET1, "b", *label)
    return drawing.cell
