import sys

from receivercells.library import CAPACITORS
from receivercells.measure.table import TableError, read_table, table_path

REQUESTED_PF = {f"capacitor_{size}": value for size, value in CAPACITORS.items()}


def value_error_pct(measured_pf, requested_pf):
    return 100 * abs(measured_pf / requested_pf - 1)


def main(argv):
    path = table_path(argv, "capacitor_values.txt")
    if path is None:
        print("capacitor: SIGNOFF_DIR is not set and no value file was given", file=sys.stderr)
        return 2

    try:
        values = read_table(path, tuple(REQUESTED_PF), "capacitance", count=1)
    except TableError as error:
        print(f"capacitor: {error}", file=sys.stderr)
        return 1

    # fixed point, because signoff takes a tiny figure in exponent form for one missing its unit prefix
    errors = {name: value_error_pct(values[name][0] * 1e12, requested)
              for name, requested in REQUESTED_PF.items()}
    for name, value in errors.items():
        print(f"value_error_pct_{name} = {value:.6f}")
    print(f"value_error_pct = {max(errors.values()):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
