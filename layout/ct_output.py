# ---------------------------------------------------------------------------
# ct_output.py: drawn collector load, gate chain and hold
# ---------------------------------------------------------------------------

from common import (box, gate_contact, label, metal_boxes, nofill, pcell, place, ring, stack,
                    top_via, via, wire)


# ---------------------------------------------------------------------------
# Local helpers
# ---------------------------------------------------------------------------

def transistor(top, kind, width, length, fingers, x, edge, direction, rail=None):
    """One sg13_hv device with its gate towards the channel; direction +1 grows it up from edge."""
    cell = pcell(top.layout(), kind, w=f"{width}u", l=f"{length}u", ng=str(fingers))
    place(top, cell, x, edge, mirror=direction < 0)
    strips = sorted(metal_boxes(cell, "Metal1"), key=lambda shape: shape.left)
    gates = sorted(metal_boxes(cell, "GatPoly"), key=lambda shape: shape.left)
    finger = strips[0].top

    def at(offset):
        return edge + direction * offset

    # gate, contacted on the channel side
    gate_x = x + strips[0].center().x - 0.6
    centres = [x + gate.center().x for gate in gates]
    near, far = sorted((at(-0.18), at(-0.50)))
    box(top, "GatPoly", x + gates[0].left, near, x + gates[-1].right, far)
    for centre in centres:
        low, high = sorted((at(-0.27), at(-0.43)))
        box(top, "Cont", centre - 0.08, low, centre + 0.08, high)
    low, high = sorted((at(-0.22), at(-0.48)))
    box(top, "Metal1", gate_x - 0.145, low, centres[-1] + 0.2, high)
    gate_y = at(-0.35)
    via(top, gate_x, gate_y, "Metal1", "Metal2")

    # a narrow strip and its via pad fall short of the Metal1 area rule
    def widen(centre):
        low, high = sorted((at(finger / 2 - 0.145), at(finger / 2 + 0.3)))
        box(top, "Metal1", centre - 0.145, low, centre + 0.145, high)

    # sources
    sources, drains = strips[0::2], strips[1::2]
    middle = at(finger / 2)
    if rail is not None:
        for strip in sources:
            low, high = sorted((at(finger), rail))
            box(top, "Metal1", x + strip.left, low, x + strip.right, high)
    else:
        if len(sources) > 1:
            for strip in sources:
                low, high = sorted((at(finger), at(finger + 0.52)))
                box(top, "Metal1", x + strip.left, low, x + strip.right, high)
            low, high = sorted((at(finger + 0.22), at(finger + 0.52)))
            box(top, "Metal1", x + sources[0].left, low, x + sources[-1].right, high)
        via(top, x + sources[0].center().x, middle, "Metal1", "Metal2")
        if finger < 0.6:
            widen(x + sources[0].center().x)

    # drains
    for strip in drains:
        via(top, x + strip.center().x, middle, "Metal1", "Metal2")
        if finger < 0.6:
            widen(x + strip.center().x)
    if len(drains) > 1:
        wire(top, "Metal2", [(x + drains[0].center().x, middle), (x + drains[-1].center().x, middle)], 0.29)

    return {
        "gate": (gate_x, gate_y),
        "source": (x + sources[0].center().x, middle),
        "drain": (x + drains[0].center().x, middle),
        "right": x + strips[-1].right,
    }


def draw(layout):
    top = layout.create_cell("ct_output")

    # ------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------
    RING_W    = 1.0               # um, ptap ring
    N_EDGE    = 5.0               # um, top of the NMOS active row
    TRACK_P   = 0.6               # um, Metal1 tracks in the channel
    TRACK_W   = 0.29
    GAP       = 1.2               # um, active to active along a row
    PORT_X    = 0.6               # um, centre of the port landings
    PORT_VIA  = 2.0               # um, where a port's track steps up to Metal2
    LANDING   = 0.64              # um, side of a port landing

    # channel tracks, 0 at the top
    # VSS lines run on both sides of COL and below PG. OTS kicked PG through
    # 0.19 fF, and COL's fall kicked PG through 1.4 fF, and the I1 steps that
    # followed made the comparison chatter in test mode, where no hysteresis
    # holds it. OTS stays off COL and the bias lines.
    TRACK = {
        "HYS": 0, "hold": 1, "TEST": 2, "clamp": 3, "PG": 3, "guard": 4, "COL": 5, "degen": 5,
        "shield": 6, "test_b": 7, "OTS": 8, "stack": 9, "drive": 9, "n1": 10, "bias_ok": 10,
        "delay": 11, "bias_low": 12, "sense": 13,
    }
    tracks = max(TRACK.values()) + 1
    p_edge = N_EDGE + 2.0 + TRACK_P * (tracks - 1)

    def track_y(net):
        return p_edge - 1.0 - TRACK_P * TRACK[net]

    # ------------------------------------------------------------------
    # Collector load: D A A A A D, PG units below, PC units above
    # ------------------------------------------------------------------
    ORDER     = "DAAAAD"
    PITCH     = 3.2
    ROW_GAP   = 1.0
    UNIT_W    = 2.5
    PG_L      = 2.0
    PC_L      = 1.0
    PG_ACTIV  = PG_L + 0.68
    PC_ACTIV  = PC_L + 0.68
    PC_SHIFT  = PG_ACTIV - 0.30   # PC unit's source strip lands on the PG unit's drain strip
    STRIP     = (0.07, 0.23)
    BUS_W     = 0.30

    ax, ay = 4.4, p_edge + 1.6
    pg_unit = pcell(layout, "pmosHV", w=f"{UNIT_W}u", l=f"{PG_L}u", ng="1")
    pc_unit = pcell(layout, "pmosHV", w=f"{UNIT_W}u", l=f"{PC_L}u", ng="1")
    row_pc = ay + UNIT_W + ROW_GAP
    right_edge = ax + (len(ORDER) - 1) * PITCH + PC_SHIFT + PC_ACTIV
    vdd_y, col_y = ay + 0.45, row_pc + 1.25
    tap_low, tap_high = ay - 2.0, row_pc + UNIT_W + 1.0

    pg_gates, pc_gates, joints = [], [], []
    for index, kind in enumerate(ORDER):
        x = ax + index * PITCH
        place(top, pg_unit, x, ay)
        place(top, pc_unit, x + PC_SHIFT, row_pc)
        pg_source = x + sum(STRIP) / 2
        joint = x + PG_ACTIV - sum(STRIP) / 2
        pc_drain = x + PC_SHIFT + PC_ACTIV - sum(STRIP) / 2

        box(top, "Metal1", joint - 0.08, ay + UNIT_W - 0.1, joint + 0.08, row_pc + 0.1)
        pg_gate_y = gate_contact(top, x + 0.34, x + 0.34 + PG_L, ay, -1)
        pc_gate_y = gate_contact(top, x + PC_SHIFT + 0.34, x + PC_SHIFT + 0.34 + PC_L,
                                 row_pc + UNIT_W, +1)
        via(top, pg_source, vdd_y, "Metal1", "Metal2")

        if kind == "D":
            # dummies: gate, drain and source on VDD through the taps
            box(top, "Metal1", x + STRIP[0], tap_low + 0.9, x + PG_ACTIV - STRIP[0], ay + 0.1)
            box(top, "Metal1", x + PC_SHIFT + STRIP[0], row_pc + UNIT_W - 0.1,
                x + PC_SHIFT + PC_ACTIV - STRIP[0], tap_high + 0.1)
            continue

        pg_gates.append((x + 0.34, x + 0.34 + PG_L, pg_gate_y))
        pc_gates.append((x + PC_SHIFT + 0.34, x + PC_SHIFT + 0.34 + PC_L, pc_gate_y))
        joints.append(joint)
        via(top, pc_drain, col_y, "Metal1", "Metal2")

    # gate lines and the load node on Metal1
    for gates in (pg_gates, pc_gates):
        y = gates[0][2]
        box(top, "Metal1", gates[0][0], y - 0.13, gates[-1][1], y + 0.13)
    load_y = ay + UNIT_W + ROW_GAP / 2
    box(top, "Metal1", joints[0] - 0.08, load_y - 0.13, joints[-1] + 0.08, load_y + 0.13)

    # Metal2 buses and the port runs to the left edge
    box(top, "Metal2", PORT_X - 0.4, vdd_y - BUS_W / 2, right_edge, vdd_y + BUS_W / 2)
    col_drop = right_edge + 2.2
    box(top, "Metal2", PORT_X - 0.4, col_y - BUS_W / 2, col_drop + 0.15, col_y + BUS_W / 2)
    pg_exit = (pg_gates[0][0] + 0.3, pg_gates[0][2])
    pc_exit = (pc_gates[0][0] + 0.3, pc_gates[0][2])
    for point in (pg_exit, pc_exit):
        via(top, *point, "Metal1", "Metal2")
        wire(top, "Metal2", [(PORT_X, point[1]), point], BUS_W)

    # well, thick oxide, implant and taps
    well = (ax - 1.2, tap_low - 0.7, right_edge + 1.2, tap_high + 1.7)
    box(top, "NWell", *well)
    box(top, "ThickGateOx", *well)
    box(top, "pSD", ax - 0.18, ay - 0.4, right_edge + 0.18, row_pc + UNIT_W + 0.4)
    ntap = pcell(layout, "ntap1", w=f"{right_edge - ax + 1.0:.2f}u", l="1u")
    place(top, ntap, ax - 0.5, tap_low)
    place(top, ntap, ax - 0.5, tap_high)
    # no-fill marker over the load units
    nofill(top, ax - 0.3, ay - 0.7, right_edge + 0.3, row_pc + UNIT_W + 0.7)

    # ------------------------------------------------------------------
    # Device rows
    # ------------------------------------------------------------------
    # device, W, L, fingers
    P_ROW = [
        ("xp1",  0.5, 2.0, 1),
        ("xph1", 1.0, 0.5, 1),
        ("xph2", 1.0, 0.5, 1),
        ("xpt",  1.0, 0.5, 1),
        ("xpd",  0.3, 4.0, 1),
        ("xpo",  4.0, 0.5, 1),
        ("xph",  0.3, 2.0, 1),
        ("xpc",  0.3, 2.0, 1),
        ("xpi",  0.3, 2.0, 1),
        ("xpdb", 1.25, 2.0, 1),
        ("xpda", 1.25, 2.0, 1),
    ]
    # device, W, L, fingers, source on VSS
    N_ROW = [
        ("xns",  1.0, 0.6, 1, False),
        ("xnk",  1.0, 1.0, 1, True),
        ("xn1",  0.3, 10.0, 1, True),
        ("xnh1", 2.0, 0.6, 1, False),
        ("xnh2", 2.0, 0.6, 1, True),
        ("xnt",  1.0, 0.6, 1, True),
        ("xnd",  0.3, 8.0, 1, True),
        ("xno",  2.0, 0.6, 1, True),
        ("xnh",  0.3, 2.0, 1, True),
        ("xnc",  0.3, 0.6, 1, True),
        ("xni",  0.3, 2.0, 1, True),
        ("xndb1", 10.0, 1.0, 4, False),
        ("xndb2", 10.0, 1.0, 4, False),
        ("xndb3", 10.0, 1.0, 4, False),
        ("xndb4", 10.0, 1.0, 4, False),
        ("xnda", 10.0, 1.0, 4, True),
    ]

    rail_high = tap_high + 0.5
    devices = {}
    x = right_edge + 6.0
    p_left = x - 1.0
    for name, width, length, fingers in P_ROW:
        pins = transistor(top, "pmosHV", width, length, fingers, x, p_edge, +1, rail=rail_high)
        devices[name] = pins
        x = pins["right"] + 0.07 + GAP
    p_right = x - GAP + 1.0

    # PMOS well, its taps on the same height as the load's upper tap
    p_well = (p_left - 0.7, p_edge - 0.9, p_right + 0.7, tap_high + 1.7)
    box(top, "NWell", *p_well)
    box(top, "ThickGateOx", *p_well)
    box(top, "pSD", p_left + 0.5, p_edge - 0.4, p_right - 0.5, p_edge + 4.4)
    place(top, pcell(layout, "ntap1", w=f"{p_right - p_left:.2f}u", l="1u"), p_left, tap_high)
    box(top, "Metal1", right_edge, tap_high + 0.1, p_left + 0.5, tap_high + 0.9)

    x = 3.6
    n_left = x - 1.0
    n_rail = RING_W / 2
    for name, width, length, fingers, grounded in N_ROW:
        pins = transistor(top, "nmosHV", width, length, fingers, x, N_EDGE, -1,
                          rail=n_rail if grounded else None)
        devices[name] = pins
        x = pins["right"] + 0.07 + GAP
    n_right = x - GAP + 1.0
    box(top, "ThickGateOx", n_left - 0.3, N_EDGE - 3.4, n_right + 0.3, N_EDGE + 0.8)

    # ------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------
    # device, drain, gate, source
    NETS = [
        ("xp1",  "n1",       "COL",      "VDD"),
        ("xph1", "HYS",      "n1",       "VDD"),
        ("xph2", "HYS",      "test_b",   "VDD"),
        ("xpt",  "test_b",   "TEST",     "VDD"),
        ("xpd",  "drive",    "n1",       "VDD"),
        ("xpo",  "OTS",      "drive",    "VDD"),
        ("xph",  "hold",     "delay",    "VDD"),
        ("xpc",  "delay",    "PG",       "VDD"),
        ("xpi",  "bias_low", "bias_ok",  "VDD"),
        ("xpdb", "bias_ok",  "PG",       "VDD"),
        ("xpda", "sense",    "PG",       "VDD"),
        ("xns",  "COL",      "hold",     "clamp"),
        ("xnk",  "clamp",    "clamp",    "VSS"),
        ("xn1",  "n1",       "COL",      "VSS"),
        ("xnh1", "HYS",      "n1",       "stack"),
        ("xnh2", "stack",    "test_b",   "VSS"),
        ("xnt",  "test_b",   "TEST",     "VSS"),
        ("xnd",  "drive",    "n1",       "VSS"),
        ("xno",  "OTS",      "drive",    "VSS"),
        ("xnh",  "hold",     "delay",    "VSS"),
        ("xnc",  "delay",    "bias_low", "VSS"),
        ("xni",  "bias_low", "bias_ok",  "VSS"),
        ("xndb1", "bias_ok", "sense",    "degen"),
        ("xndb2", "bias_ok", "sense",    "degen"),
        ("xndb3", "bias_ok", "sense",    "degen"),
        ("xndb4", "bias_ok", "sense",    "degen"),
        ("xnda", "sense",    "sense",    "VSS"),
    ]

    # (x, y) where each net's Metal2 drop starts
    drops = {net: [] for net in TRACK}
    for name, drain, gate, source in NETS:
        pins = devices[name]
        for net, key in ((drain, "drain"), (gate, "gate"), (source, "source")):
            if net in TRACK:
                drops[net].append(pins[key])

    # PG line and COL bus of the load
    pg_drop = (pg_gates[-1][0] + PG_L / 2, pg_gates[-1][2])
    via(top, *pg_drop, "Metal1", "Metal2")
    drops["PG"].append(pg_drop)
    drops["COL"].append((col_drop, col_y))

    # caps and resistor beside the rows
    cap_x = n_right + 1.0
    CAP_SMALL = 8.0               # um, 0.1 pF
    CAP_DELAY = 23.0              # um, 0.8 pF
    miller_y, bias_cap_y = 12.0, 1.0
    plate_x = cap_x + 4.5
    delay_island = cap_x + 15.5
    res_x = cap_x + 16.5
    res_y = 2.4
    delay_cap_x = res_x + 2.7
    ends = {"TEST": PORT_VIA, "HYS": PORT_VIA, "OTS": PORT_VIA}

    islands = {"OTS": (cap_x + 0.5, miller_y + CAP_SMALL / 2),
               "bias_ok": (cap_x + 1.5, bias_cap_y + CAP_SMALL / 2)}
    for net, point in islands.items():
        drops[net].append(point)
    drive_plate = (plate_x + 0.5, miller_y + 0.5)
    drops["drive"].append(drive_plate)
    drops["delay"].append((delay_island, track_y("delay")))
    degen_end = (res_x + 0.25, res_y - 0.28)
    via(top, *degen_end, "Metal1", "Metal2")
    drops["degen"].append(degen_end)

    # drops down or up to the tracks, then the tracks
    columns = []
    del drops["shield"], drops["guard"]
    for net, points in drops.items():
        y = track_y(net)
        for x, start in points:
            if abs(start - y) > 1e-6:
                box(top, "Metal2", x - 0.145, min(start, y), x + 0.145, max(start, y))
            via(top, x, y, "Metal1", "Metal2")
            columns.append((net, x, min(start, y), max(start, y)))
        xs = [x for x, _ in points] + ([ends[net]] if net in ends else [])
        box(top, "Metal1", min(xs) - 0.145, y - TRACK_W / 2, max(xs) + 0.145, y + TRACK_W / 2)

    # the shields, from the ring past the ends of the COL and PG tracks
    shield_end = max(x for x, _ in drops["COL"] + drops["PG"]) + 1.0
    for name in ("guard", "shield"):
        y = track_y(name)
        box(top, "Metal1", RING_W / 2, y - TRACK_W / 2, shield_end, y + TRACK_W / 2)

    # drops of different nets must keep their Metal2 spacing
    for net, x, low, high in columns:
        for other, other_x, other_low, other_high in columns:
            if net != other and abs(x - other_x) < 0.55 and low < other_high + 0.3 and other_low < high + 0.3:
                raise AssertionError(f"Metal2 drops of {net} and {other} collide near x = {x:.2f}")

    # ------------------------------------------------------------------
    # Caps, top plates up through TopMetal1
    # ------------------------------------------------------------------
    small = pcell(layout, "cmim", w=f"{CAP_SMALL}u", l=f"{CAP_SMALL}u")
    place(top, small, plate_x, miller_y)
    place(top, small, plate_x, bias_cap_y)
    place(top, pcell(layout, "cmim", w=f"{CAP_DELAY}u", l=f"{CAP_DELAY}u"), delay_cap_x, bias_cap_y)

    def island(x, y, lower, plate_left):
        stack(top, x, y, lower, "Metal5", pad=0.5)
        top_via(top, x, y)
        box(top, "TopMetal1", x, y - 0.82, plate_left + 1.0, y + 0.82)

    island(*islands["OTS"], "Metal2", plate_x)
    island(*islands["bias_ok"], "Metal2", plate_x)
    island(delay_island, track_y("delay"), "Metal1", delay_cap_x)
    stack(top, *drive_plate, "Metal2", "Metal5", pad=0.5)

    # bottom plates of the bias and delay caps onto the ring
    stack(top, plate_x + 1.0, RING_W / 2, "Metal1", "Metal5", pad=0.5)
    stack(top, delay_cap_x + 4.0, RING_W / 2, "Metal1", "Metal5", pad=0.5)

    # ------------------------------------------------------------------
    # Detect resistor
    # ------------------------------------------------------------------
    # The kit's model adds 0.73 um for each bend, so 42 bars of 19.29 um make
    # 840 um. The schematic carries the same l and b.
    resistor = pcell(layout, "rppd", w="0.5u", l="19.29u", b="41")
    place(top, resistor, res_x, res_y)
    ground = sorted(metal_boxes(resistor, "Metal1"), key=lambda shape: shape.left)[-1]
    box(top, "Metal1", res_x + ground.left, RING_W / 2, res_x + ground.right, res_y + ground.top)
    res_right = res_x + resistor.dbbox().right

    # ------------------------------------------------------------------
    # Substrate ring on VSS
    # ------------------------------------------------------------------
    ring_right = res_right + 1.2
    ring_top = tap_high + 1.7 + 2.0
    # 0.1 um more height keeps the side taps' contacts 0.18 um from the
    # contacts of the taps across (Cnt.b)
    ring(top, 0, 0, ring_right + RING_W, ring_top + RING_W + 0.1)

    # ------------------------------------------------------------------
    # Ports, Metal2 landings on the left edge
    # ------------------------------------------------------------------
    vss_y = 3.0
    via(top, RING_W / 2, vss_y, "Metal1", "Metal2")
    for net in ("TEST", "HYS", "OTS"):
        y = track_y(net)
        via(top, PORT_VIA, y, "Metal1", "Metal2")
        wire(top, "Metal2", [(PORT_X, y), (PORT_VIA, y)], BUS_W)
    ports = {"VSS": vss_y, "TEST": track_y("TEST"), "HYS": track_y("HYS"), "OTS": track_y("OTS"),
             "PG": pg_exit[1], "VDD": vdd_y, "COL": col_y, "PC": pc_exit[1]}
    half = LANDING / 2
    for name, y in ports.items():
        box(top, "Metal2", PORT_X - half, y - half, PORT_X + half, y + half)
        label(top, "Metal2", name, PORT_X, y)
    label(top, "Metal1", "VSS", RING_W / 2, ring_top / 2)
    return top
