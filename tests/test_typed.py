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
CHAINS = [("r1", "ct_string.spice", "xr1_"), ("rvi", "ct_vtoi.spice", "xrv"),
          ("limiter", "ct_vtoi.spice", "xsl")]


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


def test_rvi_and_limiter_are_unbroken_series_chains():
    for lines, first, last in ((typed.rvi(), "X", "VSS"), (typed.limiter(), "VDD", "sm")):
        ends = [text.split()[1:3] if text.startswith("xrv") else text.split()[3:0:-2] for text in lines]
        assert ends[0][0] == first and ends[-1][1] == last
        for earlier, later in zip(ends, ends[1:]):
            assert earlier[1] == later[0]
    assert len(typed.rvi()) == 28 and len(typed.limiter()) == 18
