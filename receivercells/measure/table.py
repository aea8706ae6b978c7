import math
import os
import sys
from pathlib import Path


class TableError(Exception):
    pass


def table_path(argv, file_name):
    if len(argv) > 1:
        return Path(argv[1])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / file_name
    return None


def read_table(path, names, quantity, count=2):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None

    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != count + 1:
            raise TableError(f"{where}: expected a cell name and {count} {quantity}s, got {line.strip()!r}")
        name = fields[0]
        if name not in names:
            raise TableError(f"{where}: unknown cell {name}")
        if name in rows:
            raise TableError(f"{where}: {name} appears twice")
        try:
            values = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise TableError(f"{where}: {quantity}s of {name} do not parse: {line.strip()!r}") from None
        for value in values:
            if not (math.isfinite(value) and value > 0):
                raise TableError(f"{where}: {quantity} {value} of {name} is not positive and finite")
        rows[name] = values

    if not rows:
        raise TableError(f"{path} holds no {quantity}s")
    missing = [name for name in names if name not in rows]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    return rows


def report(tool, argv, file_name, names, quantity, each, worst, compute, count=2):
    """Read a table, print a figure for each cell and the greatest; return the exit status."""
    path = table_path(argv, file_name)
    if path is None:
        print(f"{tool}: SIGNOFF_DIR is not set and no {quantity} file was given", file=sys.stderr)
        return 2

    try:
        rows = read_table(path, names, quantity, count)
    except TableError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1

    # fixed point, because signoff takes a tiny figure in exponent form for one missing its unit prefix
    values = {name: compute(name, *rows[name]) for name in names}
    for name, value in values.items():
        print(f"{each}_{name} = {value:.6f}")
    print(f"{worst} = {max(values.values()):.6f}")
    return 0
