import math
import sys
import tomllib
from pathlib import Path

from receivercells.measure.tran import (VALID_ONE, VALID_ZERO, WaveformError, check_span, format_figure, longest_run,
                                        pattern_changes, read_arguments, read_waveform, transitions, waveform_parser,
                                        window)

FILE_NAME = "ripple.txt"
LIMITS = Path("signoff/ask_demodulator.limits.toml")

# the row whose limit says how long a bit must be held
HOLD_ROW = "bit_hold"


class LimitError(Exception):
    pass


def hold_limit(path):
    """The least hold of a bit in us, from the bit_hold row of a limits file."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LimitError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LimitError(f"{path} is not a TOML file: {error}") from None

    rows = spec.get("spec", [])
    if not isinstance(rows, list):
        raise LimitError(f"{path}: spec is not a list of rows")
    rows = [row for row in rows if isinstance(row, dict) and row.get("name") == HOLD_ROW]
    if len(rows) != 1:
        raise LimitError(f"{path} has {len(rows)} rows named {HOLD_ROW}, not one")
    limit = rows[0].get("min")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit) or limit <= 0:
        raise LimitError(f"{path}: row {HOLD_ROW} has no positive min")
    if rows[0].get("unit") != "us":
        raise LimitError(f"{path}: row {HOLD_ROW} is not in us")
    return float(limit)


def figures(time, out, vdd, bit, pattern, hold_min):
    """Figures of a ripple run by name, hold in us; hold_min is in s."""
    pattern = [int(level) for level in pattern]
    check_span(time, len(pattern) * bit)

    holds = []
    for index, level in enumerate(pattern):
        times, values = window(time, out, index * bit, (index + 1) * bit)
        high = level == 1
        holds.append(longest_run(times, values, (VALID_ONE if high else VALID_ZERO) * vdd, high))

    values = {f"hold_us_bit{number}": 1e6 * hold for number, hold in enumerate(holds, 1)}
    values["hold_us"] = 1e6 * min(holds)
    values["bit_errors"] = sum(int(hold < hold_min) for hold in holds)
    values["extra_transitions"] = max(0, transitions(out, vdd / 2) - pattern_changes(pattern))
    return values


def parse_arguments(argv):
    parser = waveform_parser("ripple", "Figures of the demodulator's run with supply ripple.", FILE_NAME,
                             "supply of the corner in V, without the ripple")
    parser.add_argument("--limits", type=Path, default=LIMITS,
                        help=f"limits file whose {HOLD_ROW} row gives the hold of a bit (default {LIMITS})")
    return read_arguments(parser, argv, FILE_NAME)


def main(argv):
    arguments = parse_arguments(argv[1:])

    try:
        hold_min = hold_limit(arguments.limits) / 1e6
        waveform = read_waveform(arguments.file, names=("v(out)",))
        values = figures(waveform["time"], waveform["v(out)"], arguments.vdd, arguments.bit, arguments.pattern,
                         hold_min)
    except LimitError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    except WaveformError as error:
        print(f"ripple: {arguments.file}: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
