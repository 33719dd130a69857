# ---------------------------------------------------------------------------
# test_extracted.py: npn13G2 switches in the extracted sense netlist
# ---------------------------------------------------------------------------

import pytest

from cobalt_trip import extracted
from cobalt_trip.extracted import ExtractedError, restore

NETLIST = """* ct_sense, extracted by Magic
.subckt ct_sense VB COL IB_CAS VSS
X0 COL IB_CAS nc VSS sg13_hv_nmos w=5u l=1u
X6 nc VB VSS VSS npn13g2 nx=1
X7 nc VB VSS VSS npn13G2 nx=1
Cw0 COL IB_CAS 8.787e-16
.ends ct_sense
"""


def test_every_npn_gets_the_switch_and_nothing_else_does():
    text, count = restore(NETLIST)
    lines = text.splitlines()
    assert count == 2
    assert lines[3] == "X6 nc VB VSS VSS npn13g2 nx=1 selft=0"
    assert lines[4] == "X7 nc VB VSS VSS npn13G2 nx=1 selft=0"
    assert lines[2] == "X0 COL IB_CAS nc VSS sg13_hv_nmos w=5u l=1u"
    assert lines[5] == "Cw0 COL IB_CAS 8.787e-16"


def test_netlist_without_npn_fails():
    with pytest.raises(ExtractedError, match="no npn13G2"):
        restore(NETLIST.replace("npn13g2", "pnp").replace("npn13G2", "pnp"))


def test_switch_set_twice_fails():
    with pytest.raises(ExtractedError, match="already"):
        restore(NETLIST.replace("X6 nc VB VSS VSS npn13g2 nx=1", "X6 nc VB VSS VSS npn13g2 nx=1 selft=1"))


def test_garbled_netlist_fails():
    with pytest.raises(ExtractedError):
        restore("X6 nc VB VSS VSS npn13g2 nx=1\n")


def test_missing_source_fails(tmp_path):
    assert extracted.main(["extracted", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_target(tmp_path):
    source = tmp_path / "ct_sense.spice"
    source.write_text(NETLIST)
    assert extracted.main(["extracted", str(source), str(tmp_path / "own" / "ct_sense.spice")]) == 0
    assert (tmp_path / "own" / "ct_sense.spice").read_text().count("selft=0") == 2
