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
HEIGHT     = 262.0        # um
STRAP      = 6.0          # um, VDD and VSS straps
VSS_LOW    = 4.0          # um, bottom edge of the VSS strap
PIN_HEIGHT = 2.0          # um, pin shapes on the bottom edge
LINE       = 0.3          # um, signal wires
DIODE_Y    = 12.2         # um, antenna diodes between the VSS strap and the string
TEST_Y     = 17.5         # um, TEST across to the string's inverter, above the diodes

# block origins
STRING = (226.0, 42.23)   # mirrored in x, so the TRIM gates run in the pin order
OUTPUT = (151.09, 80.03)  # mirrored in x, ports facing the sense block
SENSE  = (172.4, 90.89)
MIRROR = (208.3, 85.0)
VTOI   = (17.0, 130.0)    # transposed, ports along its lower edge

# pins in the order of the pin table, left to right along the bottom edge
PINS = ["VDD", "VSS", "VREF", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TEST", "OTS"]


def run(top, layer, points, width=LINE):
    wire(top, layer, points, width)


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
    output = Placed(top, cells["ct_output"], *OUTPUT, rotation=180, mirror=True)
    sense  = Placed(top, cells["ct_sense"], *SENSE)
    mirror = Placed(top, cells["ct_mirror"], *MIRROR)
    vtoi   = Placed(top, cells["ct_vtoi"], *VTOI, rotation=90, mirror=True)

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
    # Reference and V-to-I ports
    # ------------------------------------------------------------------
    vss_x, vref_x = 9.0, 12.5
    _, x, y = vtoi.port("VSS", "Metal2")
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (x, 127.0)])
    via(top, x, 127.0, "Metal3", "Metal4")
    run(top, "Metal4", [(x, 127.0), (vss_x, 127.0)])
    via(top, vss_x, 127.0, "Metal3", "Metal4")
    run(top, "Metal3", [(vss_x, 127.0), (vss_x, 1.0)], 2.0)
    via(top, vss_x, VSS_LOW + STRAP / 2, "Metal3", "Metal4", columns=3, rows=12)
    pins["VSS"] = (vss_x - 1.0, 0, vss_x + 1.0, PIN_HEIGHT)

    _, x, y = vtoi.port("VREF")
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (x, 128.0)])
    via(top, x, 128.0, "Metal3", "Metal4")
    run(top, "Metal4", [(x, 128.0), (vref_x, 128.0)])
    via(top, vref_x, 128.0, "Metal3", "Metal4")
    run(top, "Metal3", [(vref_x, 128.0), (vref_x, 0.5)], 1.0)
    pins["VREF"] = (vref_x - 0.5, 0, vref_x + 0.5, PIN_HEIGHT)

    # SENSE to X, IREF to PG, as the schematic ties them
    _, sense_x, sense_y = vtoi.port("SENSE")
    _, x_x, x_y = vtoi.port("X")
    hop(top, sense_x, sense_y, "Metal2", "Metal4")
    hop(top, x_x, x_y, "Metal2", "Metal4")
    run(top, "Metal4", [(x_x, x_y), (sense_x, sense_y)])
    _, iref_x, iref_y = vtoi.port("IREF")
    _, pg_x, pg_y = vtoi.port("PG")
    hop(top, iref_x, iref_y, "Metal2", "Metal3")
    run(top, "Metal3", [(iref_x, iref_y), (iref_x, 129.2)])
    via(top, iref_x, 129.2, "Metal3", "Metal4")
    run(top, "Metal4", [(iref_x, 129.2), (pg_x, 129.2)])
    via(top, pg_x, 129.2, "Metal3", "Metal4")

    # VDD from the far end of the block's VDD line up to the top strap
    _, x, y = vtoi.port("VDD")
    vdd_y = y + 104.1
    hop(top, x, vdd_y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, vdd_y), (x, HEIGHT - STRAP / 2)])
    via(top, x, HEIGHT - STRAP / 2, "Metal3", "Metal4", rows=4)

    # ------------------------------------------------------------------
    # PG and PC to the output block and the mirror
    # ------------------------------------------------------------------
    bias = {"PG": (124.0, 153.0, 12.0), "PC": (122.5, 154.0, None)}
    for net, (track, channel, mirror_offset) in bias.items():
        _, x, y = vtoi.port(net)
        hop(top, x, y, "Metal2", "Metal3")
        run(top, "Metal3", [(x, y), (x, track)])
        via(top, x, track, "Metal3", "Metal4")

        # mirror: PG lands on its bus right of the I1 and IB_CAS landings,
        # PC on the cascode line's own stack
        if mirror_offset is not None:
            _, bus_x, bus_y = mirror.port(net)
            end_x = bus_x + mirror_offset - 1.0
            hop(top, end_x, bus_y, "Metal2", "Metal3")
        else:
            _, end_x, bus_y = mirror.port(net)
            bus_y = bus_y + 4.68
        run(top, "Metal4", [(x, track), (end_x, track)])
        via(top, end_x, track, "Metal3", "Metal4")
        run(top, "Metal3", [(end_x, track), (end_x, bus_y)])

        # output block: down the channel, then across to the port
        _, port_x, port_y = output.port(net)
        via(top, channel, track, "Metal3", "Metal4")
        run(top, "Metal3", [(channel, track), (channel, port_y)])
        via(top, channel, port_y, "Metal3", "Metal4")
        hop(top, port_x, port_y, "Metal2", "Metal4")
        run(top, "Metal4", [(channel, port_y), (port_x, port_y)])

    # ------------------------------------------------------------------
    # Output block to the sense block, the string and the pins
    # ------------------------------------------------------------------
    # COL across at its port's height, then down onto the sense block's band
    _, x, y = output.port("COL")
    _, sense_x, sense_y = sense.port("COL")
    land_x = sense_x + 0.3
    hop(top, x, y, "Metal2", "Metal4")
    run(top, "Metal4", [(x, y), (land_x, y)])
    via(top, land_x, y, "Metal3", "Metal4")
    run(top, "Metal3", [(land_x, y), (land_x, sense_y)])
    hop(top, land_x, sense_y, "Metal2", "Metal3")

    # HYS straight down to the R2 switch
    _, x, y = output.port("HYS")
    _, gate_x, gate_y = string.port("HYS")
    hop(top, x, y, "Metal2", "Metal4")
    hop(top, gate_x, gate_y, "Metal1", "Metal4")
    run(top, "Metal4", [(x, y), (gate_x, y), (gate_x, gate_y)])

    # TEST: pin, string inverter and output block
    test_x = 152.5
    _, x, y = output.port("TEST")
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (test_x, y)])
    via(top, test_x, y, "Metal3", "Metal4")
    run(top, "Metal4", [(test_x, y), (test_x, TEST_Y)])
    via(top, test_x, TEST_Y, "Metal3", "Metal4")
    run(top, "Metal3", [(test_x, TEST_Y), (test_x, 0.5)], 1.0)
    _, gate_x, gate_y = string.port("TEST")
    hop(top, gate_x, gate_y, "Metal1", "Metal4")
    run(top, "Metal4", [(test_x, TEST_Y), (gate_x, TEST_Y), (gate_x, gate_y)])
    pins["TEST"] = (test_x - 0.5, 0, test_x + 0.5, PIN_HEIGHT)

    # OTS down to its pin
    ots_x = 156.0
    _, x, y = output.port("OTS")
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (ots_x, y)])
    via(top, ots_x, y, "Metal3", "Metal4")
    run(top, "Metal4", [(ots_x, y), (ots_x, 16.0)])
    via(top, ots_x, 16.0, "Metal3", "Metal4")
    run(top, "Metal3", [(ots_x, 16.0), (ots_x, 0.5)], 1.0)
    pins["OTS"] = (ots_x - 0.5, 0, ots_x + 0.5, PIN_HEIGHT)

    # output VSS down to the strap
    out_vss_x = 160.0
    _, x, y = output.port("VSS", "Metal2")
    hop(top, x, y, "Metal2", "Metal3")
    run(top, "Metal3", [(x, y), (out_vss_x, y)])
    via(top, out_vss_x, y, "Metal3", "Metal4")
    run(top, "Metal4", [(out_vss_x, y), (out_vss_x, VSS_LOW + 1.0)], 1.0)

    # output VDD up to the right strap, over the mirror
    out_vdd_x, out_vdd_y = 158.0, 117.0
    _, x, y = output.port("VDD")
    hop(top, x, y, "Metal2", "Metal4")
    run(top, "Metal4", [(x, y), (out_vdd_x, y)])
    via(top, out_vdd_x, y, "Metal3", "Metal4")
    run(top, "Metal3", [(out_vdd_x, y), (out_vdd_x, out_vdd_y)])
    via(top, out_vdd_x, out_vdd_y, "Metal3", "Metal4")
    run(top, "Metal4", [(out_vdd_x, out_vdd_y), (WIDTH - STRAP / 2, out_vdd_y)], 1.0)
    via(top, WIDTH - STRAP / 2, out_vdd_y, "Metal3", "Metal4", columns=3, rows=2)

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
DIRECTIONS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "OTS": ("OUTPUT", "SIGNAL")}


def lef_text(pins, width=WIDTH, height=HEIGHT):
    """LEF of the macro: its size, each pin on Metal3, every metal layer obstructed above the pins."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO cobalt_trip", "  CLASS BLOCK ;", "  FOREIGN cobalt_trip 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for name in PINS:
        direction, use = DIRECTIONS.get(name, ("INPUT", "SIGNAL"))
        left, bottom, right, top = pins[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER Metal3 ;",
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
            abstract.write_text(lef_text(pins))
            print(f"{abstract}: {WIDTH:.2f} x {HEIGHT:.2f} um")
        else:
            layout, cell = draw_block(name)
        own_names(layout)
        layout.write(str(folder / f"{name}.gds"))
        print(f"{folder / name}.gds: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
