"""Integer-nm drawing on the 5 nm grid, shared by every generator."""

import gdstk

from .. import layers, rules


def nm(value):
    return int(round(value * 1000))


GRID = nm(rules.GRID)

# contact cuts, in nm
CUT = nm(rules.LICON_1)
CUT_PITCH = nm(rules.LICON_1 + rules.LICON_2)
MCON_PITCH = nm(rules.CT_1 + rules.CT_2)


def floor_grid(value):
    return (value // GRID) * GRID


def half(value):
    """Half of a length in nm, rounded down to the grid."""
    return floor_grid(value // 2)


def on_grid(value):
    return value % GRID == 0


class Drawing:
    """A gdstk cell written in integer nm, every vertex on the grid."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        # refuse rather than round, so that a generator fault shows where it was made
        off = [value for value in (x0, y0, x1, y1) if not on_grid(value)]
        if off:
            raise ValueError(f"{self.cell.name}: vertex at {off[0] / 1000} um on layer "
                             f"{layer[0]}/{layer[1]} is off the {rules.GRID} um grid")
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        pin = layers.LABEL_OF[layer]
        x, y = floor_grid(x), floor_grid(y)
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
