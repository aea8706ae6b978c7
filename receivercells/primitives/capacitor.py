"""Arrays of cap_mim_m3_1 units sized to a requested capacitance."""

import math

from .. import layers, rules
from .drawing import Drawing, floor_grid, nm

VIA3 = nm(rules.VIA3_1)
PLATE_TAB = 2000           # met3 bottom plate beyond the array, where it is labelled
STRAP = 600                # met4 over a column of via3
BUS = 1000
BUS_GAP = 500              # met3 sheet to the met4 buses


def unit_value(side):
    """Capacitance in F of one square unit of the given side in um, by the kit's model."""
    drawn = side + rules.M3_DW
    return rules.CAMIMC * drawn * drawn + rules.CPMIMC * 4 * drawn


def unit_side(value):
    """Side in um of a square unit of value F, from the kit's area and perimeter terms."""
    area, perimeter = rules.CAMIMC, 4 * rules.CPMIMC
    drawn = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * value)) / (2 * area)
    return drawn - rules.M3_DW


def shown_above(limit, value):
    """limit in the fewest significant digits, two or more, that still print it above value."""
    for digits in range(2, 18):
        if float(f"{limit:.{digits}g}") > value:
            break
    return f"{limit:.{digits}g}"


def plan(value_pf):
    """The fewest equal square units, each on the grid, that make value_pf.

    Returns (count, side in um).  A request that no legal array meets raises.
    """
    if not isinstance(value_pf, (int, float)) or not math.isfinite(value_pf) or value_pf <= 0:
        raise ValueError(f"capacitance = {value_pf!r} pF must be a positive number")
    value = value_pf * 1e-12
    smallest = unit_value(rules.MIM_MIN_SIDE)
    if value < smallest * (1 - 1e-9):
        raise ValueError(f"capacitance = {value_pf} pF is under the smallest unit of "
                         f"{shown_above(smallest * 1e12, value_pf)} pF")
    count = math.ceil(value / unit_value(rules.MIM_MAX_SIDE) - 1e-9)
    side = unit_side(value / count)
    side = round(side / rules.GRID) * rules.GRID
    return count, round(side, 3)


def grid_shape(count):
    """(rows, columns): one row of up to three units, two rows up to eight, else near square.

    The units fill the rows from the bottom, so only the top row can be short.
    """
    if count <= 3:
        rows = 1
    elif count <= 8:
        rows = 2
    else:
        rows = round(math.sqrt(count))
    return rows, math.ceil(count / rows)


def capacitor(name, value_pf):
    """A MiM array of value_pf with ports top (met4) and bot (met3).

    The bottom plates are one met3 sheet.  Each column of units is cut into
    an upper and a lower half, and each half is strapped by one narrow met4
    line over the via3 column of every unit in it, out to a met4 bus above or
    below the sheet.  Met4 over the sheet is kept small because the
    extraction counts it as top to bottom capacitance.
    """
    count, side_um = plan(value_pf)
    rows, columns = grid_shape(count)
    side = nm(side_um)
    pitch = side + nm(rules.CAPM_2A)
    drawing = Drawing(name)

    width, height = columns * pitch - nm(rules.CAPM_2A), rows * pitch - nm(rules.CAPM_2A)
    plate = nm(rules.CAPM_3)
    drawing.rect(layers.MET3, -plate - PLATE_TAB, -plate, width + plate, height + plate)

    margin = nm(rules.CAPM_4)
    via_pitch = VIA3 + nm(rules.VIA3_2)
    top_bus = height + plate + BUS_GAP
    bottom_bus = -plate - BUS_GAP
    lower = rows // 2
    for index in range(count):
        row, column = divmod(index, columns)
        x, y = column * pitch, row * pitch
        drawing.rect(layers.CAPM, x, y, x + side, y + side)
        centre = x + floor_grid(side // 2)
        drawing.cuts(layers.VIA3, y, y + side, centre - VIA3 // 2, VIA3, via_pitch, margin,
                     vertical=True)

        # each half-column strap is drawn at the innermost unit of its half, and an upper
        # one also crosses the place that a short top row leaves empty
        if row == lower:
            drawing.rect(layers.MET4, centre - STRAP // 2, y, centre + STRAP // 2, top_bus + BUS)
        elif row == lower - 1:
            drawing.rect(layers.MET4, centre - STRAP // 2, bottom_bus - BUS, centre + STRAP // 2, y + side)

    # buses beyond the sheet, joined at the right
    right = width + plate + BUS_GAP
    drawing.rect(layers.MET4, 0, top_bus, right + BUS, top_bus + BUS)
    if rows > 1:
        drawing.rect(layers.MET4, 0, bottom_bus - BUS, right + BUS, bottom_bus)
        drawing.rect(layers.MET4, right, bottom_bus - BUS, right + BUS, top_bus + BUS)

    drawing.label(layers.MET4, "top", width // 2, top_bus + BUS // 2)
    drawing.label(layers.MET3, "bot", -plate - PLATE_TAB // 2, height // 2)
    return drawing.cell
