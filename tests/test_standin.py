# ---------------------------------------------------------------------------
# test_standin.py: the benches through ngspice on the behavioural stand-in
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from cobalt_trip.crossings import figures as read_figures
from cobalt_trip.deck import Setting
from cobalt_trip.macro import Macro
from conftest import CASES, ROOT

HEADER = CASES / "standin_header.spice"
CELLS = CASES / "standin_cells.spice"
TOP = CASES / "standin_cobalt_trip.spice"


def header(folder, dvbe=0.0, supply=0.2):
    text = HEADER.read_text().replace("standin_dvbe=0 standin_supply=0.2",
                                      f"standin_dvbe={dvbe} standin_supply={supply}")
    path = folder / "header.spice"
    path.write_text(text)
    return path


def bench(name, folder, vdd=3.3, top=TOP, cells=CELLS, **die):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(folder, **die)), SIGNOFF_NETLIST=str(cells),
               SIGNOFF_DIR=str(folder / "run"), SIGNOFF_VDD=str(vdd), COBALT_TRIP_TOP=str(top))
    (folder / "run").mkdir(exist_ok=True)
    done = subprocess.run([sys.executable, "-m", "cobalt_trip.benches", name], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    return done, read_figures(done.stdout)


# ---------------------------------------------------------------------------
# Session and deck in this process
# ---------------------------------------------------------------------------

def test_short_bisection_through_the_session(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    macro = Macro(tmp_path, header(tmp_path), CELLS, TOP)
    try:
        trip = macro.trip(Setting(code=16), 148.0, 152.0)
        release = macro.release(Setting(code=16), 128.0, 132.0)
        upper = macro.trip(Setting(code=20), 150.0, 156.0)
    finally:
        macro.close()
    assert trip.temperature == pytest.approx(150.0, abs=0.1)
    assert release.temperature == pytest.approx(130.0, abs=0.1)
    assert upper.temperature - trip.temperature == pytest.approx(5.0, abs=0.2)
    assert macro.transients == len(trip.steps) + len(release.steps) + len(upper.steps)
    assert 0.3 < macro.vce_peak < 0.7
    assert "Doing analysis at TEMP = 148.000000" in (tmp_path / "ngspice.log").read_text()


# ---------------------------------------------------------------------------
# Whole benches as signoff runs them
# ---------------------------------------------------------------------------

def test_function_bench(tmp_path):
    done, figures = bench("function", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["works"] == 1
    assert figures["trip_c"] == pytest.approx(150.0, abs=0.1)
    assert figures["release_c"] == pytest.approx(130.0, abs=0.1)
    assert figures["hysteresis_c"] == pytest.approx(20.0, abs=0.2)
    assert figures["powerup_mid_high"] == 1
    assert figures["transients"] >= 26
    assert "above their characterised range" in done.stdout


@pytest.mark.parametrize("dvbe, code", [(2.5, 15), (-2.5, 17), (0.0, 16)])
def test_trim_bench(tmp_path, dvbe, code):
    # VBE moved by dvbe mV moves the code-16 trip by dvbe / 1.6 mV/K
    untrimmed = 150.0 + dvbe / 1.6
    done, figures = bench("trim", tmp_path, vdd=3.3, dvbe=dvbe)
    assert done.returncode == 0, done.stderr
    assert figures["code"] == code
    assert figures["untrimmed_trip_c"] == pytest.approx(untrimmed, abs=0.1)
    assert figures["trip_error_c"] == pytest.approx(untrimmed + (code - 16) * 1.25 - 150.0, abs=0.1)
    assert figures["hysteresis_c"] == pytest.approx(20.0, abs=0.2)
    assert figures["test_step_c"] == pytest.approx(25.625, abs=0.2)


def test_trim_bench_at_another_supply(tmp_path):
    # 5 mV/V of supply in VB: 2.7 V raises the trip by 1.875 C, and the test
    # step is left to the runs at 3.3 and 3.6 V
    done, figures = bench("trim", tmp_path, vdd=2.7, supply=5.0)
    assert done.returncode == 0, done.stderr
    assert figures["code"] == 16
    assert figures["untrimmed_trip_c"] == pytest.approx(151.875, abs=0.1)
    assert figures["trip_error_c"] == pytest.approx(1.875, abs=0.1)
    assert "test_step_c" not in figures


def test_supply_bench(tmp_path):
    done, figures = bench("supply", tmp_path, supply=5.0)
    assert done.returncode == 0, done.stderr
    assert figures["trip_2v7_c"] == pytest.approx(151.875, abs=0.1)
    assert figures["trip_3v3_c"] == pytest.approx(150.0, abs=0.1)
    assert figures["trip_3v6_c"] == pytest.approx(149.0625, abs=0.1)
    assert figures["trip_shift_c"] == pytest.approx(2.8125, abs=0.15)


def test_ripple_bench(tmp_path):
    done, figures = bench("ripple", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["edges"] == 0
    assert figures["control_edges"] == 1


def test_trim_range_bench(tmp_path):
    done, figures = bench("trim_range", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["down_c"] == pytest.approx(20.0, abs=0.15)
    assert figures["up_c"] == pytest.approx(18.75, abs=0.15)
    assert figures["step_max_c"] == pytest.approx(1.25, abs=0.11)
    assert figures["step_min_c"] == pytest.approx(1.25, abs=0.11)
    assert figures["trip_code0_c"] == pytest.approx(130.0, abs=0.1)


def test_edges_bench(tmp_path):
    # test mode trips 25.625 C below 150 C at DC, and a little higher in a
    # 160 us comparison, where COL must first slew down to the first gate
    done, figures = bench("test_edges", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["dc_threshold_c"] == pytest.approx(124.5)
    assert 124.375 < figures["threshold_c"] < 124.385
    assert figures["edges_max"] == 1
    assert figures["comparisons"] == figures["transients"] == 18


def test_edges_bench_counts_a_chatter_band(tmp_path):
    # OTS toggles at 1 MHz, about 320 edges in 160 us, from 124.375 to 124.385 C
    text = TOP.read_text()
    band = ("bot ott vss v = min(v(n1,vss) + (abs(temper - 124.38) < 5e-3)*v(vdd,vss)"
            "*0.5*(1 + tanh(20*sin(6.283e6*time - 1.5708))), v(vdd,vss))")
    changed = text.replace("bot ott vss v = v(n1,vss)", band)
    assert changed != text
    top = tmp_path / "band.spice"
    top.write_text(changed)
    done, figures = bench("test_edges", tmp_path, top=top)
    assert done.returncode == 0, done.stderr
    assert figures["edges_max"] >= 280
    assert abs(figures["edges_max_at_c"] - 124.38) < 5e-3


def chattering_top(folder, above):
    """The stand-in with OTS toggling at 1 MHz while tripped in test mode above a temperature."""
    text = TOP.read_text()
    chatter = (f"bot ott vss v = v(n1,vss)*(1 - (temper > {above})*(v(test,vss) > 0.5*v(vdd,vss))"
               f"*0.5*(1 + tanh(20*sin(6.283e6*time))))")
    changed = text.replace("bot ott vss v = v(n1,vss)", chatter)
    assert changed != text
    top = folder / "chattering.spice"
    top.write_text(changed)
    return top


def test_trim_bench_keeps_its_trimmed_figures_when_the_test_step_fails(tmp_path):
    # The SAR runs at 125 C and sees no chatter. The test-step search
    # brackets 124.375 C +- 1.5 C, and its upper end chatters.
    done, figures = bench("trim", tmp_path, vdd=3.6, supply=5.0, top=chattering_top(tmp_path, 125.5))
    assert done.returncode == 0, done.stderr
    assert figures["code"] == 16
    assert figures["trip_error_c"] == pytest.approx(-0.9375, abs=0.1)
    assert figures["hysteresis_c"] == pytest.approx(20.0, abs=0.2)
    assert figures["untrimmed_trip_c"] == pytest.approx(149.0625, abs=0.1)
    assert "test_step_c" not in figures
    assert "test_step_c_failed = 1" in done.stdout.splitlines()
    assert "test_step_c not measured: SearchError" in done.stderr


# ---------------------------------------------------------------------------
# Runs that must fail
# ---------------------------------------------------------------------------

def test_wrong_hysteresis_polarity_fails_the_function_bench(tmp_path):
    # HYS low shorting R2 makes the part chatter between release and trip
    text = TOP.read_text()
    wrong = text.replace("0.032*(1 - v(hyc,vss))", "0.032*v(hyc,vss)")
    assert wrong != text
    top = tmp_path / "wrong_polarity.spice"
    top.write_text(wrong)
    done, figures = bench("function", tmp_path, top=top)
    assert done.returncode != 0
    assert figures.get("works", 0) == 0


def test_edges_bench_fails_without_a_threshold(tmp_path):
    # VBE 60 mV high moves the test-mode threshold to about 162 C, above the sweep
    done, figures = bench("test_edges", tmp_path, dvbe=60.0)
    assert done.returncode != 0
    assert "stays low" in done.stderr and "no threshold" in done.stderr
    assert "edges_max" not in figures


def test_missing_subcircuit_fails(tmp_path):
    top = tmp_path / "empty_top.spice"
    top.write_text("* no cobalt_trip here\n")
    done, _ = bench("function", tmp_path, top=top)
    assert done.returncode != 0


def test_missing_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, "-m", "cobalt_trip.benches", "function"], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
