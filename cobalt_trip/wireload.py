# ---------------------------------------------------------------------------
# wireload.py: top-level wire loads from the macro's extraction
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# net of the top cell, and the block ports that it joins
NETS = {
    "PG":     [("ct_vtoi", "PG"), ("ct_vtoi", "IREF"), ("ct_mirror", "PG"), ("ct_output", "PG")],
    "PC":     [("ct_vtoi", "PC"), ("ct_mirror", "PC"), ("ct_output", "PC")],
    "VB":     [("ct_mirror", "I1"), ("ct_sense", "VB"), ("ct_string", "VB")],
    "COL":    [("ct_sense", "COL"), ("ct_output", "COL")],
    "HYS":    [("ct_output", "HYS"), ("ct_string", "HYS")],
    "IB_CAS": [("ct_mirror", "IB_CAS"), ("ct_sense", "IB_CAS")],
    "X":      [("ct_vtoi", "X"), ("ct_vtoi", "SENSE")],
}
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class WireLoadError(RuntimeError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text.lower())
    if not match:
        raise WireLoadError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def net_capacitance(text):
    """Total capacitance on each net of a netlist's capacitor lines, by lower-case name."""
    totals = {}
    for line in text.splitlines():
        match = CAPACITOR.match(line)
        if not match:
            continue
        farads = value(match.group(3))
        for net in match.group(1, 2):
            totals[net.lower()] = totals.get(net.lower(), 0.0) + farads
    if not totals:
        raise WireLoadError("no capacitor in the netlist")
    return totals


def wire_loads(macro, blocks):
    """Capacitance of each top net in the macro less what the blocks' own extractions hold."""
    loads = {}
    for net, joined in NETS.items():
        if net.lower() not in macro:
            raise WireLoadError(f"net {net} is missing from the macro's extraction")
        inside = 0.0
        for block, port in joined:
            if block not in blocks:
                raise WireLoadError(f"no extraction of {block}")
            inside += blocks[block].get(port.lower(), 0.0)
        loads[net] = macro[net.lower()] - inside
        if loads[net] < 0:
            raise WireLoadError(f"net {net}: the blocks hold more than the macro ({loads[net]:.3g} F)")
    return loads


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m cobalt_trip.wireload EXTRACTED_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        macro = net_capacitance((folder / "cobalt_trip.spice").read_text())
        names = {block for joined in NETS.values() for block, _ in joined}
        blocks = {name: net_capacitance((folder / f"{name}.spice").read_text()) for name in names}
        loads = wire_loads(macro, blocks)
    except (OSError, WireLoadError) as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1
    for net, farads in loads.items():
        print(f"{net} = {farads * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
