import pytest

from receivercells.gmid import sizing, sweep
from receivercells.gmid.lookup import load_table, table_file
from tests.benches import ROOT

TABLES = ROOT / "build/gmid"
SIZES = ROOT / sizing.SIZES


@pytest.fixture(scope="session")
def tables():
    # the budget is judged on the full tables of make gmid, never on a stale or partial set
    missing = [table_file(TABLES, device, corner, temperature)
               for device in ("nfet", "pfet") for corner in sweep.CORNERS for temperature in sweep.TEMPERATURES
               if not table_file(TABLES, device, corner, temperature).is_file()]
    if missing:
        pytest.fail(f"gm/ID tables missing, run make gmid: {', '.join(path.name for path in missing)}")
    for path in sorted(TABLES.glob("*.npz")):
        table = load_table(path)
        assert table.axes["vsb"].tolist() == list(sweep.FULL.vsb), f"{path} is from another grid"
        assert table.axes["length"].tolist() == list(sweep.FULL.lengths), f"{path} is from another grid"
    return sizing.Tables(TABLES)


@pytest.fixture(scope="session")
def devices():
    return sizing.read_sizes(SIZES)


@pytest.fixture(scope="session")
def design():
    return sizing.Design()
