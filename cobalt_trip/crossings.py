# ---------------------------------------------------------------------------
# crossings.py: benches at the corner crossings, outside CI
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ("ct_vtoi", "ct_mirror", "ct_sense", "ct_string", "ct_output")
PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "wcs", "bcs")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


@dataclass(frozen=True)
class Crossing:
    name:        str
    process:     str
    passives:    str
    vdd:         float
    temperature: float


# Slow and hot, fast and hot at low supply, fast and cold, and the passives
# of one corner against the transistors of the other.
CROSSINGS = (
    Crossing("ss_wcs_2v7_hot",  "ss", "wcs", 2.7, 170.0),
    Crossing("ff_bcs_2v7_hot",  "ff", "bcs", 2.7, 170.0),
    Crossing("ff_bcs_3v6_cold", "ff", "bcs", 3.6, -40.0),
    Crossing("ss_bcs_2v7_cold", "ss", "bcs", 2.7, -40.0),
    Crossing("ff_wcs_3v6_hot",  "ff", "wcs", 3.6, 170.0),
)

COMMANDS = ("function", "trim")
DECKS = ("vtoi", "startup", "sense")


def header_text(crossing, seed=1, options="method=gear reltol=1e-4"):
    if crossing.process not in PROCESSES:
        raise ValueError(f"process {crossing.process!r} is not one of {PROCESSES}")
    if crossing.passives not in PASSIVES:
        raise ValueError(f"passives {crossing.passives!r} are not one of {PASSIVES}")
    models = os.path.expandvars(MODELS)
    if "$" in models:
        raise ValueError("PDK_ROOT is not set")
    diode = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[crossing.process]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{crossing.process}",
        f".lib {models}/cornerMOShv.lib mos_{crossing.process}",
        f".lib {models}/cornerRES.lib res_{crossing.passives}",
        f".lib {models}/cornerCAP.lib cap_{crossing.passives}",
        f".lib {models}/cornerHBT.lib hbt_{crossing.passives}",
        f".lib {models}/cornerDIO.lib {diode}",
        f".option seed={seed} {options}",
        f".temp {crossing.temperature:g}",
        f".param vdd={crossing.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def prepare(root, crossing, folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(crossing))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((root / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    from .spice import write_spiceinit
    write_spiceinit(folder)
    return header, netlist


def run_command(root, crossing, bench, folder):
    header, netlist = prepare(root, crossing, folder)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{crossing.vdd:g}",
                       SIGNOFF_TEMP=f"{crossing.temperature:g}", SIGNOFF_SEED="1")
    result = subprocess.run([sys.executable, "-m", "cobalt_trip.benches", bench], cwd=root,
                            env=environment, capture_output=True, text=True)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    return result.returncode, figures(result.stdout)


def run_deck(root, crossing, bench, folder):
    header, netlist = prepare(root, crossing, folder)
    source = (root / "benches" / f"{bench}.sp").read_text().splitlines()
    # the title line is replaced, as the sign-off does
    deck = [f"{bench} at {crossing.name}", f".include {header}", f".include {netlist}"]
    deck += [line for line in source[1:] if not line.lower().startswith(".include cells/")]
    deck.insert(3, f".include {root / 'cells' / 'cobalt_trip.spice'}")
    path = folder / "run.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"error|too small", result.stdout, re.I)
    return (1 if failed else 0), figures(result.stdout)


def main(argv):
    root = Path.cwd()
    out = (Path(argv[1]) if len(argv) > 1 else root / "build" / "crossings").resolve()
    rows = []
    for crossing in CROSSINGS:
        for bench in COMMANDS + DECKS:
            runner = run_command if bench in COMMANDS else run_deck
            status, found = runner(root, crossing, bench, out / crossing.name / bench)
            shown = ", ".join(f"{name} {value:.4g}" for name, value in found.items())
            rows.append(f"| {crossing.name} | {bench} | {'ran' if status == 0 else 'FAILED'} | {shown} |")
            print(rows[-1], flush=True)
    table = ["| Crossing | Bench | Run | Figures |", "|---|---|---|---|"] + rows
    (out / "crossings.md").write_text("\n".join(table) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
