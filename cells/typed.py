# ---------------------------------------------------------------------------
# typed.py: types the regular series chains of the block netlists
# ---------------------------------------------------------------------------
# python3 cells/typed.py r1 prints the R1 lines of ct_string.spice (rvi and
# limiter those of ct_vtoi.spice). The test suite checks that the netlists
# hold exactly these lines.

import sys

COMMENT_COLUMN = 48


def line(device, comment):
    return f"{device:<{COMMENT_COLUMN}}; {comment}"


def r1():
    """52 bars of R1, slots 1 to 26 and back from 70 to 45."""
    slots = list(range(1, 27)) + list(range(70, 44, -1))
    nodes = ["VB"] + [f"r{index:02d}" for index in range(1, len(slots))] + ["nh"]
    lines = []
    for index, slot in enumerate(slots):
        comment = f"slot {slot}"
        if index == 0:
            comment += ", R1 split over both ends of the row"
        if slot == 70:
            comment += ", reached under the row from slot 26"
        device = f"xr1_{index + 1:02d} {nodes[index]:<3} {nodes[index + 1]:<3} VSS rppd w=2u l=31.45u"
        lines.append(line(device, comment))
    return lines


def rvi():
    """28 units of R_vi from X to VSS."""
    nodes = ["X"] + [f"rv{index:02d}" for index in range(1, 28)] + ["VSS"]
    lines = []
    for index in range(28):
        comment = "2 um unit as in R1, 600 kOhm in all sets 2.000 uA at tt" if index == 0 else "R_vi unit"
        device = f"xrv{index + 1:02d} {nodes[index]} {nodes[index + 1]} VSS rppd w=2u l=165.68u"
        lines.append(line(device, comment))
    return lines


def limiter():
    """18 start-up limiter PMOS in series from VDD to sm, gates on VSS."""
    nodes = ["VDD"] + [f"sl{index:02d}" for index in range(1, 18)] + ["sm"]
    return [f"xsl{index + 1:02d} {nodes[index + 1]} VSS {nodes[index]} VDD sg13_hv_pmos w=0.3u l=10u"
            for index in range(18)]


CHAINS = {"r1": r1, "rvi": rvi, "limiter": limiter}


def main(argv):
    if len(argv) != 2 or argv[1] not in CHAINS:
        print(f"usage: python3 cells/typed.py {{{','.join(CHAINS)}}}", file=sys.stderr)
        return 2
    print("\n".join(CHAINS[argv[1]]()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
