# ---------------------------------------------------------------------------
# rules.py: latch-up and wide-metal spacing counts on block GDS
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DRAWN = ("ct_sense", "ct_string", "ct_mirror", "ct_vtoi", "ct_output", "cobalt_trip")
DEFAULT_FILES = tuple(f"build/gds/{cell}.gds" for cell in DRAWN)

# layer, datatype
LAYERS = {
    "Activ":       (1, 0),
    "nSD_block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell_block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# Activ and Metal1 must be drawn, because a block without them can't be judged.
# Metal2 to Metal5 and TopMetal2 may be absent (the blocks leave TopMetal2 to the
# macro's top level); an absent metal counts 0 on purpose and a note line says so.
REQUIRED = ("Activ", "Metal1")

TIE_REACH    = 20.0      # um, LU.b
REACH_POINTS = 128       # vertices of the polygon standing in for the reach circle
SHOWN_PLACES = 10        # places printed on stderr for each rule and block

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


@dataclass(frozen=True)
class SpaceRule:
    name:   str
    layers: tuple
    space:  float        # um, least space beside a wide line
    width:  float        # um, a line wider than this is wide
    run:    float        # um, parallel runs longer than this are checked


SPACE_RULES = (
    SpaceRule("m1_wide_space",  ("Metal1",),                              0.22, 0.3,  1.0),
    SpaceRule("mx_wide_space",  ("Metal2", "Metal3", "Metal4", "Metal5"), 0.24, 0.39, 1.0),
    SpaceRule("m_huge_space",   METALS,                                   0.6,  10.0, 10.0),
    SpaceRule("tm2_wide_space", ("TopMetal2",),                           5.0,  5.0,  50.0),
)

RULE_NAMES = ("lu_b",) + tuple(rule.name for rule in SPACE_RULES)


class RuleError(RuntimeError):
    """A GDS that the rules can't judge."""


# ---------------------------------------------------------------------------
# Reading a block
# ---------------------------------------------------------------------------

@dataclass
class Block:
    name:    str
    regions: dict
    dbu:     float
    layout:  db.Layout   # the regions read from it lazily, so it must stay alive

    def absent(self, names):
        return [name for name in names if self.regions[name].is_empty()]


def read_block(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from None

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        raise RuleError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), so the block is unclear")
    top = tops[0]

    # texts are left out, so a label alone never stands in for its metal
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        regions[name] = db.Region(shapes)
    block = Block(top.name, regions, layout.dbu, layout)
    missing = block.absent(REQUIRED)
    if missing:
        raise RuleError(f"{path}: top cell {top.name} has no {' or '.join(missing)}, so its rules can't be judged")
    return block


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def reach_polygon(radius):
    """Polygon with its vertices on a circle of radius (dbu); at 20 um its edges fall 6 nm inside."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / REACH_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / REACH_POINTS)))
              for k in range(REACH_POINTS)]
    return db.Polygon(points)


def far_from_ties(block):
    """Parts of N+ in the substrate that lie farther than TIE_REACH from every P+ tie."""
    regions = block.regions
    substrate_out = regions["NWell"] + regions["PWell_block"]

    # N+ and ties as the kit's deck derives them: N+ is Activ outside pSD and the nSD block,
    # so the npn13G2's inner Activ strip is N+ and its own P+ ring is its tie.
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD_block"] - substrate_out).merged()
    ties = (regions["Activ"] & regions["pSD"]) - substrate_out
    if ties.is_empty():
        return nplus

    reach = ties.minkowski_sum(reach_polygon(TIE_REACH / block.dbu)).merged()

    # Every part of an N+ area counts, even where another part of it is near a tie.
    # This is stricter than the kit's deck, which passes an area that touches the reach at all.
    return (nplus - reach).merged()


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def wide_space(metal, rule, dbu):
    """Markers where metal comes closer than rule.space to a part wider than rule.width."""
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding is off because a wide line's own edges lie on its wide part and would hide
    # it from a wide neighbour. Only a Metal1 line behind a thinner one can then be seen
    # through it (0.18 + 0.16 + 0.18 um is under 0.6 um).
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Metrics.Euclidian,
                                   None, round(rule.run / dbu) + 1, None, False)
    return pairs.polygons().merged()


def measure(block):
    """Violation regions of each rule, with the layer that each came from."""
    found = {"lu_b": [("Activ", far_from_ties(block))]}
    for rule in SPACE_RULES:
        found[rule.name] = [(name, wide_space(block.regions[name], rule, block.dbu))
                            for name in rule.layers if not block.regions[name].is_empty()]
    return found


def notes(block):
    lines = []
    for rule in SPACE_RULES:
        absent = block.absent(rule.layers)
        if not absent:
            continue
        missing = " or ".join(absent)
        if len(absent) == len(rule.layers):
            lines.append(f"note: {rule.name}_{block.name} is 0 because {block.name} has no {missing}")
        else:
            kept = ", ".join(name for name in rule.layers if name not in absent)
            lines.append(f"note: {rule.name}_{block.name} covers {kept}; {block.name} has no {missing}")
    return lines


def places(block, rule, found):
    lines = []
    for name, region in found:
        for polygon in region.each():
            box = polygon.bbox().to_dtype(block.dbu)
            lines.append(f"{rule}_{block.name}: {name} ({box.left:.3f}, {box.bottom:.3f}) "
                         f"to ({box.right:.3f}, {box.top:.3f}) um")
    return lines


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def netlist_cells(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"netlist {path}: {error.strerror}") from None
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def main(argv):
    files = argv[1:] or list(DEFAULT_FILES)
    status = 0
    judged = {}

    # Under signoff every block must be a subcircuit of the netlist that is signed off,
    # so a GDS of some other cell is never judged in its place.
    known = None
    if os.environ.get("SIGNOFF_NETLIST"):
        try:
            known = netlist_cells(os.environ["SIGNOFF_NETLIST"])
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 1

    for path in files:
        try:
            block = read_block(path)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            status = 1
            continue
        if block.name in judged:
            print(f"rules: {path}: top cell {block.name} was already read from another file", file=sys.stderr)
            status = 1
            continue
        if known is not None and block.name.lower() not in known:
            print(f"rules: {path}: top cell {block.name} is no subcircuit of {os.environ['SIGNOFF_NETLIST']}",
                  file=sys.stderr)
            status = 1
            continue
        judged[block.name] = block

    for block in judged.values():
        found = measure(block)
        for rule in RULE_NAMES:
            print(f"{rule}_{block.name} = {sum(region.count() for _, region in found[rule])}")
            shown = places(block, rule, found[rule])
            for line in shown[:SHOWN_PLACES]:
                print(line, file=sys.stderr)
            if len(shown) > SHOWN_PLACES:
                print(f"{rule}_{block.name}: {len(shown) - SHOWN_PLACES} more", file=sys.stderr)
        for line in notes(block):
            print(line)
    sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
