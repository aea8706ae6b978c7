"""Ratioed current mirrors of unit devices, folded about a centred reference."""

from .. import layers, rules
from .device import (BUS, DRAIN_LINK_X, LINK_PITCH, STRAP, STRIP, check_body, check_kind,
                     check_size, draw_body, draw_link, draw_pad, draw_row, row_length)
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
    """The units of a 1:ratio mirror in one palindrome, with the reference (A) at its centre."""
    return output_letters([ratio])[0]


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


def draw_mirror(name, kind, width, length, rows_letters, body, outputs=None, rows=None):
    """The rows of letters drawn as one mirror on a common gate, the reference A diode-connected.

    outputs names the port of each output letter, in the order of their drain
    buses below the rows (default B as out).  A list given as rows receives
    the drawn rows, top first.
    """
    outputs = outputs or {"B": "out"}
    below = "".join(outputs)
    drawing = Drawing(name)
    widest = max(len(letters) for letters in rows_letters)
    finger = nm(length) + STRIP
    links = (-DRAIN_LINK_X, row_length(2 * widest + 2, nm(length)) + DRAIN_LINK_X)
    left, right = links

    # rows share their source buses, each centred on the longest
    rows = [] if rows is None else rows
    y = 0
    for letters in rows_letters:
        x0 = (widest - len(letters)) * finger
        row = draw_row(drawing, kind, width, length, letters, True, y, common_gate=True,
                       x0=x0, links=links, below=below)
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

    # each output's drains join at its own link, right of the row
    ports = []
    for index, letter in enumerate(below):
        x = right + index * LINK_PITCH
        levels = [row.drains[letter] for row in rows if letter in row.letters]
        if len(levels) > 1:
            draw_link(drawing, x, levels[0], levels[-1])
            for level in levels[1:-1]:
                draw_link(drawing, x, level, level, vias=(True, False))
        ports.append((outputs[letter], x, levels[0]))

    outer = right + (len(below) - 1) * LINK_PITCH
    label = draw_body(drawing, kind, rows, left, outer, last.bottom["source"] - BUS,
                      first.top["source"] + BUS, body)
    drawing.label(layers.MET2, "in", left, drains[0])
    for port, x, y in ports:
        drawing.label(layers.MET2, port, x, y)
    drawing.label(layers.MET2, "s", (left + right) // 2, first.top["source"] + BUS // 2)
    drawing.label(layers.MET1, "b", *label)
    return drawing.cell


def aspect(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x1 - x0) / (y1 - y0)


def area(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x1 - x0) * (y1 - y0)


OUTPUT_LETTERS = "BCDEFG"
RESERVED_PORTS = ("in", "s", "b")


def output_letters(ratios):
    """The units in one palindrome, the reference (A) at its centre and each output spread over both halves.

    ratios are whole numbers of reference units, one for each output letter
    in order.  Any odd ratio leaves no even split, so every unit is then
    split into two of half the width.  Returns the letters and whether the
    units are halved.
    """
    halved = any(ratio % 2 for ratio in ratios)
    scale = 2 if halved else 1
    halves = [ratio * scale // 2 for ratio in ratios]
    side = sum(halves)
    placed = []
    for index, count in enumerate(halves):
        for unit in range(count):
            placed.append(((unit + 0.5) * side / count, index))
    letters = "".join(OUTPUT_LETTERS[index] for _, index in sorted(placed))
    return letters + "A" * scale + letters[::-1], halved


def check_outputs(outputs):
    if not isinstance(outputs, dict) or not outputs:
        raise ValueError(f"outputs = {outputs!r} must name at least one output and its ratio")
    if len(outputs) > len(OUTPUT_LETTERS):
        raise ValueError(f"{len(outputs)} outputs are more than the {len(OUTPUT_LETTERS)} "
                         f"that a mirror takes")
    # spice reads names without regard to case, so ports that differ only in case are one net
    taken = set(RESERVED_PORTS)
    for port, ratio in outputs.items():
        if not isinstance(port, str) or not port.isidentifier() or port.lower() in taken:
            raise ValueError(f"output name {port!r} must be a plain name other than "
                             f"{', '.join(sorted(taken))}, whatever its case")
        taken.add(port.lower())
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise ValueError(f"ratio of {port} = {ratio!r} must be a whole number of 1 or more")


def bias_mirror(name, kind, width, length, outputs, body="strips", rows=None):
    """A mirror with ports in, s, b and one drain port for each entry of outputs.

    outputs maps each output's port name to its ratio in reference units, in
    the order of their drain buses below the rows.  The reference is one
    diode-connected unit of two fingers of width by length um, or two of half
    the width where a ratio is odd.  Every output is spread over both halves
    of one palindrome about the reference, which is folded into the rows of
    least area whose length is at most ASPECT times their height, so that each
    output shares its centroid with the reference.  Every row has a dummy gate
    at both ends, tied to the source.  body is "strips" for the cell's own tap
    strips or "ring" for a guard ring in their place.  A list given as rows
    receives the drawn rows of the chosen fold, top first.
    """
    check_kind(kind)
    check_body(body)
    check_size("width", width, rules.MIN_W_G5V0D10V5)
    check_size("length", length, rules.MIN_L_G5V0D10V5, rules.MAX_L_MODEL)
    check_outputs(outputs)

    letters, halved = output_letters(list(outputs.values()))
    unit_width = width
    if halved:
        odd = next(ratio for ratio in outputs.values() if ratio % 2)
        if nm(width) % (2 * GRID):
            raise ValueError(f"width = {width} um cannot be halved on the {rules.GRID} um grid, "
                             f"which the odd ratio {odd} needs")
        unit_width = nm(width) // 2 / 1000
        check_size("half width", unit_width, rules.MIN_W_G5V0D10V5)
    ports = dict(zip(OUTPUT_LETTERS, outputs))

    # the smallest fold under the aspect, else the one nearest to it; a stack whose middle
    # rows lie beyond the latch-up distance of its taps ends the search
    folds = []
    for count in range(1, len(letters) + 1):
        lengths = row_lengths(len(letters), count)
        if lengths is None:
            continue
        drawn = []
        try:
            cell = draw_mirror(name, kind, unit_width, length, fold(letters, lengths), body, ports,
                               drawn)
            folds.append((cell, drawn))
        except ValueError as error:
            if not folds or "latch-up" not in str(error):
                raise
            break
    fitting = [option for option in folds if aspect(option[0]) <= ASPECT]
    if fitting:
        cell, drawn = min(fitting, key=lambda option: area(option[0]))
    else:
        cell, drawn = min(folds, key=lambda option: aspect(option[0]))
    if rows is not None:
        rows.extend(drawn)
    return cell


def mirror(name, kind, width, length, ratio, body="strips", rows=None):
    """A 1:ratio mirror with ports in, out, s and b.

    A unit is two fingers of width by length um.  The reference is one
    diode-connected unit, or two of half the width for an odd ratio, and the
    output is ratio units on the same gate, drawn as the bias mirror of one
    output.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio = {ratio!r} must be a whole number of 1 or more")
    return bias_mirror(name, kind, width, length, {"out": ratio}, body, rows)
