# ---------------------------------------------------------------------------
# ct_mirror.py: drawn cascoded reference mirror
# ---------------------------------------------------------------------------

from common import box, gate_contact, label, nofill, pcell, place, ring, shield, stack, top_via, via, wire


def draw(layout):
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
    ring(top, ring_left, ring_low, ring_right, ring_high)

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

    # VDD plate over both caps on TopMetal2, tied on the bottom plates' joint
    # The plate is on VDD like the bottom plates, so it adds no capacitance
    # from PG or PC to VSS and leaves the load current's ripple as it was.
    shield(top, -1.1, CAP_Y - 1.1, pc_cap_x + CAP_PC + 1.1, CAP_Y + CAP_PG + 1.1,
           (CAP_PG + pc_cap_x) / 2, CAP_Y + 21.0)

    # no fill over the unit array
    nofill(top, well_left, well_low, well_right, well_high)

    # ports
    label(top, "Metal1", "VSS", ring_left + span / 2, ring_low + 0.5)
    label(top, "Metal2", "VDD", 1.0, vdd_y)
    label(top, "Metal2", "PG", 1.0, pg_y)
    label(top, "Metal2", "I1", 1.0, i1_y)
    label(top, "Metal2", "IB_CAS", 1.0, ib_y)
    label(top, "Metal2", "PC", pc_exit, pc_line_y)
    return top
