# ---------------------------------------------------------------------------
# test_crossings.py: corner-crossing headers and figure lines
# ---------------------------------------------------------------------------

import pytest

from cobalt_trip.crossings import Crossing, figures, header_text, simulation_failed


def test_header_takes_transistors_and_passives_apart():
    text = header_text(Crossing("mixed", "ss", "bcs", 2.7, -40.0))
    assert "cornerMOShv.lib mos_ss" in text
    assert "cornerRES.lib res_bcs" in text
    assert "cornerHBT.lib hbt_bcs" in text
    assert ".temp -40" in text
    assert ".param vdd=2.7" in text


def test_header_refuses_unknown_corners():
    with pytest.raises(ValueError):
        header_text(Crossing("bad", "sf", "typ", 3.3, 27.0))
    with pytest.raises(ValueError):
        header_text(Crossing("bad", "tt", "nominal", 3.3, 27.0))


def test_figures_reads_numbers_and_skips_words():
    text = "note: models used above range\ntrip_c = 150.25\nworks = 1\nname = text\n"
    assert figures(text) == {"trip_c": 150.25, "works": 1.0}


def test_simulator_errors_are_failures():
    assert simulation_failed("vb = 0.45\nError: no such vector v(vb)\n")
    assert simulation_failed("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n")
    assert simulation_failed("vbe_mv = 457.5\nError: measure  vbe  find(AT) : out of interval\n")


def test_a_figure_named_error_is_no_failure():
    assert not simulation_failed("trim_error_pct = 1.1326\nrelease_error_c = 0.2\n")
