"""Nets of a drawn cell, traced through the rectangles of its layers."""

import inspect
from dataclasses import dataclass
from pathlib import Path

import gdstk
import klayout.db as db

from receivercells import layers

# cut layers and what they join
JOINS = [
    (layers.LICON, layers.LI),
    (layers.MCON, layers.LI),
    (layers.MCON, layers.MET1),
    (layers.VIA, layers.MET1),
    (layers.VIA, layers.MET2),
]
LABELS = {value: key for key, value in layers.LABEL_OF.items()}


@dataclass
class Piece:
    layer: tuple
    box: tuple


@dataclass
class Region:
    row: int
    box: tuple
    perimeter: float
    area: float
    net: str = ""


def overlap(a, b, touch=False):
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    if touch:
        return ax0 <= bx1 + 1e-9 and bx0 <= ax1 + 1e-9 and ay0 <= by1 + 1e-9 and by0 <= ay1 + 1e-9
    return ax0 < bx1 - 1e-9 and bx0 < ax1 - 1e-9 and ay0 < by1 - 1e-9 and by0 < ay1 - 1e-9


class Nets:
    """Union-find over the pieces of one cell."""

    def __init__(self, cell):
        self.pieces = []
        by_layer = {}
        for polygon in cell.polygons:
            key = (polygon.layer, polygon.datatype)
            by_layer.setdefault(key, []).append(polygon)
        self.by_layer = by_layer

        for key in (layers.POLY, layers.LICON, layers.LI, layers.MCON, layers.MET1, layers.VIA,
                    layers.MET2):
            for polygon in by_layer.get(key, []):
                box = tuple(map(tuple, polygon.bounding_box()))
                self.pieces.append(Piece(key, box))
        self.parent = list(range(len(self.pieces)))

        diffusion = by_layer.get(layers.DIFF, [])
        poly = by_layer.get(layers.POLY, [])
        self.strips, self.gates = [], []
        for row, shape in enumerate(diffusion):
            for part in gdstk.boolean(shape, poly, "not"):
                self.strips.append(Region(row, tuple(map(tuple, part.bounding_box())),
                                          part.perimeter(), part.area()))
            for part in gdstk.boolean(shape, poly, "and"):
                self.gates.append(Region(row, tuple(map(tuple, part.bounding_box())),
                                         part.perimeter(), part.area()))

        self._join()
        self.names = self._name(cell)
        for strip in self.strips:
            strip.net = self._region_net(strip, layers.LICON)
        for gate in self.gates:
            gate.net = self._region_net(gate, layers.POLY)

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def _join(self):
        indices = {}
        for index, piece in enumerate(self.pieces):
            indices.setdefault(piece.layer, []).append(index)
        for layer, members in indices.items():
            if layer in (layers.LICON, layers.MCON, layers.VIA):
                continue
            for position, first in enumerate(members):
                for second in members[position + 1:]:
                    if overlap(self.pieces[first].box, self.pieces[second].box, touch=True):
                        self.union(first, second)
        pairs = JOINS + [(layers.LICON, layers.POLY)]
        for cut, metal in pairs:
            for first in indices.get(cut, []):
                for second in indices.get(metal, []):
                    if overlap(self.pieces[first].box, self.pieces[second].box):
                        self.union(first, second)

    def _name(self, cell):
        names = {}
        for label in cell.labels:
            drawn = LABELS.get((label.layer, label.texttype))
            if drawn is None:
                continue
            x, y = label.origin
            point = ((x, y), (x, y))
            for index, piece in enumerate(self.pieces):
                if piece.layer == drawn and overlap(piece.box, point, touch=True):
                    root = self.find(index)
                    if root in names and names[root] != label.text:
                        raise ValueError(f"{label.text} and {names[root]} are shorted")
                    names[root] = label.text
                    break
            else:
                raise ValueError(f"label {label.text} lies on no {drawn} shape")
        return names

    def _region_net(self, region, layer):
        roots = set()
        for index, piece in enumerate(self.pieces):
            if piece.layer == layer and overlap(piece.box, region.box):
                roots.add(self.find(index))
        found = {self.names.get(root, "?") for root in roots}
        if len(found) != 1:
            return "?" if not found else "+".join(sorted(found))
        return found.pop()

    def rows(self):
        """Gates and strips of each row, left to right."""
        result = {}
        for region in self.gates + self.strips:
            result.setdefault(region.row, []).append(region)
        return {row: sorted(items, key=lambda region: region.box[0][0])
                for row, items in result.items()}


def write_gds(cell, folder):
    """The cell alone in a GDS file named after it in folder."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = Path(folder) / f"{cell.name}.gds"
    library.write_gds(path)
    return path


def sizes(entry):
    """The generator arguments of a library cell, by name."""
    return inspect.signature(entry.func).bind(*entry.args, **entry.keywords).arguments


def devices(nets):
    """Gate regions of each device, named by the drain strip next to the gate."""
    found = {}
    for regions in nets.rows().values():
        for index, region in enumerate(regions):
            if region not in nets.gates:
                continue
            sides = {neighbour.net for neighbour in (regions[index - 1], regions[index + 1])}
            drains = sides - {"s"}
            if drains:
                (drain,) = drains
                found.setdefault(drain, []).append(region)
    return found


def centroid(regions):
    """Area-weighted centre of gate regions, in um."""
    total = sum(region.area for region in regions)
    x = sum(region.area * (region.box[0][0] + region.box[1][0]) / 2 for region in regions) / total
    y = sum(region.area * (region.box[0][1] + region.box[1][1]) / 2 for region in regions) / total
    return x, y


def merged_region(layout, layer):
    """The merged shapes of a layer of a KLayout (layout, top cell) pair, empty where it has none."""
    found, top = layout
    index = found.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
