"""Tables of every row at every corner from the values that a signoff run leaves, for the reference manual."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/ask_demodulator.limits.toml")
CONFIG = Path("signoff/ask_demodulator.toml")
VALUES = Path("build/signoff/ask_demodulator/spec/values.csv")
OUT = Path("doc/generated/corners.inc")
COLUMNS = ("row", "where", "value", "unit", "netlist")

# figures of a cell's layout, which a run on the schematic cannot give
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um", "wiring_fF")

# where a figure of the layout stands in place of a corner, and how signoff names it
LAYOUT = "layout"
BOUNDING_BOX = "the bounding box of "

# rows set side by side in one table, at most four to a table
GROUPS = (("supply_current", "bit_hold", "detect_latency"),
          ("ripple_bit_errors", "ripple_extra_transitions", "psrr_27k", "psrr_1meg"),
          ("offset_sigma",))


class FigureError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bound: float
    sense: str
    unit: str
    stretch: bool
    corners: tuple
    figure: str = ""

    @property
    def of_layout(self):
        return self.figure.rpartition(".")[2] in LAYOUT_FIGURES

    def margin(self, value):
        return value - self.bound if self.sense == "min" else self.bound - value

    def worst(self, values):
        """The corner with the worst value, the first of equals in the order of the corners; a
        figure of the layout has one value, at LAYOUT."""
        if self.of_layout:
            if LAYOUT not in values:
                raise FigureError(f"row {self.name} has no value")
            return LAYOUT
        present = [corner for corner in self.corners if corner in values]
        if not present:
            raise FigureError(f"row {self.name} has no value")
        pick = min if self.sense == "min" else max
        return pick(present, key=lambda corner: values[corner])


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"{path} is not a TOML file: {error}") from None


def specification(path=LIMITS, config=None):
    """The corners in their order and every bounded row, of the limits file and then of the
    configuration's own [[spec]] rows where one is given."""
    spec = read_toml(path)
    corners = tuple(corner.get("name") for corner in spec.get("corner", []))
    if not corners or not all(isinstance(name, str) for name in corners):
        raise FigureError(f"{path} names no corners")
    rows = {}
    for source, table in [(path, spec)] + ([(config, read_toml(config))] if config is not None else []):
        for row in table.get("spec", []):
            senses = [sense for sense in ("min", "max") if sense in row]
            if not senses:
                continue
            if len(senses) > 1:
                raise FigureError(f"{source}: row {row.get('name')} has both a min and a max, which the tables do not show")
            bound = row[senses[0]]
            if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
                raise FigureError(f"{source}: row {row.get('name')} has a bound that is not a number")
            if row["name"] in rows:
                raise FigureError(f"{source}: row {row['name']} is written twice")
            rows[row["name"]] = Row(row["name"], float(bound), senses[0], row.get("unit", ""),
                                    bool(row.get("stretch", False)), tuple(row.get("corners", corners)),
                                    str(row.get("figure", "")))
    return corners, rows


def read_values(path, corners, rows):
    """Values by row and corner, from a values.csv of one netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FigureError(f"{path} is not a text file") from None

    records = list(csv.reader(text.splitlines()))
    if not records or tuple(records[0]) != COLUMNS:
        raise FigureError(f"{path} does not begin with the header {','.join(COLUMNS)}")
    values, netlists = {}, set()
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(COLUMNS):
            raise FigureError(f"{path} line {number}: {len(record)} fields, not {len(COLUMNS)}")
        name, where, value, unit, netlist = record
        if name not in rows:
            raise FigureError(f"{path} line {number}: {name} is no bounded row of the specification")
        corner = where.split(",")[0].split(" ")[0]
        if rows[name].of_layout and where.startswith(BOUNDING_BOX) and where[len(BOUNDING_BOX):]:
            corner = LAYOUT
        elif corner not in corners:
            raise FigureError(f"{path} line {number}: {where!r} is at no corner of the specification")
        try:
            number_value = float(value)
        except ValueError:
            raise FigureError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise FigureError(f"{path} line {number}: {value!r} is not a finite number")
        if unit != rows[name].unit:
            raise FigureError(f"{path} line {number}: unit {unit!r} where the row has {rows[name].unit!r}")
        if corner in values.setdefault(name, {}):
            raise FigureError(f"{path} line {number}: {name} at {corner} appears twice")
        values[name][corner] = number_value
        netlists.add(netlist)
    if len(netlists) != 1:
        raise FigureError(f"{path} holds values of {len(netlists)} netlists, not one")

    netlist = netlists.pop()
    for name, row in rows.items():
        found = values.get(name, {})

        # signoff leaves out a row whose every run was voided, which must not read as a short table
        if not found:
            if row.of_layout and netlist == "schematic":
                continue
            raise FigureError(f"{path}: row {name} has no value at all")
        missing = [corner for corner in ((LAYOUT,) if row.of_layout else row.corners) if corner not in found]
        if missing:
            raise FigureError(f"{path}: row {name} has no value at {', '.join(missing)}")
    return values, netlist


def number(value):
    return f"{value:.5g}" if abs(value) < 1e5 else f"{value:.0f}"


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def tables(corners, rows, values, netlist, run):
    lines = [f".. generated by python -m receivercells.figures from run \"{run}\"; do not edit", ""]
    where = "the netlist extracted from the layout" if netlist == LAYOUT else f"the {netlist} netlist"
    lines += [f"The figures below are from run \"{run}\", on {where}.", ""]
    absent = [name for name in rows if name not in values]
    if absent:
        lines += [f"Rows of the layout, which a run on the schematic does not measure: {', '.join(absent)}.", ""]

    for group in GROUPS:
        shown = [name for name in group if name in values]
        if not shown:
            continue
        # a row judged over samples has values at its own corners only
        own = rows[shown[0]].corners
        if any(rows[name].corners != own for name in shown):
            raise FigureError(f"rows {', '.join(shown)} are not judged at the same corners")
        header = ["Corner", *(f"{name} ({rows[name].unit})" if rows[name].unit else name for name in shown)]
        body = [[corner, *(number(values[name][corner]) for name in shown)] for corner in own]
        lines += list_table(header, body, [22] + [78 // len(shown)] * len(shown))

    body = []
    for name, row in rows.items():
        if name not in values:
            continue
        corner = row.worst(values[name])
        value = values[name][corner]
        relation = "at least" if row.sense == "min" else "at most"
        label = f"{name} (stretch)" if row.stretch else name
        body.append([label, f"{relation} {with_unit(row.bound, row.unit)}", with_unit(value, row.unit), corner,
                     with_unit(row.margin(value), row.unit)])
    lines += list_table(["Row", "Limit", "Worst", "Corner", "Margin"], body, [28, 18, 18, 18, 18])
    return "\n".join(lines).rstrip() + "\n"


def side_by_side(rows, schematic, schematic_run, layout, layout_run):
    """Each row's worst figure on the schematic and on the extracted netlist, with its corner."""
    lines = [f"Worst figures of run \"{schematic_run}\" on the schematic netlist and of run "
             f"\"{layout_run}\" on the netlist extracted from the layout.", ""]
    body = []
    for name, row in rows.items():
        if name not in layout:
            raise FigureError(f"row {name} has no value on the extracted netlist")
        corner = row.worst(layout[name])
        value = layout[name][corner]
        if name in schematic:
            at = row.worst(schematic[name])
            shown = [with_unit(schematic[name][at], row.unit), at]
        elif row.of_layout:
            shown = ["not measured", "none"]
        else:
            raise FigureError(f"row {name} has no value on the schematic netlist")
        label = f"{name} (stretch)" if row.stretch else name
        relation = "at least" if row.sense == "min" else "at most"
        body.append([label, f"{relation} {with_unit(row.bound, row.unit)}", *shown, with_unit(value, row.unit),
                     corner, with_unit(row.margin(value), row.unit)])
    header = ["Row", "Limit", "Schematic", "Corner", "Extracted", "Corner", "Margin extracted"]
    return "\n".join(lines + list_table(header, body, [20, 14, 13, 13, 13, 13, 14])).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--config", type=Path, default=CONFIG, help="configuration whose own [[spec]] rows are shown too")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--run", required=True, help="name of the signoff run that left the values")
    parser.add_argument("--schematic-values", type=Path,
                        help="values.csv of a run on the schematic, set beside those of --values")
    parser.add_argument("--schematic-run", help="name of the run that left --schematic-values")
    args = parser.parse_args(argv)
    if (args.schematic_values is None) != (args.schematic_run is None):
        parser.error("--schematic-values and --schematic-run go together")

    try:
        corners, rows = specification(args.limits, args.config)
        values, netlist = read_values(args.values, corners, rows)
        text = tables(corners, rows, values, netlist, args.run)
        if args.schematic_values is not None:
            if netlist != LAYOUT:
                raise FigureError(f"{args.values} holds values of the {netlist} netlist, not of the layout")
            schematic, other = read_values(args.schematic_values, corners, rows)
            if other != "schematic":
                raise FigureError(f"{args.schematic_values} holds values of the {other} netlist, not of the schematic")
            text += "\n" + side_by_side(rows, schematic, args.schematic_run, values, args.run)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"figures: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
