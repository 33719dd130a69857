# ---------------------------------------------------------------------------
# test_typed.py: typed series chains against the block netlists
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("typed", ROOT / "cells" / "typed.py")
typed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(typed)

# chain, netlist, prefix of its instance names
CHAINS = [("r1", "ct_string.spice", "xr1_")]


@pytest.mark.parametrize("chain, netlist, prefix", CHAINS)
def test_netlist_holds_the_typed_lines(chain, netlist, prefix):
    lines = (ROOT / "cells" / netlist).read_text().splitlines()
    assert [text for text in lines if text.startswith(prefix)] == typed.CHAINS[chain]()


def test_r1_runs_from_vb_to_r2_through_52_bars():
    lines = typed.r1()
    assert len(lines) == 52
    assert lines[0].split()[1:3] == ["VB", "r01"]
    assert lines[-1].split()[1:3] == ["r51", "nh"]
    for earlier, later in zip(lines, lines[1:]):
        assert earlier.split()[2] == later.split()[1]
