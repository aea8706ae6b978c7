import sys

from receivercells.library import MIRRORS
from receivercells.measure.table import TableError, read_table, table_path

# output units for each unit of the diode-connected input
RATIOS = {f"mirror_{size}": values["ratio"] for size, values in MIRRORS.items()}


def ratio_error_pct(iin, iout, ratio):
    return 100 * abs(iout / (ratio * iin) - 1)


def main(argv):
    path = table_path(argv, "mirror_currents.txt")
    if path is None:
        print("mirror: SIGNOFF_DIR is not set and no current file was given", file=sys.stderr)
        return 2

    try:
        currents = read_table(path, tuple(RATIOS), "current")
    except TableError as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 1

    # fixed point, because signoff takes a tiny figure in exponent form for one missing its unit prefix
    errors = {name: ratio_error_pct(*currents[name], ratio) for name, ratio in RATIOS.items()}
    for name, value in errors.items():
        print(f"ratio_error_pct_{name} = {value:.6f}")
    print(f"ratio_error_pct = {max(errors.values()):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
