import sys

from receivercells.library import CAPACITORS
from receivercells.measure.table import report

REQUESTED_PF = {f"capacitor_{size}": value for size, value in CAPACITORS.items()}


def value_error_pct(measured_pf, requested_pf):
    return 100 * abs(measured_pf / requested_pf - 1)


def main(argv):
    return report("capacitor", argv, "capacitor_values.txt", tuple(REQUESTED_PF), "capacitance",
                  "value_error_pct", "value_error_pct",
                  lambda name, value: value_error_pct(value * 1e12, REQUESTED_PF[name]), count=1)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
