import json
import math
import os
import re
import subprocess

import numpy as np
import pytest

from receivercells.corners import library_lines
from receivercells.gmid import sweep
from receivercells.gmid.lookup import (BadQuery, Curve, OutOfTable, TableError, load_table, open_table,
                                       table_file, write_table)

OPERATING_POINT = """\
gm/ID lookup check at one operating point
{library}
.temp 27

vgn gn 0 dc {nfet_vgs}
vdn dn 0 dc 1
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1

vgp 0 gp dc {pfet_vsg}
vdp 0 dp dc 1
xp dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=4 w=5 nf=1

.control
op
let nfet_gm = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]
let nfet_id = abs(i(vdn))
let pfet_gm = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let pfet_id = abs(i(vdp))
print nfet_gm nfet_id pfet_gm pfet_id
.endc
.end
"""


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    sweep.sweep(out, corners=("tt",), temperatures=(27,), grid=sweep.SMALL, jobs=2, report=lambda line: None)
    return out


def synthetic(path, lengths=(1.0, 4.0), vsb=(0.0, 0.5), vds=(0.5, 1.0), vgs=(0.0, 0.5, 1.0)):
    shape = (len(lengths), len(vsb), len(vds), len(vgs))
    length = np.asarray(lengths)[:, None, None, None]
    gm_id = 20 - 10 * np.asarray(vgs)[None, None, None, :] + 0 * length
    id_per_w = np.exp(4 * np.asarray(vgs)) * 1e-6 / length * np.ones(shape)
    header = {"device": "nfet", "model": "synthetic", "corner": "tt", "temperature": 27, "width": 5.0}
    write_table(path, header, lengths, vsb, vds, vgs, id_per_w=id_per_w, gm_per_w=gm_id * id_per_w,
                gds_per_w=id_per_w / 50, vdsat=np.log(length) + np.zeros(shape),
                vth=0.7 + 0.1 * np.asarray(vds)[None, None, :, None] + np.zeros(shape))
    return path


# against a separate operating point

def test_lookup_matches_an_operating_point(tables, tmp_path):
    nfet = open_table(tables, "nfet", "tt", 27).at_gm_id(15, 1, 1.0, 0)
    pfet = open_table(tables, "pfet", "tt", 27).at_gm_id(12, 4, 1.0, 0)
    assert nfet.gm_id == pytest.approx(15)
    assert 0.7 < nfet.vgs < 1.2
    assert 0.8 < pfet.vgs < 1.4

    (tmp_path / ".spiceinit").write_text(sweep.SPICEINIT)
    (tmp_path / "op.sp").write_text(OPERATING_POINT.format(
        library="\n".join(library_lines("tt")), nfet_vgs=f"{nfet.vgs:.6f}", pfet_vsg=f"{pfet.vgs:.6f}"))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(printed) == {"nfet_gm", "nfet_id", "pfet_gm", "pfet_id"}, result.stdout
    values = {name: float(value) for name, value in printed.items()}

    assert values["nfet_gm"] / values["nfet_id"] == pytest.approx(15, rel=0.02)
    assert values["nfet_id"] / 5 == pytest.approx(nfet.id_per_w, rel=0.02)
    assert values["pfet_gm"] / values["pfet_id"] == pytest.approx(12, rel=0.02)
    assert values["pfet_id"] / 5 == pytest.approx(pfet.id_per_w, rel=0.02)


def test_curve_at_a_tabulated_point_is_the_table(tables):
    table = open_table(tables, "nfet", "tt", 27)
    curve = table.curve(4, 1.0, 0)
    index = (1, 0, 2, 40)
    vgs = table.axes["vgs"][40]
    assert curve.id_per_w(vgs) == pytest.approx(table.arrays["id_per_w"][index], rel=1e-12)
    assert curve.gm_id(vgs) == pytest.approx(table.arrays["gm_per_w"][index] / table.arrays["id_per_w"][index])
    assert curve.gm_gds(vgs) == pytest.approx(table.arrays["gm_per_w"][index] / table.arrays["gds_per_w"][index])
    assert curve.vdsat(vgs) == pytest.approx(table.arrays["vdsat"][index])


def test_vdsat_and_gain_follow_gm_id(tables):
    table = open_table(tables, "nfet", "tt", 27)
    weak, strong = table.at_gm_id(15, 4, 1.0), table.at_gm_id(5, 4, 1.0)
    assert strong.vgs > weak.vgs
    assert strong.id_per_w > weak.id_per_w
    assert strong.vdsat > weak.vdsat
    assert strong.gm_gds < weak.gm_gds


# interpolation

def test_interpolation_is_linear_in_log_length(tmp_path):
    table = load_table(synthetic(tmp_path / "nfet_tt_27C.npz"))
    curve = table.curve(2.0, 0.75, 0.25)
    assert curve.vdsat(0.3) == pytest.approx(np.log(2.0))
    assert curve.id_per_w(0.3) == pytest.approx(np.exp(1.2) * 1e-6 / 2.0)
    assert curve.id_per_w(0.25) == pytest.approx(np.exp(1.0) * 1e-6 / 2.0)
    assert curve.vth(0.3) == pytest.approx(0.775)
    assert curve.gm_id(0.3) == pytest.approx(17)
    assert table.vgs(17, 2.0, 0.75, 0.25) == pytest.approx(0.3)


def curve(gm_id):
    vgs = np.arange(len(gm_id)) * 0.1
    return Curve(vgs, gm_id, np.exp(vgs), np.full(len(gm_id), 100.0), vgs / 2, np.full(len(gm_id), 0.7))


def test_branch_starts_after_the_last_rise():
    plateau_higher = curve([30, 20, 22, 10])
    assert plateau_higher.branch() == 2
    assert plateau_higher.vgs_at(16) == pytest.approx(0.25)
    with pytest.raises(OutOfTable, match=r"gm/ID 25 is above the top of the falling branch, 22.000 "
                                         r"at VGS 0.2 V \(the table's largest is 30.000 at VGS 0 V\)"):
        plateau_higher.vgs_at(25)

    hump_higher = curve([20, 15, 25, 10])
    assert hump_higher.branch() == 2
    assert hump_higher.vgs_at(22) == pytest.approx(0.22)
    assert hump_higher.vgs_at(25) == pytest.approx(0.2)
    with pytest.raises(OutOfTable, match="gm/ID 25.5 is above"):
        hump_higher.vgs_at(25.5)

    assert curve([30, 20, 10]).branch() == 0
    assert curve([30, 20, 20, 10]).branch() == 2


def test_gm_id_below_the_least_raises():
    falling = curve([30, 20, 10])
    assert falling.vgs_at(10) == pytest.approx(0.2)
    with pytest.raises(OutOfTable, match=r"gm/ID 9.99 is below the table's least, 10.000 at VGS 0.2 V"):
        falling.vgs_at(9.99)


# points outside the table

def test_points_outside_the_table_raise(tables):
    table = open_table(tables, "nfet", "tt", 27)
    for length, vds, vsb in ((1, 0.1, 0), (4, 2.8, 0), (1, 1.0, 0)):
        table.curve(length, vds, vsb)
    for length, vds, vsb, name in ((0.99, 1.0, 0, "L 0.99"), (4.01, 1.0, 0, "L 4.01"),
                                   (1, 0.099, 0, "VDS 0.099"), (1, 2.801, 0, "VDS 2.801"),
                                   (1, 1.0, 0.001, "VSB 0.001"), (1, 1.0, -0.001, "VSB -0.001")):
        with pytest.raises(OutOfTable, match=f"nfet_tt_27C.npz: {name} is outside the table"):
            table.curve(length, vds, vsb)

    curve = table.curve(1, 1.0)
    curve.gm_id(2.8)
    curve.gm_id(0.0)
    with pytest.raises(OutOfTable, match="VGS 2.801 is outside the table"):
        curve.gm_id(2.801)
    with pytest.raises(OutOfTable, match="VGS -0.001 is outside the table"):
        curve.id_per_w(np.array([-0.001, 1.0]))
    with pytest.raises(OutOfTable, match="above the top of the falling branch"):
        table.vgs(curve.gm_id_values.max() + 0.01, 1, 1.0)


# garbled queries

GARBLED = [math.nan, math.inf, "0.5", True]
QUERY = {"VGS": 0.3, "gm/ID": 17.0, "L": 2.0, "VDS": 0.75, "VSB": 0.25}
CURVE_QUERIES = [("gm_id", "VGS"), ("id_per_w", "VGS"), ("gm_gds", "VGS"), ("vdsat", "VGS"), ("vth", "VGS"),
                 ("vgs_at", "gm/ID"), ("at_gm_id", "gm/ID")]
TABLE_QUERIES = [(method, names, name)
                 for method, names in (("curve", ("L", "VDS", "VSB")), ("vgs", ("gm/ID", "L", "VDS", "VSB")),
                                       ("at_gm_id", ("gm/ID", "L", "VDS", "VSB")))
                 for name in names]


@pytest.fixture(scope="module")
def small_table(tmp_path_factory):
    return load_table(synthetic(tmp_path_factory.mktemp("synthetic") / "nfet_tt_27C.npz"))


@pytest.mark.parametrize("method, name", CURVE_QUERIES)
@pytest.mark.parametrize("bad", GARBLED, ids=repr)
def test_curve_rejects_garbled_query(small_table, method, name, bad):
    lookup = getattr(small_table.curve(2.0, 0.75, 0.25), method)
    with pytest.raises(BadQuery, match=rf": {re.escape(name)} \S+ is not a finite number"):
        lookup(bad)
    lookup(QUERY[name])


@pytest.mark.parametrize("method, names, name", TABLE_QUERIES, ids=str)
@pytest.mark.parametrize("bad", GARBLED, ids=repr)
def test_table_rejects_garbled_query(small_table, method, names, name, bad):
    lookup = getattr(small_table, method)
    arguments = {key: QUERY[key] for key in names}
    with pytest.raises(BadQuery, match=rf": {re.escape(name)} \S+ is not a finite number"):
        lookup(*{**arguments, name: bad}.values())
    lookup(*arguments.values())


@pytest.mark.parametrize("bad", [np.array([0.3, np.nan]), np.array([-np.inf, 0.3]), [0.3, "0.5"],
                                 np.array([True, False]), []], ids=repr)
def test_vgs_array_rejects_garbled_entries(small_table, bad):
    curve = small_table.curve(2.0, 0.75, 0.25)
    with pytest.raises(BadQuery, match="VGS .*(is not a finite number|holds no values)"):
        curve.gm_id(bad)
    assert curve.gm_id([0.3, 0.5]) == pytest.approx([17, 15])


def test_garbled_query_messages(small_table):
    message = r"^nfet tt 27C L=2 VDS=0.75 VSB=0.25: gm/ID '15' is not a finite number$"
    with pytest.raises(BadQuery, match=message):
        small_table.at_gm_id("15", 2.0, 0.75, 0.25)
    with pytest.raises(BadQuery, match=r"^nfet_tt_27C.npz: L '2' is not a finite number$"):
        small_table.curve("2", 0.5)
    with pytest.raises(BadQuery, match=r"^curve: VGS nan is not a finite number$"):
        curve([30, 20, 10]).vdsat(np.array([0.1, np.nan]))


# damaged files

def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError, match=f"gm/ID table {tmp_path}/nfet_ss_85C.npz is missing"):
        open_table(tmp_path, "nfet", "ss", 85)


def test_empty_table_raises(tmp_path):
    path = tmp_path / "nfet_tt_27C.npz"
    path.write_bytes(b"")
    with pytest.raises(TableError, match=f"gm/ID table {path} cannot be read"):
        load_table(path)


def test_truncated_table_raises(tmp_path):
    path = synthetic(tmp_path / "nfet_tt_27C.npz")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(TableError, match=f"gm/ID table {path} cannot be read"):
        load_table(path)


def test_garbled_table_raises(tmp_path):
    path = synthetic(tmp_path / "nfet_tt_27C.npz")
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle:middle + 64] = bytes(64)
    path.write_bytes(bytes(data))
    with pytest.raises(TableError, match=f"gm/ID table {path} cannot be read"):
        load_table(path)

    path.write_text("length vsb vds vgs\n1 0 1 0.5\n")
    with pytest.raises(TableError, match=f"gm/ID table {path} cannot be read"):
        load_table(path)


def test_table_with_bad_contents_raises(tmp_path):
    path = tmp_path / "nfet_tt_27C.npz"
    with path.open("wb") as stream:
        np.savez(stream, header=np.array("{}"), length=np.array([1.0]))
    with pytest.raises(TableError, match="lacks vsb, vds, vgs, id_per_w"):
        load_table(path)

    synthetic(path, lengths=(4.0, 1.0))
    with pytest.raises(TableError, match="axis length is not a rising list"):
        load_table(path)

    synthetic(path)
    with np.load(path) as stored:
        contents = dict(stored)
    contents["header"] = np.array(json.dumps({"device": "nfet"}))
    contents["gds_per_w"] = -contents["gds_per_w"]
    with path.open("wb") as stream:
        np.savez(stream, **contents)
    with pytest.raises(TableError, match="no model, corner, temperature, width in its header"):
        load_table(path)

    contents["header"] = np.array("not json")
    with path.open("wb") as stream:
        np.savez(stream, **contents)
    with pytest.raises(TableError, match="header that is not JSON"):
        load_table(path)

    synthetic(path)
    with np.load(path) as stored:
        contents = dict(stored)
    contents["gds_per_w"] = -contents["gds_per_w"]
    with path.open("wb") as stream:
        np.savez(stream, **contents)
    with pytest.raises(TableError, match="gds_per_w is not positive everywhere"):
        load_table(path)

    contents["vdsat"] = contents["vdsat"][:1]
    with path.open("wb") as stream:
        np.savez(stream, **contents)
    with pytest.raises(TableError, match=r"vdsat has shape \(1, 2, 2, 3\), expected \(2, 2, 2, 3\)"):
        load_table(path)


def test_table_file_names():
    assert table_file("build/gmid", "pfet", "sf", 0).name == "pfet_sf_0C.npz"
    assert table_file("build/gmid", "nfet", "tt", 27.0).name == "nfet_tt_27C.npz"


# one bias point

def test_point_agrees_with_the_curve(tmp_path):
    table = load_table(synthetic(tmp_path / "t.npz"))
    for length, vds, vsb, vgs in ((1.0, 0.5, 0.0, 0.5), (2.0, 0.75, 0.25, 0.3)):
        point = table.point(length, vds, vsb, vgs)
        curve = table.curve(length, vds, vsb)
        assert point.id_per_w == pytest.approx(curve.id_per_w(vgs), rel=1e-12)
        assert point.gm_id == pytest.approx(curve.gm_id(vgs), rel=1e-12)
        assert point.vth == pytest.approx(curve.vth(vgs), rel=1e-12)
        assert point.vdsat == pytest.approx(curve.vdsat(vgs), rel=1e-12)


@pytest.mark.parametrize("query", [(0.5, 0.5, 0.0, 0.5), (1.0, 0.5, 0.6, 0.5), (1.0, 1.01, 0.0, 0.5),
                                   (1.0, 0.5, 0.0, 1.01)])
def test_point_outside_the_table_fails(tmp_path, query):
    table = load_table(synthetic(tmp_path / "t.npz"))
    with pytest.raises(OutOfTable):
        table.point(*query)


@pytest.mark.parametrize("query", [(math.nan, 0.5, 0.0, 0.5), (1.0, "0.5", 0.0, 0.5), (1.0, 0.5, True, 0.5)])
def test_point_refuses_garbled_query(tmp_path, query):
    table = load_table(synthetic(tmp_path / "t.npz"))
    with pytest.raises(BadQuery):
        table.point(*query)
