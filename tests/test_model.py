# ---------------------------------------------------------------------------
# test_model.py: model equations, fit and the compiled model alone
# ---------------------------------------------------------------------------

import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cobalt_trip import model
from cobalt_trip.deck import Setting
from cobalt_trip.model import BlockRuns, FitError, Parameters

ROOT = Path(__file__).resolve().parents[1]

# the tt fit on the extracted core without the string's curvature, rounded
KNOWN = Parameters(vbe_ref=0.45653, vg=0.9055, eta=6.551, g1=1.6237e-6, tc_g1=-244e-6,
                   ib_ratio=0.00253, r16=235.03e3, r_lsb=1026.3, r_hys=16.448e3,
                   r_test=20.979e3, tc_r=251e-6, tc2_r=0.0)

# the tt fit with it, from the bias operating point, rounded
CURVED = Parameters(vbe_ref=0.45649, vg=0.9054, eta=6.553, g1=1.6223e-6, tc_g1=-246e-6,
                    ib_ratio=0.00253, r16=235.00e3, r_lsb=1026.2, r_hys=16.446e3,
                    r_test=20.977e3, tc_r=259e-6, tc2_r=0.386e-6)


def synthetic_runs(parameters, temperatures=model.FIT_TEMPERATURES):
    """Block runs that a macro described exactly by the parameters would give."""
    p = parameters
    temperatures = np.array(temperatures)
    i1 = model.VREF * p.g1 * (1 + p.tc_g1 * (temperatures - p.t_ref))
    stretch = model.string_stretch(p, temperatures)
    base = p.r16 * stretch
    r = {"code16": base,
         "hys": base + p.r_hys * stretch,
         "test": base + p.r_test * stretch,
         "code0": base + 16 * p.r_lsb * stretch,
         "code31": base - 15 * p.r_lsb * stretch}
    vbes = np.array([model.vbe(p, t) for t in temperatures])
    return BlockRuns(tuple(temperatures), i1, i1.copy(), vbes, i1 * p.ib_ratio, r)


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------

def test_vbe_is_vbe_ref_at_the_fit_centre_and_falls_about_1p6_mv_per_kelvin():
    assert model.vbe(KNOWN, KNOWN.t_ref) == pytest.approx(KNOWN.vbe_ref, abs=1e-12)
    assert model.vbe_slope(KNOWN, 150.0) == pytest.approx(-1.6e-3, rel=0.1)


def test_vb_steps_by_code_hysteresis_and_test_segment():
    net = model.VREF * KNOWN.g1 * (1 - KNOWN.ib_ratio)
    centre = model.vb(KNOWN, KNOWN.t_ref, 16)
    assert centre == pytest.approx(net * KNOWN.r16, rel=1e-12)
    assert model.vb(KNOWN, KNOWN.t_ref, 0) - model.vb(KNOWN, KNOWN.t_ref, 31) == \
        pytest.approx(31 * net * KNOWN.r_lsb, rel=1e-9)
    assert model.vb(KNOWN, KNOWN.t_ref, 16, tripped=True) - centre == \
        pytest.approx(net * KNOWN.r_hys, rel=1e-9)
    # TEST adds its segment and holds R2 shorted, tripped or not
    assert model.vb(KNOWN, KNOWN.t_ref, 16, test=True, tripped=True) - centre == \
        pytest.approx(net * KNOWN.r_test, rel=1e-9)


def test_static_thresholds_lie_where_vb_meets_vbe_and_rise_with_the_code():
    trip = model.static_threshold(KNOWN, 16)
    release = model.static_threshold(KNOWN, 16, release=True)
    assert model.vb(KNOWN, trip, 16) == pytest.approx(model.vbe(KNOWN, trip), abs=1e-9)
    assert 145 < trip < 155 and 17 < trip - release < 23
    assert model.static_threshold(KNOWN, 17) - trip == pytest.approx(1.25, abs=0.25)


def test_static_threshold_outside_its_range_fails():
    with pytest.raises(FitError):
        model.static_threshold(KNOWN, 16, low=160.0, high=170.0)


def test_die_offsets_move_trip_hysteresis_and_test_step_by_their_size():
    from cobalt_trip.model_benches import die_offsets
    trip = model.static_threshold(KNOWN, 16)
    hysteresis = trip - model.static_threshold(KNOWN, 16, release=True)
    step = trip - model.static_threshold(KNOWN, 16, test=True)
    die = model.with_die(KNOWN, **die_offsets(KNOWN, (2.0, -0.5, 0.3)))
    moved = model.static_threshold(die, 16)
    assert moved - trip == pytest.approx(2.0, abs=0.05)
    assert moved - model.static_threshold(die, 16, release=True) == pytest.approx(hysteresis - 0.5,
                                                                                   abs=0.05)
    assert moved - model.static_threshold(die, 16, test=True) == pytest.approx(step + 0.3, abs=0.05)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("parameters", [KNOWN, CURVED])
def test_fit_recovers_the_parameters_of_exact_block_runs(parameters):
    fitted = model.fit(synthetic_runs(parameters))
    for name in ("vbe_ref", "vg", "eta", "g1", "tc_g1", "ib_ratio", "r16", "r_lsb", "r_hys",
                 "r_test", "tc_r", "tc2_r"):
        assert getattr(fitted, name) == pytest.approx(getattr(parameters, name), rel=1e-6,
                                                      abs=1e-15), name
    vbe_error, product_error = model.fit_residuals(synthetic_runs(parameters), fitted)
    assert vbe_error < 1e-9 and product_error < 1e-9


def test_fit_follows_a_doubled_lsb_and_a_halved_hysteresis():
    other = replace(KNOWN, r_lsb=2 * KNOWN.r_lsb, r_hys=KNOWN.r_hys / 2)
    fitted = model.fit(synthetic_runs(other))
    assert fitted.r_lsb == pytest.approx(2 * KNOWN.r_lsb, rel=1e-6)
    assert fitted.r_hys == pytest.approx(KNOWN.r_hys / 2, rel=1e-6)


def test_fit_follows_the_curvature_of_the_string():
    for curvature in (0.0, 2 * CURVED.tc2_r, -CURVED.tc2_r):
        fitted = model.fit(synthetic_runs(replace(CURVED, tc2_r=curvature)))
        assert fitted.tc2_r == pytest.approx(curvature, abs=1e-12)
        assert fitted.tc_r == pytest.approx(CURVED.tc_r, rel=1e-6)


def test_string_curvature_moves_vb_by_its_square_law():
    flat = replace(CURVED, tc2_r=0.0)
    for rise in (-40.0, 20.0):
        ratio = model.vb(CURVED, CURVED.t_ref + rise, 16) / model.vb(flat, CURVED.t_ref + rise, 16)
        stretch = 1 + CURVED.tc_r * rise
        assert ratio == pytest.approx((stretch + CURVED.tc2_r * rise ** 2) / stretch, rel=1e-12)


def test_biased_operating_point_is_told_from_the_zero_current_one():
    for x in (1.19996, 1.2, 1.19, 1.209):
        model.check_biased(x, 150.0)
    for x in (0.0, 0.03, 1.182, 1.218, 1.26, float("nan")):
        with pytest.raises(FitError):
            model.check_biased(x, 150.0)


def test_runs_with_a_missing_or_garbled_value_fail():
    runs = synthetic_runs(KNOWN)
    runs.vbe[2] = np.nan
    with pytest.raises(FitError):
        model.check_runs(runs)
    runs = synthetic_runs(KNOWN)
    runs.i1 = runs.i1[:-1]
    with pytest.raises(FitError):
        model.check_runs(runs)
    runs = synthetic_runs(KNOWN)
    runs.r["hys"][0] = -1.0
    with pytest.raises(FitError):
        model.check_runs(runs)


def test_vbe_that_rises_with_temperature_fails():
    runs = synthetic_runs(KNOWN)
    runs.vbe = runs.vbe[::-1].copy()
    with pytest.raises(FitError):
        model.check_runs(runs)


def test_crossing_value_of_a_known_line():
    base = np.linspace(0.40, 0.50, 101)
    current = 1e-6 * (base - 0.40) / 0.10 * 4
    assert model.crossing_value(base, current, 2e-6) == pytest.approx(0.45, abs=1e-9)
    with pytest.raises(FitError):
        model.crossing_value(base, current, 5e-6)
    with pytest.raises(FitError):
        model.crossing_value(base, current, 0.0)


def test_card_holds_every_parameter_and_the_die_names_as_deck_parameters():
    card = KNOWN.card(die=True)
    assert card.startswith(".model ctm cobalt_trip_model")
    assert "dvbe={dvbe}" in card and "k_hys={k_hys}" in card
    assert "r_hys=16448" in card and "ib_ratio=0.00253" in card
    assert "tc2_r=3.86e-07" in CURVED.card()
    assert "{dvbe}" not in KNOWN.card()


# ---------------------------------------------------------------------------
# The compiled model alone
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    # A missing compiler fails here, never skips.
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    target = tmp_path_factory.mktemp("osdi") / "cobalt_trip.osdi"
    subprocess.run([openvaf, "--target_cpu", "generic", str(ROOT / "model" / "cobalt_trip.va"),
                    "-o", str(target)], check=True, capture_output=True)
    return target


def test_model_has_no_events():
    text = (ROOT / "model" / "cobalt_trip.va").read_text()
    for name in ("cross", "timer", "transition", "idtmod", "absdelay", "@"):
        assert name not in text, name


@pytest.fixture(scope="module")
def session(compiled, tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    here = Path.cwd()
    try:
        stepper = model.Model(folder, KNOWN, compiled)
    finally:
        import os
        os.chdir(here)
    yield stepper
    stepper.close()


def test_model_trip_and_release_lie_where_vb_meets_vbe(session):
    setting = Setting(code=16)
    trip = session.trip(setting, 140.0, 160.0, resolution=0.005).temperature
    release = session.release(setting, 120.0, 140.0, resolution=0.005).temperature
    assert trip == pytest.approx(model.static_threshold(KNOWN, 16), abs=0.05)
    assert release == pytest.approx(model.static_threshold(KNOWN, 16, release=True), abs=0.05)


def test_model_in_test_mode_trips_a_test_step_lower_without_hysteresis(session):
    setting = Setting(code=16, test=True)
    trip = session.trip(setting, 115.0, 135.0, resolution=0.005).temperature
    release = session.release(setting, 115.0, 135.0, resolution=0.005).temperature
    assert trip == pytest.approx(model.static_threshold(KNOWN, 16, test=True), abs=0.05)
    assert trip - release == pytest.approx(0.0, abs=0.02)


def test_model_die_offset_moves_its_trip(session):
    slope = -model.vbe_slope(KNOWN, 150.0)
    session.die = {"dvbe": 3.0 * slope}
    try:
        trip = session.trip(Setting(code=16), 145.0, 160.0, resolution=0.005).temperature
    finally:
        session.die = {}
    assert trip - model.static_threshold(KNOWN, 16) == pytest.approx(3.0, abs=0.1)


def test_resistive_load_on_ots_moves_neither_trip_nor_release(compiled, tmp_path):
    here = Path.cwd()
    try:
        loaded = model.Model(tmp_path, CURVED, compiled, load=10e3)
    finally:
        import os
        os.chdir(here)
    try:
        setting = Setting(code=16)
        trip = loaded.trip(setting, 140.0, 160.0, resolution=0.005).temperature
        release = loaded.release(setting, 120.0, 140.0, resolution=0.005).temperature
    finally:
        loaded.close()
    assert trip == pytest.approx(model.static_threshold(CURVED, 16), abs=0.05)
    assert release == pytest.approx(model.static_threshold(CURVED, 16, release=True), abs=0.05)
