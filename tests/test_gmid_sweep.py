import json
import os

import numpy as np
import pytest

from receivercells.gmid import sweep
from receivercells.gmid.lookup import load_table, table_file
from receivercells.primitives.device import MODEL


def quiet(line):
    pass


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    sweep.sweep(out, corners=("tt",), temperatures=(27,), grid=sweep.SMALL, jobs=2, report=quiet)
    return out


def fake_ngspice(folder, body):
    path = folder / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return str(path)


# axes and shapes

def test_tables_have_the_grid_axes(tables):
    grid = sweep.SMALL
    for device in ("nfet", "pfet"):
        table = load_table(table_file(tables, device, "tt", 27))
        assert table.axes["length"].tolist() == list(grid.lengths)
        assert table.axes["vsb"].tolist() == list(grid.vsb)
        assert table.axes["vds"].tolist() == list(grid.vds)
        assert table.axes["vgs"].tolist() == pytest.approx(np.arange(113) * 0.025)
        for values in table.arrays.values():
            assert values.shape == (2, 1, 5, 113)

        header = json.loads(table_file(tables, device, "tt", 27).with_suffix(".json").read_text())
        assert header == table.header
        assert header["model"] == MODEL[device]
        assert header["width"] == 5.0
        assert header["library"].endswith("libs.tech/combined")
        assert header["passives"] == "nom"
        assert header["ngspice"].startswith("ngspice-")


def test_tables_hold_positive_magnitudes(tables):
    for device in ("nfet", "pfet"):
        table = load_table(table_file(tables, device, "tt", 27))
        for name in ("id_per_w", "gm_per_w", "vdsat", "vth"):
            assert np.all(table.arrays[name] > 0), (device, name)
        assert np.all(np.diff(table.arrays["id_per_w"], axis=-1) > 0)


def test_gm_id_falls_above_weak_inversion(tables):
    for device in ("nfet", "pfet"):
        table = load_table(table_file(tables, device, "tt", 27))
        vgs = table.axes["vgs"]
        gm_id = table.arrays["gm_per_w"] / table.arrays["id_per_w"]
        for index in np.ndindex(gm_id.shape[:3]):
            strong = vgs > table.arrays["vth"][index] + 0.1
            assert np.all(np.diff(gm_id[index][strong]) < 0), (device, index)


def test_deck_reverses_the_pfet_sources():
    job = sweep.Job("pfet", "tt", 27, MODEL["pfet"], sweep.SMALL, (".include kit.lib",), "nom", None, "ngspice", 60)
    lines = sweep.deck(job).splitlines()
    assert lines[0].startswith("gm/ID sweep of sky130_fd_pr__pfet_g5v0d10v5")
    assert "vg 0 g dc 0" in lines
    assert "vd 0 d dc 0.1" in lines
    assert "vb b 0 dc 0" in lines
    assert "xm1 d g 0 b sky130_fd_pr__pfet_g5v0d10v5 l=4 w=5 nf=1" in lines


# failing runs

def test_unknown_corner_fails_the_sweep(tmp_path):
    # the corner is composed before any run, so an unknown process never reaches ngspice
    with pytest.raises(sweep.SweepError, match=r"unknown process 'xx'"):
        sweep.sweep(tmp_path, devices=("nfet",), corners=("xx",), temperatures=(27,),
                    grid=sweep.SMALL, jobs=1, report=quiet)
    assert not table_file(tmp_path, "nfet", "xx", 27).exists()


def test_unknown_model_fails_and_leaves_no_table(tmp_path):
    stale = table_file(tmp_path, "pfet", "tt", 27)
    stale.write_text("from an earlier sweep")
    models = {"nfet": "nokit", "pfet": MODEL["pfet"]}
    with pytest.raises(sweep.SweepError, match=r"nfet tt 27C: ngspice exited"):
        sweep.sweep(tmp_path, corners=("tt",), temperatures=(27,), grid=sweep.SMALL, jobs=2,
                    models=models, report=quiet)
    assert not stale.exists()
    assert not table_file(tmp_path, "nfet", "tt", 27).exists()


def test_run_without_output_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "exit 0\n")
    with pytest.raises(sweep.SweepError, match=r"nfet tt 27C: no output .*data.txt"):
        sweep.sweep(tmp_path, devices=("nfet",), corners=("tt",), temperatures=(27,),
                    grid=sweep.SMALL, jobs=1, ngspice=ngspice, report=quiet)


def test_run_with_short_output_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "printf ' v-sweep d\\n 0 1\\n 0.025 1\\n' > data.txt\n")
    with pytest.raises(sweep.SweepError, match=r"holds 2 points, expected 565"):
        sweep.sweep(tmp_path, devices=("nfet",), corners=("tt",), temperatures=(27,),
                    grid=sweep.SMALL, jobs=1, ngspice=ngspice, report=quiet)


def test_run_past_its_time_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "exec sleep 5\n")
    with pytest.raises(sweep.SweepError, match=r"timed out after 0.5 s"):
        sweep.sweep(tmp_path, devices=("nfet",), corners=("tt",), temperatures=(27,),
                    grid=sweep.SMALL, jobs=1, ngspice=ngspice, timeout=0.5, report=quiet)


# output parsing

TINY = sweep.Grid(lengths=(1, 2), vds=(0.5, 1.0), vsb=(0, 0.5), vgs_stop=0.1, vgs_step=0.05)


def tiny_output(path, device, drain_sign=None):
    job = sweep.Job(device, "tt", 27, MODEL[device], TINY, (".include kit.lib",), "nom", path.parent, "ngspice", 60)
    polarity = sweep.POLARITY[device]
    drain_sign = polarity if drain_sign is None else drain_sign
    vectors = [sweep.vector(job.model, index, quantity)
               for index in range(2) for quantity in sweep.QUANTITIES]
    header = " ".join(["v-sweep"] + vectors + ["b", "d", "v-sweep"])
    lines = []
    for vsb in TINY.vsb:
        lines.append(header)
        for vds in TINY.vds:
            for vgs in TINY.vgs:
                fields = [vgs] + [(1 + vgs) * vds * (1 + vsb) * polarity] * len(vectors)
                lines.append(" ".join(f"{value:.8e}" for value in
                                      fields + [-polarity * vsb, drain_sign * vds, vgs]))
    path.write_text("\n".join(lines) + "\n")
    return job


def test_output_is_read_into_magnitudes(tmp_path):
    for device in ("nfet", "pfet"):
        job = tiny_output(tmp_path / "data.txt", device)
        arrays = sweep.read_data(tmp_path / "data.txt", job)
        assert arrays["id"].shape == (2, 2, 2, 3)
        assert arrays["id"][1, 1, 0, 2] == pytest.approx(1.1 * 0.5 * 1.5)
        assert np.all(arrays["vth"] > 0)


def test_output_out_of_sweep_order_fails(tmp_path):
    job = tiny_output(tmp_path / "data.txt", "nfet", drain_sign=-1)
    with pytest.raises(sweep.SweepError, match=r"not in sweep order \(d differs\)"):
        sweep.read_data(tmp_path / "data.txt", job)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "data.txt"
    job = tiny_output(path, "nfet")
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(sweep.SweepError, match="not numeric"):
        sweep.read_data(path, job)

    job = tiny_output(path, "nfet")
    lines = path.read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines))
    with pytest.raises(sweep.SweepError, match="not finite"):
        sweep.read_data(path, job)

    path.write_text("")
    with pytest.raises(sweep.SweepError, match="is empty"):
        sweep.read_data(path, job)


def test_command_line_rejects_unknown_device(capsys):
    with pytest.raises(SystemExit):
        sweep.main(["--devices", "nfet,nmos"])
    assert "unknown device: nmos" in capsys.readouterr().err


def test_command_line_reports_a_failed_sweep(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    status = sweep.main(["--out", str(tmp_path), "--small", "--corners", "tt", "--temps", "27"])
    assert status == 1
    assert "gmid: sweep failed: PDK_ROOT is not set" in capsys.readouterr().err
    assert os.listdir(tmp_path) == []


def test_command_line_rejects_bad_lengths(capsys):
    for lengths in ("0,1", "1,1", "1,x"):
        with pytest.raises(SystemExit):
            sweep.main(["--lengths", lengths])
    error = capsys.readouterr().err
    assert error.count("--lengths must be distinct and positive") == 2
    assert "not a list of numbers: 1,x" in error
