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
    bar_low, bar_high = sorted((at(-0.22), at(-0.48)))
    box(top, "Metal1", gate_x - 0.145, bar_low, centres[-1] + 0.2, bar_high)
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
        "gate_bar": (gate_x - 0.145, centres[-1] + 0.2, bar_low, bar_high),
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
        "y": 0, "PG": 1, "HYS": 2, "hold": 3, "TEST": 4, "guard": 5, "COL": 6, "shield": 7,
        "test_b": 8, "OTS": 9, "drive": 10, "n1": 11, "bias_ok": 12, "delay": 13, "not_ready": 14,
        "sense": 15, "sref": 16, "tap": 17, "sup_low": 18, "sup_ok": 19, "VDD": 20, "VSS": 21,
        "x": 22, "clamp": 23, "stack": 24, "sbias": 25, "tail": 26, "VREF": 27, "degen": 28,
    }
    # qbias lies right of the last x drop, so the two share a track
    TRACK["qbias"] = TRACK["x"]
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
    # device, W, L, fingers, source rail (VDD, or None for a drop to a track)
    P_ROW = [
        ("xp1a", 0.8, 2.0, 1, "VDD"),
        ("xp1b", 0.8, 2.0, 1, None),
        ("xpf",  1.5, 10.0, 1, None),
        ("xph1", 1.0, 0.5, 1, "VDD"),
        ("xph2", 1.0, 0.5, 1, "VDD"),
        ("xpt",  1.0, 0.5, 1, "VDD"),
        ("xpd",  0.3, 4.0, 1, "VDD"),
        ("xpo",  4.0, 0.5, 1, "VDD"),
        ("xph",  0.3, 2.0, 1, "VDD"),
        ("xpc",  0.3, 2.0, 1, "VDD"),
        ("xpr1", 0.3, 2.0, 1, "VDD"),
        ("xpr2", 0.3, 2.0, 1, "VDD"),
        ("xpdb", 1.25, 2.0, 1, "VDD"),
        ("xpda", 1.25, 2.0, 1, "VDD"),
        ("xlr",  2.0, 2.0, 1, "VDD"),
        ("xlh",  1.0, 4.0, 1, "VDD"),
        ("xpo2", 0.3, 4.0, 1, "VDD"),
        ("xlk",  1.5, 2.0, 1, "VDD"),
        ("xls",  0.5, 2.0, 1, None),
        ("xsa1", 0.3, 10.0, 1, "VDD"),
        ("xsa2", 0.3, 10.0, 1, None),
        ("xsa3", 0.3, 10.0, 1, None),
        ("xsa4", 0.3, 10.0, 1, None),
        ("xpq",  0.3, 4.0, 1, "VDD"),
    ]
    # device, kind, W, L, fingers, source rail (VSS ring, the lower stack's own tap, or None)
    N_ROW = [
        ("xns",  "nmosHV", 1.0, 0.6, 1, None),
        ("xnk",  "nmosHV", 1.0, 1.0, 1, "VSS"),
        ("xn1a", "nmosHV", 0.3, 5.0, 1, "VSS"),
        ("xn1b", "nmosHV", 0.3, 5.0, 1, None),
        ("xnf",  "nmosHV", 1.5, 10.0, 1, None),
        ("xnh1", "nmosHV", 2.0, 0.6, 1, None),
        ("xnh2", "nmosHV", 2.0, 0.6, 1, "VSS"),
        ("xnt",  "nmosHV", 1.0, 0.6, 1, "VSS"),
        ("xnd",  "nmosHV", 0.3, 8.0, 1, "VSS"),
        ("xno",  "nmosHV", 2.0, 0.6, 1, "VSS"),
        ("xnh",  "nmosHV", 0.3, 2.0, 1, "VSS"),
        ("xnc",  "nmosHV", 0.3, 0.6, 1, "VSS"),
        ("xnr2", "nmosHV", 0.3, 2.0, 1, "VSS"),
        ("xnr1", "nmosHV", 0.3, 2.0, 1, None),
        ("xndb1", "nmosHV", 10.0, 1.0, 4, None),
        ("xndb2", "nmosHV", 10.0, 1.0, 4, None),
        ("xndb3", "nmosHV", 10.0, 1.0, 4, None),
        ("xndb4", "nmosHV", 10.0, 1.0, 4, None),
        ("xnda", "nmosHV", 10.0, 1.0, 4, "VSS"),
        ("xnp",  "nmosHV", 2.0, 0.6, 1, "VSS"),
        ("xsd",  "nmosHV", 2.0, 2.0, 1, "VSS"),
        ("xst",  "nmosHV", 0.5, 2.0, 1, "VSS"),
        ("xsr",  "nmosHV", 2.0, 2.0, 1, None),
        ("xsh",  "nmosHV", 2.0, 2.0, 1, None),
        ("xno2", "nmosHV", 0.3, 2.0, 1, "VSS"),
        ("xnq",  "nmosHV", 0.5, 2.0, 1, "VSS"),
        ("xtq",  "nmosHV", 1.0, 2.0, 1, "VSS"),
        ("xoq",  "nmosHV", 0.5, 2.0, 1, "VSS"),
        ("xsb1", "pmosHV", 0.3, 10.0, 1, "tap"),
        ("xsb2", "pmosHV", 0.3, 10.0, 1, None),
        ("xsb3", "pmosHV", 0.3, 10.0, 1, None),
        ("xsb4", "pmosHV", 0.3, 10.0, 1, None),
    ]

    rail_high = tap_high + 0.5
    devices = {}
    x = right_edge + 6.0
    p_left = x - 1.0
    for name, width, length, fingers, rail in P_ROW:
        pins = transistor(top, "pmosHV", width, length, fingers, x, p_edge, +1,
                          rail=rail_high if rail else None)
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

    # NMOS row, with the lower detector stack in a well of its own on tap
    # A few NMOS get extra space before them, so that their Metal2 drops clear
    # those of the PMOS row where both cross the same tracks.
    NUDGE = {"xnh2": 1.75, "xndb1": 0.75, "xndb2": 0.75, "xndb3": 1.75, "xnda": 3.5}
    # The stack's well sits WELL_GAP from the NMOS actives, and its tap below
    # the devices doubles as the source rail of xsb1.
    WELL_GAP = 3.0
    TAP_Y = 2.4
    x = 3.6
    n_left = x - 1.0
    stack_left = None
    for name, kind, width, length, fingers, rail in N_ROW:
        if kind == "pmosHV" and stack_left is None:
            x += WELL_GAP
            stack_left = x - 1.0
        x += NUDGE.get(name, 0.0)
        rail_y = {"VSS": RING_W / 2, "tap": TAP_Y + 0.5, None: None}[rail]
        pins = transistor(top, kind, width, length, fingers, x, N_EDGE, -1, rail=rail_y)
        devices[name] = pins
        x = pins["right"] + 0.07 + GAP
    n_right = x - GAP + 1.0
    stack_right = n_right
    n_right += WELL_GAP - 1.0
    box(top, "ThickGateOx", n_left - 0.3, N_EDGE - 3.4, n_right + 0.3, N_EDGE + 0.8)
    stack_well = (stack_left - 0.62, TAP_Y - 0.62, stack_right + 0.62, N_EDGE + 0.62)
    box(top, "NWell", *stack_well)
    place(top, pcell(layout, "ntap1", w=f"{stack_right - stack_left:.2f}u", l="1u"),
          stack_left, TAP_Y)

    # chains: each drain strapped to the next source, and shared gate bars
    CHAINS = [("xsa1", "xsa2", "xsa3", "xsa4"), ("xsb1", "xsb2", "xsb3", "xsb4"),
              ("xlk", "xls"), ("xnr2", "xnr1")]
    GATE_BARS = [("xsa1", "xsa2", "xsa3", "xsa4"), ("xsb1", "xsb2", "xsb3", "xsb4"),
                 ("xp1a", "xp1b"), ("xn1a", "xn1b")]
    for chain in CHAINS:
        for first, second in zip(chain, chain[1:]):
            (x1, y1), (x2, y2) = devices[first]["drain"], devices[second]["source"]
            y = min((y1, y2), key=lambda middle: abs(middle - (p_edge if y1 > N_EDGE else N_EDGE)))
            box(top, "Metal1", x1 - 0.145, y - 0.145, x2 + 0.145, y + 0.145)
    for chain in GATE_BARS:
        for first, second in zip(chain, chain[1:]):
            _, right, low, high = devices[first]["gate_bar"]
            left = devices[second]["gate_bar"][0]
            box(top, "Metal1", right - 0.1, low, left + 0.1, high)

    # ------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------
    # device, drain, gate, source
    NETS = [
        ("xp1a", "y",        "COL",      "VDD"),
        ("xp1b", "n1",       "COL",      "y"),
        ("xpf",  "VSS",      "n1",       "y"),
        ("xph1", "HYS",      "n1",       "VDD"),
        ("xph2", "HYS",      "test_b",   "VDD"),
        ("xpt",  "test_b",   "TEST",     "VDD"),
        ("xpd",  "drive",    "n1",       "VDD"),
        ("xpo",  "OTS",      "drive",    "VDD"),
        ("xph",  "hold",     "delay",    "VDD"),
        ("xpc",  "delay",    "PG",       "VDD"),
        ("xpr1", "not_ready", "bias_ok", "VDD"),
        ("xpr2", "not_ready", "sup_ok",  "VDD"),
        ("xpdb", "bias_ok",  "PG",       "VDD"),
        ("xpda", "sense",    "PG",       "VDD"),
        ("xlr",  "sref",     "sref",     "VDD"),
        ("xlh",  "sup_low",  "sref",     "VDD"),
        ("xpo2", "sup_ok",   "sup_low",  "VDD"),
        ("xlk",  "keep",     "sref",     "VDD"),
        ("xls",  "sup_low",  "sup_ok",   "keep"),
        ("xsa1", "sa1",      "tap",      "VDD"),
        ("xsa2", "sa2",      "tap",      "sa1"),
        ("xsa3", "sa3",      "tap",      "sa2"),
        ("xsa4", "tap",      "tap",      "sa3"),
        ("xpq",  "qbias",    "PG",       "VDD"),
        ("xns",  "COL",      "hold",     "clamp"),
        ("xnk",  "clamp",    "clamp",    "VSS"),
        ("xn1a", "x",        "COL",      "VSS"),
        ("xn1b", "n1",       "COL",      "x"),
        ("xnf",  "VDD",      "n1",       "x"),
        ("xnh1", "HYS",      "n1",       "stack"),
        ("xnh2", "stack",    "test_b",   "VSS"),
        ("xnt",  "test_b",   "TEST",     "VSS"),
        ("xnd",  "drive",    "n1",       "VSS"),
        ("xno",  "OTS",      "drive",    "VSS"),
        ("xnp",  "drive",    "hold",     "VSS"),
        ("xnh",  "hold",     "delay",    "VSS"),
        ("xnc",  "delay",    "not_ready", "VSS"),
        ("xnr2", "ready",    "sup_ok",   "VSS"),
        ("xnr1", "not_ready", "bias_ok", "ready"),
        ("xndb1", "bias_ok", "sense",    "degen"),
        ("xndb2", "bias_ok", "sense",    "degen"),
        ("xndb3", "bias_ok", "sense",    "degen"),
        ("xndb4", "bias_ok", "sense",    "degen"),
        ("xnda", "sense",    "sense",    "VSS"),
        ("xsd",  "sbias",    "sbias",    "VSS"),
        ("xst",  "tail",     "sbias",    "VSS"),
        ("xsr",  "sref",     "VREF",     "tail"),
        ("xsh",  "sup_low",  "tap",      "tail"),
        ("xno2", "sup_ok",   "sbias",    "VSS"),
        ("xnq",  "qbias",    "qbias",    "VSS"),
        ("xtq",  "tail",     "qbias",    "VSS"),
        ("xoq",  "sup_ok",   "qbias",    "VSS"),
        ("xsb1", "sb1",      "VSS",      "tap"),
        ("xsb2", "sb2",      "VSS",      "sb1"),
        ("xsb3", "sb3",      "VSS",      "sb2"),
        ("xsb4", "sbias",    "VSS",      "sb3"),
    ]
    # pins that reach their net through a chain or a shared gate bar, or
    # through the rail
    JOINED = {("xsa1", "gate"), ("xsa2", "gate"), ("xsa3", "gate"), ("xsb2", "gate"),
              ("xsb3", "gate"), ("xsb4", "gate"), ("xp1b", "gate"), ("xn1b", "gate")}

    # (x, y) where each net's Metal2 drop starts
    drops = {net: [] for net in TRACK}
    rails = {name for name, *_, rail in P_ROW if rail} | {name for name, *_, rail in N_ROW if rail}
    for name, drain, gate, source in NETS:
        pins = devices[name]
        for net, key in ((drain, "drain"), (gate, "gate"), (source, "source")):
            if net in TRACK and (name, key) not in JOINED and not (key == "source" and name in rails):
                drops[net].append(pins[key])

    # pins joined through a chain or a gate bar keep a lone Metal2 pad, which
    # is lengthened to the Metal2 area rule
    padded = {name for name, *_, rail in P_ROW + N_ROW if not rail}
    for name, *_ in NETS:
        keys = ["gate", "drain"] + (["source"] if name in padded else [])
        for key in keys:
            x, y = devices[name][key]
            if not any(abs(x - px) < 1e-6 and abs(y - py) < 1e-6 for points in drops.values()
                       for px, py in points):
                box(top, "Metal2", x - 0.145, y - 0.3, x + 0.145, y + 0.3)

    # VDD into the channel for xnf, and tap from the lower stack's source
    for name, net in (("xp1a", "VDD"), ("xsb1", "tap")):
        point = devices[name]["source"]
        via(top, *point, "Metal1", "Metal2")
        drops[net].append(point)

    # PG line and COL bus of the load
    pg_drop = (pg_gates[-1][0] + PG_L / 2, pg_gates[-1][2])
    via(top, *pg_drop, "Metal1", "Metal2")
    drops["PG"].append(pg_drop)
    drops["COL"].append((col_drop, col_y))

    # caps and resistor beside the rows
    cap_x = max(n_right, p_right) + 1.0
    CAP_SMALL = 8.0               # um, 0.1 pF
    CAP_LOW   = 4.0               # um, 25 fF on sup_low
    CAP_OK    = 5.0               # um, 39 fF on sup_ok
    CAP_DELAY = 23.0              # um, 0.8 pF
    miller_y, bias_cap_y = 12.0, 1.0
    plate_x = cap_x + 4.5
    delay_island = cap_x + 15.5
    res_x = cap_x + 16.5
    res_y = 2.4
    delay_cap_x = res_x + 2.7
    detect_cap_y = miller_y + CAP_SMALL + 2.5
    low_cap_x = cap_x + 13.5
    ends = {"TEST": PORT_VIA, "HYS": PORT_VIA, "OTS": PORT_VIA, "VREF": PORT_VIA,
            "VSS": RING_W / 2}

    # islands sit 1.64 um of TopMetal1 space away from the next plate
    islands = {"OTS": (cap_x + 0.5, miller_y + CAP_SMALL / 2),
               "bias_ok": (cap_x + 1.5, bias_cap_y + CAP_SMALL / 2),
               "sup_ok": (cap_x + 2.5, detect_cap_y + CAP_OK / 2),
               "sup_low": (cap_x + 12.0, detect_cap_y + CAP_OK / 2)}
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
        landed = []
        for x, start in sorted(points):
            if abs(start - y) > 1e-6:
                box(top, "Metal2", x - 0.145, min(start, y), x + 0.145, max(start, y))
            # two drops of one net closer than a via pitch share the via, and
            # the notch between them is filled
            near = [(other_x, other_start) for other_x, other_start in landed if x - other_x < 0.55]
            if near:
                other_x, other_start = near[-1]
                low = max(min(start, y), min(other_start, y))
                high = min(max(start, y), max(other_start, y))
                box(top, "Metal2", other_x - 0.145, min(low, y - 0.145), x + 0.145, max(high, y + 0.145))
            else:
                via(top, x, y, "Metal1", "Metal2")
            landed.append((x, start))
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
    place(top, pcell(layout, "cmim", w=f"{CAP_OK}u", l=f"{CAP_OK}u"), plate_x, detect_cap_y)
    place(top, pcell(layout, "cmim", w=f"{CAP_LOW}u", l=f"{CAP_LOW}u"), low_cap_x, detect_cap_y)

    def island(x, y, lower, plate_left):
        stack(top, x, y, lower, "Metal5", pad=0.5)
        top_via(top, x, y)
        box(top, "TopMetal1", x, y - 0.82, plate_left + 1.0, y + 0.82)

    island(*islands["OTS"], "Metal2", plate_x)
    island(*islands["bias_ok"], "Metal2", plate_x)
    island(*islands["sup_ok"], "Metal2", plate_x)
    island(*islands["sup_low"], "Metal2", low_cap_x)
    island(delay_island, track_y("delay"), "Metal1", delay_cap_x)
    stack(top, *drive_plate, "Metal2", "Metal5", pad=0.5)

    # bottom plates of the bias and delay caps onto the ring
    stack(top, plate_x + 1.0, RING_W / 2, "Metal1", "Metal5", pad=0.5)
    stack(top, delay_cap_x + 4.0, RING_W / 2, "Metal1", "Metal5", pad=0.5)

    # bottom plates of the detector caps: sup_ok's up to the ring, sup_low's
    # to the VDD tap line, carried over from the PMOS row on Metal1
    ring_top = tap_high + 1.7 + 2.0
    plate_top = detect_cap_y + CAP_OK + 0.3
    ok_plate_x = plate_x + CAP_OK / 2
    box(top, "Metal5", ok_plate_x - 0.5, plate_top - 1.0, ok_plate_x + 0.5, ring_top + 0.75)
    stack(top, ok_plate_x, ring_top + 0.5, "Metal1", "Metal5", pad=0.5)
    low_plate_x = low_cap_x + CAP_LOW / 2
    box(top, "Metal5", low_plate_x - 0.5, plate_top - 2.0, low_plate_x + 0.5, tap_high + 0.75)
    stack(top, low_plate_x, tap_high + 0.5, "Metal1", "Metal5", pad=0.5)
    box(top, "Metal1", p_right - 1.0, tap_high + 0.1, low_plate_x + 0.25, tap_high + 0.9)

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
    # 0.1 um more height keeps the side taps' contacts 0.18 um from the
    # contacts of the taps across (Cnt.b)
    ring(top, 0, 0, ring_right + RING_W, ring_top + RING_W + 0.1)

    # ------------------------------------------------------------------
    # Ports, Metal2 landings on the left edge
    # ------------------------------------------------------------------
    vss_y = 3.0
    via(top, RING_W / 2, vss_y, "Metal1", "Metal2")
    for net in ("TEST", "HYS", "OTS", "VREF"):
        y = track_y(net)
        via(top, PORT_VIA, y, "Metal1", "Metal2")
        wire(top, "Metal2", [(PORT_X, y), (PORT_VIA, y)], BUS_W)
    ports = {"VSS": vss_y, "VREF": track_y("VREF"), "TEST": track_y("TEST"), "HYS": track_y("HYS"),
             "OTS": track_y("OTS"),
             "PG": pg_exit[1], "VDD": vdd_y, "COL": col_y, "PC": pc_exit[1]}
    half = LANDING / 2
    for name, y in ports.items():
        box(top, "Metal2", PORT_X - half, y - half, PORT_X + half, y + half)
        label(top, "Metal2", name, PORT_X, y)
    label(top, "Metal1", "VSS", RING_W / 2, ring_top / 2)
    return top
