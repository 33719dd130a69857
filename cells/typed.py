# ---------------------------------------------------------------------------
# typed.py: types the regular series chains of the block netlists
# ---------------------------------------------------------------------------
# python3 cells/typed.py r1 prints the R1 lines of ct_string.spice. The test
# suite checks that the netlists hold exactly these lines.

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


CHAINS = {"r1": r1}


def main(argv):
    if len(argv) != 2 or argv[1] not in CHAINS:
        print(f"usage: python3 cells/typed.py {{{','.join(CHAINS)}}}", file=sys.stderr)
        return 2
    print("\n".join(CHAINS[argv[1]]()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
