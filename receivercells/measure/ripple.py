import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from receivercells.measure.tran import (VALID_ONE, VALID_ZERO, WaveformError, bit_transitions, check_span,
                                        format_figure, longest_run, positive, read_arguments, read_run, transitions,
                                        waveform_parser, window)

FILE_NAME = "ripple.txt"
LIMITS = Path("signoff/ask_demodulator.limits.toml")

# the row whose limit says how long a bit must be held
HOLD_ROW = "bit_hold"

# the ripple that benches/ripple.sp puts on vsupply
RIPPLE_MV = 50
RIPPLE_MHZ = 1

# a run is refused when its supply is this far from that ripple, as a share of the expected value
AMPLITUDE_TOLERANCE = 0.10
EDGE_TOLERANCE = 0.01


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
    values["extra_transitions"], values["missing_transitions"], _ = bit_transitions(time, out, vdd / 2, pattern, bit)
    return values


def supply_figures(time, supply, vdd, ripple_mv, ripple_mhz):
    """Peak-to-peak ripple of v(vdd) in mV and its rising crossings of vdd.

    A run without the expected ripple raises WaveformError, because its other figures would
    otherwise pass for those of the ripple bench.
    """
    mvpp = 1e3 * float(np.ptp(supply))

    # crossings alternate, and transitions counts a first sample at vdd as below it
    edges = (transitions(supply, vdd) + int(supply[0] <= vdd)) // 2

    expected = (time[-1] - time[0]) * ripple_mhz * 1e6
    if abs(mvpp - ripple_mv) > AMPLITUDE_TOLERANCE * ripple_mv or abs(edges - expected) > EDGE_TOLERANCE * expected:
        raise WaveformError(f"v(vdd) has {mvpp:.3f} mVpp of ripple and {edges} rising crossings of {vdd:g} V, "
                            f"not the bench's {ripple_mv:g} mVpp at {ripple_mhz:g} MHz "
                            f"({expected:.2f} crossings in this run)")
    return {"ripple_mvpp": mvpp, "ripple_edges": edges}


def parse_arguments(argv):
    parser = waveform_parser("ripple", "Figures of the demodulator's run with supply ripple.", FILE_NAME,
                             "supply of the corner in V, without the ripple")
    parser.add_argument("--limits", type=Path, default=LIMITS,
                        help=f"limits file whose {HOLD_ROW} row gives the hold of a bit (default {LIMITS})")
    parser.add_argument("--ripple-mv", default=str(RIPPLE_MV),
                        help=f"peak-to-peak ripple that the bench puts on vdd in mV (default {RIPPLE_MV})")
    parser.add_argument("--ripple-mhz", default=str(RIPPLE_MHZ),
                        help=f"frequency of that ripple in MHz (default {RIPPLE_MHZ})")
    arguments = read_arguments(parser, argv, FILE_NAME)

    ripple_mv = positive(arguments.ripple_mv)
    if ripple_mv is None:
        parser.error(f"{arguments.file}: ripple {arguments.ripple_mv!r} is not a positive number of mV")
    arguments.ripple_mv = ripple_mv

    ripple_mhz = positive(arguments.ripple_mhz)
    if ripple_mhz is None:
        parser.error(f"{arguments.file}: ripple frequency {arguments.ripple_mhz!r} is not a positive number of MHz")
    arguments.ripple_mhz = ripple_mhz
    return arguments


def main(argv):
    arguments = parse_arguments(argv[1:])

    try:
        hold_min = hold_limit(arguments.limits) / 1e6
        waveform, bit, pattern = read_run(arguments, ("v(out)", "v(vdd)"))
        values = figures(waveform["time"], waveform["v(out)"], arguments.vdd, bit, pattern, hold_min)
        values.update(supply_figures(waveform["time"], waveform["v(vdd)"], arguments.vdd, arguments.ripple_mv,
                                     arguments.ripple_mhz))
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
