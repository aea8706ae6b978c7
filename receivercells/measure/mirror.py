import sys

from receivercells.library import MIRRORS
from receivercells.measure.table import report

# output units for each unit of the diode-connected input
RATIOS = {f"mirror_{size}": values["ratio"] for size, values in MIRRORS.items()}


def ratio_error_pct(iin, iout, ratio):
    return 100 * abs(iout / (ratio * iin) - 1)


def main(argv):
    return report("mirror", argv, "mirror_currents.txt", tuple(RATIOS), "current", "ratio_error_pct",
                  "ratio_error_pct", lambda name, iin, iout: ratio_error_pct(iin, iout, RATIOS[name]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
