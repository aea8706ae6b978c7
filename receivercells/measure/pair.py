import sys

from receivercells.library import CELLS as LIBRARY
from receivercells.measure.table import report

CELLS = tuple(sorted(name for name in LIBRARY if name.startswith("pair_")))


def imbalance_pct(ca, cb):
    return 100 * abs(ca - cb) / ((ca + cb) / 2)


def main(argv):
    return report("pair", argv, "pair_caps.txt", CELLS, "capacitance", "imbalance_pct",
                  "drain_imbalance_pct", lambda name, ca, cb: imbalance_pct(ca, cb))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
