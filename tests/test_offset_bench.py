"""The offset bench held to two other methods, a dc sweep and a slow ramp of ask through ref, at one corner."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from receivercells.gmid import sizing
from tests.benches import ROOT, build_netlist, corner_header, run_deck

SERVO = ROOT / "benches/offset.sp"
SWEEP = ROOT / "tests/cases/offset/sweep.sp"
RAMP = ROOT / "tests/cases/offset/ramp.sp"

# tt_0C_2v0 of the locked limits
CORNER = sizing.Corner("tt", 0, 2.0, 100e-9, "nom")

# sample 2 at tt_0C_2v0 of run "signoff run signoff/ask_demodulator.toml, 2026-12-23" on the
# schematic, when the bench was the sweep
SEED = 2
SIGNOFF_MV = -2.652154

# a factor of 2 or a swapped sign moves this sample's offset by more than 1.3 mV
TOLERANCE_MV = 0.1


@pytest.fixture(scope="module")
def netlist():
    return build_netlist()


def measure_offset(folder, deck, netlist, seed=None):
    """The offset that a deck prints at tt_0C_2v0, with mismatch drawn from the seed where one is given."""
    folder.mkdir(parents=True)
    stdout = run_deck(folder, deck, corner_header(CORNER, netlist, seed=seed), timeout=120)
    printed = re.findall(r"^offset_mv\s*=\s*(\S+)\s*$", stdout, re.MULTILINE)
    assert len(printed) == 1, stdout[-3000:]
    return float(printed[0])


@pytest.fixture(scope="module")
def offsets(tmp_path_factory, netlist):
    """Every method with the sample and without mismatch, two runs at a time."""
    folder = tmp_path_factory.mktemp("offset")
    jobs = {(deck.stem, seed): (folder / f"{deck.stem}_{seed or 'nominal'}", deck, netlist, seed)
            for deck in (SERVO, SWEEP, RAMP) for seed in (SEED, None)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(measure_offset, *job) for key, job in jobs.items()}
    return {key: future.result() for key, future in futures.items()}


def test_sweep_repeats_the_signoff_sample(offsets):
    print(f"seed {SEED}: sweep {offsets['sweep', SEED]:.6f} mV, signoff {SIGNOFF_MV:.6f} mV")
    assert offsets["sweep", SEED] == pytest.approx(SIGNOFF_MV, abs=1e-5)


@pytest.mark.parametrize("seed", [SEED, None], ids=["sample", "nominal"])
def test_servo_agrees_with_the_sweep(offsets, seed):
    servo, swept = offsets["offset", seed], offsets["sweep", seed]
    print(f"{'seed ' + str(seed) if seed else 'nominal'}: servo {servo:.4f} mV, sweep {swept:.4f} mV")
    assert servo == pytest.approx(swept, abs=TOLERANCE_MV)


@pytest.mark.parametrize("seed", [SEED, None], ids=["sample", "nominal"])
def test_ramp_agrees_with_the_sweep(offsets, seed):
    swept, ramped = offsets["sweep", seed], offsets["ramp", seed]
    print(f"{'seed ' + str(seed) if seed else 'nominal'}: sweep {swept:.4f} mV, ramp {ramped:.4f} mV")
    assert ramped == pytest.approx(swept, abs=TOLERANCE_MV)


def test_sample_offset_is_clear_of_the_tolerance(offsets):
    # the check is only as strong as the sample's distance from zero
    assert abs(offsets["sweep", SEED]) > 10 * TOLERANCE_MV
