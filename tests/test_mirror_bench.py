import pytest

from receivercells.measure.mirror import RATIOS
from benches import figures, run_bench

IBIAS = 100e-9

# stand-in copy gain over the unit ratio, and whether the mirror is pmos
STAND_INS = {
    "mirror_small": (0.988, False),
    "mirror_medium": (1.015, False),
    "mirror_large": (0.975, False),
    "mirror_load": (1.031, True),
}

EXPECTED_PCT = {name: 100 * abs(gain - 1) for name, (gain, _) in STAND_INS.items()}

# 3.1 % in mirror_load
WORST_PCT = 3.1


def stand_in(name, gain, pmos):
    # the diode is a resistor in series with a 0 V sense source, so the input node has a
    # defined voltage, and an F source copies the sensed current to the output
    copy = gain * RATIOS[name]
    if pmos:
        body = ["rdiode s sense 5meg", "vsense sense in 0", f"fcopy s out vsense {copy}"]
    else:
        body = ["rdiode in sense 5meg", "vsense sense s 0", f"fcopy out s vsense {copy}"]
    return [f".subckt {name} in out s b", *body, ".ends"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    stand_ins = []
    for name, values in STAND_INS.items():
        stand_ins += stand_in(name, *values)
    spice, post = run_bench(folder, "mirror", "vdd=2.0 ibias=100n", stand_ins)
    return folder, spice, post


def test_currents_file(bench):
    folder, _, _ = bench
    rows = [line.split() for line in (folder / "mirror_currents.txt").read_text().splitlines()]
    assert [row[0] for row in rows] == list(STAND_INS)
    for name, iin, iout in rows:
        gain, _ = STAND_INS[name]
        assert float(iin) == pytest.approx(IBIAS, rel=1e-4), name
        assert float(iout) == pytest.approx(gain * RATIOS[name] * IBIAS, rel=1e-4), name


def test_printed_figures(bench):
    _, spice_out, _ = bench
    values = figures(spice_out)
    for name, (gain, _) in STAND_INS.items():
        assert values[f"iin_{name}_na"] == pytest.approx(1e9 * IBIAS, rel=1e-4)
        assert values[f"iout_{name}_na"] == pytest.approx(1e9 * gain * RATIOS[name] * IBIAS, rel=1e-4)


def test_ratio_error(bench):
    _, _, post_out = bench
    values = figures(post_out)
    for name, expected in EXPECTED_PCT.items():
        assert values[f"ratio_error_pct_{name}"] == pytest.approx(expected, abs=0.01), name
    assert values["ratio_error_pct"] == pytest.approx(WORST_PCT, abs=0.01)
    assert post_out.splitlines()[-1].startswith("ratio_error_pct = ")
