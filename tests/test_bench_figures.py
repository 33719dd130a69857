# ---------------------------------------------------------------------------
# test_bench_figures.py: figures that the benches derive from their trips
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cobalt_trip import benches, deck
from cobalt_trip.benches import BenchError, Environment
from cobalt_trip.search import Threshold

ENV = Environment(header=None, netlist=None, folder=None, top=None, vdd=3.3)


class Trips:
    """Stands in for the macro, with a trip given for every setting."""

    def __init__(self, trip_of):
        self.trip_of = trip_of
        self.brackets = []

    def trip(self, setting, low, high, widen=1):
        value = self.trip_of(setting)
        self.brackets.append((setting, low, high))
        assert low - widen * (high - low) <= value <= high + widen * (high - low), "bracket cannot reach"
        return Threshold(value, value - 0.05, value + 0.05, [])


# ---------------------------------------------------------------------------
# supply
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("by_supply", [
    {2.7: 150.9, 3.3: 150.2, 3.6: 149.8},
    {2.7: 149.6, 3.3: 150.2, 3.6: 150.7},
    {2.7: 150.4, 3.3: 149.9, 3.6: 150.1},
])
def test_supply_shift_is_the_largest_minus_the_smallest(by_supply):
    figures = {}
    benches.supply(Trips(lambda setting: by_supply[setting.vdd]), ENV, figures)
    assert figures["trip_2v7_c"] == by_supply[2.7]
    assert figures["trip_3v3_c"] == by_supply[3.3]
    assert figures["trip_3v6_c"] == by_supply[3.6]
    assert figures["trip_shift_c"] == pytest.approx(max(by_supply.values()) - min(by_supply.values()))


def test_supply_searches_start_near_the_nominal_trip():
    macro = Trips(lambda setting: {2.7: 151.0, 3.3: 150.5, 3.6: 150.3}[setting.vdd])
    benches.supply(macro, ENV, {})
    first, *later = macro.brackets
    assert first[0].vdd == 3.3 and first[2] - first[1] == 50
    for setting, low, high in later:
        assert setting.code == 16 and not setting.test
        assert low < 150.5 < high and high - low < 2


# ---------------------------------------------------------------------------
# trim_range
# ---------------------------------------------------------------------------

def ladder(steps, start=130.0):
    trips = [start]
    for step in steps:
        trips.append(trips[-1] + step)
    return trips


def sequential(macro):
    return lambda parts: [benches.ladder(macro, 3.3, codes) for codes in parts]


def folder_env(folder):
    return Environment(header=None, netlist=None, folder=folder, top=None, vdd=3.3)


@pytest.mark.parametrize("big, small", [(3, 27), (27, 3)])
def test_trim_range_picks_the_largest_and_smallest_step(big, small, tmp_path):
    steps = [1.25] * 31
    steps[big] = 1.45
    steps[small] = 0.95
    trips = ladder(steps)
    figures = {}
    benches.trim_range(sequential(Trips(lambda setting: trips[setting.code])), folder_env(tmp_path),
                       figures)
    assert figures["step_max_c"] == pytest.approx(1.45)
    assert figures["step_min_c"] == pytest.approx(0.95)
    assert figures["down_c"] == pytest.approx(trips[16] - trips[0])
    assert figures["up_c"] == pytest.approx(trips[31] - trips[16])
    assert figures["trip_code0_c"] == trips[0]
    assert figures["trip_code31_c"] == trips[31]

    rows = (tmp_path / "trim_range.csv").read_text().splitlines()
    assert rows[0] == "code,trip_c"
    assert len(rows) == 33
    assert rows[big + 2] == f"{big + 1},{trips[big + 1]:.4f}"


def test_trim_range_brackets_each_code_above_the_last_trip(tmp_path):
    trips = ladder([1.25] * 31, start=131.0)
    macro = Trips(lambda setting: trips[setting.code])
    benches.trim_range(sequential(macro), folder_env(tmp_path), {})
    assert [setting.code for setting, _, _ in macro.brackets] == list(range(32))
    for (setting, low, high), last in zip(macro.brackets[1:], trips):
        if setting.code % 8:
            assert last < low < high < last + 2.5


def test_trim_range_starts_each_part_on_the_design_estimate(tmp_path):
    trips = ladder([1.25] * 31, start=131.0)
    macro = Trips(lambda setting: trips[setting.code])
    benches.trim_range(sequential(macro), folder_env(tmp_path), {})
    firsts = [(setting.code, low, high) for setting, low, high in macro.brackets if setting.code % 8 == 0]
    assert firsts == [(code, 125.0 + (code - 16) * 1.25, 175.0 + (code - 16) * 1.25)
                      for code in (0, 8, 16, 24)]


def test_trim_range_fails_on_a_missing_part(tmp_path):
    macro = Trips(lambda setting: 150.0 + (setting.code - 16) * 1.25)
    with pytest.raises(BenchError):
        benches.trim_range(lambda parts: [benches.ladder(macro, 3.3, codes) for codes in parts[:-1]],
                           folder_env(tmp_path), {})


def test_code_steps_order():
    assert benches.code_steps([1.0, 2.5, 3.0, 4.0]) == (1.5, 0.5)
    assert benches.code_steps([1.0, 1.5, 3.0, 4.0]) == (1.5, 0.5)
    with pytest.raises(BenchError):
        benches.code_steps([150.0])


# ---------------------------------------------------------------------------
# ripple
# ---------------------------------------------------------------------------

def burst_response(edges_at, high_from=None, stop=15e-6):
    time = np.linspace(0, stop, 15001)
    ots = np.zeros_like(time)
    for begin, end in edges_at:
        ots[(time >= begin) & (time < end)] = 3.3
    if high_from is not None:
        ots[time >= high_from] = 3.3
    return time, ots


def test_ripple_counts_edges_inside_the_burst_only():
    start = deck.RIPPLE_START
    time, ots = burst_response([(2e-6, 3e-6), (start + 0.5e-6, start + 0.8e-6)])
    assert benches.ripple_edges(time, ots, 3.3) == 2
    time, ots = burst_response([(2e-6, 3e-6), (13e-6, 14e-6)])
    assert benches.ripple_edges(time, ots, 3.3) == 0


@pytest.mark.parametrize("high_from", [deck.RIPPLE_START - 1e-6, deck.RIPPLE_START + 1e-6])
def test_ripple_fails_unless_low_at_both_ends_of_the_burst(high_from):
    time, ots = burst_response([], high_from=high_from)
    with pytest.raises(BenchError):
        benches.ripple_edges(time, ots, 3.3)


def test_ripple_burst_is_whole_periods_of_100_mvpp_at_10_mhz():
    points = deck.ripple_points()
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert values.max() == pytest.approx(0.05) and values.min() == pytest.approx(-0.05)
    assert times[1] == pytest.approx(deck.RIPPLE_START)
    assert times[-1] == pytest.approx(deck.RIPPLE_START + 2e-6)
    assert values[-1] == pytest.approx(0, abs=1e-12)
    rising = np.nonzero((values[:-1] <= 0) & (values[1:] > 0))[0]
    assert len(rising) == 20


# ---------------------------------------------------------------------------
# Deck states
# ---------------------------------------------------------------------------

def test_state_values_of_the_bisection():
    normal = deck.Setting(vdd=3.3)
    assert deck.state_values(False, normal) == {"col0": 3.3, "n1_0": 0.0, "hys0": 3.3}
    assert deck.state_values(True, normal) == {"col0": 0.5, "n1_0": 3.3, "hys0": 0.0}
    assert deck.state_values(True, deck.Setting(vdd=2.7, test=True))["hys0"] == 2.7


def test_code_bits():
    values = deck.parameters(False, deck.Setting(code=22))
    assert [values[f"bit{bit}"] for bit in (4, 3, 2, 1, 0)] == [1, 0, 1, 1, 0]
