"""The hand figures of the sizing held to ngspice, one point of each kind."""

import os
import re
import shutil
import statistics
import subprocess

import pytest

from receivercells.corners import library_lines
from receivercells.gmid import sizing
from receivercells.gmid.sweep import SPICEINIT
from receivercells.primitives.device import MODEL

PRINTED = re.compile(r"^(\w+)\s+=\s+(\S+)$", re.MULTILINE)


def device(name, entry, drain, gate, source, bulk, suffix=""):
    return (f"x{name}{suffix} {drain} {gate} {source} {bulk} {MODEL[entry.kind]} "
            f"w={entry.finger_width:g} l={entry.length:g} mult={entry.fingers} m={entry.fingers}")


def simulate(folder, corner, body, mismatch=False, seed=1):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header = library_lines(corner.process, corner.passives, mismatch=mismatch)
    deck = "\n".join(["hand figure check"] + header + [f".option seed={seed}", f".temp {corner.temperature:g}",
                                                        f".param vdd={corner.vdd:g}", f".param ibias={corner.ibias:g}",
                                                        body, ".end", ""])
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-2000:]
    printed = {name: float(value) for name, value in PRINTED.findall(result.stdout)}
    assert printed, result.stdout[-3000:]
    return printed


def inverter_a(devices):
    lines = ["vsupply vdd 0 {vdd}", "iref vdd ibias {ibias}", "vin hold 0 0",
             device("m6", devices["m6"], "ibias", "ibias", "0", "0")]
    nets = {"ma_sink": ("sn", "ibias", "0", "0"), "ma_feed": ("pbias", "ibias", "0", "0"),
            "ma_diode": ("pbias", "pbias", "vdd", "vdd"), "ma_source": ("sp", "pbias", "vdd", "vdd"),
            "ma_n1": ("xn", "hold", "sn", "0"), "ma_n2": ("a", "hold", "xn", "0"),
            "ma_n3": ("vdd", "a", "xn", "0"), "ma_p1": ("xp", "hold", "sp", "vdd"),
            "ma_p2": ("a", "hold", "xp", "vdd"), "ma_p3": ("0", "a", "xp", "vdd")}
    return lines + [device(name, devices[name], *pins) for name, pins in nets.items()]


def test_schmitt_thresholds_match_a_slow_ramp(tmp_path, design, tables, devices):
    corner = sizing.DROOP
    hand = sizing.schmitt_thresholds(design, tables, devices, corner)

    # a triangle of 2 ms in place of a dc sweep, because a dc sweep in the kit's hsa mode solves
    # each point afresh and lands on either branch of a bistable circuit
    lines = [line.replace("vin hold 0 0", f"vin hold 0 pwl(0 0 1m {corner.vdd:g} 2m 0)") for line in inverter_a(devices)]
    control = f"""
.control
tran 0.2u 2m 0 0.2u
meas tran rising find v(hold) when v(a)={corner.vdd / 2:g} fall=1
meas tran falling find v(hold) when v(a)={corner.vdd / 2:g} rise=1
.endc"""
    printed = simulate(tmp_path, corner, "\n".join(lines) + control)
    print(f"rising {hand.rising:.3f} V by hand, {printed['rising']:.3f} V simulated; "
          f"falling {hand.falling:.3f} V by hand, {printed['falling']:.3f} V simulated")
    assert hand.rising == pytest.approx(printed["rising"], abs=0.1)
    assert hand.falling == pytest.approx(printed["falling"], abs=0.1)
    assert hand.hysteresis == pytest.approx(printed["rising"] - printed["falling"], rel=0.2)


def test_capacitance_matches_a_charge_step(tmp_path, devices):
    corner = sizing.CHARGE
    unit = devices["c"]
    hand = sizing.capacitance(devices, corner.passives)

    # 1 uA into the array for 1 us
    body = f"""
istep 0 top pwl(0 0 1n 1u)
xc top 0 sky130_fd_pr__cap_mim_m3_1 w={unit.unit_width:g} l={unit.unit_length:g} m={unit.units}
.control
tran 1n 1u
let capacitance = 1e-6 * 1e-6 / v(top)[length(v(top)) - 1]
print capacitance
.endc"""
    printed = simulate(tmp_path, corner, body)
    assert hand == pytest.approx(printed["capacitance"], rel=0.01)
    assert hand / sizing.capacitance(devices, "nom") == pytest.approx(1.12, abs=0.02)


def test_switch_current_matches_an_operating_point(tmp_path, design, tables, devices):
    corner = sizing.CHARGE
    threshold = sizing.schmitt_thresholds(design, tables, devices, corner).rising
    hand = sizing.switch_current(design, tables, devices, corner, corner.vdd - threshold)
    body = "\n".join(["vsupply vdd 0 {vdd}", f"vhold hold 0 {threshold:g}",
                      device("ms", devices["ms"], "hold", "0", "vdd", "vdd"),
                      ".control", "op", "let drive = i(vhold)", "print drive", ".endc"])
    printed = simulate(tmp_path, corner, body)

    # the tables are swept at fingers of 5 um, and the kit's narrow-width terms give the switch's
    # fingers of under 1 um about a tenth more current per um, so the hand figure is the lower one
    print(f"switch {hand * 1e9:.1f} nA by hand, {printed['drive'] * 1e9:.1f} nA simulated")
    assert hand == pytest.approx(printed["drive"], rel=0.15)
    assert hand < printed["drive"]


def test_headroom_matches_a_common_mode_sweep(tmp_path, design, tables, devices):
    corner = sizing.HEADROOM
    hand = sizing.headroom(design, tables, devices).value

    # the tail is held to 95 percent of its copy of ibias, which it carries with its drain at the
    # diode's voltage
    names = {"m1": ("d1", "cm", "tail", "0"), "m2": ("x", "cm", "tail", "0"), "m3": ("d1", "d1", "vdd", "vdd"),
             "m4": ("x", "d1", "vdd", "vdd"), "m6": ("ibias", "ibias", "0", "0"), "m7": ("tail", "ibias", "sense", "0")}
    body = "\n".join(["vsupply vdd 0 {vdd}", "iref vdd ibias {ibias}", "vcm cm 0 1.2", "vsense sense 0 0"]
                     + [device(name, devices[name], *pins) for name, pins in names.items()]
                     + [".control", "dc vcm 1.2 0.6 -0.0005",
                        f"let target = {design.tail_fraction * devices['m7'].units * corner.ibias:g}",
                        "meas dc limit when i(vsense)=$&target fall=1",
                        "print limit", ".endc"])
    printed = simulate(tmp_path, corner, body)
    print(f"headroom {hand * 1e3:.1f} mV by hand, tail at 95 percent at {printed['limit'] * 1e3:.1f} mV simulated")
    assert hand == pytest.approx(printed["limit"], abs=0.025)


def test_i1_sigma_matches_monte_carlo(tmp_path, design, tables, devices):
    corner = sizing.FALL[1]
    hand = sizing.i1_sigma(design, tables, devices, corner)
    copies = 200
    lines = ["vsupply vdd 0 {vdd}"]
    for index in range(copies):
        lines += [f"i{index} vdd g{index} {{ibias}}",
                  device("m6", devices["m6"], f"g{index}", f"g{index}", "0", "0", f"_{index}"),
                  f"v{index} d{index} 0 0.6",
                  device("mi1", devices["mi1"], f"d{index}", f"g{index}", "0", "0", f"_{index}")]
    lines += [".control", "op"] + [f"let out{index} = -i(v{index})" for index in range(copies)]
    lines += [f"print out{index}" for index in range(copies)] + [".endc"]
    printed = simulate(tmp_path, corner, "\n".join(lines), mismatch=True, seed=11)
    currents = [printed[f"out{index}"] for index in range(copies)]
    measured = statistics.stdev(currents) / statistics.mean(currents)
    print(f"I1 sigma {hand * 100:.2f} percent by hand, {measured * 100:.2f} percent over {copies} copies")
    assert hand == pytest.approx(measured, rel=0.25)
