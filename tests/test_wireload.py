# ---------------------------------------------------------------------------
# test_wireload.py: top-level wire loads from the extractions
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from cobalt_trip import wireload
from cobalt_trip.wireload import WireLoadError

CASES = Path(__file__).parent / "cases" / "wireload"


def read(name):
    return wireload.net_capacitance((CASES / f"{name}.spice").read_text())


def loads():
    macro = read("cobalt_trip")
    blocks = {name: read(name) for name in ("ct_vtoi", "ct_mirror", "ct_sense", "ct_string", "ct_output")}
    return wireload.wire_loads(macro, blocks)


def test_known_loads():
    found = {net: farads * 1e15 for net, farads in loads().items()}
    # PG: 40 fF in the macro less 5 + 3 (vtoi PG and IREF) + 6 + 4
    assert found["PG"] == pytest.approx(22.0)
    assert found["PC"] == pytest.approx(16.0)
    assert found["VB"] == pytest.approx(3.0)
    assert found["COL"] == pytest.approx(4.0)      # 6 + 1 coupled from HYS, less 2 + 1
    assert found["HYS"] == pytest.approx(5.0)      # the coupling counts on both nets
    assert found["IB_CAS"] == pytest.approx(2.0)
    assert found["X"] == pytest.approx(1.0)


def test_units_are_read():
    assert wireload.value("8e-15") == pytest.approx(8e-15)
    assert wireload.value("8f") == pytest.approx(8e-15)
    assert wireload.value("2p") == pytest.approx(2e-12)
    with pytest.raises(WireLoadError):
        wireload.value("8 fF")


def test_blocks_holding_more_than_the_macro_fail():
    macro = read("cobalt_trip")
    blocks = {name: read(name) for name in ("ct_vtoi", "ct_mirror", "ct_sense", "ct_string", "ct_output")}
    blocks["ct_mirror"]["pg"] = 1e-12
    with pytest.raises(WireLoadError):
        wireload.wire_loads(macro, blocks)


def test_missing_net_or_block_fails():
    macro = read("cobalt_trip")
    blocks = {name: read(name) for name in ("ct_vtoi", "ct_mirror", "ct_sense", "ct_string")}
    with pytest.raises(WireLoadError):
        wireload.wire_loads(macro, blocks)
    del macro["vb"]
    blocks["ct_output"] = read("ct_output")
    with pytest.raises(WireLoadError):
        wireload.wire_loads(macro, blocks)


def test_netlist_without_capacitors_fails():
    with pytest.raises(WireLoadError):
        wireload.net_capacitance(".subckt empty A B\n.ends\n")


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    for path in CASES.glob("*.spice"):
        shutil.copy(path, tmp_path)
    assert wireload.main(["wireload", str(tmp_path)]) == 0
    assert "PG = 22.0 fF" in capsys.readouterr().out
    (tmp_path / "ct_sense.spice").unlink()
    assert wireload.main(["wireload", str(tmp_path)]) == 1
