# ---------------------------------------------------------------------------
# common.py: layout helpers shared by the block scripts
# ---------------------------------------------------------------------------

import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path += [str(KIT / "libs.tech/klayout/python"),
             str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db          # noqa: E402

# The kit's PCell library writes preprocessed modules under fixed names in the
# temp folder and deletes them, so two layout runs at once (the sign-off's
# fault builds) collide. Each run loads it from a folder of its own.
_own_temp = tempfile.mkdtemp(prefix="cobalt_trip_pcells_")
tempfile.tempdir = _own_temp
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev
tempfile.tempdir = None
shutil.rmtree(_own_temp, ignore_errors=True)

PRIMITIVES = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
DBU        = 0.001               # um
PREFIX     = "ct_"               # every cell below a top cell

# layer, datatype
LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "nSD":     (7, 0),
    "Metal1":  (8, 0),
    "Metal2":  (10, 0),
    "pSD":     (14, 0),
    "Via1":    (19, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "NWell":   (31, 0),
    "Via3":    (49, 0),
    "Metal4":  (50, 0),
    "Via4":    (66, 0),
    "Metal5":  (67, 0),
    "ThickGateOx": (44, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
          "Metal4": (50, 25), "Metal5": (67, 25)}

METALS      = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS        = ("Via1", "Via2", "Via3", "Via4")
VIA_SIZE    = 0.19               # um, Via1 to Via4
VIA_SPACE   = 0.22               # um
VIA_ENCLOSE = 0.05               # um on every side, above the end-of-line rules


# ---------------------------------------------------------------------------
# Helpers shared by the blocks
# ---------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def pcell(layout, name, **params):
    """A variant of one SG13_dev PCell; values are strings with units."""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def primitive(layout, name):
    """A cell copied from the kit's sg13g2_pr.gds (the npn13G2 that the DRC deck accepts)."""
    source = db.Layout()
    source.read(str(PRIMITIVES))
    found = source.cell(name)
    if found is None:
        raise RuntimeError(f"{PRIMITIVES.name} has no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(found)
    return target


def own_names(layout):
    """Gives every cell below the top cells the macro's prefix, numbering repeated names.

    KLayout names PCell variants by the kit's generic names (nmosHV$1, cmim$1),
    which another KLayout-drawn block reuses for other geometry, and a merge
    by name would add the two together.
    """
    tops = {cell.cell_index() for cell in layout.top_cells()}
    groups = {}
    for cell in layout.each_cell():
        if cell.cell_index() not in tops and not cell.name.startswith(PREFIX):
            groups.setdefault(cell.name.split("$")[0], []).append(cell)
    taken = {cell.name for cell in layout.each_cell()}
    for base, cells in groups.items():
        for number, cell in enumerate(cells, 1):
            name = f"{PREFIX}{base}" if len(cells) == 1 else f"{PREFIX}{base}_{number}"
            if name in taken:
                raise ValueError(f"cell name {name} is taken")
            taken.add(name)
            cell.name = name


def place(parent, cell, x, y, rotation=0, mirror=False):
    """Instance at (x, y) um; rotation in multiples of 90 degrees."""
    transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(db.DCellInstArray(cell.cell_index(), transform))


def box(parent, name, left, bottom, right, top):
    parent.shapes(layer(parent.layout(), name)).insert(db.DBox(left, bottom, right, top))


def wire(parent, name, points, width):
    """Manhattan wire through (x, y) points, square ends half a width past each point."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        box(parent, name, min(x1, x2) - half, min(y1, y2) - half,
            max(x1, x2) + half, max(y1, y2) + half)


def via(parent, x, y, lower, upper, columns=1, rows=1):
    """Via array centred on (x, y) from metal lower up to metal upper, with its landing pads."""
    first, last = METALS.index(lower), METALS.index(upper)
    if last <= first:
        raise ValueError(f"via from {lower} to {upper}")
    pitch = VIA_SIZE + VIA_SPACE
    width = columns * pitch - VIA_SPACE
    height = rows * pitch - VIA_SPACE
    left, bottom = x - width / 2, y - height / 2
    for level in range(first, last):
        for column in range(columns):
            for row in range(rows):
                cut_x, cut_y = left + column * pitch, bottom + row * pitch
                box(parent, VIAS[level], cut_x, cut_y, cut_x + VIA_SIZE, cut_y + VIA_SIZE)
    for level in range(first, last + 1):
        box(parent, METALS[level], left - VIA_ENCLOSE, bottom - VIA_ENCLOSE,
            left + width + VIA_ENCLOSE, bottom + height + VIA_ENCLOSE)


def label(parent, name, text, x, y):
    """Port label on metal, in the block's top cell."""
    number, datatype = LABELS[name]
    parent.shapes(parent.layout().layer(number, datatype)).insert(
        db.DText(text, db.DTrans(x, y)))


def metal_boxes(cell, name):
    """Boxes of one layer inside a cell, in the cell's own um, for finding terminals."""
    index = layer(cell.layout(), name)
    return [shape.dbox for shape in cell.shapes(index).each()]


def contact_row(cell, left, right, y):
    """Contacts of 0.16 um at 0.34 um pitch centred on y, between left and right."""
    size, pitch = 0.16, 0.34
    count = int((right - left - size) / pitch + 1e-6) + 1
    start = (left + right) / 2 - ((count - 1) * pitch + size) / 2
    for index in range(count):
        x = start + index * pitch
        box(cell, "Cont", x, y - size / 2, x + size, y + size / 2)


def gate_contact(cell, poly_left, poly_right, edge, direction):
    """Poly landing beyond the active edge with a contact row on it.

    direction is -1 below the active, +1 above. Returns the contact row's y.
    """
    # contact 0.44 um from the active (Cnt.e asks 0.14), poly 0.07 beyond it
    near = edge + direction * 0.18
    far = edge + direction * 0.67
    y = edge + direction * 0.52
    box(cell, "GatPoly", poly_left, min(near, far), poly_right, max(near, far))
    contact_row(cell, poly_left + 0.07, poly_right - 0.07, y)
    return y


def stack(cell, x, y, lower, upper, pad=0.42):
    """One via per level from lower to upper, with square pads big enough for the area rules."""
    first, last = METALS.index(lower), METALS.index(upper)
    half = VIA_SIZE / 2
    for level in range(first, last):
        box(cell, VIAS[level], x - half, y - half, x + half, y + half)
    for level in range(first, last + 1):
        box(cell, METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def top_via(cell, x, y):
    """TopVia1 with its Metal5 landing and the TopMetal1 pad above it."""
    size = 0.42
    box(cell, "TopVia1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


PLATE_MAX  = 26.0            # um, widest strip of a TopMetal2 plate (Slt.c allows 30)
PLATE_GAP  = 2.2             # um, between the strips (TM2.b asks 2.0)
PLATE_BAND = 2.5             # um, band that joins the strips at both ends


def plate_gaps(left, bottom, right, top):
    """Gaps that cut a TopMetal2 plate into strips narrower than Slt.c allows.

    The kit refuses TopMetal2 slits over a MIM (Slt.e1), so a plate wider
    than 30 um over one is drawn as strips 2.2 um apart instead, which is too
    narrow for any other TopMetal2 line to pass between them.
    """
    width = right - left
    columns = max(0, math.ceil((width - PLATE_MAX) / (PLATE_MAX + PLATE_GAP)))
    found = []
    for column in range(columns):
        x = round(left + width * (column + 1) / (columns + 1) - PLATE_GAP / 2, 2)
        found.append((x, bottom + PLATE_BAND, round(x + PLATE_GAP, 2), top - PLATE_BAND))
    return found


def shield(cell, left, bottom, right, top, x, y):
    """TopMetal2 plate over a MIM, tied at (x, y) through TopVia1 and TopVia2 to its bottom plate's Metal5.

    The TopMetal1 pad at (x, y) must stay 1.64 um from the MIM's top plate.
    """
    if not (left + 0.95 <= x <= right - 0.95 and bottom + 0.95 <= y <= top - 0.95):
        raise ValueError(f"plate does not enclose its TopVia2 at ({x}, {y})")
    plate = db.Region(db.DBox(left, bottom, right, top).to_itype(DBU))
    for gap in plate_gaps(left, bottom, right, top):
        if gap[0] - 0.95 < x < gap[2] + 0.95 and gap[1] - 0.95 < y < gap[3] + 0.95:
            raise ValueError(f"plate gap at x {gap[0]:.2f} cuts its TopVia2")
        plate -= db.Region(db.DBox(*gap).to_itype(DBU))
    cell.shapes(layer(cell.layout(), "TopMetal2")).insert(plate)
    box(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, "TopMetal1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    box(cell, "TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def mos(top, kind, width, length, fingers, x, y):
    """Place one sg13_hv device; gate contacted below, sources strapped above, drains on Metal2."""
    cell = pcell(top.layout(), kind, w=f"{width}u", l=f"{length}u", ng=str(fingers))
    place(top, cell, x, y)
    strips = sorted(metal_boxes(cell, "Metal1"), key=lambda shape: shape.left)
    gates = sorted(metal_boxes(cell, "GatPoly"), key=lambda shape: shape.left)
    height = strips[0].top

    # gate
    box(top, "GatPoly", x + gates[0].left, y - 0.50, x + gates[-1].right, y - 0.18)
    for gate in gates:
        gx = x + gate.center().x
        box(top, "Cont", gx - 0.08, y - 0.43, gx + 0.08, y - 0.27)
    first, last = x + gates[0].center().x, x + gates[-1].center().x
    box(top, "Metal1", first - 0.2, y - 0.48, last + 0.2, y - 0.22)

    # sources
    sources, drains = strips[0::2], strips[1::2]
    for strip in sources:
        box(top, "Metal1", x + strip.left, y + height, x + strip.right, y + height + 0.52)
    box(top, "Metal1", x + sources[0].left, y + height + 0.22, x + sources[-1].right, y + height + 0.52)
    source = (x + sources[-1].center().x, y + height + 0.37)

    # drains
    middle = y + height / 2
    for strip in drains:
        via(top, x + strip.center().x, middle, "Metal1", "Metal2")
    drain = (x + drains[0].center().x, middle)
    wire(top, "Metal2", [drain, (x + drains[-1].center().x, middle)], 0.29)
    return {"gate": ((first + last) / 2, y - 0.35), "source": source, "drain": drain}


def ring(cell, left, bottom, right, top):
    """Substrate ring of ptap1 PCells, 1 um wide, inside the outer edges given."""
    layout = cell.layout()
    across = pcell(layout, "ptap1", w=f"{right - left:.2f}u", l="1u")
    side = pcell(layout, "ptap1", w="1u", l=f"{top - bottom - 2.0:.2f}u")
    place(cell, across, left, bottom)
    place(cell, across, left, top - 1.0)
    place(cell, side, left, bottom + 1.0)
    place(cell, side, right - 1.0, bottom + 1.0)

    # the tap PCells stop their Metal1 short of their ends, so fill the corners
    for x in (left, right - 1.0):
        for y in (bottom + 1.0, top - 1.0):
            box(cell, "Metal1", x + 0.08, y - 0.5, x + 0.92, y + 0.5)


# Magic reads the Activ no-fill layer (1/23) as an obstruction painted over
# the diffusion beneath it and then extracts no device there, so the marker
# leaves Activ out and active fill is kept away only by its own spacing.
NOFILL = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# The matched resistors and the sense array also keep TopMetal1 and
# TopMetal2 fill away, which would sit over a few of their bars or devices.
NOFILL_TOP = NOFILL + ("TopMetal1", "TopMetal2")


def nofill(parent, left, bottom, right, top, layers=NOFILL):
    """The kit's no-fill marker (datatype 23 of each layer) over a matched area."""
    for name in layers:
        number, _ = LAYERS[name]
        parent.shapes(parent.layout().layer(number, 23)).insert(db.DBox(left, bottom, right, top))
