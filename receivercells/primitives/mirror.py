"""Ratioed current mirrors of unit devices."""

from .. import layers, rules
from .device import (BUS, STRAP, Drawing, check_kind, check_size, draw_body, draw_link, draw_pad,
                     draw_row)


def mirror_letters(ratio):
    """The reference unit (A) in the middle of the output units (B)."""
    left = ratio // 2
    return "B" * left + "A" + "B" * (ratio - left)


def mirror(name, kind, width, length, ratio):
    """A 1:ratio mirror with ports in, out, s and b.

    A unit is two fingers of width by length um.  The reference is one
    diode-connected unit, the output is ratio units on the same gate, and the
    row carries a dummy gate at both ends, tied to the source.
    """
    check_kind(kind)
    check_size("width", width, rules.MIN_W_G5V0D10V5)
    check_size("length", length, rules.MIN_L_G5V0D10V5, rules.MAX_L_MODEL)
    if not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio = {ratio!r} must be a whole number of 1 or more")

    drawing = Drawing(name)
    row = draw_row(drawing, kind, width, length, mirror_letters(ratio), True, 0, common_gate=True)
    left, right = row.links

    # diode: the reference drain bus comes down to the gate pad
    pad_x, pad_y = row.top["pad"]
    drain_y = row.top["drain"] + BUS // 2
    draw_link(drawing, left, drain_y, pad_y, vias=(True, False))
    draw_pad(drawing, pad_x, pad_y)
    drawing.rect(layers.MET1, left, pad_y - STRAP // 2, pad_x, pad_y + STRAP // 2)

    body = draw_body(drawing, kind, left, right, row.bottom["source"] - BUS, row.top["source"] + BUS)
    drawing.label(layers.MET2, "in", left, drain_y)
    drawing.label(layers.MET2, "out", right, row.bottom["drain"] - BUS // 2)
    drawing.label(layers.MET2, "s", row.right // 2, row.top["source"] + BUS // 2)
    drawing.label(layers.MET1, "b", *body)
    return drawing.cell
