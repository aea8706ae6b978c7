import pathlib

import pytest

from receivercells import corners

FIXTURES = pathlib.Path(__file__).parent / "fixtures"


def signoff_header(name):
    """The model lines of a deck that signoff wrote, with the kit's root put back as a variable."""
    lines = (FIXTURES / name).read_text().splitlines()
    return [line for line in lines if line.startswith((".param MC", ".param corner", ".param process",
                                                       ".param mismatch", ".include"))]


@pytest.mark.parametrize("fixture, process, passives", [
    ("signoff_corner_tt.sp", "tt", "nom"),
    ("signoff_corner_ss_high.sp", "ss", "high"),
    ("signoff_corner_ff_low.sp", "ff", "low"),
])
def test_lines_equal_signoff_composition(tmp_path, fixture, process, passives):
    expected = [line.replace("$PDK_ROOT", str(tmp_path)) for line in signoff_header(fixture)]
    folder = tmp_path / corners.COMBINED
    for line in expected:
        if line.startswith(".include"):
            path = pathlib.Path(line.split()[1])
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    assert corners.library_lines(process, passives, pdk_root=tmp_path) == expected
    assert folder.is_dir()


def test_default_passives_follow_the_locked_corners():
    assert corners.DEFAULT_PASSIVES == {"tt": "nom", "ss": "high", "ff": "low", "sf": "high", "fs": "high"}
    assert corners.passives_of("ss") == "high"
    assert corners.passives_of("ss", "low") == "low"


def test_mismatch_switches_on_the_mismatch_draw_alone():
    lines = corners.library_lines("tt", mismatch=True)
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".param MC_PR_SWITCH=0" in lines


@pytest.mark.parametrize("process, passives, message", [
    ("nokit", None, "unknown process"),
    ("tt", "typical", "unknown passives"),
    ("TT", None, "unknown process"),
])
def test_unknown_names_fail(process, passives, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.library_lines(process, passives)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.CornerError, match="PDK_ROOT is not set"):
        corners.library_lines("tt")
    with pytest.raises(corners.CornerError, match="is missing"):
        corners.library_lines("tt", pdk_root=tmp_path)


def test_missing_model_file_fails(tmp_path):
    (tmp_path / corners.COMBINED).mkdir(parents=True)
    with pytest.raises(corners.CornerError, match="model files missing"):
        corners.library_lines("tt", pdk_root=tmp_path)
