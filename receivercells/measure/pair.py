import sys

from receivercells.measure.table import TableError, read_table, table_path

CELLS = (
    "pair_interdigitated_small",
    "pair_centroid_small",
    "pair_interdigitated_medium",
    "pair_interdigitated_large",
    "pair_centroid_medium",
    "pair_centroid_large",
)


def imbalance_pct(ca, cb):
    return 100 * abs(ca - cb) / ((ca + cb) / 2)


def main(argv):
    path = table_path(argv, "pair_caps.txt")
    if path is None:
        print("pair: SIGNOFF_DIR is not set and no capacitance file was given", file=sys.stderr)
        return 2

    try:
        caps = read_table(path, CELLS, "capacitance")
    except TableError as error:
        print(f"pair: {error}", file=sys.stderr)
        return 1

    # fixed point, because signoff takes a tiny figure in exponent form for one missing its unit prefix
    imbalances = {name: imbalance_pct(*caps[name]) for name in CELLS}
    for name, value in imbalances.items():
        print(f"imbalance_pct_{name} = {value:.6f}")
    print(f"drain_imbalance_pct = {max(imbalances.values()):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
