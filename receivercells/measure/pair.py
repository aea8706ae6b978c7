import math
import os
import sys
from pathlib import Path

CELLS = (
    "pair_interdigitated_small",
    "pair_centroid_small",
    "pair_interdigitated_medium",
    "pair_interdigitated_large",
    "pair_centroid_medium",
    "pair_centroid_large",
)


class CapsError(Exception):
    pass


def read_caps(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CapsError(f"cannot read {path}: {error.strerror}") from None

    caps = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 3:
            raise CapsError(f"{where}: expected a cell name and two capacitances, got {line.strip()!r}")
        name = fields[0]
        if name not in CELLS:
            raise CapsError(f"{where}: unknown cell {name}")
        if name in caps:
            raise CapsError(f"{where}: {name} appears twice")
        try:
            values = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise CapsError(f"{where}: capacitances of {name} do not parse: {line.strip()!r}") from None
        for value in values:
            if not (math.isfinite(value) and value > 0):
                raise CapsError(f"{where}: capacitance {value} of {name} is not positive and finite")
        caps[name] = values

    if not caps:
        raise CapsError(f"{path} holds no capacitances")
    missing = [name for name in CELLS if name not in caps]
    if missing:
        raise CapsError(f"{path} lacks {', '.join(missing)}")
    return caps


def imbalance_pct(ca, cb):
    return 100 * abs(ca - cb) / ((ca + cb) / 2)


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "pair_caps.txt"
    else:
        print("pair: SIGNOFF_DIR is not set and no capacitance file was given", file=sys.stderr)
        return 2

    try:
        caps = read_caps(path)
    except CapsError as error:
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
