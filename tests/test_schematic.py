import copy
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from receivercells.checks import sizes as check

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/ask_demodulator_sizes.toml"
CASES = ROOT / "tests/cases/schematic"
NETLIST = "build/netlist/ask_demodulator.spice"

PORTS = {
    "ask_demodulator": "vdd vss ask ref ibias out",
    "comparator": "vdd vss inp inn ibias out",
}

# one device of its own fingers and one made of units
DEVICES = ("ma_n1", "m7")


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """make netlist, run in a copy of the project that holds only the Makefile and the schematics."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder = tmp_path_factory.mktemp("project")
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "schematic", folder / "schematic")
    result = subprocess.run(["make", "--no-print-directory", "netlist"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def netlist(project):
    return (project / NETLIST).read_text()


@pytest.fixture
def sizes():
    return tomllib.loads(SIZES.read_text())


def fingers(sizes, name):
    entry = sizes[name]
    if "unit" in entry:
        return entry["units"] * fingers(sizes, entry["unit"])
    return entry["fingers"]


def statement_span(text, instance):
    """Line indices of one instance and its continuations."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split() and line.split()[0].lower() == instance)
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return lines, start, end


def with_parameter(text, instance, key, value):
    lines, start, end = statement_span(text, instance)
    pattern = re.compile(rf"(?<=\s){key}=\S+", re.IGNORECASE)
    changed = [pattern.sub(f"{key}={value}", line) for line in lines[start:end]]
    assert changed != lines[start:end], f"{instance} has no {key}="
    return "\n".join(lines[:start] + changed + lines[end:]) + "\n"


def without(text, instance):
    lines, start, end = statement_span(text, instance)
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def inserted(text, subcircuit, line):
    """The text with line added just before the .ends of subcircuit."""
    lines = text.splitlines()
    start = next(index for index, row in enumerate(lines) if row.lower().startswith(f".subckt {subcircuit} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return "\n".join(lines[:end] + [line] + lines[end:]) + "\n"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "receivercells.checks.sizes", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# the drawn netlist

def test_netlist_holds_both_subcircuits_in_port_order(netlist):
    heads = re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", netlist, re.MULTILINE | re.IGNORECASE)
    assert {name.lower(): " ".join(ports.lower().split()) for name, ports in heads} == PORTS


def test_netlist_has_nothing_outside_the_subcircuits(netlist):
    depth = 0
    for number, line in check.statements(netlist):
        head = line.split()[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        else:
            assert depth == 1, f"line {number} stands outside the subcircuits: {line}"
    assert depth == 0


def test_netlist_agrees_with_sizes(netlist, sizes):
    assert check.check_netlist(netlist, sizes) == []


def test_netlist_keeps_internal_nets(netlist):
    parsed = check.parse_netlist(netlist)
    nets = {name: {node for instance in subcircuit.instances for node in instance.nodes}
            for name, subcircuit in parsed.subcircuits.items()}
    assert {"tail", "d1", "x"} <= nets["comparator"]
    assert {"cmp", "hold", "a", "xn", "sn", "xp", "sp", "pbias"} <= nets["ask_demodulator"]


def test_comparator_instance_has_no_multiplier(netlist):
    parsed = check.parse_netlist(netlist)
    (instance,) = [instance for instance in parsed.subcircuits["ask_demodulator"].instances
                   if instance.model == "comparator"]
    assert instance.nodes == ["vdd", "vss", "ask", "ref", "ibias", "cmp"]
    assert not {"m", "mult"} & set(instance.parameters)


def test_command_line_passes(project):
    result = run(project / NETLIST, SIZES)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(result.stdout.splitlines()) == 1 and result.stdout.startswith("PASS")


def test_netlist_target_fails_without_comparator(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "schematic", tmp_path / "schematic")
    (tmp_path / "schematic/comparator.sch").unlink()
    result = subprocess.run(["make", "--no-print-directory", "netlist"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / NETLIST).exists()


def test_netlist_target_fails_without_kit(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "schematic", tmp_path / "schematic")
    result = subprocess.run(["make", "--no-print-directory", "netlist", "PDK_ROOT=/nonexistent"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / NETLIST).exists()


# changed sizes

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("key", ["finger_width", "length", "count"])
def test_changed_size_fails(netlist, sizes, device, key):
    changed = copy.deepcopy(sizes)
    entry = changed[device]
    if key == "count":
        entry["units" if "unit" in entry else "fingers"] += 1
    else:
        entry[key] *= 1.1
    faults = check.check_netlist(netlist, changed)
    assert any(fault.startswith(f"{device} ") for fault in faults), faults
    assert all(re.search(rf"\b{device}\b", fault) for fault in faults), faults


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("key", ["W", "L", "count"])
def test_changed_netlist_fails(netlist, sizes, device, key):
    instance = f"x{device}"
    if key == "count":
        count = fingers(sizes, device) + 1
        text = with_parameter(with_parameter(netlist, instance, "m", count), instance, "mult", count)
    else:
        value = sizes[device]["finger_width" if key == "W" else "length"] * 1.1
        text = with_parameter(netlist, instance, key, f"{value:g}")
    faults = check.check_netlist(text, sizes)
    assert faults
    assert all(fault.startswith(f"{device} ") for fault in faults), faults


def test_mult_apart_from_m_fails(netlist, sizes):
    faults = check.check_netlist(with_parameter(netlist, "xm8", "mult", 3), sizes)
    assert len(faults) == 1 and faults[0].startswith("m8 ") and "mult=3" in faults[0]


def test_capacitor_units_fail(netlist, sizes):
    text = with_parameter(with_parameter(netlist, "xc", "m", 5), "xc", "mult", 5)
    faults = check.check_netlist(text, sizes)
    assert len(faults) == 1 and faults[0].startswith("c ") and "units 6" in faults[0]


def test_capacitor_passes_its_units_to_the_mismatch_model(netlist):
    lines, start, end = statement_span(netlist, "xc")
    words = " ".join(lines[start:end]).lower().split()
    assert "mult=6" in words and "m=6" in words


@pytest.mark.parametrize("instance", ["xc", "xmi1"])
def test_multiplier_without_mult_fails(netlist, sizes, instance):
    """The kit's cap_mim_m3_1 reads mult in its mismatch term and takes no MF."""
    lines, start, end = statement_span(netlist, instance)
    changed = [re.sub(r"\smult=\S+", " MF=6" if instance == "xc" else "", line, flags=re.IGNORECASE)
               for line in lines[start:end]]
    assert changed != lines[start:end]
    text = "\n".join(lines[:start] + changed + lines[end:]) + "\n"
    faults = check.check_netlist(text, sizes)
    device = instance[1:]
    assert any(fault.startswith(f"{device} ") and "no mult=" in fault for fault in faults), faults


def test_several_fingers_per_instance_fail(netlist, sizes):
    faults = check.check_netlist(with_parameter(netlist, "xm1", "nf", 2), sizes)
    assert len(faults) == 1 and faults[0].startswith("m1 ") and "nf=2" in faults[0]


def test_width_with_unit_suffix_fails(netlist, sizes):
    text = with_parameter(netlist, "xms", "W", f"{sizes['ms']['finger_width']:g}u")
    faults = check.check_netlist(text, sizes)
    assert len(faults) == 1 and faults[0].startswith("ms ")


def test_expression_fails(netlist, sizes):
    faults = check.check_netlist(with_parameter(netlist, "xm3", "L", "'2*4'"), sizes)
    assert len(faults) == 1 and "is not a number" in faults[0]


# tolerance

@pytest.mark.parametrize("scale, passes", [(1 + 1e-6, False), (1 - 1e-6, False), (1 + 2e-9, False),
                                           (1 + 5e-10, True), (1, True)])
def test_tolerance_in_netlist(netlist, sizes, scale, passes):
    value = sizes["mb_p"]["finger_width"] * scale
    faults = check.check_netlist(with_parameter(netlist, "xmb_p", "W", repr(value)), sizes)
    assert (faults == []) is passes, faults


@pytest.mark.parametrize("scale, passes", [(1 + 1e-6, False), (1 + 2e-9, False), (1 + 5e-10, True)])
def test_tolerance_in_sizes(netlist, sizes, scale, passes):
    sizes["ma_p1"]["length"] *= scale
    faults = check.check_netlist(netlist, sizes)
    assert (faults == []) is passes, faults


def test_equal_values_written_otherwise_pass(netlist, sizes):
    count = fingers(sizes, "m8")
    text = with_parameter(netlist, "xm8", "m", f"{count / 10:g}e1")
    text = with_parameter(text, "xm8", "L", f"{sizes['m8']['length']:.3f}")
    assert check.check_netlist(text, sizes) == []


# netlist faults

def test_removed_device_fails(netlist, sizes):
    faults = check.check_netlist(without(netlist, "xma_n3"), sizes)
    assert len(faults) == 1 and faults[0].startswith("ma_n3: in the sizes, but no instance")


def test_extra_device_fails(netlist, sizes):
    line = "XMSPARE hold a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 mult=1 m=1"
    faults = check.check_netlist(inserted(netlist, "ask_demodulator", line), sizes)
    assert len(faults) == 1 and faults[0].startswith("mspare:") and "no entry" in faults[0]


def test_device_drawn_twice_fails(netlist, sizes):
    lines, start, end = statement_span(netlist, "xm6")
    faults = check.check_netlist(inserted(netlist, "ask_demodulator", "\n".join(lines[start:end])), sizes)
    assert len(faults) == 1 and faults[0].startswith("m6: 2 kit instances")


def test_device_in_the_wrong_part_fails(netlist, sizes):
    lines, start, end = statement_span(netlist, "xm6")
    text = inserted(without(netlist, "xm6"), "ask_demodulator", "\n".join(lines[start:end]))
    faults = check.check_netlist(text, sizes)
    assert len(faults) == 1 and faults[0].startswith("m6 ") and "comparator" in faults[0]


def test_wrong_model_fails(netlist, sizes):
    text = netlist.replace("XMA_N1 xn hold sn vss sky130_fd_pr__nfet_g5v0d10v5",
                           "XMA_N1 xn hold sn vss sky130_fd_pr__pfet_g5v0d10v5")
    assert text != netlist
    faults = check.check_netlist(text, sizes)
    assert len(faults) == 1 and faults[0].startswith("ma_n1 ") and "pfet" in faults[0]


def test_unknown_model_fails(netlist, sizes):
    text = netlist.replace("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_01v8", 1)
    faults = check.check_netlist(text, sizes)
    assert any("sky130_fd_pr__nfet_01v8" in fault and "neither a kit device" in fault for fault in faults)


@pytest.mark.parametrize("key", ["m", "mult"])
def test_multiplier_on_comparator_fails(netlist, sizes, key):
    text = netlist.replace("cmp comparator\n", f"cmp comparator {key}=2\n")
    assert text != netlist
    faults = check.check_netlist(text, sizes)
    assert len(faults) == 1 and f"{key}=2" in faults[0] and "comparator" in faults[0]


def test_comparator_drawn_twice_fails(netlist, sizes):
    text = inserted(netlist, "ask_demodulator", "x2 vdd vss ask ref ibias spare comparator")
    faults = check.check_netlist(text, sizes)
    assert len(faults) == 8 and all("appears 2 times" in fault for fault in faults)


@pytest.mark.parametrize("line", ["R1 hold vss 1meg", "C2 hold vss 1p", "Ileak hold vss 1n",
                                  "Vshort a out 0", "E1 a vss hold vss 1", "B1 a vss v=v(hold)"])
def test_ideal_element_fails(netlist, sizes, line):
    faults = check.check_netlist(inserted(netlist, "ask_demodulator", line), sizes)
    assert len(faults) == 1 and "ideal" in faults[0]


@pytest.mark.parametrize("line", ["%% not spice", "XM9 d1", "XM9 a b c d sky130_fd_pr__nfet_g5v0d10v5 W='5",
                                  "XM9 a b c d sky130_fd_pr__nfet_g5v0d10v5 W=", "XM9 a b W=1 c model",
                                  ".param spare=1", "Q1 a b c npn"])
def test_garbled_line_fails(netlist, sizes, line):
    faults = check.check_netlist(inserted(netlist, "comparator", line), sizes)
    assert faults and all(fault.startswith("netlist line") for fault in faults), faults


def test_continuation_without_statement_fails(sizes):
    faults = check.check_netlist("+ W=1\n" + (CASES / "spelling.spice").read_text(), sizes)
    assert any("continuation" in fault for fault in faults)


def test_top_level_instance_fails(netlist, sizes):
    faults = check.check_netlist(netlist + "xdut vdd 0 ask ref ibias out ask_demodulator\n", sizes)
    assert len(faults) == 1 and "top level" in faults[0]


@pytest.mark.parametrize("name", ["comparator", "ask_demodulator"])
def test_missing_subcircuit_fails(netlist, sizes, name):
    lines = netlist.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    faults = check.check_netlist("\n".join(lines[:start] + lines[end + 1:]), sizes)
    assert f"netlist: no subcircuit {name}" in faults


def test_swapped_ports_fail(netlist, sizes):
    text = netlist.replace(".subckt comparator vdd vss inp inn ibias out",
                           ".subckt comparator vdd vss inn inp ibias out")
    faults = check.check_netlist(text, sizes)
    assert len(faults) == 1 and "ports" in faults[0]


def test_unclosed_subcircuit_fails(netlist, sizes):
    text = netlist.rstrip()
    assert text.endswith(".ends")
    faults = check.check_netlist(text[:-len(".ends")], sizes)
    assert any("has no .ends" in fault for fault in faults)


def test_spellings_pass():
    sizes = tomllib.loads((CASES / "spelling_sizes.toml").read_text())
    assert check.check_netlist((CASES / "spelling.spice").read_text(), sizes) == []


# sizes faults

def test_unknown_kind_fails(netlist, sizes):
    sizes["mb_n"]["kind"] = "nfet_01v8"
    faults = check.check_netlist(netlist, sizes)
    assert len(faults) == 1 and "unknown kind" in faults[0] and "mb_n" in faults[0]


@pytest.mark.parametrize("device, key", [("mb_n", "finger_width"), ("mb_n", "length"), ("mb_n", "fingers"),
                                         ("m8", "units"), ("m8", "unit"), ("c", "unit_width"),
                                         ("c", "units"), ("ms", "kind"), ("ms", "part")])
def test_missing_key_fails(netlist, sizes, device, key):
    del sizes[device][key]
    faults = check.check_netlist(netlist, sizes)
    assert len(faults) == 1 and faults[0].startswith(f"sizes: {device}"), faults


def test_unit_of_missing_entry_fails(netlist, sizes):
    sizes["m7"]["unit"] = "m60"
    faults = check.check_netlist(netlist, sizes)
    assert len(faults) == 1 and "m7" in faults[0] and "m60" in faults[0]


def test_unit_of_other_device_fails(netlist, sizes):
    sizes["m7"]["unit"] = "m1"
    faults = check.check_netlist(netlist, sizes)
    assert any(fault.startswith("sizes: m7: unit m1 is a different device") for fault in faults), faults
    assert all(re.search(r"\bm7\b", fault) for fault in faults), faults


def test_units_in_a_loop_fail(netlist, sizes):
    sizes["m6"]["unit"], sizes["m6"]["units"] = "m7", 1
    del sizes["m6"]["fingers"]
    faults = check.check_netlist(netlist, sizes)
    assert faults and all(fault.startswith("sizes:") for fault in faults)
    assert any("loop" in fault for fault in faults)


def test_fingers_and_units_together_fail(netlist, sizes):
    sizes["m8"]["fingers"] = 40
    faults = check.check_netlist(netlist, sizes)
    assert len(faults) == 1 and "both fingers and unit" in faults[0]


@pytest.mark.parametrize("value", ["10", -2, 0, True, float("nan")])
def test_bad_number_in_sizes_fails(netlist, sizes, value):
    sizes["m1"]["fingers"] = value
    faults = check.check_netlist(netlist, sizes)
    assert faults and all("m1" in fault for fault in faults)


def test_empty_sizes_fail(netlist):
    faults = check.check_netlist(netlist, {})
    assert "sizes: no device entries" in faults


# command line

def test_command_line_reports_faults(project, tmp_path):
    text = with_parameter((project / NETLIST).read_text(), "xma_n1", "W", 99)
    path = tmp_path / "changed.spice"
    path.write_text(text)
    result = run(path, SIZES)
    assert result.returncode == 1
    assert result.stdout.splitlines() and all(line.startswith("FAIL ma_n1 ") for line in result.stdout.splitlines())


def test_command_line_unreadable_inputs(project, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[m1\nkind = nfet\n")
    netlist = project / NETLIST
    for arguments in ((netlist, tmp_path / "missing.toml"), (netlist, garbled),
                      (tmp_path / "missing.spice", SIZES)):
        result = run(*arguments)
        assert result.returncode == 2, arguments
        assert result.stdout == "" and result.stderr.startswith("ERROR cannot read")


def test_command_line_usage():
    assert run().returncode == 2
    assert run(SIZES).returncode == 2
