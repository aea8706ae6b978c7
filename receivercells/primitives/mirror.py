"""Ratioed current mirrors of unit devices, folded about a centred reference."""

from .. import layers, rules
from .device import (BUS, DRAIN_LINK_X, STRAP, STRIP, check_body, check_kind, check_size,
                     draw_body, draw_link, draw_pad, draw_row, row_length, widest_finger)
from .drawing import GRID, Drawing, nm

ASPECT = 4.0    # greatest length over height that the fold aims for


def mirror_units(ratio):
    """Reference units, output units, and whether every unit is of half the finger width.

    An odd ratio leaves no output unit for the reference to sit between, so
    every unit is split into two of half the width.
    """
    if ratio % 2:
        return 2, 2 * ratio, True
    return 1, ratio, False


def mirror_letters(ratio):
    """The units in one palindrome, with the reference (A) at its centre."""
    reference, outputs, _ = mirror_units(ratio)
    side = "B" * (outputs // 2)
    return side + "A" * reference + side


def row_lengths(total, rows):
    """Units in each row, top to bottom, equal in rows that mirror each other.

    Returns None when the rows cannot be filled so.
    """
    if rows > total:
        return None
    base, extra = divmod(total, rows)
    lengths = [base] * rows
    if rows % 2 and extra % 2:
        lengths[rows // 2] += 1
        extra -= 1
    elif extra % 2:
        return None

    # the pairs of rows nearest the middle take the rest
    for step in range(extra // 2):
        upper = rows // 2 - 1 - step
        lengths[upper] += 1
        lengths[rows - 1 - upper] += 1
    return lengths


def fold(letters, lengths):
    """Cut the letters into rows of the given lengths, in reading order.

    A palindrome cut into rows whose lengths mirror about the middle, each row
    centred, puts every unit opposite a unit of its own letter through the
    centre of the array, so the reference and the outputs share a centroid.
    """
    rows, start = [], 0
    for length in lengths:
        rows.append(letters[start:start + length])
        start += length
    return rows


def draw_mirror(name, kind, width, length, rows_letters, body):
    drawing = Drawing(name)
    widest = max(len(letters) for letters in rows_letters)
    finger = nm(length) + STRIP
    links = (-DRAIN_LINK_X, row_length(2 * widest + 2, nm(length)) + DRAIN_LINK_X)
    left, right = links

    # rows share their source buses, each centred on the longest
    rows = []
    y = 0
    for letters in rows_letters:
        x0 = (widest - len(letters)) * finger
        row = draw_row(drawing, kind, width, length, letters, True, y, common_gate=True,
                       x0=x0, links=links)
        rows.append(row)
        shared = row.bottom["source"] - BUS
        y = shared - (row.top["source"] - row.y)
    first, last = rows[0], rows[-1]

    # common gate: every pad, joined on met1 at the left
    for row in rows:
        draw_pad(drawing, *row.top["pad"])
    pad_x = first.top["pad"][0]
    if len(rows) > 1:
        draw_link(drawing, pad_x, first.top["pad"][1], last.top["pad"][1], vias=(False, False))

    # reference drains join at the left link, and the lowest comes down to its pad
    references = [row for row in rows if "A" in row.letters]
    drains = [row.top["drain"] + BUS // 2 for row in references]
    if len(drains) > 1:
        draw_link(drawing, left, drains[0], drains[-1])
    pad_y = references[-1].top["pad"][1]
    draw_link(drawing, left, drains[-1], pad_y, vias=(True, False))
    drawing.rect(layers.MET1, left, pad_y - STRAP // 2, pad_x, pad_y + STRAP // 2)

    # output drains join at the right link
    outputs = [row.bottom["drain"] - BUS // 2 for row in rows if "B" in row.letters]
    if len(outputs) > 1:
        draw_link(drawing, right, outputs[0], outputs[-1])
        for level in outputs[1:-1]:
            draw_link(drawing, right, level, level)

    label = draw_body(drawing, kind, rows, left, right, last.bottom["source"] - BUS,
                      first.top["source"] + BUS, body)
    drawing.label(layers.MET2, "in", left, drains[0])
    drawing.label(layers.MET2, "out", right, outputs[0])
    drawing.label(layers.MET2, "s", (left + right) // 2, first.top["source"] + BUS // 2)
    drawing.label(layers.MET1, "b", *label)
    return drawing.cell


def aspect(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x1 - x0) / (y1 - y0)


def area(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x1 - x0) * (y1 - y0)


def mirror(name, kind, width, length, ratio, body="strips"):
    """A 1:ratio mirror with ports in, out, s and b.

    A unit is two fingers of width by length um.  The reference is one
    diode-connected unit, or two of half the width for an odd ratio, and the
    output is ratio units on the same gate.  The units are folded into the
    rows of least area whose length is at most ASPECT times their height,
    with the reference in the middle and a dummy gate at both ends of every
    row, tied to the source.  body is "strips" for the cell's own tap
    strips or "ring" for a guard ring in their place.
    """
    check_kind(kind)
    check_body(body)
    check_size("width", width, rules.MIN_W_G5V0D10V5)
    check_size("length", length, rules.MIN_L_G5V0D10V5, rules.MAX_L_MODEL)
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio = {ratio!r} must be a whole number of 1 or more")

    unit_width = width
    if mirror_units(ratio)[2]:
        if nm(width) % (2 * GRID):
            raise ValueError(f"width = {width} um cannot be halved on the {rules.GRID} um grid, "
                             f"which the odd ratio {ratio} needs")
        unit_width = nm(width) // 2 / 1000
        check_size("half width", unit_width, rules.MIN_W_G5V0D10V5)

    # the smallest fold under the aspect, else the one nearest to it
    letters = mirror_letters(ratio)
    folds = []
    for rows in range(1, len(letters) + 1):
        lengths = row_lengths(len(letters), rows)
        if lengths is None:
            continue
        if rows > 1 and nm(unit_width) > nm(widest_finger(rows, body)):
            break
        folds.append(draw_mirror(name, kind, unit_width, length, fold(letters, lengths), body))
    fitting = [cell for cell in folds if aspect(cell) <= ASPECT]
    if fitting:
        return min(fitting, key=area)
    return min(folds, key=aspect)
