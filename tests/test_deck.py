# ---------------------------------------------------------------------------
# test_deck.py: bench deck text, hierarchical and flat
# ---------------------------------------------------------------------------

import pytest

from cobalt_trip import deck


def files(tmp_path):
    header, netlist, top = (tmp_path / name for name in ("header.spice", "cells.spice", "top.spice"))
    for path in (header, netlist, top):
        path.write_text("* stand-in\n")
    return header, netlist, top


def test_hierarchical_deck_includes_the_top_cell(tmp_path):
    header, netlist, top = files(tmp_path)
    text = deck.deck_text("title", header, netlist, top)
    assert f".include {top.resolve()}" in text
    assert "v(xdut.xoutput.n1)" in text and "v(xdut.xsense.nc)" in text
    assert ".nodeset v(xdut.x)=1.2" in text


def test_flat_deck_takes_magic_names_and_no_top_cell(tmp_path):
    header, netlist, top = files(tmp_path)
    text = deck.deck_text("title", header, netlist, None)
    assert str(top) not in text
    assert "v(xdut.xoutput_n1)" in text and "v(xdut.xsense_nc)" in text
    assert "xoutput.n1" not in text and "xsense.nc" not in text
    assert "v(xdut.col)" in text and ".nodeset v(xdut.x)=1.2" in text
    assert deck.vectors(None)[-1] == "v(xdut.xsense_nc)"
    assert deck.vectors(top) == deck.VECTORS


def test_missing_input_fails(tmp_path):
    header, netlist, top = files(tmp_path)
    netlist.unlink()
    with pytest.raises(FileNotFoundError):
        deck.write_deck(tmp_path, "title", header, netlist, None)
