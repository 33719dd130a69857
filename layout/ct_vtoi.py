# ---------------------------------------------------------------------------
# ct_vtoi.py: drawn V-to-I converter, PC bias and start-up
# ---------------------------------------------------------------------------

from common import NOFILL_TOP, box, contact_row, label, nofill, pcell, place, ring, stack, top_via, via, wire

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

RING        = 1.0         # um, substrate ring width
LEFT        = 3.0         # um, left edge of the device rows
GAP         = 1.2         # um, active to active between devices in a row
TRACK_PITCH = 0.9         # um, Metal2 tracks; a 0.6 um port landing still keeps 0.3 um
TRACK_W     = 0.3
DROP_W      = 0.2         # um, Metal1 drops from the terminals to the tracks
SPINE_PITCH = 0.7
LANDING     = (0.8, 0.6)  # um, Metal2 port landing at the left edge

# start-up limiter, 18 PMOS of 0.3/10 um in a serpentine
CHAIN_COUNT = 18
CHAIN_ROW   = 6
CHAIN_PITCH = 11.7        # um, along a row
CHAIN_RISE  = 1.8         # um, row to row
CHAIN_L     = 10.0

# R_vi row, slots 0 and 29 hold the dummy bars
BAR_L       = 165.68
BAR_PITCH   = 2.9
SLOTS       = 30
HEAD        = 0.28        # um, body end to the centre of its contact row
RZ_L        = 180.0       # um, zero resistor, one straight bar
RC_L        = 107.14      # um, each leg of the bent drop resistors
RC_PITCH    = 2.6
MILLER_W    = 18.3        # um, Miller cap across; its plate contacts follow this width
MILLER_L    = 18.3        # um, along y

PORTS = {"VREF": 2, "SENSE": 2, "PG": 2, "PC": 2, "IREF": 2, "X": 2, "VSS": 2, "VDD": 3}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def device(top, kind, width, length, fingers, x, y):
    """One sg13_hv device with its gate contacted below the active.

    Returns the x of each source and drain strip, the strips' top and the
    gate landing's centre.
    """
    finger_w = width / fingers
    place(top, pcell(top.layout(), kind, w=f"{width}u", l=f"{length}u", ng=str(fingers)), x, y)
    pitch = length + 0.38
    strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]
    poly_left = x + 0.34
    poly_right = x + 0.34 + (fingers - 1) * pitch + length
    box(top, "GatPoly", poly_left, y - 0.67, poly_right, y - 0.18)
    contact_row(top, poly_left + 0.07, poly_right - 0.07, y - 0.52)
    box(top, "Metal1", poly_left, y - 0.65, poly_right, y - 0.39)
    return {"strips": strips, "top": y + finger_w, "gate": ((poly_left + poly_right) / 2, y - 0.52),
            "right": x + fingers * pitch + 0.3}


def draw(layout):
    top = layout.create_cell("ct_vtoi")
    pins = []            # net, x, y, direction, channel
    anchors = []         # net, channel, x: track points for the caps

    def up(net, x, y, channel):
        pins.append((net, x, y, +1, channel))

    def down(net, x, y, channel):
        pins.append((net, x, y, -1, channel))

    # -----------------------------------------------------------------------
    # Start-up limiter
    # -----------------------------------------------------------------------
    # Row 0 is the top row. The string starts at the well tap on the left
    # of the bottom row, turns at the row ends and leaves the top row as sm.
    # One Metal1 line at the middle of column 4 joins the gate lines and
    # takes them up to VSS.
    tap_x = LEFT
    chain_x = LEFT + 2.2
    rows = (CHAIN_COUNT + CHAIN_ROW - 1) // CHAIN_ROW
    assert rows % 2 == 1, "the string must end in a row run left to right"
    chain_low = RING + 5.0
    unit = pcell(layout, "pmosHV", w="0.3u", l=f"{CHAIN_L}u", ng="1")
    row_y = [chain_low + (rows - 1 - row) * CHAIN_RISE for row in range(rows)]
    ends, gated = [], {}
    for index in range(CHAIN_COUNT):
        run, step = divmod(index, CHAIN_ROW)
        row = rows - 1 - run
        column = step if run % 2 == 0 else CHAIN_ROW - 1 - step
        x, y = chain_x + column * CHAIN_PITCH, row_y[row]
        place(top, unit, x, y)
        box(top, "GatPoly", x + 0.34, y - 0.67, x + 0.34 + CHAIN_L, y - 0.18)
        contact_row(top, x + 0.67, x + CHAIN_L + 0.01, y - 0.52)
        left, right = x + 0.15, x + CHAIN_L + 0.53
        ends.append((left, right, y) if run % 2 == 0 else (right, left, y))
        gated.setdefault(row, []).append(column)
    for row, columns in gated.items():
        y = row_y[row]
        box(top, "Metal1", chain_x + min(columns) * CHAIN_PITCH + 0.6, y - 0.65,
            chain_x + max(columns) * CHAIN_PITCH + CHAIN_L + 0.08, y - 0.39)
    for (_, exit_x, exit_y), (enter_x, _, enter_y) in zip(ends, ends[1:]):
        box(top, "Metal1", min(exit_x, enter_x) - 0.08, min(exit_y, enter_y),
            max(exit_x, enter_x) + 0.08, max(exit_y, enter_y) + 0.3)
    chain_top = row_y[0] + 0.3
    chain_right = chain_x + (CHAIN_ROW - 1) * CHAIN_PITCH + CHAIN_L + 0.68

    # gates
    gate_x = chain_x + 4 * CHAIN_PITCH + 0.34 + CHAIN_L / 2
    up("VSS", gate_x, row_y[-1] - 0.52, 1)

    # well with its taps along the left side and the bottom, the string's
    # start on the tap
    tap_low = chain_low - 2.2
    place(top, pcell(layout, "ntap1", w="1u", l=f"{chain_top - tap_low:.2f}u"), tap_x, tap_low)
    place(top, pcell(layout, "ntap1", w=f"{chain_right - tap_x:.2f}u", l="1u"), tap_x, tap_low)
    enter_x, _, y = ends[0]
    box(top, "Metal1", tap_x + 0.5, y, enter_x + 0.08, y + 0.3)
    up("VDD", tap_x + 0.5, chain_top - 0.1, 1)
    up("sm", ends[-1][1], chain_top - 0.1, 1)
    box(top, "NWell", tap_x - 1.0, tap_low - 1.0, chain_right + 1.0, chain_top + 1.0)
    box(top, "ThickGateOx", tap_x - 1.0, tap_low - 1.0, chain_right + 1.0, chain_top + 1.0)

    # -----------------------------------------------------------------------
    # Rows, placed once the channels below them are known
    # -----------------------------------------------------------------------
    # name, kind, W, L, fingers, gate, strip nets from the left
    ROW_N = [
        ("tap",), ("xn1", "nmosHV", 2, 2, 1, "nd", ["o1", "VSS"]),
        ("xn2", "nmosHV", 2, 2, 1, "nd", ["nd", "VSS"]),
        ("xn3", "nmosHV", 2, 2, 1, "o1", ["gate", "VSS"]),
        ("xn4", "nmosHV", 2, 2, 1, "o1", ["gate", "VSS"]),
        ("xnb", "nmosHV", 2, 4, 1, "nb", ["nb", "VSS"]),
        ("xns", "nmosHV", 2, 4, 1, "nb", ["PC", "VSS"]),
        ("tap",),
        ("xf", "nmosHV", 10, 1, 4, "gate", ["X", "IREF", "X", "IREF", "X"]),
        ("tap",),
        ("xdx", "nmosHV", 0.5, 4, 1, "X", ["det", "VSS"]),
        ("xss", "nmosHV", 0.5, 10, 1, "det", ["PG", "su"]),
        ("xsd", "nmosHV", 1, 6, 1, "sm", ["sm", "VSS"]),
        ("xsm", "nmosHV", 1, 6, 1, "sm", ["su", "VSS"]),
        ("tap",),
        ("xcs", "nmosHV", 5, 10, 1, "su", ["VSS", "VSS"]),
    ]
    ROW_P = [
        ("well", "VDD"),
        ("xt1", "pmosHV", 2.5, 2, 1, "PG", ["VDD", "cs"]),
        ("xt2", "pmosHV", 2.5, 2, 1, "PG", ["cs", "VDD"]),
        ("xl1", "pmosHV", 2.5, 2, 1, "PG", ["VDD", "gate"]),
        ("xl2", "pmosHV", 2.5, 2, 1, "PG", ["gate", "VDD"]),
        ("xpc", "pmosHV", 2.5, 2, 1, "PG", ["VDD", "nb"]),
        ("xdp", "pmosHV", 2.5, 2, 1, "PG", ["det", "VDD"]),
        ("xdc", "pmosHV", 1, 1, 1, "PC", ["rc4", "PC"]),
        ("well", "VDD"),
        ("split",),
        ("well", "cs"),
        ("dummy", "pmosHV", 4, 2, 1, "cs", ["cs", "cs"]),
        ("xp1a", "pmosHV", 4, 2, 1, "VREF", ["cs", "o1"]),
        ("xp2a", "pmosHV", 4, 2, 1, "SENSE", ["nd", "cs"]),
        ("xp2b", "pmosHV", 4, 2, 1, "SENSE", ["cs", "nd"]),
        ("xp1b", "pmosHV", 4, 2, 1, "VREF", ["o1", "cs"]),
        ("dummy", "pmosHV", 4, 2, 1, "cs", ["cs", "cs"]),
        ("well", "cs"),
    ]

    def row_nets(items):
        below, above = set(), set()
        for item in items:
            if len(item) == 7:
                below.add(item[5])
                above.update(item[6])
            elif item[0] == "tap":
                above.add("VSS")
            elif item[0] == "well":
                above.add(item[1])
        return below, above

    n_gates, n_strips = row_nets(ROW_N)
    p_gates, p_strips = row_nets(ROW_P)
    field_nets = {"X", "VSS", "cz", "o1", "VDD", "rc4"}
    channel_nets = {
        1: ({"sm", "VDD", "VSS"}, n_gates),
        2: (n_strips, p_gates),
        3: (p_strips, field_nets),
    }

    def order(channel):
        low, high = channel_nets[channel]
        both = low & high
        return sorted(low - both) + sorted(both) + sorted(high - low)

    tracks = {}

    def open_channel(channel, floor):
        names = order(channel)
        for index, name in enumerate(names):
            tracks[(channel, name)] = floor + 0.6 + TRACK_PITCH / 2 + index * TRACK_PITCH
        return floor + 0.6 + len(names) * TRACK_PITCH + 0.6

    # NMOS row
    ceiling = open_channel(1, chain_top + 0.5)
    row_n_y = ceiling + 0.7
    x = LEFT
    for item in ROW_N:
        if item[0] == "tap":
            place(top, pcell(layout, "ptap1", w="1u", l="2u"), x, row_n_y)
            up("VSS", x + 0.5, row_n_y + 1.9, 2)
            x += 1.0 + GAP
            continue
        _, kind, width, length, fingers, gate, nets = item
        pins_of = device(top, kind, width, length, fingers, x, row_n_y)
        down(gate, *pins_of["gate"], 1)
        for strip_x, net in zip(pins_of["strips"], nets):
            up(net, strip_x, pins_of["top"] - 0.1, 2)
        x = pins_of["right"] + GAP
    row_n_right = x - GAP
    box(top, "ThickGateOx", LEFT - 0.5, row_n_y - 1.0, row_n_right + 0.5, row_n_y + 3.2)

    # PMOS row, the VDD well then the input pair's own well
    ceiling = open_channel(2, row_n_y + 3.0)
    row_p_y = ceiling + 1.2
    x = LEFT
    wells = []
    well_start = None
    for item in ROW_P:
        if item[0] == "split":
            x += 3.0
            continue
        if item[0] == "well":
            place(top, pcell(layout, "ntap1", w="1u", l="2.5u"), x, row_p_y)
            up(item[1], x + 0.5, row_p_y + 2.4, 3)
            if well_start is None:
                well_start = x
            else:
                wells.append((well_start, x + 1.0))
                well_start = None
            x += 1.0 + GAP
            continue
        _, kind, width, length, fingers, gate, nets = item
        pins_of = device(top, kind, width, length, fingers, x, row_p_y)
        down(gate, *pins_of["gate"], 2)
        for strip_x, net in zip(pins_of["strips"], nets):
            up(net, strip_x, pins_of["top"] - 0.1, 3)
        x = pins_of["right"] + GAP
    row_p_right = x - GAP
    for left, right in wells:
        box(top, "NWell", left - 1.0, row_p_y - 1.0, right + 1.0, row_p_y + 5.0)
        box(top, "ThickGateOx", left - 1.0, row_p_y - 1.0, right + 1.0, row_p_y + 5.0)
    pair_left, pair_right = wells[1][0] - 1.0, wells[1][1] + 1.0

    # -----------------------------------------------------------------------
    # Resistor field
    # -----------------------------------------------------------------------
    ceiling = open_channel(3, row_p_y + 4.2)
    field_y = ceiling + 0.7
    bar = pcell(layout, "rppd", w="2u", l=f"{BAR_L}u", b="0")
    centres = [LEFT + slot * BAR_PITCH + 1.0 for slot in range(SLOTS)]
    for slot in range(SLOTS):
        place(top, bar, centres[slot] - 1.0, field_y)
    low, high = field_y - HEAD, field_y + BAR_L + HEAD

    # R_vi from X at the foot of slot 1 to VSS at the foot of slot 28
    for slot in range(1, SLOTS - 2):
        y = high if slot % 2 == 1 else low
        wire(top, "Metal1", [(centres[slot], y), (centres[slot + 1], y)], 0.3)
    down("X", centres[1], low, 3)
    down("VSS", centres[SLOTS - 2], low, 3)

    # dummy bars, both heads on VSS
    ring_top = field_y + RZ_L + 2.5
    for slot in (0, SLOTS - 1):
        down("VSS", centres[slot], low, 3)
        wire(top, "Metal1", [(centres[slot], high), (centres[slot], ring_top - 0.5)], 0.3)
    field_right = centres[-1] + 1.0
    field_area = (LEFT - 0.5, field_y - 1.0, field_right + 0.5, field_y + BAR_L + 1.0)

    # zero resistor, o1 at its foot, cz back down beside it
    rz_x = field_right + 1.4
    place(top, pcell(layout, "rppd", w="0.5u", l=f"{RZ_L}u", b="0"), rz_x, field_y)
    down("o1", rz_x + 0.25, low, 3)
    cz_x = rz_x + 1.5
    wire(top, "Metal1", [(rz_x + 0.25, field_y + RZ_L + HEAD), (cz_x, field_y + RZ_L + HEAD),
                         (cz_x, low)], 0.3)
    down("cz", cz_x, low, 3)

    # drop resistors, bent once, in an n-well on VDD
    rc_x = cz_x + 3.0
    rc = pcell(layout, "rppd", w="0.5u", l=f"{RC_L}u", b="1")
    heads = []
    for index in range(4):
        x = rc_x + index * RC_PITCH
        place(top, rc, x, field_y)
        heads.append((x + 0.25, x + 0.93))
    for (_, right), (left, _) in zip(heads, heads[1:]):
        wire(top, "Metal1", [(right, low), (left, low)], 0.3)
    down("VDD", heads[0][0], low, 3)
    down("rc4", heads[-1][1], low, 3)
    rc_tap_x = rc_x + 3 * RC_PITCH + 1.18 + 1.0
    place(top, pcell(layout, "ntap1", w="1u", l="2u"), rc_tap_x, field_y)
    down("VDD", rc_tap_x + 0.5, field_y + 0.1, 3)
    box(top, "NWell", rc_x - 1.2, field_y - 1.2, rc_tap_x + 2.0, field_y + RC_L + 1.5)
    right_edge = rc_tap_x + 2.0

    # -----------------------------------------------------------------------
    # Spines, caps and tracks
    # -----------------------------------------------------------------------
    channels_of = {}
    for net, _, _, _, channel in pins:
        channels_of.setdefault(net, set()).add(channel)
    spine_nets = sorted(net for net, found in channels_of.items() if len(found) > 1 and net != "VSS")
    spine_left = max(row_n_right, row_p_right, chain_right) + 1.5
    spines = {net: spine_left + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    spine_right = spine_left + len(spine_nets) * SPINE_PITCH

    # start-up cap beside the first channel: det on the top plate, VDD on
    # the bottom plate
    det_via = spine_right + 1.0
    det_cap_x = det_via + 2.0 + 0.6
    det_y, vdd_y = tracks[(1, "det")], tracks[(1, "VDD")]
    det_cap_y = min(det_y, vdd_y) - 2.0
    assert max(det_y, vdd_y) < det_cap_y + 8.2 - 1.0, "start-up cap misses its tracks"
    place(top, pcell(layout, "cmim", w="8.2u", l="8.2u"), det_cap_x, det_cap_y)
    stack(top, det_via, det_y, "Metal2", "Metal5")
    top_via(top, det_via, det_y)
    box(top, "TopMetal1", det_via, det_y - 0.82, det_cap_x + 1.0, det_y + 0.82)
    stack(top, det_cap_x + 4.1, vdd_y, "Metal2", "Metal5")
    anchors += [("det", 1, det_via), ("VDD", 1, det_cap_x + 4.1)]

    # Miller cap above it, beside the third channel: gate on the top plate,
    # cz on the bottom plate
    miller_x = spine_right + 1.6
    gate_y, cz_y = tracks[(3, "gate")], tracks[(3, "cz")]
    miller_y = min(gate_y, cz_y) - 9.0
    assert max(gate_y, cz_y) < miller_y + MILLER_L - 1.3, "Miller cap misses its tracks"
    assert miller_y - 0.6 > det_cap_y + 8.2 + 0.6 + 3.0, "the caps overlap"
    place(top, pcell(layout, "cmim", w=f"{MILLER_W}u", l=f"{MILLER_L}u"), miller_x, miller_y)
    gate_via = miller_x + MILLER_W + 0.6 + 2.0
    stack(top, miller_x + MILLER_W / 2, cz_y, "Metal2", "Metal5")
    stack(top, gate_via, gate_y, "Metal2", "Metal5")
    top_via(top, gate_via, gate_y)
    box(top, "TopMetal1", miller_x + MILLER_W - 1.3, gate_y - 0.82, gate_via, gate_y + 0.82)
    anchors += [("cz", 3, miller_x + MILLER_W / 2), ("gate", 3, gate_via)]
    right_edge = max(right_edge, gate_via + 1.5)

    # substrate ring
    ring_left, ring_low = LEFT - 3.0, 0.0
    ring_right = right_edge + 1.0
    ring(top, ring_left, ring_low, ring_right, ring_top)
    label(top, "Metal1", "VSS", ring_left + 0.5, ring_low + 5.0)

    # drops from the terminals to their tracks
    drops = []
    for net, x, y, direction, channel in pins:
        track = tracks[(channel, net)]
        wire(top, "Metal1", [(x, y), (x, track)], DROP_W)
        via(top, x, track, "Metal1", "Metal2")
        drops.append((net, x, min(y, track), max(y, track)))
    for net, x in spines.items():
        ys = [track for (channel, name), track in tracks.items() if name == net]
        wire(top, "Metal1", [(x, min(ys)), (x, max(ys))], DROP_W)
        for y in ys:
            via(top, x, y, "Metal1", "Metal2")
        drops.append((net, x, min(ys), max(ys)))
    for net, x, low_y, high_y in drops:
        for other, other_x, other_low, other_high in drops:
            if net != other and low_y < other_high + 0.3 and other_low < high_y + 0.3:
                assert abs(x - other_x) >= 0.5, f"drops of {net} and {other} collide at x {x:.2f}"

    # Metal2 tracks, port landings at the left edge
    for (channel, net), y in tracks.items():
        xs = [x for name, x, _, _, found in pins if name == net and found == channel]
        xs += [x for name, found, x in anchors if name == net and found == channel]
        if net in spines:
            xs.append(spines[net])
        if net == "VSS":
            via(top, ring_left + 0.5, y, "Metal1", "Metal2")
            xs.append(ring_left + 0.5)
        if PORTS.get(net) == channel:
            xs.append(ring_left + LANDING[0] / 2)
            box(top, "Metal2", ring_left, y - LANDING[1] / 2, ring_left + LANDING[0], y + LANDING[1] / 2)
            label(top, "Metal2", net, ring_left + LANDING[0] / 2, y)
        wire(top, "Metal2", [(min(xs), y), (max(xs), y)], TRACK_W)

    nofill(top, pair_left, row_p_y - 1.0, pair_right, row_p_y + 5.0)
    nofill(top, *field_area, NOFILL_TOP)
    return top
