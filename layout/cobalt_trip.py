# ---------------------------------------------------------------------------
# cobalt_trip.py: block GDS files and the assembled macro
# ---------------------------------------------------------------------------

import importlib
import sys
from pathlib import Path

from common import new_layout

BLOCKS = ("ct_sense", "ct_string", "ct_mirror")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/gds")
    names = argv[2:] or BLOCKS
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout = new_layout()
        cell = importlib.import_module(name).draw(layout)
        layout.write(str(folder / f"{name}.gds"))
        print(f"{folder / name}.gds: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
