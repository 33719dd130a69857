# ---------------------------------------------------------------------------
# ct_sense.py: drawn sense block
# ---------------------------------------------------------------------------

from common import (NOFILL_TOP, box, contact_row, gate_contact, label, nofill, pcell, place, primitive,
                    ring, shield, stack, top_via, via, wire)


def draw(layout):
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
    CAP_W      = 21.3             # um, 0.15 pF over the four cascodes
    CAP_L      = 4.7              # um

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
    ring(top, ring_left, ring_low, ring_right, ring_high + 1.0)

    # diode source up to the ring
    diode_source = diode_left + diode_activ - 0.15
    box(top, "Metal1", diode_source - 0.08, diode_low - 0.1, diode_source + 0.08, ring_high + 0.5)

    # emitter band out over the ring to a Metal3 landing
    # The emitters are a VSS piece of their own, joined to the string's
    # grounded end only at the macro's star point, so ring current cannot
    # move them against VB. The band passes over the ring on Metal2 and
    # must never be tied to it here.
    emitter_x = ring_left + 0.5
    box(top, "Metal2", emitter_x - 0.4, -EMITTER_H / 2, ring_right - 0.5, EMITTER_H / 2)
    via(top, emitter_x, 0, "Metal2", "Metal3", rows=2)

    # ------------------------------------------------------------------
    # Gate hold cap over the cascodes, bottom plate on the emitters
    # ------------------------------------------------------------------
    # The cap covers the four cascodes alike and none of the sense devices,
    # so every npn13G2 sees the same layers above it.
    cap = pcell(layout, "cmim", w=f"{CAP_W}u", l=f"{CAP_L}u")
    exit_x = (centres[2] + centres[3]) / 2
    cap_low = CASCODE_Y + 0.3
    place(top, cap, (first + last - CAP_W) / 2, cap_low)
    stack(top, exit_x, 0, "Metal2", "Metal5")
    box(top, "Metal5", exit_x - 0.5, 0, exit_x + 0.5, cap_low)

    # top plate up past the bottom plate, then down to the gate line
    exit_y = cap_low + CAP_L + 1.5
    top_via(top, exit_x, exit_y)
    box(top, "TopMetal1", exit_x - 0.82, cap_low + CAP_L - 1.0, exit_x + 0.82, exit_y)
    stack(top, exit_x, exit_y, "Metal2", "Metal5")
    wire(top, "Metal2", [(exit_x, exit_y), (exit_x, gate_y)], 0.3)
    via(top, exit_x, gate_y, "Metal1", "Metal2")

    # VSS plate over the cap on TopMetal2, tied on the bottom plate's lead
    # below the cap, on the emitters like the bottom plate
    shield(top, -1.1, 0.5, CAP_W + 1.1, exit_y + 1.4, exit_x, 1.5)

    # no fill over the devices and their cascodes
    nofill(top, first - NPN_HALF, NPN_LOW, last + NPN_HALF, diode_low + DIODE_W + 0.5, NOFILL_TOP)

    # ports, VSS twice: emitters and ring
    label(top, "Metal1", "VB", first, BASE_Y)
    label(top, "Metal2", "COL", first, col_y)
    label(top, "Metal1", "IB_CAS", first + PITCH / 2, gate_y)
    label(top, "Metal3", "VSS", emitter_x, 0)
    label(top, "Metal1", "VSS", (ring_left + ring_right) / 2, ring_low + 0.5)
    return top
