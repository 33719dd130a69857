# ---------------------------------------------------------------------------
# cobalt_trip.py: block GDS files and the assembled macro
# ---------------------------------------------------------------------------

import importlib
import sys
from pathlib import Path

import klayout.db as db

from common import LABELS, box, label, new_layout, own_names, pcell, stack, via, wire
from common import place as place_cell

BLOCKS = ("ct_vtoi", "ct_mirror", "ct_sense", "ct_string", "ct_output")
LABEL_LAYERS = {number: name for name, (number, _) in LABELS.items()}


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

def ports(cell):
    """Port name to (metal, x, y) of every label in a block's top cell."""
    found = {}
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in LABEL_LAYERS:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found.setdefault(text.string, []).append((LABEL_LAYERS[info.layer], text.x, text.y))
    return found


class Placed:
    """A block instance with its ports in the macro's coordinates."""

    def __init__(self, top, cell, x, y, rotation=0, mirror=False):
        self.transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), self.transform))
        self.box = cell.dbbox().transformed(self.transform)
        self.ports = {}
        for name, places in ports(cell).items():
            self.ports[name] = [(metal, *self.point(px, py)) for metal, px, py in places]

    def point(self, x, y):
        moved = self.transform * db.DPoint(x, y)
        return round(moved.x, 3), round(moved.y, 3)

    def port(self, name, metal=None):
        places = [place for place in self.ports[name] if metal is None or place[0] == metal]
        if len(places) != 1:
            raise ValueError(f"port {name} on {metal or 'any metal'}: {len(places)} labels")
        return places[0]


# ---------------------------------------------------------------------------
# Macro
# ---------------------------------------------------------------------------

WIDTH      = 287.0        # um
HEIGHT     = 388.5        # um
STRAP      = 6.0          # um, VDD and VSS straps
VSS_LOW    = 4.0          # um, bottom edge of the VSS strap
PIN_HEIGHT = 2.0          # um, pin shapes on the bottom edge
LINE       = 0.3          # um, signal wires
DIODE_Y    = 12.2         # um, antenna diodes between the VSS strap and the string
TEST_Y     = 17.5         # um, TEST across to the string's inverter, above the diodes

# heights of the runs between the blocks
HYS_Y      = 77.0         # um, HYS along the gap over the string, on Metal3
VREF_Y     = 83.0         # um, VREF along the same gap, on Metal3
OTS_JOG    = 98.0         # um, Metal4 steps of OTS and TEST beside the sense block
TEST_JOG   = 100.0
VDD_TRACK  = 124.5        # um, output block's VDD to the right strap
COL_JOG    = 127.0        # um, COL's step onto the sense block's band
VSS_JOG    = 131.0        # um, output block's VSS across its other ports

VREF_JOG   = 132.5        # um, VREF across to the output block, between VSS_JOG and its edge

# block origins
STRING = (226.0, 42.23)   # mirrored in x, so the TRIM gates run in the pin order
OUTPUT = (145.0, 134.0)   # transposed, ports along its lower edge, above the sense block
SENSE  = (172.4, 90.89)
MIRROR = (208.3, 85.0)
VTOI   = (140.0, 86.0)    # mirrored in x, ports on its right edge, R_vi's bars along y as the string's

# pins in the order of the pin table, left to right along the bottom edge
PINS = ["VDD", "VSS", "VREF", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TEST", "OTS"]


def run(top, layer, points, width=LINE):
    wire(top, layer, points, width)


def step(top, start, end, across):
    """Metal3 from start to the height across, Metal4 along it, Metal3 on to end."""
    (x0, y0), (x1, y1) = start, end
    run(top, "Metal3", [(x0, y0), (x0, across)])
    via(top, x0, across, "Metal3", "Metal4")
    run(top, "Metal4", [(x0, across), (x1, across)])
    via(top, x1, across, "Metal3", "Metal4")
    run(top, "Metal3", [(x1, across), (x1, y1)])


def hop(top, x, y, lower, upper):
    """Via stack with area-safe pads from metal lower to metal upper."""
    stack(top, x, y, lower, upper)


def diode(top, layout, x, y):
    """dpantenna centred on (x, y), anode up to Metal3; its well is the shared diode well."""
    size = 0.78
    place_cell(top, pcell(layout, "dpantenna", w=f"{size}u", l=f"{size}u"), x - size / 2, y - size / 2)
    # the kit's deck wants more Metal1 around the contacts than the PCell draws
    box(top, "Metal1", x - size / 2 + 0.09, y - size / 2 + 0.09, x + size / 2 - 0.09, y + size / 2 - 0.09)
    hop(top, x, y, "Metal1", "Metal3")


def draw_macro(layout):
    top = layout.create_cell("cobalt_trip")
    cells = {name: importlib.import_module(name).draw(layout) for name in BLOCKS}

    string = Placed(top, cells["ct_string"], *STRING, rotation=180, mirror=True)
    output = Placed(top, cells["ct_output"], *OUTPUT, rotation=90, mirror=True)
    sense  = Placed(top, cells["ct_sense"], *SENSE)
    mirror = Placed(top, cells["ct_mirror"], *MIRROR)
    vtoi   = Placed(top, cells["ct_vtoi"], *VTOI, rotation=180, mirror=True)

    pins = {}

    # ------------------------------------------------------------------
    # Straps: VDD on the left, top and right, VSS along the bottom
    # ------------------------------------------------------------------
    box(top, "Metal3", 0, 0, STRAP, HEIGHT)
    box(top, "Metal4", 0, HEIGHT - STRAP, WIDTH, HEIGHT)
    box(top, "Metal3", WIDTH - STRAP, 14.0, WIDTH, HEIGHT)
    for x in (STRAP / 2, WIDTH - STRAP / 2):
        via(top, x, HEIGHT - STRAP / 2, "Metal3", "Metal4", columns=3, rows=10)
    box(top, "Metal4", 0, VSS_LOW, WIDTH, VSS_LOW + STRAP)
    pins["VDD"] = (0, 0, STRAP, PIN_HEIGHT)

    # ------------------------------------------------------------------
    # V-to-I converter: ports along its right edge
    # ------------------------------------------------------------------
    # SENSE to X on Metal2 just past the edge, IREF to PG on Metal3 beside it
    _, edge_x, sense_y = vtoi.port("SENSE")
    _, _, x_y = vtoi.port("X")
    run(top, "Metal2", [(edge_x, x_y), (edge_x + 1.15, x_y), (edge_x + 1.15, sense_y), (edge_x, sense_y)])
    _, _, iref_y = vtoi.port("IREF")
    _, _, pg_y = vtoi.port("PG")
    _, _, pc_y = vtoi.port("PC")
    hop(top, edge_x, iref_y, "Metal2", "Metal3")
    run(top, "Metal3", [(edge_x, iref_y), (edge_x + 2.1, iref_y), (edge_x + 2.1, pg_y), (edge_x, pg_y)])

    # VSS from the ring's corner below the ports along the block's foot to
    # the VSS line on the left
    vss_x = 9.0
    ring_x, ring_y = vtoi.point(2.0, 0.5)
    hop(top, ring_x, ring_y, "Metal1", "Metal4")
    run(top, "Metal4", [(ring_x, ring_y), (vss_x, ring_y)])
    via(top, vss_x, ring_y, "Metal3", "Metal4")
    run(top, "Metal3", [(vss_x, ring_y), (vss_x, 1.0)], 2.0)
    via(top, vss_x, VSS_LOW + STRAP / 2, "Metal3", "Metal4", columns=3, rows=12)
    pins["VSS"] = (vss_x - 1.0, 0, vss_x + 1.0, PIN_HEIGHT)

    # VREF up the left side, along the gap between the string and the
    # converter, then up beside the ports
    _, _, vref_y = vtoi.port("VREF")
    vref_x, vref_up = 12.5, edge_x + 3.4
    run(top, "Metal3", [(vref_x, VREF_Y), (vref_x, 0.5)], 1.0)
    run(top, "Metal3", [(vref_x, VREF_Y), (vref_up, VREF_Y), (vref_up, vref_y), (edge_x, vref_y)])
    hop(top, edge_x, vref_y, "Metal2", "Metal3")
    pins["VREF"] = (vref_x - 0.5, 0, vref_x + 0.5, PIN_HEIGHT)

    # VREF on up to the output block's supply detector, across the band
    # under the block's lower edge
    _, out_vref_x, out_vref_y = output.port("VREF")
    step(top, (vref_up, vref_y), (out_vref_x, out_vref_y), VREF_JOG)
    hop(top, out_vref_x, out_vref_y, "Metal2", "Metal3")

    # VDD up beside the block to the top strap
    _, _, vdd_y = vtoi.port("VDD")
    vdd_up = edge_x + 1.9
    hop(top, edge_x, vdd_y, "Metal2", "Metal3")
    run(top, "Metal3", [(edge_x, vdd_y), (vdd_up, vdd_y), (vdd_up, HEIGHT - STRAP / 2)])
    via(top, vdd_up, HEIGHT - STRAP / 2, "Metal3", "Metal4", rows=4)

    # ------------------------------------------------------------------
    # PG and PC to the mirror and the output block
    # ------------------------------------------------------------------
    # Each runs on Metal4 at its port's height, above the mirror and below
    # the output block, and rises on Metal3 to the output block's port.
    for net, y in (("PG", pg_y), ("PC", pc_y)):
        hop(top, edge_x, y, "Metal2", "Metal4")
        if net == "PG":
            # the bus, right of the I1 and IB_CAS landings
            _, bus_x, bus_y = mirror.port(net)
            end_x = bus_x + 11.0
            hop(top, end_x, bus_y, "Metal2", "Metal3")
        else:
            # the cascode line's own stack
            _, end_x, bus_y = mirror.port(net)
            bus_y = bus_y + 4.68
        run(top, "Metal4", [(edge_x, y), (end_x, y)])
        via(top, end_x, y, "Metal3", "Metal4")
        run(top, "Metal3", [(end_x, y), (end_x, bus_y)])

        _, port_x, port_y = output.port(net)
        via(top, port_x, y, "Metal3", "Metal4")
        run(top, "Metal3", [(port_x, y), (port_x, port_y)])
        hop(top, port_x, port_y, "Metal2", "Metal3")

    # ------------------------------------------------------------------
    # Output block to the sense block, the string and the pins
    # ------------------------------------------------------------------
    # COL down, a short step right on Metal4, then down onto the sense
    # block's band clear of HYS, TEST and OTS
    _, x, y = output.port("COL")
    _, sense_x, sense_y = sense.port("COL")
    land_x = sense_x + 0.3
    hop(top, x, y, "Metal2", "Metal3")
    step(top, (x, y), (land_x, sense_y), COL_JOG)
    hop(top, land_x, sense_y, "Metal2", "Metal3")

    # HYS down to the gap, along it to the R2 switch, then down over the string
    _, x, y = output.port("HYS")
    _, gate_x, gate_y = string.port("HYS")
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (x, HYS_Y), (gate_x, HYS_Y)])
    via(top, gate_x, HYS_Y, "Metal3", "Metal4")
    hop(top, gate_x, gate_y, "Metal1", "Metal4")
    run(top, "Metal4", [(gate_x, HYS_Y), (gate_x, gate_y)])

    # TEST: output block, pin and string inverter
    test_x = 152.5
    _, x, y = output.port("TEST")
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (x, TEST_JOG)])
    via(top, x, TEST_JOG, "Metal3", "Metal4")
    run(top, "Metal4", [(x, TEST_JOG), (test_x, TEST_JOG), (test_x, TEST_Y)])
    via(top, test_x, TEST_Y, "Metal3", "Metal4")
    run(top, "Metal3", [(test_x, TEST_Y), (test_x, 0.5)], 1.0)
    _, gate_x, gate_y = string.port("TEST")
    hop(top, gate_x, gate_y, "Metal1", "Metal4")
    run(top, "Metal4", [(test_x, TEST_Y), (gate_x, TEST_Y), (gate_x, gate_y)])
    pins["TEST"] = (test_x - 0.5, 0, test_x + 0.5, PIN_HEIGHT)

    # OTS down to its pin, right of TEST
    ots_x = 156.0
    _, x, y = output.port("OTS")
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (x, OTS_JOG)])
    via(top, x, OTS_JOG, "Metal3", "Metal4")
    run(top, "Metal4", [(x, OTS_JOG), (ots_x, OTS_JOG), (ots_x, 16.0)])
    via(top, ots_x, 16.0, "Metal3", "Metal4")
    run(top, "Metal3", [(ots_x, 16.0), (ots_x, 0.5)], 1.0)
    pins["OTS"] = (ots_x - 0.5, 0, ots_x + 0.5, PIN_HEIGHT)

    # output VSS across its own ports, under PG and PC, then down to the strap
    # It stays on Metal3 past the Metal4 steps of OTS and TEST below it.
    out_vss_x, out_vss_low = 160.0, 90.0
    _, x, y = output.port("VSS", "Metal2")
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (x, VSS_JOG)])
    via(top, x, VSS_JOG, "Metal3", "Metal4")
    run(top, "Metal4", [(x, VSS_JOG), (out_vss_x, VSS_JOG)])
    via(top, out_vss_x, VSS_JOG, "Metal3", "Metal4")
    run(top, "Metal3", [(out_vss_x, VSS_JOG), (out_vss_x, out_vss_low)])
    via(top, out_vss_x, out_vss_low, "Metal3", "Metal4")
    run(top, "Metal4", [(out_vss_x, out_vss_low), (out_vss_x, VSS_LOW + 1.0)], 1.0)

    # output VDD to the right strap
    _, x, y = output.port("VDD")
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (x, VDD_TRACK)])
    via(top, x, VDD_TRACK, "Metal3", "Metal4")
    run(top, "Metal4", [(x, VDD_TRACK), (WIDTH - STRAP / 2, VDD_TRACK)], 1.0)
    via(top, WIDTH - STRAP / 2, VDD_TRACK, "Metal3", "Metal4", columns=3, rows=2)

    # ------------------------------------------------------------------
    # Mirror, sense block and VB
    # ------------------------------------------------------------------
    # VB: mirror I1 to the sense bases, then down to the string's filter
    vb_x = 202.0
    _, i1_x, i1_y = mirror.port("I1")
    _, base_x, base_y = sense.port("VB")
    base_x += 3.55
    hop(top, i1_x, i1_y, "Metal2", "Metal3")
    hop(top, base_x, base_y, "Metal1", "Metal3")
    run(top, "Metal3", [(base_x, base_y), (i1_x, i1_y)])
    via(top, vb_x, i1_y, "Metal3", "Metal4")
    _, string_x, string_y = string.port("VB")
    land_x = string_x - 6.0
    run(top, "Metal4", [(vb_x, i1_y), (vb_x, string_y), (land_x, string_y)])
    hop(top, land_x, string_y, "Metal2", "Metal4")

    # IB_CAS: mirror to the cascode gate line
    _, x, y = mirror.port("IB_CAS")
    x += 3.0
    _, gate_x, gate_y = sense.port("IB_CAS")
    gate_x += 6.45
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (x, gate_y)])
    via(top, x, gate_y, "Metal3", "Metal4")
    hop(top, gate_x, gate_y, "Metal1", "Metal4")
    run(top, "Metal4", [(x, gate_y), (gate_x, gate_y)])

    # mirror VDD along its bus to the right strap
    _, x, y = mirror.port("VDD")
    hop(top, x, y, "Metal2", "Metal4")
    run(top, "Metal4", [(x, y), (WIDTH - STRAP / 2, y)])
    via(top, WIDTH - STRAP / 2, y, "Metal3", "Metal4", columns=3)

    # sense ring to the mirror ring, then down to the strap
    _, ring_x, ring_y = sense.port("VSS", "Metal1")
    _, mirror_x, mirror_y = mirror.port("VSS")
    hop(top, ring_x, ring_y, "Metal1", "Metal3")
    hop(top, mirror_x, mirror_y, "Metal1", "Metal4")
    run(top, "Metal3", [(ring_x, ring_y), (mirror_x, ring_y), (mirror_x, mirror_y)])
    run(top, "Metal4", [(mirror_x, mirror_y), (mirror_x, VSS_LOW + 1.0)], 1.0)

    # ------------------------------------------------------------------
    # Star point
    # ------------------------------------------------------------------
    # The sense emitters and the string's grounded end with its VB filter
    # meet on one Metal4 line, which reaches the strap alone.
    star_x = 184.4
    _, _, emitter_y = sense.port("VSS", "Metal3")
    hop(top, star_x, emitter_y, "Metal2", "Metal4")
    _, _, quiet_y = string.port("VSS", "Metal3")
    via(top, star_x, quiet_y, "Metal3", "Metal4")
    run(top, "Metal4", [(star_x, emitter_y), (star_x, VSS_LOW + 1.0)], 1.0)

    # ------------------------------------------------------------------
    # String: VDD, rail, trim pins with their antenna diodes
    # ------------------------------------------------------------------
    _, x, y = string.port("VDD")
    hop(top, x, y, "Metal1", "Metal4")
    run(top, "Metal4", [(x, y), (STRAP / 2, y)])
    via(top, STRAP / 2, y, "Metal3", "Metal4", columns=3)
    vdd_x, vdd_y = x, y

    _, _, rail_y = string.port("VSS", "Metal1")
    for x in (30.0, 60.0, 90.0, 195.0, 215.0, 245.0, 262.0):
        hop(top, x, rail_y, "Metal1", "Metal4")
        run(top, "Metal4", [(x, rail_y), (x, VSS_LOW + 1.0)], 1.0)

    # each trim gate's via stack sits on a stub below the gate strap, clear
    # of the switch's source and drain strips
    for bit in range(4, -1, -1):
        name = f"TRIM{bit}"
        _, x, y = string.port(name)
        box(top, "Metal1", x - 0.21, y - 0.96, x + 0.21, y)
        hop(top, x, y - 0.75, "Metal1", "Metal3")
        run(top, "Metal3", [(x, y - 0.75), (x, 0.5)], 1.0)
        diode(top, layout, x, DIODE_Y)
        pins[name] = (x - 0.5, 0, x + 0.5, PIN_HEIGHT)
    diode(top, layout, test_x, DIODE_Y)

    # one well under the six diodes, tied to VDD beside TRIM4 and fed from
    # the string's VDD tie
    well_left = pins["TRIM4"][0] - 4.5
    box(top, "NWell", well_left, DIODE_Y - 1.4, test_x + 1.4, DIODE_Y + 1.4)
    tap_x, jog_x = well_left + 1.5, vdd_x + 3.5
    place_cell(top, pcell(layout, "ntap1", w="1u", l="1u"), tap_x - 0.5, DIODE_Y - 0.5)
    hop(top, tap_x, DIODE_Y, "Metal1", "Metal4")
    run(top, "Metal4", [(vdd_x, vdd_y), (jog_x, vdd_y)])
    via(top, jog_x, vdd_y, "Metal3", "Metal4")
    run(top, "Metal3", [(jog_x, vdd_y), (jog_x, DIODE_Y)])
    via(top, jog_x, DIODE_Y, "Metal3", "Metal4")
    run(top, "Metal4", [(jog_x, DIODE_Y), (tap_x, DIODE_Y)])

    # ------------------------------------------------------------------
    # Pins and abstract
    # ------------------------------------------------------------------
    order = sorted(pins, key=lambda name: pins[name][0])
    if order != PINS:
        raise ValueError(f"pins run {order}, not in the order of the pin table")
    for name, (left, bottom, right, high) in pins.items():
        box(top, "Metal3", left, bottom, right, high)
        label(top, "Metal3", name, (left + right) / 2, (bottom + high) / 2)
    return top, pins


# ---------------------------------------------------------------------------
# Abstract
# ---------------------------------------------------------------------------

OBSTRUCTED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
DIRECTIONS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "VREF": ("INPUT", "ANALOG"),
              "OTS": ("OUTPUT", "SIGNAL")}
ANTENNA    = ("VREF", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TEST")
CELLS      = Path(__file__).resolve().parents[1] / "cells"

# kit devices: the terminal that counts and what it adds, gate or diode area
GATES      = {"sg13_hv_nmos": 1, "sg13_hv_pmos": 1}
DIODES     = {"dpantenna": 0}
PASSIVE    = {"rppd", "cap_cmim", "npn13g2", "cparasitic"}
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE value such as 0.78u, in SI units."""
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def subcircuits(files):
    """Ports and instances of every .subckt in the files, by lower-case name."""
    found, current = {}, None
    for path in files:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split(";")[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        for text in lines:
            words = text.split()
            head = words[0].lower()
            if head == ".subckt":
                current = found.setdefault(words[1].lower(), {"ports": words[2:], "instances": []})
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None:
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["instances"].append((nodes[:-1], nodes[-1].lower(), params))
    return found


def antenna_areas(cells, cell, net):
    """Gate and diode area in um2 that one net of a cell reaches through the hierarchy."""
    gate = diode = 0.0
    for nodes, model, params in cells[cell]["instances"]:
        if net not in nodes:
            continue
        count = number(params.get("m", "1"))
        if model in cells:
            for port, node in zip(cells[model]["ports"], nodes):
                if node == net:
                    inner_gate, inner_diode = antenna_areas(cells, model, port)
                    gate += count * inner_gate
                    diode += count * inner_diode
        elif model in GATES:
            if nodes[GATES[model]] == net:
                gate += count * number(params["w"]) * number(params["l"]) * 1e12
        elif model in DIODES:
            if nodes[DIODES[model]] == net:
                diode += count * number(params["w"]) * number(params["l"]) * 1e12
        elif model not in PASSIVE:
            raise ValueError(f"{cell}: no antenna rule for the device {model}")
    return gate, diode


def pin_antennas(files=None):
    """ANTENNAGATEAREA and ANTENNADIFFAREA of each input pin, from the netlists in cells/."""
    cells = subcircuits(files or sorted(CELLS.glob("*.spice")))
    if "cobalt_trip" not in cells:
        raise ValueError("the netlists hold no cobalt_trip")
    return {name: antenna_areas(cells, "cobalt_trip", name) for name in ANTENNA}


def lef_text(pins, antennas, width=WIDTH, height=HEIGHT):
    """LEF of the macro: its size, each pin on Metal3 with its antenna areas, every metal obstructed."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO cobalt_trip", "  CLASS BLOCK ;", "  FOREIGN cobalt_trip 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for name in PINS:
        direction, use = DIRECTIONS.get(name, ("INPUT", "SIGNAL"))
        left, bottom, right, top = pins[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if name in antennas:
            gate, diode = antennas[name]
            if gate <= 0:
                raise ValueError(f"pin {name} reaches no gate")
            lines += [f"    ANTENNAGATEAREA {gate:.4f} ;"]
            if diode > 0:
                lines += [f"    ANTENNADIFFAREA {diode:.4f} ;"]
        lines += ["    PORT", "      LAYER Metal3 ;",
                  f"        RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;",
                  "    END", f"  END {name}"]
    lines += ["  OBS"]
    for name in OBSTRUCTED:
        low = PIN_HEIGHT + 0.5 if name == "Metal3" else 0.0
        lines += [f"    LAYER {name} ;", f"      RECT 0.000 {low:.3f} {width:.3f} {height:.3f} ;"]
    lines += ["  END", "END cobalt_trip", "", "END LIBRARY", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def draw_block(name):
    layout = new_layout()
    cell = importlib.import_module(name).draw(layout)
    return layout, cell


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/gds")
    names = argv[2:] or BLOCKS + ("cobalt_trip",)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name == "cobalt_trip":
            layout = new_layout()
            cell, pins = draw_macro(layout)
            abstract = folder.parent / "lef" / "cobalt_trip.lef"
            abstract.parent.mkdir(parents=True, exist_ok=True)
            abstract.write_text(lef_text(pins, pin_antennas()))
            print(f"{abstract}: {WIDTH:.2f} x {HEIGHT:.2f} um")
        else:
            layout, cell = draw_block(name)
        own_names(layout)
        layout.write(str(folder / f"{name}.gds"))
        print(f"{folder / name}.gds: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
