"""Hold the demodulator netlist drawn in xschem to the committed sizes file."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT_MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}
KIND_OF_MODEL = {model: kind for kind, model in KIT_MODELS.items()}
PINS = {"nfet": 4, "pfet": 4, "cap_mim_m3_1": 2}

TOP = "ask_demodulator"
PORTS = {
    "ask_demodulator": ("vdd", "vss", "ask", "ref", "ibias", "out"),
    "comparator": ("vdd", "vss", "inp", "inn", "ibias", "out"),
}

IDEAL = {"r": "resistor", "c": "capacitor", "l": "inductor", "v": "voltage source",
         "i": "current source", "e": "voltage-controlled voltage source",
         "f": "current-controlled current source", "g": "voltage-controlled current source",
         "h": "current-controlled voltage source", "b": "behavioural source"}
STATEMENTS = (".subckt", ".ends", ".end")

TOLERANCE = 1e-9

SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")
PARAMETER = re.compile(r"[a-z_][a-z0-9_]*")


class Garbled(ValueError):
    pass


class Unreadable(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    line: int
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    subcircuits: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)


# netlist text

def strip_comment(line):
    """The line without a trailing $ or ; comment that stands outside quotes."""
    quote = None
    for index, character in enumerate(line):
        if quote:
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
        elif character in "$;" and (index == 0 or line[index - 1].isspace()):
            return line[:index]
    return line


def statements(text):
    """(line number, text) of every statement, continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("*"):
            line = strip_comment(line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise Garbled(f"line {number}: continuation with no statement before it")
            joined[-1][1] += " " + line[1:]
            continue
        joined.append([number, line])
    return [(number, line) for number, line in joined]


def tokens(line):
    """Whitespace-separated words, with quoted and bracketed expressions kept whole."""
    words, word, closing = [], "", []
    pairs = {"'": "'", '"': '"', "{": "}", "(": ")"}
    for character in line:
        if closing:
            word += character
            if character == closing[-1]:
                closing.pop()
            elif character in pairs and closing[-1] not in "'\"":
                closing.append(pairs[character])
            continue
        if character.isspace():
            if word:
                words.append(word)
            word = ""
            continue
        if character in pairs:
            closing.append(pairs[character])
        elif character in ")}":
            raise Garbled(f"unbalanced {character!r}")
        word += character
    if closing:
        raise Garbled(f"unclosed {closing[-1]!r}")
    if word:
        words.append(word)

    # name = value with spaces around the equals sign
    merged = []
    index = 0
    while index < len(words):
        word = words[index]
        if word.startswith("=") and merged and "=" not in merged[-1]:
            merged[-1] += word
        else:
            merged.append(word)
        while merged[-1].endswith("=") and index + 1 < len(words):
            index += 1
            merged[-1] += words[index]
        index += 1
    return merged


def split_parameters(words, number):
    """Positional words and a dict of the name=value words that follow them."""
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            name, _, value = word.partition("=")
            name = name.lower()
            if not PARAMETER.fullmatch(name) or not value:
                raise Garbled(f"line {number}: parameter {word!r} not understood")
            if name in parameters:
                raise Garbled(f"line {number}: parameter {name} given twice")
            parameters[name] = value
        elif parameters:
            raise Garbled(f"line {number}: {word!r} after the parameters")
        else:
            positional.append(word.lower())
    return positional, parameters


def spice_number(text):
    """The value of a SPICE number such as 5.05, 2e1 or 100n; None for an expression."""
    match = NUMBER.fullmatch(text.lower())
    if match is None:
        return None
    value = float(match.group(1))
    for suffix, scale in SUFFIXES:
        if match.group(2).startswith(suffix):
            return value * scale
    return value


def parse_netlist(text):
    netlist = Netlist()
    faults = netlist.faults
    try:
        lines = statements(text)
    except Garbled as error:
        faults.append(f"netlist: {error}")
        return netlist

    stack = []
    ended = False
    for number, line in lines:
        if ended:
            faults.append(f"netlist line {number}: statement after .end ({line[:40]!r})")
            continue
        try:
            words = tokens(line)
        except Garbled as error:
            faults.append(f"netlist line {number}: {error} in {line[:60]!r}")
            continue
        head = words[0].lower()

        # dot statements
        if head.startswith("."):
            if head not in STATEMENTS:
                faults.append(f"netlist line {number}: statement {head} does not belong in the "
                              f"netlist (only {', '.join(STATEMENTS)})")
            elif head == ".subckt":
                try:
                    positional, _ = split_parameters(words[1:], number)
                except Garbled as error:
                    faults.append(f"netlist {error}")
                    continue
                if not positional:
                    faults.append(f"netlist line {number}: .subckt without a name")
                    continue
                name, ports = positional[0], positional[1:]
                if stack:
                    faults.append(f"netlist line {number}: subcircuit {name} is defined inside "
                                  f"{stack[-1].name}")
                if name in netlist.subcircuits:
                    faults.append(f"netlist line {number}: subcircuit {name} is defined twice")
                subcircuit = Subcircuit(name, ports, number)
                netlist.subcircuits.setdefault(name, subcircuit)
                stack.append(subcircuit)
            elif head == ".ends":
                if not stack:
                    faults.append(f"netlist line {number}: .ends outside a subcircuit")
                    continue
                closed = stack.pop()
                if len(words) > 1 and words[1].lower() != closed.name:
                    faults.append(f"netlist line {number}: .ends {words[1]} closes {closed.name}")
            else:
                ended = True
            continue

        # elements
        letter = head[0]
        if not letter.isalpha():
            faults.append(f"netlist line {number}: not understood ({line[:60]!r})")
            continue
        if letter in IDEAL:
            faults.append(f"netlist line {number}: ideal {IDEAL[letter]} {head} (only kit devices "
                          f"may be used)")
            continue
        if letter != "x":
            faults.append(f"netlist line {number}: element {head} is not a subcircuit instance "
                          f"(only kit devices may be used)")
            continue
        try:
            positional, parameters = split_parameters(words[1:], number)
        except Garbled as error:
            faults.append(f"netlist {error}")
            continue
        if len(positional) < 2:
            faults.append(f"netlist line {number}: instance {head} not understood ({line[:60]!r})")
            continue
        if not stack:
            faults.append(f"netlist line {number}: instance {head} at top level, outside every "
                          f"subcircuit")
            continue
        stack[-1].instances.append(Instance(head, positional[:-1], positional[-1], parameters, number))

    for subcircuit in stack:
        faults.append(f"netlist line {subcircuit.line}: subcircuit {subcircuit.name} has no .ends")
    return netlist


# sizes file

@dataclass
class Entry:
    name: str
    kind: str
    part: str
    width: float
    length: float
    count: int


def positive(table, key, whole=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    if whole and not isinstance(value, int):
        return None
    if not math.isfinite(value) or value <= 0:
        return None
    return value


def read_entries(sizes):
    """The devices of the sizes file by lower-case name, and the faults of the file."""
    faults = []
    if not isinstance(sizes, dict) or not sizes:
        return {}, ["sizes: no device entries"]

    tables = {}
    for key, table in sizes.items():
        name = str(key).lower()
        if not isinstance(table, dict):
            faults.append(f"sizes: {key} is not a device table")
            continue
        if name in tables:
            faults.append(f"sizes: {key} is given twice (names are case-insensitive)")
            continue
        tables[name] = table

    entries = {}
    for name, table in tables.items():
        kind = table.get("kind")
        if "kind" not in table:
            faults.append(f"sizes: {name} has no kind")
            continue
        if not isinstance(kind, str) or kind not in KIT_MODELS:
            faults.append(f"sizes: {name} has unknown kind {kind!r} (expected one of "
                          f"{', '.join(KIT_MODELS)})")
            continue
        part = table.get("part")
        if not isinstance(part, str) or not part:
            faults.append(f"sizes: {name} has no part")
            continue

        if kind == "cap_mim_m3_1":
            keys = (("unit_width", False), ("unit_length", False), ("units", True))
        else:
            keys = (("finger_width", False), ("length", False))
        values = [positive(table, key, whole) for key, whole in keys]
        bad = [key for (key, _), value in zip(keys, values) if value is None]
        for key in bad:
            state = "missing" if key not in table else f"not a positive number ({table[key]!r})"
            faults.append(f"sizes: {name}.{key} is {state}")
        if bad:
            continue
        if kind == "cap_mim_m3_1":
            entries[name] = Entry(name, kind, part.lower(), values[0], values[1], values[2])
        else:
            entries[name] = Entry(name, kind, part.lower(), values[0], values[1], 0)

    # finger counts, through the units where a device is copies of another
    for name in list(entries):
        entry = entries[name]
        if entry.kind == "cap_mim_m3_1":
            continue
        count, fault = finger_count(name, tables, entries)
        if fault:
            faults.append(f"sizes: {fault}")
            del entries[name]
        else:
            entry.count = count

    # a device of units is drawn as copies of its unit
    for name, entry in entries.items():
        unit = entries.get(str(tables[name].get("unit", "")).lower())
        if unit is None:
            continue
        if (entry.kind != unit.kind or not close(entry.width, unit.width)
                or not close(entry.length, unit.length)):
            faults.append(f"sizes: {name}: unit {unit.name} is a different device ({unit.kind} "
                          f"{unit.width:g}/{unit.length:g} against {entry.kind} "
                          f"{entry.width:g}/{entry.length:g})")
    return entries, faults


def finger_count(name, tables, entries, seen=()):
    """(count, None) or (None, fault) for one transistor entry."""
    table = tables[name]
    if name in seen:
        return None, f"{name}: the units form a loop ({' -> '.join(seen + (name,))})"
    has_fingers = "fingers" in table
    has_units = "unit" in table or "units" in table
    if has_fingers and has_units:
        return None, f"{name} gives both fingers and unit"
    if has_fingers:
        fingers = positive(table, "fingers", whole=True)
        if fingers is None:
            return None, f"{name}.fingers is not a positive whole number ({table['fingers']!r})"
        return fingers, None
    if not has_units:
        return None, f"{name} has neither fingers nor unit and units"
    for key in ("unit", "units"):
        if key not in table:
            return None, f"{name}.{key} is missing"
    units = positive(table, "units", whole=True)
    if units is None:
        return None, f"{name}.units is not a positive whole number ({table['units']!r})"
    unit = str(table["unit"]).lower()
    if unit not in tables:
        return None, f"{name}: unit {table['unit']!r} is not an entry of the sizes file"
    if unit not in entries:
        return None, f"{name}: unit {unit} is itself faulty"
    fingers, fault = finger_count(unit, tables, entries, seen + (name,))
    if fault:
        return None, fault
    return units * fingers, None


# comparison

def close(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def occurrences(netlist):
    """How often each subcircuit appears in the flattened top, and the faults found on the way."""
    faults = []
    counts = {name: 0 for name in netlist.subcircuits}
    if TOP not in netlist.subcircuits:
        return counts, faults
    pending = [(TOP, 1, (TOP,))]
    while pending:
        name, times, path = pending.pop()
        counts[name] += times
        for instance in netlist.subcircuits[name].instances:
            child = instance.model
            if child not in netlist.subcircuits:
                continue
            if child in path:
                faults.append(f"{name}: instance {instance.name} of {child} makes the hierarchy a loop")
                continue
            pending.append((child, times, path + (child,)))
    return counts, faults


def compare(label, netlist_text, sizes_text, sizes_value, netlist_value, faults):
    if netlist_value is None:
        faults.append(f"{label}: {netlist_text} is not a number")
    elif not close(netlist_value, sizes_value):
        faults.append(f"{label}: {netlist_text} in the netlist, {sizes_text} in the sizes")


def check_device(instance, entry, subcircuit, faults):
    label = f"{entry.name} ({instance.name} in {subcircuit.name})"
    kind = KIND_OF_MODEL[instance.model]
    if kind != entry.kind:
        faults.append(f"{label}: model {instance.model}, but the sizes give {entry.kind} "
                      f"({KIT_MODELS[entry.kind]})")
        return
    if entry.part != subcircuit.name:
        faults.append(f"{label}: drawn in {subcircuit.name}, but the sizes place it in {entry.part}")
    if len(instance.nodes) != PINS[kind]:
        faults.append(f"{label}: {len(instance.nodes)} nodes, {PINS[kind]} expected")

    parameters = instance.parameters
    width_name = "unit_width" if kind == "cap_mim_m3_1" else "finger_width"
    length_name = "unit_length" if kind == "cap_mim_m3_1" else "length"
    count_name = "units" if kind == "cap_mim_m3_1" else "fingers"
    for key, sizes_name, value in (("w", width_name, entry.width), ("l", length_name, entry.length)):
        if key not in parameters:
            faults.append(f"{label}: no {key.upper()} in the netlist")
            continue
        compare(label, f"{key.upper()}={parameters[key]}", f"{sizes_name} {value:g}", value,
                spice_number(parameters[key]), faults)

    # nf stays 1, because W is the width of one finger
    if kind != "cap_mim_m3_1" and "nf" in parameters:
        compare(label, f"nf={parameters['nf']}", "one finger per device", 1,
                spice_number(parameters["nf"]), faults)

    # ngspice multiplies by m alone, and the kit's mismatch model reads mult
    multiplier = parameters.get("m", "1")
    compare(label, f"m={multiplier}", f"{count_name} {entry.count}", entry.count,
            spice_number(multiplier), faults)
    if entry.count > 1 and "mult" not in parameters:
        faults.append(f"{label}: no mult=, so the kit's mismatch model takes it for one {count_name[:-1]}")
    for other in ("mult", "mf"):
        if other not in parameters:
            continue
        given, expected = spice_number(parameters[other]), spice_number(multiplier)
        if given is None or expected is None or not close(given, expected):
            faults.append(f"{label}: {other}={parameters[other]} disagrees with m={multiplier}")


def check_netlist(text, sizes):
    """Every fault of the netlist text against the parsed sizes file, as a list of strings."""
    netlist = parse_netlist(text)
    entries, sizes_faults = read_entries(sizes)
    named = {str(key).lower() for key in sizes} if isinstance(sizes, dict) else set()
    faults = netlist.faults + sizes_faults

    # subcircuits and ports
    for name, ports in PORTS.items():
        subcircuit = netlist.subcircuits.get(name)
        if subcircuit is None:
            faults.append(f"netlist: no subcircuit {name}")
        elif tuple(subcircuit.ports) != ports:
            faults.append(f"netlist: subcircuit {name} has ports {' '.join(subcircuit.ports)}, "
                          f"expected {' '.join(ports)}")
    counts, hierarchy_faults = occurrences(netlist)
    faults += hierarchy_faults

    # instances
    found = {}
    for subcircuit in netlist.subcircuits.values():
        for instance in subcircuit.instances:
            where = f"{subcircuit.name} line {instance.line}"
            if instance.model in netlist.subcircuits:
                child = netlist.subcircuits[instance.model]
                for key in ("m", "mult"):
                    if key in instance.parameters:
                        faults.append(f"{where}: {key}={instance.parameters[key]} on {instance.name}, "
                                      f"an instance of subcircuit {child.name}")
                if len(instance.nodes) != len(child.ports):
                    faults.append(f"{where}: {instance.name} has {len(instance.nodes)} nodes, "
                                  f"{child.name} has {len(child.ports)} ports")
                continue
            if instance.model not in KIND_OF_MODEL:
                faults.append(f"{where}: {instance.name} is an instance of {instance.model}, "
                              f"neither a kit device nor a subcircuit of the netlist")
                continue
            name = instance.name[1:]
            found.setdefault(name, []).append((instance, subcircuit))

    for name, places in sorted(found.items()):
        if len(places) > 1:
            where = ", ".join(f"{instance.name} in {subcircuit.name}" for instance, subcircuit in places)
            faults.append(f"{name}: {len(places)} kit instances map to it ({where})")
            continue
        instance, subcircuit = places[0]
        if TOP in netlist.subcircuits and counts[subcircuit.name] != 1:
            faults.append(f"{name}: {subcircuit.name} appears {counts[subcircuit.name]} times "
                          f"in the flattened {TOP}, so {instance.name} is not exactly one device")
        if name in entries:
            check_device(instance, entries[name], subcircuit, faults)
        elif name not in named:
            faults.append(f"{name}: {instance.name} in {subcircuit.name} has no entry in the sizes")

    for name in sorted(set(entries) - set(found)):
        faults.append(f"{name}: in the sizes, but no instance {'x' + name} in the netlist")
    return list(dict.fromkeys(faults))


# command line

def read_inputs(netlist_path, sizes_path):
    try:
        text = Path(netlist_path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"cannot read netlist {netlist_path} ({error})") from None
    try:
        sizes = tomllib.loads(Path(sizes_path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"cannot read sizes {sizes_path} ({error})") from None
    return text, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m receivercells.checks.sizes", description=__doc__)
    parser.add_argument("netlist", help="SPICE netlist written by make netlist")
    parser.add_argument("sizes", help="sizes file (TOML)")
    args = parser.parse_args(argv)

    try:
        text, sizes = read_inputs(args.netlist, args.sizes)
    except Unreadable as error:
        print(f"ERROR {error}", file=sys.stderr)
        return 2
    try:
        faults = check_netlist(text, sizes)
    except Exception as error:
        # a check that cannot finish is a failure, never a pass
        faults = [f"check stopped ({type(error).__name__}: {' '.join(str(error).split())})"]

    if faults:
        for fault in faults:
            print(f"FAIL {fault}")
        return 1
    devices = sum(1 for entry in sizes.values() if isinstance(entry, dict))
    print(f"PASS {args.netlist}: {devices} devices agree with {args.sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
