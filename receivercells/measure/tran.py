import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

FILE_NAME = "tran.txt"

# the deck prints its bit time and bit count into this file beside the waveform
BIT_FILE = "bits.txt"
GATE = "v(gate)"

# a run may stop this short of the end of its last bit, and its last sample is held over the gap
SLACK = 1e-9

# the gate must be this close to shut or open in the middle of a bit, and may change only this
# share of a bit from a bit edge
GATE_TOLERANCE = 0.01
GATE_EDGE_SHARE = 0.01

# fractions of vdd at which a 1 and a 0 are valid
VALID_ONE = 0.7
VALID_ZERO = 0.3


class WaveformError(Exception):
    pass


# reading

def parse_row(fields, width, number):
    if len(fields) != width:
        raise WaveformError(f"line {number}: {len(fields)} values where the header names {width} columns")

    # float() takes digit separators, which ngspice never writes
    fault = WaveformError(f"line {number}: a value does not parse: {' '.join(fields)}")
    if any("_" in field for field in fields):
        raise fault
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise fault from None


def read_waveform(path, names=("v(out)", "i(vsupply)")):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dictionary of arrays holding the time column and every named column.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WaveformError("is not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError("is empty")

    # header
    header = [name.lower() for name in lines[0][1]]
    wanted = ("time", *(name.lower() for name in names))
    for name in wanted:
        count = header.count(name)
        if count == 0:
            raise WaveformError(f"has no column {name} (header: {' '.join(lines[0][1])})")
        if count > 1:
            raise WaveformError(f"has the column {name} {count} times")

    # samples
    numbers = [number for number, _ in lines[1:]]
    rows = [parse_row(fields, len(header), number) for number, fields in lines[1:]]
    if not rows:
        raise WaveformError("holds a header and no samples")
    data = np.array(rows)

    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise WaveformError(f"line {numbers[row]}: {header[column]} is {data[row, column]}, not a finite number")

    time = data[:, header.index("time")]
    backward = np.flatnonzero(np.diff(time) < 0)
    if backward.size:
        row = backward[0] + 1
        raise WaveformError(f"line {numbers[row]}: time goes back from {time[row - 1]:.9g} s to {time[row]:.9g} s")

    return {name: data[:, header.index(name)] for name in wanted}


def read_bits(path):
    """Bit time in s and bit count that a deck printed ("bit = 1.464e-03" and "bits = 3")."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"bit file {path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WaveformError(f"bit file {path}: is not a text file") from None

    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        value = positive(match.group(2)) if match else None
        if match is None or match.group(1) not in ("bit", "bits") or match.group(1) in values or value is None:
            raise WaveformError(f"bit file {path}: {line.strip()!r} is not one of 'bit = SECONDS' and "
                                f"'bits = COUNT' with a positive value")
        values[match.group(1)] = value
    if set(values) != {"bit", "bits"}:
        raise WaveformError(f"bit file {path}: needs both 'bit = SECONDS' and 'bits = COUNT'")
    if values["bits"] != round(values["bits"]):
        raise WaveformError(f"bit file {path}: bits = {values['bits']:g} is not a whole number")
    return values["bit"], int(values["bits"])


def check_span(time, end):
    if time[0] > 0:
        raise WaveformError(f"starts at {time[0]:.9g} s, after 0")
    if time[-1] < end - SLACK:
        raise WaveformError(f"ends at {time[-1]:.9g} s, before the last bit ends at {end:.9g} s")


# waveform arithmetic

def value_at(time, value, moment, forward):
    """Value of a piecewise-linear waveform at a moment.

    Where a time repeats, the waveform steps. Going forward takes the last sample at that time,
    and going back takes the first. Outside the samples the nearest one is held.
    """
    if forward:
        index = np.searchsorted(time, moment, side="right")
        if index > 0 and time[index - 1] == moment:
            return value[index - 1]
    else:
        index = np.searchsorted(time, moment, side="left")
        if index < len(time) and time[index] == moment:
            return value[index]
    if index == 0:
        return value[0]
    if index == len(time):
        return value[-1]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return value[index - 1] + share * (value[index] - value[index - 1])


def window(time, value, start, end):
    """Samples within [start, end], with both edges interpolated."""
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, end, side="left")
    times = np.concatenate(([start], time[first:last], [end]))
    values = np.concatenate(([value_at(time, value, start, True)], value[first:last],
                             [value_at(time, value, end, False)]))
    return times, values


def crossing(time, value, level, index):
    """Time at which the segment that ends at each index passes the level."""
    before, after = index - 1, index
    share = (level - value[before]) / (value[after] - value[before])
    moment = time[before] + share * (time[after] - time[before])
    return np.clip(moment, time[before], time[after])


def runs(time, value, level, above):
    """Intervals in which a waveform is at the level or beyond it (above or below)."""
    inside = value >= level if above else value <= level
    change = np.flatnonzero(inside[1:] != inside[:-1]) + 1
    moments = crossing(time, value, level, change)
    starts = list(moments[inside[change]])
    ends = list(moments[~inside[change]])
    if inside[0]:
        starts.insert(0, time[0])
    if inside[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def longest_run(time, value, level, above):
    return max((end - start for start, end in runs(time, value, level, above)), default=0.0)


def first_past(time, value, level, above):
    """Time from the first sample to the first instant strictly past the level, or None."""
    past = np.flatnonzero(value > level if above else value < level)
    if not past.size:
        return None
    if past[0] == 0:
        return 0.0
    return float(crossing(time, value, level, past[0])) - time[0]


def mean(time, value):
    area = np.sum((value[1:] + value[:-1]) / 2 * np.diff(time))
    return area / (time[-1] - time[0])


def held_states(value, level):
    """Side of the level (1 above, -1 below) at each sample, and the last sample that was off the level.

    A sample exactly at the level keeps the state before it, and a first sample exactly at the level
    counts as below, as the pattern does.
    """
    state = np.sign(value - level)
    if state[0] == 0:
        state[0] = -1
    known = np.maximum.accumulate(np.where(state != 0, np.arange(len(state)), 0))
    return state[known], known


def crossings(time, value, level):
    """Moments at which a waveform crosses the level, and their senses (1 rising, -1 falling)."""
    held, known = held_states(value, level)
    change = np.flatnonzero(held[1:] != held[:-1]) + 1

    # each crossing lies on the segment that leaves the last sample on the old side
    moments = crossing(time, value, level, known[change - 1] + 1)
    return np.asarray(moments, dtype=float), held[change]


def transitions(value, level):
    """Number of crossings of the level over a whole waveform."""
    held, _ = held_states(value, level)
    return int(np.count_nonzero(held[1:] != held[:-1]))


def read_pattern(time, gate, bit, count):
    """The bits of a run, read from the gate that switches its carrier.

    The gate is read in the middle of each bit, and a crossing of half its swing away from a bit
    edge means that the deck's gate and its bit time disagree.
    """
    check_span(time, count * bit)
    if time[-1] > count * bit + SLACK:
        raise WaveformError(f"ends at {time[-1]:.9g} s, after its last bit ends at {count * bit:.9g} s")

    pattern = ""
    for index in range(count):
        level = value_at(time, gate, (index + 0.5) * bit, True)
        nearest = round(level)
        if nearest not in (0, 1) or abs(level - nearest) > GATE_TOLERANCE:
            raise WaveformError(f"{GATE} is {level:.4g} in the middle of bit {index + 1}, neither shut (0) nor open (1)")
        pattern += str(nearest)

    moments, _ = crossings(time, gate, 0.5)
    for moment in moments:
        edge = round(moment / bit) * bit
        if abs(moment - edge) > GATE_EDGE_SHARE * bit:
            raise WaveformError(f"{GATE} changes at {moment:.9g} s, away from every edge of a bit of {bit:.9g} s")
    return pattern


def bit_transitions(time, value, level, pattern, bit):
    """The output's crossings of the level, bit by bit.

    A bit whose level differs from the one before (a 0 before the first bit) expects one crossing
    in its own sense inside the bit. Without it the change is missing, and every other crossing in a
    bit is extra. Returns the extra and missing counts and, for each bit that changes level, the time
    from its start to that crossing, or None.
    """
    moments, senses = crossings(time, value, level)
    extra = missing = 0
    latencies = {}
    previous = 0
    for index, high in enumerate(int(level) for level in pattern):
        start, end = index * bit, (index + 1) * bit
        inside = (moments >= start) & ((moments <= end) if index == len(pattern) - 1 else (moments < end))
        own = moments[inside & (senses == (1 if high else -1))]
        if high != previous:
            latencies[index] = float(own[0]) - start if own.size else None
            missing += not own.size
            extra += int(np.count_nonzero(inside)) - bool(own.size)
        else:
            extra += int(np.count_nonzero(inside))
        previous = high
    return extra, missing, latencies


# figures

def bit_figures(time, out, current, vdd, bit, pattern, changes=None):
    """Hold, mean supply current and latency of every bit, in s and A.

    The supply current is -i(vsupply). The latency of a bit that changes level is the time to the
    output's crossing of vdd/2 in its sense inside the bit; that of a bit that keeps its level is the
    time to the first instant past vdd/2. Either is None when it does not happen inside the bit.
    changes holds the latencies of bit_transitions where they are already known.
    """
    check_span(time, len(pattern) * bit)
    if changes is None:
        _, _, changes = bit_transitions(time, out, vdd / 2, pattern, bit)

    bits = []
    for index, level in enumerate(int(level) for level in pattern):
        start, end = index * bit, (index + 1) * bit
        high = level == 1
        times, values = window(time, out, start, end)
        hold = longest_run(times, values, (VALID_ONE if high else VALID_ZERO) * vdd, high)
        latency = changes[index] if index in changes else first_past(times, values, vdd / 2, high)
        times, currents = window(time, current, start, end)
        bits.append({"level": level, "hold": hold, "current": -mean(times, currents), "latency": latency})
    return bits


def figures(time, out, current, vdd, bit, pattern):
    """Figures of a run by name, in us and uA, and the notes for stderr."""
    check_span(time, len(pattern) * bit)
    extra, missing, changes = bit_transitions(time, out, vdd / 2, pattern, bit)
    bits = bit_figures(time, out, current, vdd, bit, pattern, changes)
    notes = []
    values = {}

    for number, entry in enumerate(bits, 1):
        values[f"hold_us_bit{number}"] = 1e6 * entry["hold"]
    for number, entry in enumerate(bits, 1):
        values[f"supply_current_ua_bit{number}"] = 1e6 * entry["current"]
    values["hold_us"] = min(values[f"hold_us_bit{number}"] for number in range(1, len(bits) + 1))
    values["supply_current_ua"] = max(values[f"supply_current_ua_bit{number}"] for number in range(1, len(bits) + 1))

    # a bit that never passes vdd/2 takes the whole bit as its latency, so that its limit fails
    for level, name, verb in ((1, "rise_latency_us", "rises above"), (0, "fall_latency_us", "falls below")):
        latencies = []
        for number, entry in enumerate(bits, 1):
            if entry["level"] != level:
                continue
            latency = entry["latency"]
            if latency is None:
                notes.append(f"bit {number} ({level}) never {verb} vdd/2 in its window, "
                             f"so its latency is the bit time")
                latency = bit
            latencies.append(latency)
        if latencies:
            values[name] = 1e6 * max(latencies)

    values["extra_transitions"] = extra
    values["missing_transitions"] = missing
    return values, notes


def format_figure(value):
    # fixed point, because signoff takes a tiny figure in exponent form for one missing its unit prefix
    if isinstance(value, int):
        return str(value)
    return f"{value + 0.0:.3f}"


# command line

class Parser(argparse.ArgumentParser):
    # one line on stderr for a usage fault, as for a bad waveform
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def positive(text):
    if "_" in text:
        return None
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) and value > 0 else None


def waveform_parser(prog, description, file_name, supply="supply of the corner in V"):
    """The options of a post script that reads one waveform of a bit pattern."""
    parser = Parser(prog=prog, description=description)
    parser.add_argument("file", nargs="?", type=Path,
                        help=f"waveform written by wrdata (default $SIGNOFF_DIR/{file_name})")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help=f"{supply} (default $SIGNOFF_VDD)")
    parser.add_argument("--bits", type=Path, help=f"bit time and count printed by the deck (default {BIT_FILE} "
                                                  f"beside the waveform)")
    parser.add_argument("--pattern", help="bits that the run's gate must show, first bit first (default: any)")
    return parser


def read_arguments(parser, argv, file_name):
    """Arguments of a waveform_parser, checked, with vdd in V and the bit time in s."""
    arguments = parser.parse_args(argv)

    if arguments.file is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("SIGNOFF_DIR is not set and no waveform file was given")
        arguments.file = Path(os.environ["SIGNOFF_DIR"]) / file_name

    if not arguments.vdd:
        parser.error(f"{arguments.file}: no supply, because SIGNOFF_VDD is not set and --vdd was not given")
    vdd = positive(arguments.vdd)
    if vdd is None:
        parser.error(f"{arguments.file}: supply {arguments.vdd!r} is not a positive number")
    arguments.vdd = vdd

    if arguments.bits is None:
        arguments.bits = arguments.file.parent / BIT_FILE

    if arguments.pattern is not None and (not arguments.pattern or set(arguments.pattern) - {"0", "1"}):
        parser.error(f"{arguments.file}: pattern {arguments.pattern!r} is not a string of 0 and 1")
    return arguments


def read_run(arguments, names):
    """The waveform of a run with its bit time and pattern, the pattern checked against an expected one."""
    bit, count = read_bits(arguments.bits)
    waveform = read_waveform(arguments.file, (*names, GATE))
    pattern = read_pattern(waveform["time"], waveform[GATE], bit, count)
    if arguments.pattern is not None and pattern != arguments.pattern:
        raise WaveformError(f"its gate gives the bits {pattern}, not {arguments.pattern}")
    return waveform, bit, pattern


def parse_arguments(argv):
    parser = waveform_parser("tran", "Figures of the demodulator's transient run.", FILE_NAME)
    return read_arguments(parser, argv, FILE_NAME)


def main(argv):
    arguments = parse_arguments(argv[1:])

    try:
        waveform, bit, pattern = read_run(arguments, ("v(out)", "i(vsupply)"))
        values, notes = figures(waveform["time"], waveform["v(out)"], waveform["i(vsupply)"], arguments.vdd, bit,
                                pattern)
    except WaveformError as error:
        print(f"tran: {arguments.file}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"tran: {arguments.file}: {note}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
