# ---------------------------------------------------------------------------
# core.py: drawn core of cobalt-trip through klayout.db
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path += [str(KIT / "libs.tech/klayout/python"),
             str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev

PRIMITIVES = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
DBU        = 0.001               # um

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


# ---------------------------------------------------------------------------
# Sense block
# ---------------------------------------------------------------------------

def draw_ct_sense(layout):
    PITCH      = 7.1              # um, pSD of neighbouring npn13G2 cells 0.4 um apart
    NPN_HALF   = 3.35             # um, half width of the kit cell
    NPN_LOW    = -3.33            # um, kit cell bottom
    NPN_HIGH   = 3.78             # um, kit cell top
    BASE_Y     = -1.14            # um, base strip centre in the kit cell
    COLLECT_Y  = 1.13             # um, collector strip centre
    EMITTER_H  = 1.0              # um, Metal2 band over the emitter pads

    CASCODE_W  = 5.0              # um
    CASCODE_L  = 1.0              # um
    CASCODE_Y  = 5.0              # um, lower edge of the cascode actives
    DIODE_W    = 0.5              # um
    DIODE_L    = 10.0             # um
    CAP_SIDE   = 10.0             # um, 0.15 pF

    top = layout.create_cell("ct_sense")
    npn = primitive(layout, "npn13G2")
    cascode = pcell(layout, "nmosHV", w=f"{CASCODE_W}u", l=f"{CASCODE_L}u", ng="1")
    diode = pcell(layout, "nmosHV", w=f"{DIODE_W}u", l=f"{DIODE_L}u", ng="1")
    cascode_activ = CASCODE_L + 0.68
    diode_activ = DIODE_L + 0.68

    centres = [index * PITCH for index in range(4)]
    first, last = centres[0], centres[-1]

    # ------------------------------------------------------------------
    # Sense devices
    # ------------------------------------------------------------------
    for x in centres:
        place(top, npn, x, 0)


    # bases and collectors on Metal1, emitters on a Metal2 band
    box(top, "Metal1", first - 0.975, BASE_Y - 0.12, last + 0.975, BASE_Y + 0.12)
    box(top, "Metal1", first - 0.925, COLLECT_Y - 0.12, last + 0.925, COLLECT_Y + 0.12)
    box(top, "Metal2", first - 0.925, -EMITTER_H / 2, last + 0.925, EMITTER_H / 2)

    # ------------------------------------------------------------------
    # Cascodes over the sense devices, gate bias diode above them
    # ------------------------------------------------------------------
    col_y = CASCODE_Y + 1.0
    gate_y = None
    for x in centres:
        left = x - cascode_activ / 2
        place(top, cascode, left, CASCODE_Y)
        source = left + 0.15
        drain = left + cascode_activ - 0.15
        box(top, "Metal1", source - 0.08, COLLECT_Y, source + 0.08, CASCODE_Y + 0.1)
        via(top, drain, col_y, "Metal1", "Metal2")
        gate_y = gate_contact(top, left + 0.34, left + 0.34 + CASCODE_L, CASCODE_Y + CASCODE_W, +1)
    box(top, "Metal2", first - 1.0, col_y - 0.15, last + 1.0, col_y + 0.15)

    diode_left = first - cascode_activ / 2
    diode_low = gate_y + 0.52
    place(top, diode, diode_left, diode_low)
    # the diode's poly landing overlaps the cascode landings, so its contacts
    # sit only between them to keep clear of theirs
    box(top, "GatPoly", diode_left + 0.34, diode_low - 0.67, diode_left + 0.34 + DIODE_L, diode_low - 0.18)
    contact_row(top, centres[0] + 1.0, centres[1] - 1.0, gate_y)

    # gate line: cascode gates, diode gate and diode drain
    last_gate = last - cascode_activ / 2 + 0.34 + CASCODE_L
    box(top, "Metal1", diode_left + 0.07, gate_y - 0.13, last_gate, gate_y + 0.13)
    box(top, "Metal1", diode_left + 0.07, gate_y, diode_left + 0.23, diode_low + 0.1)

    # one thick-oxide region over every NMOS
    box(top, "ThickGateOx", first - cascode_activ / 2 - 0.27, CASCODE_Y - 0.52,
        last + cascode_activ / 2 + 0.27, diode_low + DIODE_W + 0.52)

    # ------------------------------------------------------------------
    # Substrate ring on VSS
    # ------------------------------------------------------------------
    ring_left = first - NPN_HALF - 2.0
    ring_right = last + NPN_HALF + 2.0
    ring_low = NPN_LOW - 2.0
    ring_high = diode_low + DIODE_W + 1.5
    across = pcell(layout, "ptap1", w=f"{ring_right - ring_left:.2f}u", l="1u")
    side = pcell(layout, "ptap1", w="1u", l=f"{ring_high - ring_low - 1.0:.2f}u")
    place(top, across, ring_left, ring_low)
    place(top, across, ring_left, ring_high)
    place(top, side, ring_left, ring_low + 1.0)
    place(top, side, ring_right - 1.0, ring_low + 1.0)

    # the tap PCells stop their Metal1 short of their ends, so fill the corners
    for x in (ring_left, ring_right - 1.0):
        for y in (ring_low + 1.0, ring_high):
            box(top, "Metal1", x + 0.08, y - 0.5, x + 0.92, y + 0.5)

    # diode source up to the ring, emitter band out to both sides
    diode_source = diode_left + diode_activ - 0.15
    box(top, "Metal1", diode_source - 0.08, diode_low - 0.1, diode_source + 0.08, ring_high + 0.5)
    for x in (ring_left + 0.5, ring_right - 0.5):
        box(top, "Metal2", min(x, first), -EMITTER_H / 2, max(x, last), EMITTER_H / 2)
        via(top, x, 0, "Metal1", "Metal2", rows=2)

    # ------------------------------------------------------------------
    # Gate hold cap over the sense devices, bottom plate on VSS
    # ------------------------------------------------------------------
    cap = pcell(layout, "cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    exit_x = (centres[2] + centres[3]) / 2
    cap_left = exit_x - CAP_SIDE / 2
    cap_low = -3.0
    place(top, cap, cap_left, cap_low)
    stack(top, exit_x, 0, "Metal2", "Metal5")

    # top plate up past the bottom plate, then down to the gate line
    exit_y = cap_low + CAP_SIDE + 0.6 + 1.2
    top_via(top, exit_x, exit_y)
    box(top, "TopMetal1", exit_x - 0.82, cap_low + CAP_SIDE - 1.0, exit_x + 0.82, exit_y)
    stack(top, exit_x, exit_y, "Metal2", "Metal5")
    wire(top, "Metal2", [(exit_x, exit_y), (exit_x, gate_y)], 0.3)
    via(top, exit_x, gate_y, "Metal1", "Metal2")

    # ports
    label(top, "Metal1", "VB", first, BASE_Y)
    label(top, "Metal2", "COL", first, col_y)
    label(top, "Metal1", "IB_CAS", first + PITCH / 2, gate_y)
    label(top, "Metal2", "VSS", first + PITCH / 2, 0)
    return top


# ---------------------------------------------------------------------------
# Trimmed string
# ---------------------------------------------------------------------------

def draw_ct_string(layout):
    PITCH       = 2.9        # um, bar to bar; SalBlock space sets 0.82 um at least
    SLOTS       = 72         # slots 0 and 71 hold the dummy bars
    HEAD        = 0.28       # um from a body end to the centre of its contact row
    TRACK_TOP   = -1.3       # um, first Metal3 track under the row
    TRACK_PITCH = 0.6
    SWITCH_Y    = -17.2      # um, bottom of the switch devices' active area
    MIM_X       = -40.0      # um, lower left corner of the VB filter's MIM
    MIM_Y       = -5.0

    # segment, bar length (um), slots in the order the current flows
    SEGMENTS = [
        ("R1",    31.45, list(range(1, 27)) + list(range(70, 44, -1))),
        ("R2",    31.80, [44, 43, 42, 41]),
        ("TEST",  31.48, [40, 39, 38, 37, 36]),
        ("TRIM4", 30.82, [35, 34, 33, 32]),
        ("TRIM3", 30.95, [31, 30]),
        ("TRIM2", 31.22, [29]),
        ("TRIM1", 15.74, [28]),
        ("TRIM0",  8.00, [27]),
    ]
    ENDS = ["VB", "nh", "nt", "n4", "n3", "n2", "n1", "n0", "VSS"]

    # switch, gate port, left edge (um), W, fingers, source net, drain net
    SWITCHES = [
        ("w0",   "TRIM0",  76.0, 40, 4, "VSS", "n0"),
        ("w1",   "TRIM1",  81.7, 40, 4, "n0",  "n1"),
        ("w2",   "TRIM2",  87.4, 40, 4, "n1",  "n2"),
        ("w3",   "TRIM3",  93.1, 40, 4, "n2",  "n3"),
        ("w4",   "TRIM4",  98.8, 40, 4, "n3",  "n4"),
        ("test", None,    104.5, 40, 4, "n4",  "nt"),
        ("r2",   "HYS",   110.5,  5, 1, "nt",  "nh"),
    ]
    INVERTER_N = 113.5
    INVERTER_P = 117.0
    TRACKS = ["r26", "nh", "nt", "n4", "n3", "n2", "n1", "n0", "VSS"]   # r26 joins the halves of R1

    def centre(slot):
        return slot * PITCH + 1.0

    def head_y(length, end):
        return -HEAD if end == "bottom" else length + HEAD

    top = layout.create_cell("ct_string")
    taps = {name: [] for name in TRACKS}
    rail_y = SWITCH_Y - 2.5

    # resistor row
    bars = {}
    for _, length, slots in SEGMENTS:
        for slot in slots:
            bars[slot] = length
    bars[0] = bars[SLOTS - 1] = SEGMENTS[0][1]
    variants = {}
    for slot, length in sorted(bars.items()):
        if length not in variants:
            variants[length] = pcell(layout, "rppd", w="2u", l=f"{length}u", b="0")
        place(top, variants[length], slot * PITCH, 0)

    # series links
    # The current enters slot 1 at its bottom head and leaves each bar at the
    # other end. The one step between slots that are not neighbours (26 to 70)
    # runs on the first Metal3 track.
    chain = [(slot, length, index) for index, (_, length, slots) in enumerate(SEGMENTS) for slot in slots]
    end = "bottom"
    taps_at = {"VB": (centre(chain[0][0]), -HEAD)}
    for (slot, length, index), following in zip(chain, chain[1:] + [None]):
        end = "top" if end == "bottom" else "bottom"
        if following is None:
            taps_at["VSS"] = (centre(slot), head_y(length, end))
            continue
        next_slot, next_length, next_index = following
        if abs(next_slot - slot) != 1:
            taps["r26"] += [(centre(slot), -HEAD), (centre(next_slot), -HEAD)]
            continue
        y = max(head_y(length, end), head_y(next_length, end))
        wire(top, "Metal1", [(centre(slot), head_y(length, end)), (centre(slot), y),
                             (centre(next_slot), y), (centre(next_slot), head_y(next_length, end))], 0.3)
        if next_index != index:
            taps_at[ENDS[next_index]] = ((centre(slot) + centre(next_slot)) / 2, y)
    for name in ENDS[1:]:
        taps[name].append(taps_at[name])

    # dummy bars tied to VSS at both heads
    for slot, side in ((0, -1), (SLOTS - 1, 1)):
        rail_x = centre(slot) + side * 1.75
        for y in (-HEAD, bars[slot] + HEAD):
            wire(top, "Metal1", [(centre(slot), y), (rail_x, y)], 0.3)
        wire(top, "Metal1", [(rail_x, bars[slot] + HEAD), (rail_x, rail_y)], 0.3)

    # switches
    switches = {}
    for name, port, x, width, fingers, source, drain in SWITCHES:
        pins = mos(top, "nmosHV", width, 0.6, fingers, x, SWITCH_Y)
        taps[source].append(pins["source"])
        taps[drain].append(pins["drain"])
        switches[name] = pins
        if port:
            label(top, "Metal1", port, *pins["gate"])

    # TEST inverter, its PMOS in an n-well tied above it
    low = mos(top, "nmosHV", 1, 0.6, 1, INVERTER_N, SWITCH_Y)
    high = mos(top, "pmosHV", 1, 0.5, 1, INVERTER_P, SWITCH_Y)
    place(top, pcell(layout, "ntap1", w="1u", l="1u"), INVERTER_P, SWITCH_Y + 2.0)
    box(top, "NWell", INVERTER_P - 0.62, SWITCH_Y - 0.62, INVERTER_P + 1.8, SWITCH_Y + 3.3)
    box(top, "Metal1", INVERTER_P + 0.07, SWITCH_Y + 1.22, INVERTER_P + 0.4, SWITCH_Y + 2.2)
    label(top, "Metal1", "VDD", INVERTER_P + 0.5, SWITCH_Y + 2.5)
    wire(top, "Metal1", [low["gate"], high["gate"]], 0.26)
    label(top, "Metal1", "TEST", *high["gate"])
    box(top, "Metal1", INVERTER_N + 0.07, rail_y, INVERTER_N + 0.23, SWITCH_Y)
    wire(top, "Metal2", [low["drain"], high["drain"]], 0.29)
    testb_y = SWITCH_Y - 1.2
    gate = switches["test"]["gate"]
    via(top, *gate, "Metal1", "Metal2")
    wire(top, "Metal2", [low["drain"], (low["drain"][0], testb_y), (gate[0], testb_y), gate], 0.3)

    # substrate ties under the switches, also the VSS rail
    left, right = MIM_X - 0.6, centre(SLOTS - 1) + 2.2
    place(top, pcell(layout, "ptap1", w=f"{right - left:.2f}u", l="1u"), left, rail_y - 0.5)
    label(top, "Metal1", "VSS", left + 1.0, rail_y)
    taps["VSS"].append((SWITCHES[0][2] - 1.0, rail_y))

    # Metal3 tracks under the row, Metal2 drops from the taps
    drops = []
    for index, name in enumerate(TRACKS):
        y = TRACK_TOP - index * TRACK_PITCH
        xs = [x for x, _ in taps[name]]
        wire(top, "Metal3", [(min(xs), y), (max(xs), y)], 0.3)
        for x, tap_y in taps[name]:
            via(top, x, tap_y, "Metal1", "Metal2")
            wire(top, "Metal2", [(x, tap_y), (x, y)], 0.3)
            via(top, x, y, "Metal2", "Metal3")
            drops.append((x, min(y, tap_y), max(y, tap_y)))

    # drops that share a height must keep their spacing
    for x, low_y, high_y in drops:
        for other_x, other_low, other_high in drops:
            if (x, low_y) != (other_x, other_low) and low_y < other_high and other_low < high_y:
                assert abs(x - other_x) >= 0.6, f"Metal2 drops at {x} and {other_x} collide"

    # VB filter: top plate up to TopMetal1, bottom plate down to the rail
    place(top, pcell(layout, "cmim", w="36.5u", l="36.5u"), MIM_X, MIM_Y)
    top_via = (MIM_X + 34.0, MIM_Y - 3.0)
    box(top, "TopMetal1", MIM_X + 33.0, MIM_Y - 4.0, MIM_X + 35.0, MIM_Y)
    box(top, "TopVia1", top_via[0] - 0.21, top_via[1] - 0.21, top_via[0] + 0.21, top_via[1] + 0.21)
    box(top, "Metal5", top_via[0] - 0.4, top_via[1] - 0.4, top_via[0] + 0.4, top_via[1] + 0.4)
    via(top, *top_via, "Metal2", "Metal5")
    for name in ("Metal3", "Metal4"):
        box(top, name, top_via[0] - 0.25, top_via[1] - 0.25, top_via[0] + 0.25, top_via[1] + 0.25)
    wire(top, "Metal2", [top_via, (taps_at["VB"][0], top_via[1]), taps_at["VB"]], 0.3)
    via(top, *taps_at["VB"], "Metal1", "Metal2")
    label(top, "Metal2", "VB", top_via[0] + 2.0, top_via[1])
    box(top, "Metal5", MIM_X + 2.0, rail_y, MIM_X + 4.0, MIM_Y - 0.5)
    via(top, MIM_X + 3.0, rail_y, "Metal1", "Metal5", columns=3)
    return top


# ---------------------------------------------------------------------------
# Mirror
# ---------------------------------------------------------------------------

def draw_ct_mirror(layout):
    # unit array
    ORDER     = "DABBACABBAD"     # A input, B string current I1, C cascode bias, D dummy
    PITCH     = 3.2               # um, column pitch
    ROW_GAP   = 1.0               # um, between the PG row and the PC row
    UNIT_W    = 2.5               # um, both units
    PG_L      = 2.0               # um
    PC_L      = 1.0               # um
    PG_ACTIV  = PG_L + 0.68       # um, PCell active length along x
    PC_ACTIV  = PC_L + 0.68
    PC_SHIFT  = PG_ACTIV - 0.30   # PC unit's source strip lands on the PG unit's drain strip
    STRIP     = (0.07, 0.23)      # source and drain Metal1 strip inside a PCell, from its edge
    BUS_W     = 0.30              # um, Metal2 buses
    LINE_W    = 0.26              # um, Metal1 gate lines

    # caps
    CAP_PG    = 36.5              # um, 2.0 pF
    CAP_PC    = 26.0              # um, 1.0 pF
    CAP_GAP   = 6.0               # um, Metal5 to Metal5 between the two caps
    CAP_Y     = -3.0              # um, lower edge of both MIM plates

    top = layout.create_cell("ct_mirror")
    pg_unit = pcell(layout, "pmosHV", w=f"{UNIT_W}u", l=f"{PG_L}u", ng="1")
    pc_unit = pcell(layout, "pmosHV", w=f"{UNIT_W}u", l=f"{PC_L}u", ng="1")

    columns = len(ORDER)
    row_pc = UNIT_W + ROW_GAP
    right_edge = (columns - 1) * PITCH + PC_SHIFT + PC_ACTIV

    # bus heights over each row
    vdd_y, ain_y, ai1_y = 0.45, 1.25, 2.05
    pg_y, i1_y, ib_y = row_pc + 0.45, row_pc + 1.25, row_pc + 2.05
    row_bus = {"A": pg_y, "B": i1_y, "C": ib_y}
    mid_bus = {"A": ain_y, "B": ai1_y}

    # taps inside the well
    tap_low = -2.0
    tap_high = row_pc + UNIT_W + 1.0

    # units and their wiring
    pg_gates, pc_gates = [], []
    for index, kind in enumerate(ORDER):
        x = index * PITCH
        place(top, pg_unit, x, 0)
        place(top, pc_unit, x + PC_SHIFT, row_pc)

        pg_source = x + sum(STRIP) / 2
        joint = x + PG_ACTIV - sum(STRIP) / 2
        pc_drain = x + PC_SHIFT + PC_ACTIV - sum(STRIP) / 2

        # drain of the PG unit to source of the PC unit
        box(top, "Metal1", joint - 0.08, UNIT_W - 0.1, joint + 0.08, row_pc + 0.1)

        # gates
        pg_gate_y = gate_contact(top, x + 0.34, x + 0.34 + PG_L, 0.0, -1)
        pc_gate_y = gate_contact(top, x + PC_SHIFT + 0.34, x + PC_SHIFT + 0.34 + PC_L,
                                 row_pc + UNIT_W, +1)

        # sources of the PG units on VDD
        via(top, pg_source, vdd_y, "Metal1", "Metal2")

        if kind == "D":
            # dummies: gate, drain and source on VDD through the taps
            box(top, "Metal1", x + STRIP[0], tap_low + 0.9, x + PG_ACTIV - STRIP[0], 0.1)
            box(top, "Metal1", x + PC_SHIFT + STRIP[0], row_pc + UNIT_W - 0.1,
                x + PC_SHIFT + PC_ACTIV - STRIP[0], tap_high + 0.1)
            continue

        pg_gates.append((x + 0.34, x + 0.34 + PG_L, pg_gate_y))
        pc_gates.append((x + PC_SHIFT + 0.34, x + PC_SHIFT + 0.34 + PC_L, pc_gate_y))
        via(top, pc_drain, row_bus[kind], "Metal1", "Metal2")
        if kind in mid_bus:
            via(top, joint, mid_bus[kind], "Metal1", "Metal2")

    # gate lines on Metal1
    for gates in (pg_gates, pc_gates):
        y = gates[0][2]
        box(top, "Metal1", gates[0][0], y - LINE_W / 2, gates[-1][1], y + LINE_W / 2)

    # Metal2 buses
    for y in (vdd_y, ain_y, ai1_y, pg_y, i1_y, ib_y):
        box(top, "Metal2", 0, y - BUS_W / 2, right_edge, y + BUS_W / 2)

    # PG gate line up to the PG bus on Metal3, inside the last input column
    last_a = ORDER.rindex("A") * PITCH
    pg_drop = last_a + 0.34 + PG_L / 2
    stack(top, pg_drop, pg_gates[-1][2], "Metal1", "Metal3")
    stack(top, pg_drop, pg_y, "Metal2", "Metal3")
    wire(top, "Metal3", [(pg_drop, pg_gates[-1][2]), (pg_drop, pg_y)], 0.3)

    # well, thick oxide, implant and taps
    # the well encloses its taps by 0.62 um because they sit inside thick oxide (NW.e1)
    well_left, well_right = -1.2, right_edge + 1.2
    well_low, well_high = tap_low - 0.7, tap_high + 1.7
    box(top, "NWell", well_left, well_low, well_right, well_high)
    box(top, "ThickGateOx", well_left, well_low, well_right, well_high)
    box(top, "pSD", -0.18, -0.4, right_edge + 0.18, row_pc + UNIT_W + 0.4)
    tap_length = right_edge + 1.0
    ntap = pcell(layout, "ntap1", w=f"{tap_length}u", l="1u")
    place(top, ntap, -0.5, tap_low)
    place(top, ntap, -0.5, tap_high)

    # substrate ring
    ring_left, ring_right = well_left - 2.0, well_right + 2.0
    ring_low, ring_high = well_low - 2.0, well_high + 2.0
    span = ring_right - ring_left
    height = ring_high - ring_low - 2.0
    across = pcell(layout, "ptap1", w=f"{span:.2f}u", l="1u")
    side = pcell(layout, "ptap1", w="1u", l=f"{height:.2f}u")
    place(top, across, ring_left, ring_low)
    place(top, across, ring_left, ring_high - 1.0)
    place(top, side, ring_left, ring_low + 1.0)
    place(top, side, ring_right - 1.0, ring_low + 1.0)

    # the tap PCells stop their Metal1 short of their ends, so fill the corners
    for x in (ring_left, ring_right - 1.0):
        for y in (ring_low + 1.0, ring_high - 1.0):
            box(top, "Metal1", x + 0.08, y - 0.5, x + 0.92, y + 0.5)

    # ------------------------------------------------------------------
    # Bypass caps, top plates on PG and PC, bottom plates on VDD
    # ------------------------------------------------------------------
    cap_pg = pcell(layout, "cmim", w=f"{CAP_PG}u", l=f"{CAP_PG}u")
    cap_pc = pcell(layout, "cmim", w=f"{CAP_PC}u", l=f"{CAP_PC}u")
    place(top, cap_pg, 0, CAP_Y)
    pc_cap_x = CAP_PG + 0.6 + CAP_GAP + 0.6
    place(top, cap_pc, pc_cap_x, CAP_Y)

    # bottom plates to the VDD bus, and the small plate to the large one
    for index in range(columns - 1):
        if index == ORDER.rindex("A"):
            continue
        stack(top, index * PITCH + (PG_ACTIV + PITCH) / 2, vdd_y, "Metal2", "Metal5")
    box(top, "Metal5", CAP_PG, CAP_Y + 20.0, pc_cap_x, CAP_Y + 22.0)

    # PG plate down to the PG bus beside the large cap
    pg_exit = CAP_PG + 0.6 + 2.0
    box(top, "Metal2", right_edge, pg_y - BUS_W / 2, pg_exit, pg_y + BUS_W / 2)
    stack(top, pg_exit, pg_y, "Metal2", "Metal5")
    top_via(top, pg_exit, pg_y)
    box(top, "TopMetal1", CAP_PG - 0.5, pg_y - 0.82, pg_exit, pg_y + 0.82)

    # PC plate down to the PC gate line
    pc_exit = pc_cap_x - 0.6 - 2.0
    pc_high = ring_high + 0.5
    pc_start = pc_gates[-1][0] + PC_L / 2
    pc_line_y = pc_gates[-1][2]
    via(top, pc_start, pc_line_y, "Metal1", "Metal2")
    wire(top, "Metal2", [(pc_start, pc_line_y), (pc_exit, pc_line_y), (pc_exit, pc_high)], 0.3)
    stack(top, pc_exit, pc_high, "Metal2", "Metal5")
    top_via(top, pc_exit, pc_high)
    box(top, "TopMetal1", pc_exit, pc_high - 0.82, pc_cap_x + 1.0, pc_high + 0.82)

    # ports
    label(top, "Metal2", "VDD", 1.0, vdd_y)
    label(top, "Metal2", "PG", 1.0, pg_y)
    label(top, "Metal2", "I1", 1.0, i1_y)
    label(top, "Metal2", "IB_CAS", 1.0, ib_y)
    label(top, "Metal2", "PC", pc_exit, pc_line_y)
    return top


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

BLOCKS = {"ct_sense": draw_ct_sense, "ct_string": draw_ct_string, "ct_mirror": draw_ct_mirror}


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in BLOCKS.items():
        layout = new_layout()
        cell = draw(layout)
        layout.write(str(folder / f"{name}.gds"))
        print(f"{folder / name}.gds: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
