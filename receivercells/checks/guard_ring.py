"""Prove that the guard ring around every gate of a cell is closed, contacted, strapped, of its
kind and tied to its supply port alone."""

import argparse
import sys

import klayout.db as db

from .. import layers, rules
from ..stream import Unreadable, check_stream

KINDS = ("ptap", "nwell")

# The generator centres the cuts of each side, so the gap at a corner can reach
# the rule spacing plus half a pitch. Each cut is grown by half that gap plus
# 10 nm, which still leaves a missing cut (pitch plus spacing) as a break.
MARGIN = 0.01
GROW = {
    "licon": (rules.LICON_2 + (rules.LICON_1 + rules.LICON_2) / 2) / 2 + MARGIN,
    "mcon": (rules.CT_2 + (rules.CT_1 + rules.CT_2) / 2) / 2 + MARGIN,
}

# conductors of the ring's net
METALS = {
    "li1": layers.LI,
    "met1": layers.MET1,
    "met2": layers.MET2,
    "met3": layers.MET3,
    "capm": layers.CAPM,
    "met4": layers.MET4,
}


def read_top(path):
    """The flattened top cell of a GDS file, as (layout, cell)."""
    check_stream(path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"unreadable GDS ({str(error).split(' in Layout.read')[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise Unreadable("no top cell")
    if len(tops) > 1:
        raise Unreadable(f"{len(tops)} top cells ({', '.join(cell.name for cell in tops)})")
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


def bounds(path):
    """The bounding box of the top cell of a GDS file in um, and the cell's name."""
    _, top = read_top(path)
    box = top.dbbox()
    if box.empty() or box.area() == 0:
        raise Unreadable(f"top cell {top.name} has an empty bounding box")
    return box, top.name


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


def holes(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


def loops(region, gates):
    """Merged polygons of region whose holes hold every gate, innermost first."""
    found = []
    for polygon in region.merged().each():
        if polygon.holes() and (gates - holes(polygon)).is_empty():
            found.append(polygon)
    return sorted(found, key=lambda polygon: holes(polygon).area())


def chain(cuts, grow, gates):
    """True when the cuts, each grown by grow, merge into a loop around the gates."""
    return bool(loops(cuts.sized(grow), gates))


def kind_from_name(name):
    for kind in KINDS:
        if name.startswith(f"ring_{kind}_"):
            return kind
    return None


def listed(names):
    names = sorted(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


class Drawn:
    """The merged shapes of the layers the check reads."""

    def __init__(self, layout, cell):
        self.tap = shapes(layout, cell, layers.TAP)
        self.licon = shapes(layout, cell, layers.LICON)
        self.mcon = shapes(layout, cell, layers.MCON)
        self.nwell = shapes(layout, cell, layers.NWELL)
        self.psdm = shapes(layout, cell, layers.PSDM)
        self.nsdm = shapes(layout, cell, layers.NSDM)
        self.gates = (shapes(layout, cell, layers.POLY) & shapes(layout, cell, layers.DIFF)).merged()

        # metal, cuts and labels of the net
        self.metal = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
        self.li = self.metal["li1"]
        self.met1 = self.metal["met1"]
        self.labels = {name: texts(layout, cell, layers.LABEL_OF[layer])
                       for name, layer in METALS.items() if layer in layers.LABEL_OF}

        # a via3 on capm lands on the top plate, which is no part of the met3 under it
        via3 = shapes(layout, cell, layers.VIA3)
        self.joins = [
            (self.mcon, "li1", "met1"),
            (shapes(layout, cell, layers.VIA), "met1", "met2"),
            (shapes(layout, cell, layers.VIA2), "met2", "met3"),
            (via3.not_overlapping(self.metal["capm"]), "met3", "met4"),
            (via3.overlapping(self.metal["capm"]), "capm", "met4"),
        ]

    def net(self, start):
        """Metal of each conductor joined to the met1 under start through cuts.

        Licon is never followed, because it would join a device's source and
        drain through the diffusion.
        """
        net = {name: db.Region() for name in self.metal}
        net["met1"] = self.met1.overlapping(db.Region(start))
        count = net["met1"].count()
        while True:
            for cuts, lower, upper in self.joins:
                reached = cuts.overlapping(net[lower]) + cuts.overlapping(net[upper])
                for name in (lower, upper):
                    net[name] = self.metal[name].overlapping(net[name] + reached)
            grown = sum(region.count() for region in net.values())
            if grown == count:
                return net
            count = grown

    def names(self, net):
        """Texts of the labels that lie on the net, each on its own metal."""
        return {text.string for name, labels in self.labels.items()
                for text in labels.interacting(net[name]).each()}


def tie(supply, names):
    """The reason a ring whose net carries these label texts is not tied to supply alone."""
    others = set(names) - {supply}
    if supply not in names:
        if others:
            return f"ring is tied to {listed(others)}, not {supply}"
        return f"ring is not tied to {supply}"
    if others:
        return f"ring is tied to {supply} and also to {listed(others)}"
    return None


def check_loop(found, kind, supply, ring, dbu):
    """Reasons the straps, cuts, implant and tie of a ring fail.

    Without a tap loop (ring is None) the straps and cuts are judged over
    every tap shape. The implant and well are then left unjudged, because
    the body taps of the guarded devices (n-taps in their own n-wells among
    them) would be taken for the ring.
    """
    reasons = []
    band = db.Region(ring) if ring is not None else found.tap
    gates = found.gates

    # straps over the ring
    li = found.li & band
    met1 = found.met1 & band
    if not loops(li, gates):
        reasons.append("li1 does not close a loop over the ring tap")
    met1_loops = loops(met1, gates)
    if not met1_loops:
        reasons.append("met1 does not close a loop over the ring tap")

    # cut chains
    if not chain(found.licon & band, round(GROW["licon"] / dbu), gates):
        reasons.append("the licon cuts on the ring tap leave a gap")
    if not chain(found.mcon & li, round(GROW["mcon"] / dbu), gates):
        reasons.append("the mcon cuts on the ring li1 leave a gap")

    # implant and well
    if ring is not None and kind == "ptap":
        if not (band - found.psdm).is_empty():
            reasons.append("psdm does not cover the ring tap of a ptap ring")
        if not (band & found.nwell).is_empty():
            reasons.append("nwell lies under the ring tap of a ptap ring")
    elif ring is not None:
        if not (band - found.nsdm).is_empty():
            reasons.append("nsdm does not cover the ring tap of an nwell ring")
        if not (band - found.nwell).is_empty():
            reasons.append("nwell does not cover the ring tap of an nwell ring")

    # supply label on the ring's net
    if met1_loops:
        reason = tie(supply, found.names(found.net(met1_loops[0])))
        if reason:
            reasons.append(reason)
    return reasons


def check_cell(layout, cell, kind, supply, within=None):
    """(passed, message) for one flattened top cell.

    With within, a (box in um, name) pair, only the gates that reach into the box are judged.
    A gate that crosses the box's edge is judged, so that a gate under the ring is never
    left out.
    """
    kind = kind or kind_from_name(cell.name)
    if kind is None:
        return False, "ring kind unknown (not a ring_ptap_* or ring_nwell_* cell and no --kind)"

    found = Drawn(layout, cell)
    missing = [name for name, region in (("tap", found.tap), ("licon", found.licon),
                                          ("li1", found.li), ("mcon", found.mcon),
                                          ("met1", found.met1))
               if region.is_empty()]
    if found.gates.is_empty():
        missing.append("gates (poly over diff)")
    if missing:
        return False, f"no {', '.join(missing)} in the layout"

    # gates of the box alone
    scope = ""
    if within is not None:
        box, name = within
        scope = f" inside the box of {name}"
        found.gates = found.gates.overlapping(db.Region(box.to_itype(layout.dbu)))
        if found.gates.is_empty():
            return False, f"no gate (poly over diff) lies inside the box of {name} ({box})"

    count = found.gates.count()
    rings = loops(found.tap, found.gates)
    if not rings:
        reasons = [f"no closed tap loop encloses the {count} gates{scope}"]
        reasons += check_loop(found, kind, supply, None, layout.dbu)
        return False, "; ".join(reasons)

    # a cell may hold more than one tap loop, and any one that passes will do
    failures = []
    for ring in rings:
        reasons = check_loop(found, kind, supply, ring, layout.dbu)
        if not reasons:
            return True, (f"closed {kind} ring of tap, licon, li1, mcon and met1 around "
                          f"{count} gates{scope}, tied to {supply}")
        failures.append(reasons)
    return False, "; ".join(failures[0])


def check_file(path, kind=None, supply="b", within=None):
    """One report line for a GDS file, and whether it passed; within is the path of a GDS
    file whose bounding box holds the gates to judge."""
    box = None
    if within is not None:
        try:
            box = bounds(within)
        except Unreadable as error:
            return False, f"FAIL {path}: box file {within}: {error}"
    try:
        layout, cell = read_top(path)
    except Unreadable as error:
        return False, f"FAIL {path}: {error}"
    try:
        passed, message = check_cell(layout, cell, kind, supply, box)
    except Exception as error:
        # a check that cannot finish is a failure, never a pass
        text = " ".join(str(error).split())
        passed, message = False, f"check stopped ({type(error).__name__}: {text})"
    return passed, f"{'PASS' if passed else 'FAIL'} {cell.name}: {message}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m receivercells.checks.guard_ring",
                                     description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, one cell each")
    parser.add_argument("--supply", default="b", help="port the ring is tied to (default: b)")
    parser.add_argument("--kind", choices=KINDS, help="ring kind (default: from the cell name)")
    parser.add_argument("--within", metavar="FILE.gds",
                        help="judge only the gates inside the bounding box of this file's top cell")
    args = parser.parse_args(argv)
    if not args.supply:
        parser.error("--supply must not be empty")

    status = 0
    for path in args.gds:
        passed, line = check_file(path, args.kind, args.supply, args.within)
        print(line, flush=True)
        if not passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
