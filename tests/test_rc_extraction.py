"""extraction/ask_demodulator_rc.tcl, the RC extraction of the signal nets that make rc simulates."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from receivercells.cells.ask_demodulator import ask_demodulator
from layout import write_gds

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "extraction/ask_demodulator_rc.tcl"
HEADER = ".subckt ask_demodulator vdd vss ask ref ibias out"


def extract(folder, gds_text=None):
    """Run the script in folder/rc on folder/gds/ask_demodulator.gds; the log and the netlist."""
    gds = folder / "gds"
    gds.mkdir()
    if gds_text is None:
        written = write_gds(ask_demodulator(), gds)
        assert written.name == "ask_demodulator.gds"
    else:
        (gds / "ask_demodulator.gds").write_bytes(gds_text)
    rc = folder / "rc"
    rc.mkdir()
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)], cwd=rc,
                            capture_output=True, text=True, timeout=300)
    netlist = rc / "ask_demodulator.spice"
    return result.stdout.strip().splitlines(), netlist.read_text() if netlist.exists() else None


def resistors_by_net(netlist):
    counts = {}
    for line in netlist.splitlines():
        if line.startswith("R"):
            net = re.sub(r"\.[nt]\d+$", "", line.split()[1])
            counts[net] = counts.get(net, 0) + 1
    return counts


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("rc"))


def test_ports_in_the_schematic_order(extracted):
    log, netlist = extracted
    assert log[-1] == "RC EXTRACTED"
    assert HEADER in netlist.splitlines()[:3]


def test_signal_nets_carry_resistors_and_the_supplies_none(extracted):
    _, netlist = extracted
    counts = resistors_by_net(netlist)
    assert "vdd" not in counts and "vss" not in counts
    for net in ("hold", "cmp", "ibias", "out", "ask", "ref"):
        assert counts.get(net, 0) > 0, net


def test_probed_nets_keep_their_names(extracted):
    _, netlist = extracted
    nodes = {field for line in netlist.splitlines() if line[:1] in "RCX" for field in line.split()[1:3]}
    assert {"hold", "cmp"} <= nodes


@pytest.mark.parametrize("gds_text", [b"", b"not a gds file"], ids=["empty", "garbled"])
def test_a_garbled_gds_fails(tmp_path, gds_text):
    log, _ = extract(tmp_path, gds_text)
    assert log[-1].startswith("RC FAILED")
