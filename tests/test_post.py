# ---------------------------------------------------------------------------
# test_post.py: settling figures from known settle.dat files
# ---------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from cobalt_trip import post
from conftest import CASES

VDD = 3.3


def write(folder, names, columns):
    data = np.column_stack(columns)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    (folder / "settle.dat").write_text("\n".join(lines) + "\n")


def run(folder, mode, monkeypatch, capsys, supply=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if supply is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", str(supply))
    status = post.main(["post", mode])
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def timeline(stop, step=10e-9):
    return np.arange(0.0, stop + step / 2, step)


def ramp(time, begin, length, final):
    return final * np.clip((time - begin) / length, 0, 1)


def settle(time, begin, tau, final):
    return final * (1 - np.exp(-np.clip(time - begin, 0, None) / tau))


# ---------------------------------------------------------------------------
# startup
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ramp_length, tau", [(10e-6, 2e-6), (10e-6, 4e-6), (30e-6, 1e-6)])
def test_startup_settles_in_tau_ln_100_after_the_ramp(tmp_path, monkeypatch, capsys, ramp_length, tau):
    time = timeline(100e-6)
    write(tmp_path, ["time", "v(vdd)", "v(xdut.xvtoi.x)"],
          [time, ramp(time, 0, ramp_length, VDD), settle(time, ramp_length, tau, 1.2)])
    status, figures = run(tmp_path, "startup", monkeypatch, capsys)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(tau * math.log(100) * 1e6, rel=5e-3)


def test_startup_response_late_against_the_ramp(tmp_path, monkeypatch, capsys):
    # the response starts 5 us before the ramp ends, so it is counted from the ramp end
    time = timeline(100e-6)
    write(tmp_path, ["time", "v(vdd)", "v(x)"],
          [time, ramp(time, 0, 10e-6, VDD), settle(time, 5e-6, 2e-6, 1.2)])
    status, figures = run(tmp_path, "startup", monkeypatch, capsys)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(2 * math.log(100) - 5, rel=5e-3)


def test_startup_still_moving_fails(tmp_path, monkeypatch, capsys):
    time = timeline(60e-6)
    write(tmp_path, ["time", "v(vdd)", "v(x)"],
          [time, ramp(time, 0, 10e-6, VDD), settle(time, 10e-6, 40e-6, 1.2)])
    status, _ = run(tmp_path, "startup", monkeypatch, capsys)
    assert status != 0


# ---------------------------------------------------------------------------
# powerup
# ---------------------------------------------------------------------------

def test_powerup_time_from_ramp_end_to_ots_low(tmp_path, monkeypatch, capsys):
    time = timeline(60e-6)
    ots = np.where((time > 2e-6) & (time < 31e-6), ramp(time, 0, 10e-6, VDD), 0.0)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], [time, ramp(time, 0, 10e-6, VDD), ots])
    status, figures = run(tmp_path, "powerup", monkeypatch, capsys)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(21.0, abs=0.02)


def test_powerup_with_ots_high_at_the_end_fails(tmp_path, monkeypatch, capsys):
    time = timeline(60e-6)
    vdd = ramp(time, 0, 10e-6, VDD)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], [time, vdd, vdd])
    status, figures = run(tmp_path, "powerup", monkeypatch, capsys)
    assert status != 0 and not figures


# ---------------------------------------------------------------------------
# powerup_hold
# ---------------------------------------------------------------------------

def hold_case(time, final, dip_at=None, dip_to=0.0):
    """OTS follows VDD up a 100 us ramp and holds, with one 2 us dip."""
    vdd = ramp(time, 0, 100e-6, final)
    ots = vdd.copy()
    if dip_at is not None:
        inside = (time > dip_at) & (time < dip_at + 2e-6)
        ots[inside] = dip_to * vdd[inside]
    return [time, vdd, ots]


def test_powerup_hold_with_ots_high_throughout(tmp_path, monkeypatch, capsys):
    time = timeline(150e-6)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], hold_case(time, VDD))
    status, figures = run(tmp_path, "powerup_hold", monkeypatch, capsys)
    assert status == 0
    assert figures == {"ots_end_high": 1, "ots_min_ratio": pytest.approx(1.0, abs=1e-6)}


@pytest.mark.parametrize("share", [0.3, 0.6])
def test_powerup_hold_reads_a_dip_once_vdd_is_in_range(tmp_path, monkeypatch, capsys, share):
    time = timeline(150e-6)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], hold_case(time, VDD, 120e-6, share))
    status, figures = run(tmp_path, "powerup_hold", monkeypatch, capsys)
    assert status == 0
    assert figures["ots_min_ratio"] == pytest.approx(share, abs=1e-6)
    assert figures["ots_end_high"] == 1


def test_powerup_hold_ignores_a_dip_below_the_supply_floor(tmp_path, monkeypatch, capsys):
    # VDD passes 2.7 V at 81.8 us of the ramp, so a dip at 50 us is not read
    time = timeline(150e-6)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], hold_case(time, VDD, 50e-6, 0.1))
    status, figures = run(tmp_path, "powerup_hold", monkeypatch, capsys)
    assert status == 0 and figures["ots_min_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_powerup_hold_at_the_supply_floor_reads_from_the_ramp_end(tmp_path, monkeypatch, capsys):
    time = timeline(150e-6)
    columns = hold_case(time, 2.7, 99e-6, 0.2)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], columns)
    status, figures = run(tmp_path, "powerup_hold", monkeypatch, capsys)
    assert status == 0 and figures["ots_min_ratio"] == pytest.approx(0.2, abs=1e-6)


def test_powerup_hold_with_ots_low_at_the_end(tmp_path, monkeypatch, capsys):
    time = timeline(150e-6)
    columns = hold_case(time, VDD)
    columns[2] = np.where(time > 140e-6, 0.0, columns[2])
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], columns)
    status, figures = run(tmp_path, "powerup_hold", monkeypatch, capsys)
    assert status == 0
    assert figures["ots_end_high"] == 0 and figures["ots_min_ratio"] == 0.0


def test_powerup_hold_with_vdd_short_of_range_fails(tmp_path, monkeypatch, capsys):
    time = timeline(150e-6)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], hold_case(time, 1.8))
    status, figures = run(tmp_path, "powerup_hold", monkeypatch, capsys)
    assert status != 0 and not figures


def test_powerup_hold_with_ots_mid_level_at_the_end_fails(tmp_path, monkeypatch, capsys):
    time = timeline(150e-6)
    columns = hold_case(time, VDD)
    columns[2] = np.where(time > 140e-6, 0.5 * VDD, columns[2])
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], columns)
    status, figures = run(tmp_path, "powerup_hold", monkeypatch, capsys)
    assert status != 0 and not figures


# ---------------------------------------------------------------------------
# brownout
# ---------------------------------------------------------------------------

def dip_case(time, raised, end_high, final=VDD):
    """VDD up in 10 us, down to 1.5 V from 100 to 120 us, OTS low before it."""
    vdd = ramp(time, 0, 10e-6, final)
    vdd[(time > 100e-6) & (time < 120e-6)] = 1.5
    ots = np.zeros_like(time)
    if raised:
        ots[(time > 105e-6) & (time < 120e-6)] = 1.5
    if end_high:
        ots[time > 105e-6] = vdd[time > 105e-6]
    return [time, vdd, ots]


@pytest.mark.parametrize("raised, end_high", [(1, 0), (0, 0), (1, 1)])
def test_brownout_reads_the_dip_and_the_end(tmp_path, monkeypatch, capsys, raised, end_high):
    time = timeline(190e-6)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], dip_case(time, raised, end_high))
    status, figures = run(tmp_path, "brownout", monkeypatch, capsys)
    assert status == 0
    assert figures["dip_raised"] == raised and figures["ots_end_high"] == end_high


def test_brownout_at_the_supply_floor(tmp_path, monkeypatch, capsys):
    time = timeline(190e-6)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], dip_case(time, 1, 0, final=2.7))
    status, figures = run(tmp_path, "brownout", monkeypatch, capsys)
    assert status == 0 and figures["dip_raised"] == 1


def test_brownout_without_a_dip_fails(tmp_path, monkeypatch, capsys):
    time = timeline(190e-6)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], hold_case(time, VDD))
    status, figures = run(tmp_path, "brownout", monkeypatch, capsys)
    assert status != 0 and not figures


def test_brownout_ending_inside_the_dip_fails(tmp_path, monkeypatch, capsys):
    time = timeline(110e-6)
    write(tmp_path, ["time", "v(vdd)", "v(ots)"], dip_case(time, 1, 0))
    status, figures = run(tmp_path, "brownout", monkeypatch, capsys)
    assert status != 0 and not figures


# ---------------------------------------------------------------------------
# startup_vref
# ---------------------------------------------------------------------------

def vref_case(time, ots_dip=None):
    vref = ramp(time, 100e-6, 10e-6, 1.2)
    node = settle(time, 110e-6, 3e-6, 1.2)
    ots = np.where(time > 3e-6, VDD, 0.0)
    ots[time > 125e-6] = 0.0
    if ots_dip is not None:
        ots[(time > ots_dip) & (time < ots_dip + 1e-6)] = 1.0
    return [time, vref, node, ots]


def test_startup_vref_settles_after_the_vref_ramp(tmp_path, monkeypatch, capsys):
    time = timeline(200e-6)
    write(tmp_path, ["time", "v(vref)", "v(x)", "v(ots)"], vref_case(time))
    status, figures = run(tmp_path, "startup_vref", monkeypatch, capsys, supply=VDD)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(3 * math.log(100), rel=5e-3)
    assert figures["ots_held"] == 1


@pytest.mark.parametrize("dip, held", [(50e-6, 0), (98e-6, 0), (8e-6, 1), (112e-6, 1)])
def test_startup_vref_holds_ots_from_15_us_to_the_vref_ramp(tmp_path, monkeypatch, capsys, dip, held):
    time = timeline(200e-6)
    write(tmp_path, ["time", "v(vref)", "v(x)", "v(ots)"], vref_case(time, dip))
    status, figures = run(tmp_path, "startup_vref", monkeypatch, capsys, supply=VDD)
    assert status == 0
    assert figures["ots_held"] == held


@pytest.mark.parametrize("fall, dip, kept", [(None, None, 1.0), (125e-6, None, 0.0),
                                             (None, 150e-6, 1.0 / VDD), (None, 8e-6, 1.0)])
def test_startup_vref_lowest_share_of_ots_from_15_us(tmp_path, monkeypatch, capsys, fall, dip, kept):
    time = timeline(200e-6)
    columns = vref_case(time, dip)
    columns[3] = np.where(time > 3e-6, VDD, 0.0)
    if dip is not None:
        columns[3][(time > dip) & (time < dip + 1e-6)] = 1.0
    if fall is not None:
        columns[3][time > fall] = 0.0
    write(tmp_path, ["time", "v(vref)", "v(x)", "v(ots)"], columns)
    status, figures = run(tmp_path, "startup_vref", monkeypatch, capsys, supply=VDD)
    assert status == 0
    assert figures["ots_kept"] == pytest.approx(kept, abs=1e-4)


def test_startup_vref_takes_the_supply_from_a_vdd_column(tmp_path, monkeypatch, capsys):
    time = timeline(200e-6)
    columns = vref_case(time)
    columns[3] = columns[3] * 2.7 / VDD
    write(tmp_path, ["time", "v(vref)", "v(x)", "v(ots)", "v(vdd)"], columns + [np.full_like(time, 2.7)])
    status, figures = run(tmp_path, "startup_vref", monkeypatch, capsys, supply=VDD)
    assert status == 0 and figures["ots_held"] == 1


def test_startup_vref_without_a_supply_fails(tmp_path, monkeypatch, capsys):
    time = timeline(200e-6)
    write(tmp_path, ["time", "v(vref)", "v(x)", "v(ots)"], vref_case(time))
    status, _ = run(tmp_path, "startup_vref", monkeypatch, capsys)
    assert status != 0


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_settle_dat_fails(tmp_path, monkeypatch, capsys):
    status, figures = run(tmp_path, "powerup", monkeypatch, capsys)
    assert status != 0 and not figures


@pytest.mark.parametrize("case, mode", [
    ("settle_garbled_column.txt", "startup"),
    ("settle_nan.txt", "powerup"),
    ("settle_short_row.txt", "startup"),
    ("settle_nan.txt", "powerup_hold"),
    ("settle_garbled_column.txt", "powerup_hold"),
])
def test_garbled_settle_dat_fails(tmp_path, monkeypatch, capsys, case, mode):
    shutil.copy(CASES / case, tmp_path / "settle.dat")
    status, figures = run(tmp_path, mode, monkeypatch, capsys)
    assert status != 0 and not figures


def test_too_few_columns_fails(tmp_path, monkeypatch, capsys):
    time = timeline(200e-6)
    write(tmp_path, ["time", "v(vref)", "v(x)"], vref_case(time)[:3])
    status, _ = run(tmp_path, "startup_vref", monkeypatch, capsys, supply=VDD)
    assert status != 0


def test_unknown_mode_fails():
    assert post.main(["post", "settle"]) != 0
