"""Tables of every row at every corner from the values that a signoff run leaves, for the reference manual."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/ask_demodulator.limits.toml")
VALUES = Path("build/signoff/ask_demodulator/spec/values.csv")
OUT = Path("doc/generated/corners.inc")
COLUMNS = ("row", "where", "value", "unit", "netlist")

# figures of a cell's layout, which a run on the schematic cannot give
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um", "wiring_fF")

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
        """The corner with the worst value, the first of equals in the order of the corners."""
        present = [corner for corner in self.corners if corner in values]
        if not present:
            raise FigureError(f"row {self.name} has no value")
        pick = min if self.sense == "min" else max
        return pick(present, key=lambda corner: values[corner])


def specification(path=LIMITS):
    """The corners in their order and every bounded row."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"{path} is not a TOML file: {error}") from None

    corners = tuple(corner.get("name") for corner in spec.get("corner", []))
    if not corners or not all(isinstance(name, str) for name in corners):
        raise FigureError(f"{path} names no corners")
    rows = {}
    for row in spec.get("spec", []):
        senses = [sense for sense in ("min", "max") if sense in row]
        if not senses:
            continue
        if len(senses) > 1:
            raise FigureError(f"{path}: row {row.get('name')} has both a min and a max, which the tables do not show")
        bound = row[senses[0]]
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
            raise FigureError(f"{path}: row {row.get('name')} has a bound that is not a number")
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
        if corner not in corners:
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
        missing = [corner for corner in row.corners if corner not in found]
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
    lines += [f"The figures below are from run \"{run}\", on the {netlist} netlist.", ""]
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--run", required=True, help="name of the signoff run that left the values")
    args = parser.parse_args(argv)

    try:
        corners, rows = specification(args.limits)
        values, netlist = read_values(args.values, corners, rows)
        text = tables(corners, rows, values, netlist, args.run)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"figures: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
