import gdstk
import pytest

from receivercells import layers
from receivercells.library import CELLS
from receivercells.primitives.capacitor import capacitor, plan
from receivercells.primitives.device import unit_device
from receivercells.primitives.drawing import Drawing
from receivercells.primitives.guard_ring import guarded
from receivercells.primitives.mirror import mirror
from receivercells.primitives.pair import pair

GRID_NM = 5

# every size an odd number of 5 nm steps, so that half of it falls between grid points
ODD = {
    "unit nfet": lambda: unit_device("odd", "nfet", 1.455, 1.705, 6),
    "unit pfet in a ring": lambda: unit_device("odd", "pfet", 0.425, 0.505, 2, body="ring"),
    "interdigitated pair": lambda: pair("odd", "nfet", 1.455, 1.705, 2, "interdigitated"),
    "centroid pair": lambda: pair("odd", "pfet", 2.005, 0.995, 4, "centroid"),
    "pair in a ring": lambda: pair("odd", "pfet", 1.455, 1.705, 4, "interdigitated", body="ring"),
    "mirror of odd width": lambda: mirror("odd", "nfet", 1.455, 4.005, 4),
    "mirror of odd ratio": lambda: mirror("odd", "pfet", 2.11, 3.995, 3),
    "mirror in a ring": lambda: mirror("odd", "nfet", 2.11, 1.705, 5, body="ring"),
    "capacitor": lambda: capacitor("odd", 2.5),
    "guarded pair": lambda: guarded("odd", "ptap", pair("inner", "nfet", 1.455, 1.705, 2,
                                                        "interdigitated")),
}


def off_grid(cell):
    points = [(x, y) for polygon in cell.polygons for x, y in polygon.points]
    points += [label.origin for label in cell.labels]
    return [(x, y) for x, y in points
            if abs(x * 1000 / GRID_NM - round(x * 1000 / GRID_NM)) > 1e-6
            or abs(y * 1000 / GRID_NM - round(y * 1000 / GRID_NM)) > 1e-6]


@pytest.mark.parametrize("name", sorted(ODD))
def test_odd_steps_stay_on_the_grid(name):
    cell = ODD[name]()
    assert cell.polygons
    assert off_grid(cell) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_library_cell_on_the_grid(name):
    assert off_grid(CELLS[name]()) == []


@pytest.mark.parametrize("value", [1.0, 2.5, 5.0, 10.0, 25.0, 100.0])
def test_capacitor_sides_are_odd_steps(value):
    # the signed-off arrays already hold odd sides, 22.195 um, 28.705 um, 29.715 um and 29.985 um
    _, side = plan(value)
    assert round(side * 1000 / GRID_NM) % 2 == 1


def test_off_grid_finds_a_half_step():
    cell = gdstk.Cell("half")
    cell.add(gdstk.rectangle((0, 0), (1.0025, 1.0), layer=layers.LI[0], datatype=layers.LI[1]))
    assert sorted(off_grid(cell)) == [(1.0025, 0.0), (1.0025, 1.0)]


@pytest.mark.parametrize("corner", [(2, 0, 100, 100), (0, 0, 100, 1001)])
def test_drawing_refuses_an_off_grid_vertex(corner):
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        Drawing("bad").rect(layers.LI, *corner)
