import pytest

from benches import figures, run_bench

# stand-in capacitors in fF: da to s, db to b, da to db
STAND_INS = {
    "pair_interdigitated_small": (10.0, 10.4, 0.0),
    "pair_centroid_small": (10.4, 10.0, 0.0),
    "pair_interdigitated_medium": (20.0, 20.0, 2.0),
    "pair_interdigitated_large": (40.0, 42.0, 0.0),
    "pair_centroid_medium": (20.5, 20.0, 1.0),
    "pair_centroid_large": (41.0, 40.0, 0.0),
    "pair_interdigitated_odd_grid": (5.0, 5.1, 0.5),
    "pair_centroid_odd_grid": (8.1, 8.0, 0.0),
}

# the coupling capacitor loads whichever drain is driven
EXPECTED = {name: (ca + cc, cb + cc) for name, (ca, cb, cc) in STAND_INS.items()}

# 40 fF against 42 fF in pair_interdigitated_large
WORST_PCT = 100 * 2 / 41


def stand_in(name, ca, cb, cc):
    return [
        f".subckt {name} da db ga gb s b",
        f"ca da s {ca}f",
        f"cb db b {cb}f",
        f"cc da db {cc}f" if cc else "",
        ".ends",
    ]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    stand_ins = []
    for name, values in STAND_INS.items():
        stand_ins += stand_in(name, *values)
    spice, post = run_bench(folder, "pair", "vdd=2.0", stand_ins)
    return folder, spice, post


def test_caps_file(bench):
    folder, _, _ = bench
    rows = [line.split() for line in (folder / "pair_caps.txt").read_text().splitlines()]
    assert [row[0] for row in rows] == list(STAND_INS)
    for name, ca, cb in rows:
        expected_a, expected_b = EXPECTED[name]
        assert float(ca) == pytest.approx(expected_a * 1e-15, rel=0.01), name
        assert float(cb) == pytest.approx(expected_b * 1e-15, rel=0.01), name


def test_printed_figures(bench):
    _, spice_out, _ = bench
    values = figures(spice_out)
    for name, (expected_a, expected_b) in EXPECTED.items():
        assert values[f"cdrain_a_{name}_ff"] == pytest.approx(expected_a, rel=0.01)
        assert values[f"cdrain_b_{name}_ff"] == pytest.approx(expected_b, rel=0.01)


def test_imbalance(bench):
    _, _, post_out = bench
    values = figures(post_out)
    for name, (ca, cb) in EXPECTED.items():
        assert values[f"imbalance_pct_{name}"] == pytest.approx(100 * abs(ca - cb) / ((ca + cb) / 2), abs=0.01)
    assert values["drain_imbalance_pct"] == pytest.approx(WORST_PCT, abs=0.01)
    assert post_out.splitlines()[-1].startswith("drain_imbalance_pct = ")
