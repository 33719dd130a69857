# ---------------------------------------------------------------------------
# ct_string.py: drawn R1/R2 string with its switches
# ---------------------------------------------------------------------------

from common import NOFILL_TOP, box, label, mos, nofill, pcell, place, shield, via, wire


def draw(layout):
    PITCH       = 2.9        # um, bar to bar; SalBlock space sets 0.82 um at least
    SLOTS       = 72         # slots 0 and 71 hold the dummy bars
    HEAD        = 0.28       # um from a body end to the centre of its contact row
    TRACK_TOP   = -1.3       # um, first Metal3 track under the row
    TRACK_PITCH = 0.6
    SWITCH_Y    = -17.2      # um, bottom of the switch devices' active area
    MIM_X       = -40.0      # um, lower left corner of the VB filter's MIM
    MIM_Y       = -5.0
    GAP_BOTTOM  = 17.4       # um, lower body end of the dummies above slots 27 and 28
    SPLIT       = 0.55       # um, Metal2 columns beside a slot's centre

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
        if next_slot == 27:
            # TRIM1 to TRIM0 drops on Metal2 beside the slot's centre, so
            # the dummy under the link keeps its heads clear
            jog = centre(next_slot) + SPLIT
            wire(top, "Metal1", [(centre(slot), head_y(length, end)), (centre(slot), y), (jog, y)], 0.3)
            via(top, jog, y, "Metal1", "Metal2")
            wire(top, "Metal2", [(jog, y), (jog, head_y(next_length, end))], 0.3)
            via(top, jog, head_y(next_length, end), "Metal1", "Metal2")
        else:
            wire(top, "Metal1", [(centre(slot), head_y(length, end)), (centre(slot), y),
                                 (centre(next_slot), y), (centre(next_slot), head_y(next_length, end))],
                 0.3)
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

    # dummies in the break over the short TRIM1 and TRIM0 bars
    # Slots 26 and 29 keep a neighbour over their whole length. The pieces
    # are tied together and to the string's grounded end on a Metal2 column.
    top_end = SEGMENTS[0][1]
    pieces = [(27, bars[27] + 1.6, GAP_BOTTOM - 3.8 - bars[27]),
              (27, GAP_BOTTOM, top_end - GAP_BOTTOM),
              (28, GAP_BOTTOM, top_end - GAP_BOTTOM)]
    for slot, bottom, length in pieces:
        place(top, pcell(layout, "rppd", w="2u", l=f"{length:.2f}u", b="0"), slot * PITCH, bottom)
    column = centre(27) - SPLIT
    for slot, bottom, length in pieces[:2]:
        for y in (bottom - HEAD, bottom + length + HEAD):
            via(top, column, y, "Metal1", "Metal2")
    for y in (GAP_BOTTOM - HEAD, top_end + HEAD):
        wire(top, "Metal1", [(centre(27), y), (centre(28), y)], 0.3)
    wire(top, "Metal2", [(column, top_end + HEAD), (column, -HEAD), (centre(27), -HEAD)], 0.3)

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

    # The grounded end, TRIM0's switch and the VB filter form a VSS piece
    # of their own on the last track, which reaches the macro's star point
    # without the rail's current.
    quiet_x = MIM_X + 3.0
    taps["VSS"].append((quiet_x, TRACK_TOP - (len(TRACKS) - 1) * TRACK_PITCH))

    # Metal3 tracks under the row, Metal2 drops from the taps
    drops = []
    for index, name in enumerate(TRACKS):
        y = TRACK_TOP - index * TRACK_PITCH
        xs = [x for x, _ in taps[name]]
        wire(top, "Metal3", [(min(xs), y), (max(xs), y)], 0.3)
        for x, tap_y in taps[name]:
            if x == quiet_x:
                continue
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
    quiet_y = TRACK_TOP - (len(TRACKS) - 1) * TRACK_PITCH
    box(top, "Metal5", quiet_x - 1.0, quiet_y - 0.3, quiet_x + 1.0, MIM_Y - 0.5)
    via(top, quiet_x, quiet_y, "Metal3", "Metal5", columns=3)
    label(top, "Metal3", "VSS", quiet_x, quiet_y)

    # VSS plate over the filter on TopMetal2, tied on a Metal5 tab of the
    # bottom plate beyond the MIM's far side
    tab_x = MIM_X - 3.0
    box(top, "Metal5", tab_x - 0.5, 12.0, MIM_X - 0.6, 14.0)
    shield(top, tab_x - 1.5, MIM_Y - 1.1, MIM_X + 37.1, MIM_Y + 37.6, tab_x, 13.0)

    # no fill over the bar row
    nofill(top, -0.2, -0.7, SLOTS * PITCH, top_end + 0.7, NOFILL_TOP)
    return top
