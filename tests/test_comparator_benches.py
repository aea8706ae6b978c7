"""The comparator's own offset and psrr benches, held to second methods at one corner."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from receivercells.checks.sizes import KIT_MODELS, Garbled, close, spice_number, split_parameters, statements, tokens
from receivercells.gmid import sizing
from receivercells.measure.tran import read_waveform
from tests.benches import ROOT, build_netlist, corner_header, figures, run_deck
from tests.test_psrr_bench import amplitude

OFFSET = ROOT / "benches/comparator_offset.sp"
PSRR = ROOT / "benches/comparator_psrr.sp"
SWEEP = ROOT / "tests/cases/comparator/sweep.sp"
TRAN = ROOT / "tests/cases/comparator/psrr_tran.sp"

CORNER = sizing.Corner("tt", 0, 2.0, 100e-9, "nom")

# sample 2 at tt_0C_2v0 is -2.66 mV on the comparator's schematic, so a factor of 2 or a swapped
# sign moves it by more than 2.6 mV
SEED = 2
TOLERANCE_MV = 0.1

SUPPLY_SINE = 1e-3
INPUT_SINE = 5e-6

OFFSET_FIGURES = ("offset_mv",)
PSRR_FIGURES = ("trip_v", "gain_27k_db", "supply_gain_27k_db", "gain_1meg_db", "supply_gain_1meg_db",
                "psrr_27k_db", "psrr_1meg_db")

# one ac run for each source and frequency, as in benches/psrr.sp, after the bench's circuit
POINTS = """\
.control
op
alter vdiff acmag = 1
ac lin 1 27k 27k
ac lin 1 1meg 1meg
alter vdiff acmag = 0
alter vsupply acmag = 1
ac lin 1 27k 27k
ac lin 1 1meg 1meg
let gain_27k_db = db(ac1.v(out))
let gain_1meg_db = db(ac2.v(out))
let supply_gain_27k_db = db(ac3.v(out))
let supply_gain_1meg_db = db(ac4.v(out))
print gain_27k_db gain_1meg_db supply_gain_27k_db supply_gain_1meg_db
.endc

.end
"""

ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*")
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e[+-]?\d+)?")


@pytest.fixture(scope="module")
def netlist():
    build_netlist()
    path = ROOT / "build/netlist/comparator.spice"
    assert path.is_file(), f"make netlist left no {path}"
    return path


def run(folder, deck, netlist, seed=None, parameters=(), name=None):
    folder.mkdir(parents=True, exist_ok=True)
    return run_deck(folder, deck, corner_header(CORNER, netlist, parameters, seed=seed), name, timeout=120)


# printed figures

def figure_faults(stdout, names):
    """What keeps the printed lines from being exactly the named figures, once each and readable."""
    printed = [match[1] for match in map(ASSIGNMENT.fullmatch, stdout.splitlines()) if match]
    faults = [f"{name} printed {printed.count(name)} times" for name in names if printed.count(name) != 1]
    faults += [f"{name} is not a figure of the deck" for name in dict.fromkeys(printed) if name not in names]
    for line in stdout.splitlines():
        match = ASSIGNMENT.fullmatch(line)
        if not match or match[1] not in names:
            continue
        try:
            read = figures(line)
        except ValueError:
            read = {}
        if not NUMBER.fullmatch(match[2]) or match[1] not in read:
            faults.append(f"{match[1]} is not read as a number ({line.strip()!r})")
    return faults


def test_figure_check_takes_a_clean_print():
    assert figure_faults("No. of Data Rows : 1\noffset_mv = -2.66294e+00\nNote: done\n", OFFSET_FIGURES) == []
    assert figure_faults("trip_v = 1.000024\n", ("trip_v",)) == []


@pytest.mark.parametrize("stdout, fault", [
    ("", "offset_mv printed 0 times"),
    ("offset_mv = 1.0e+00\noffset_mv = 1.0e+00\n", "offset_mv printed 2 times"),
    ("offset_mv = 1.0e+00\nservo_mv = 1.0e+00\n", "servo_mv is not a figure"),
    ("offset_mv            =  1.0e+00\n", "not read as a number"),
    ("offset_mv = 1.0e+00,0.0e+00\n", "not read as a number"),
    ("offset_mv = nan\n", "not read as a number"),
], ids=["missing", "twice", "other", "padded", "complex", "nan"])
def test_figure_check_refuses(stdout, fault):
    assert any(fault in line for line in figure_faults(stdout, OFFSET_FIGURES))


# switch M as the psrr bench's load

def switch_faults(text, device):
    """Faults of the deck's one kit device against switch M of the sizes, with its gate on out, source and
    body on vdd and drain held by a source, and any multiplier on the comparator."""
    switches, faults = [], []
    for number, line in statements(text):
        if line[0].lower() != "x":
            continue
        try:
            positional, parameters = split_parameters(tokens(line)[1:], number)
        except Garbled as error:
            faults.append(f"line {number}: {error}")
            continue
        if positional and positional[-1] == "comparator" and {"m", "mult"} & set(parameters):
            faults.append(f"line {number}: a multiplier on the comparator")
        if positional and positional[-1] in KIT_MODELS.values():
            switches.append((number, positional, parameters))
    if len(switches) != 1:
        return faults + [f"{len(switches)} kit devices in the deck, one expected"]

    number, positional, parameters = switches[0]
    if positional[-1] != KIT_MODELS[device.kind]:
        faults.append(f"line {number}: {positional[-1]}, the sizes give {KIT_MODELS[device.kind]}")
    if positional[1:-1] != ["out", "vdd", "vdd"]:
        faults.append(f"line {number}: gate, source and body on {' '.join(positional[1:-1])}, not out vdd vdd")
    for key, value in (("w", device.finger_width), ("l", device.length), ("nf", 1), ("m", device.fingers),
                       ("mult", device.fingers)):
        given = spice_number(parameters.get(key, ""))
        if given is None or not close(given, value):
            faults.append(f"line {number}: {key}={parameters.get(key)}, {value:g} expected")

    held = [line for _, line in statements(text)
            if line[0].lower() == "v" and line.split()[1:3] == [positional[0], "0"]]
    if len(held) != 1:
        faults.append(f"drain {positional[0]} is not held by one source")
    return faults


@pytest.fixture(scope="module")
def switch():
    return sizing.read_sizes(ROOT / sizing.SIZES)["ms"]


@pytest.mark.parametrize("deck", [PSRR, TRAN], ids=["bench", "tran"])
def test_load_is_switch_m(deck, switch):
    assert switch_faults(deck.read_text(), switch) == []


@pytest.mark.parametrize("old, new, fault", [
    ("W=0.8 ", "W=0.801 ", "w=0.801, 0.8 expected"),
    ("L=20 ", "L=19.9 ", "l=19.9, 20 expected"),
    ("mult=2 ", "mult=3 ", "mult=3, 2 expected"),
    (" m=2", " m=1", "m=1, 2 expected"),
    (" m=2", "", "m=None, 2 expected"),
    ("xms hold out vdd vdd", "xms hold out vss vdd", "on out vss vdd"),
    ("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", "the sizes give sky130_fd_pr__pfet"),
    ("vhold hold 0", "vhold hold2 0", "drain hold is not held"),
    ("ibias out comparator", "ibias out comparator m=1", "a multiplier on the comparator"),
    ("0.29'\n+ as=", "0.29\n+ as=", "unclosed"),
], ids=["width", "length", "mult", "m", "no-m", "source", "model", "drain", "comparator-m", "garbled"])
def test_changed_load_is_refused(old, new, fault, switch):
    text = PSRR.read_text()
    assert text.count(old) == 1
    assert any(fault in line for line in switch_faults(text.replace(old, new), switch))


def test_missing_load_is_refused(switch):
    text = "\n".join(line for line in PSRR.read_text().splitlines() if not line.startswith(("xms", "+")))
    assert switch_faults(text, switch) == ["0 kit devices in the deck, one expected"]


# offset

@pytest.fixture(scope="module")
def offsets(tmp_path_factory, netlist):
    """The servo and the sweep with the sample and without mismatch, two runs at a time."""
    folder = tmp_path_factory.mktemp("comparator_offset")
    jobs = {(deck.stem, seed): (folder / f"{deck.stem}_{seed or 'nominal'}", deck, netlist, seed)
            for deck in (OFFSET, SWEEP) for seed in (SEED, None)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(run, *job) for key, job in jobs.items()}
    return {key: future.result() for key, future in futures.items()}


def offset_of(stdout):
    printed = re.findall(r"^offset_mv = (\S+)$", stdout, re.MULTILINE)
    assert len(printed) == 1, stdout[-3000:]
    return float(printed[0])


@pytest.mark.parametrize("seed", [SEED, None], ids=["sample", "nominal"])
def test_servo_agrees_with_the_sweep(offsets, seed):
    servo, swept = offset_of(offsets["comparator_offset", seed]), offset_of(offsets["sweep", seed])
    print(f"{'seed ' + str(seed) if seed else 'nominal'}: servo {servo:.5f} mV, sweep {swept:.5f} mV")
    assert servo == pytest.approx(swept, abs=TOLERANCE_MV)


def test_sample_offset_is_clear_of_the_tolerance(offsets):
    assert abs(offset_of(offsets["sweep", SEED])) > 10 * TOLERANCE_MV


def test_offset_bench_prints_its_figure_once(offsets):
    for seed in (SEED, None):
        assert figure_faults(offsets["comparator_offset", seed], OFFSET_FIGURES) == []


# psrr

@pytest.fixture(scope="module")
def psrr(tmp_path_factory, netlist):
    """The bench, the same circuit with one-point ac runs, and the transients, two runs at a time."""
    folder = tmp_path_factory.mktemp("comparator_psrr")
    circuit = PSRR.read_text().split(".control")[0]
    (folder / "points_deck.sp").write_text(circuit + POINTS)

    with ThreadPoolExecutor(max_workers=2) as pool:
        bench = pool.submit(run, folder / "bench", PSRR, netlist)
        points = pool.submit(run, folder / "points", folder / "points_deck.sp", netlist)
        transients = {name: pool.submit(run, folder / name, TRAN, netlist, None,
                                        [("supply_sine", supply), ("input_sine", signal)])
                      for name, supply, signal in (("supply", SUPPLY_SINE, 0.0), ("input", 0.0, INPUT_SINE))}
    swings = {}
    for name, future in transients.items():
        future.result()
        wave = read_waveform(folder / name / "psrr_tran.txt", ("v(out)",))
        swings[name] = amplitude(wave["time"], wave["v(out)"])
    return bench.result(), figures(points.result()), swings


def test_psrr_bench_prints_its_figures_once(psrr):
    stdout, _, _ = psrr
    assert figure_faults(stdout, PSRR_FIGURES) == []


def test_servo_holds_out_at_half_supply(psrr):
    stdout, _, swings = psrr
    ac = figures(stdout)
    assert ac["trip_v"] == pytest.approx(CORNER.vdd / 2, abs=0.05)
    for _, mean in swings.values():
        assert mean == pytest.approx(ac["trip_v"], abs=1e-3)


def test_sweeps_agree_with_one_point_runs(psrr):
    stdout, points, _ = psrr
    ac = figures(stdout)
    for name in ("gain_27k_db", "gain_1meg_db", "supply_gain_27k_db", "supply_gain_1meg_db"):
        assert ac[name] == pytest.approx(points[name], abs=1e-3), name
    assert ac["psrr_27k_db"] == pytest.approx(ac["gain_27k_db"] - ac["supply_gain_27k_db"], abs=1e-4)
    assert ac["psrr_1meg_db"] == pytest.approx(ac["gain_1meg_db"] - ac["supply_gain_1meg_db"], abs=1e-4)


def test_gains_agree_with_the_transient(psrr):
    stdout, _, swings = psrr
    ac = figures(stdout)
    gain = 20 * math.log10(swings["input"][0] / INPUT_SINE)
    supply_gain = 20 * math.log10(swings["supply"][0] / SUPPLY_SINE)
    psrr_db = gain - supply_gain
    print(f"differential gain {gain:.3f} dB by tran, {ac['gain_27k_db']:.3f} dB by ac; supply gain "
          f"{supply_gain:.3f} dB by tran, {ac['supply_gain_27k_db']:.3f} dB by ac; psrr {psrr_db:.3f} dB by tran, "
          f"{ac['psrr_27k_db']:.3f} dB by ac")
    assert gain == pytest.approx(ac["gain_27k_db"], abs=1.0)
    assert supply_gain == pytest.approx(ac["supply_gain_27k_db"], abs=1.0)
    assert psrr_db == pytest.approx(ac["psrr_27k_db"], abs=1.0)
