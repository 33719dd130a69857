# ---------------------------------------------------------------------------
# test_bench_figures.py: figures that the benches derive from their trips
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cobalt_trip import benches, deck
from cobalt_trip.benches import BenchError, Environment
from cobalt_trip.measure import MeasureError
from cobalt_trip.search import Outcome, SearchError, Threshold
from cobalt_trip.spice import SpiceError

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


# ---------------------------------------------------------------------------
# trim
# ---------------------------------------------------------------------------

class Trimmed:
    """Stands in for the macro in the trim bench.

    The normal trip rises 1.25 C a code from untrimmed at code 16, test mode
    lies 25.625 C lower, and a search in test mode can be made to fail.
    """

    def __init__(self, untrimmed, hysteresis, test_failure=None, trimmed_failure=None):
        self.untrimmed, self.hysteresis = untrimmed, hysteresis
        self.test_failure, self.trimmed_failure = test_failure, trimmed_failure
        self.searches = []

    def normal_trip(self, code):
        return self.untrimmed + (code - 16) * 1.25

    def outcome(self, temperature, setting, tripped, attempt=0, stop=None):
        level = int(temperature >= self.normal_trip(setting.code) - 25.625)
        return Outcome(level, level)

    def trip(self, setting, low, high, widen=1):
        self.searches.append(("trip", setting))
        if setting.test:
            if self.test_failure:
                raise self.test_failure
            value = self.normal_trip(setting.code) - 25.625
        else:
            if self.trimmed_failure:
                raise self.trimmed_failure
            value = self.normal_trip(setting.code)
        assert low - widen * (high - low) <= value <= high + widen * (high - low), "bracket cannot reach"
        return Threshold(value, value - 0.05, value + 0.05, [])

    def release(self, setting, low, high, widen=1):
        self.searches.append(("release", setting))
        value = self.normal_trip(setting.code) - self.hysteresis
        return Threshold(value, value - 0.05, value + 0.05, [])


def trim_run(macro, vdd, capsys):
    env = Environment(header=None, netlist=None, folder=None, top=None, vdd=vdd)
    status = benches.run("trim", lambda figures, counts: benches.trim(macro, env, figures))
    out, err = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, printed, err


def test_trim_figures_of_a_known_die(capsys):
    # code 16 trips at 151.1 C in test mode +25.625 C, so code 15 is the
    # highest that trips at 125 C and the trimmed trip is 149.85 C
    status, printed, err = trim_run(Trimmed(untrimmed=151.1, hysteresis=19.6), 3.6, capsys)
    assert status == 0, err
    assert printed["code"] == "15"
    assert float(printed["trip_error_c"]) == pytest.approx(-0.15)
    assert float(printed["hysteresis_c"]) == pytest.approx(19.6)
    assert float(printed["untrimmed_trip_c"]) == pytest.approx(151.1)
    assert float(printed["test_step_c"]) == pytest.approx(25.625)


def test_trim_leaves_the_test_step_to_the_higher_supplies(capsys):
    macro = Trimmed(untrimmed=151.1, hysteresis=19.6)
    status, printed, err = trim_run(macro, 2.7, capsys)
    assert status == 0, err
    assert float(printed["trip_error_c"]) == pytest.approx(-0.15)
    assert "test_step_c" not in printed and "test_step_c_failed" not in printed
    assert not any(setting.test for _, setting in macro.searches)


def test_trim_figures_stand_when_the_test_step_search_fails(capsys):
    failure = SearchError("3 OTS edges at 126.895 C, so OTS oscillates")
    macro = Trimmed(untrimmed=151.1, hysteresis=19.02, test_failure=failure)
    status, printed, err = trim_run(macro, 3.6, capsys)
    assert status == 0
    assert float(printed["trip_error_c"]) == pytest.approx(-0.15)
    assert float(printed["hysteresis_c"]) == pytest.approx(19.02)
    assert float(printed["untrimmed_trip_c"]) == pytest.approx(151.1)
    assert "test_step_c" not in printed and printed["test_step_c_failed"] == "1"
    assert "test_step_c not measured: SearchError: 3 OTS edges at 126.895 C" in err

    # the test-mode search ran last
    assert macro.searches[-1][1].test
    assert all(not setting.test for _, setting in macro.searches[:-1])


def test_trim_fails_when_a_simulation_of_the_test_step_fails(capsys):
    macro = Trimmed(untrimmed=151.1, hysteresis=19.6, test_failure=SpiceError("simulation aborted"))
    status, printed, err = trim_run(macro, 3.3, capsys)
    assert status == 1
    assert "test_step_c" not in printed
    assert float(printed["trip_error_c"]) == pytest.approx(-0.15)
    assert "SpiceError: simulation aborted" in err


def test_trim_fails_when_the_trimmed_trip_is_not_found(capsys):
    macro = Trimmed(untrimmed=151.1, hysteresis=19.6, trimmed_failure=SearchError("still low"))
    status, printed, err = trim_run(macro, 3.3, capsys)
    assert status == 1
    assert printed["code"] == "15"
    assert "trip_error_c" not in printed and "test_step_c" not in printed
    assert "still low" in err


def test_figure_is_printed_once_as_it_is_set(capsys):
    figures = benches.Figures()
    figures["edges_max"] = 3
    assert capsys.readouterr().out == "edges_max = 3\n"
    with pytest.raises(BenchError):
        figures["edges_max"] = 1
    with pytest.raises(BenchError):
        figures.failed("edges_max")


# ---------------------------------------------------------------------------
# test_edges
# ---------------------------------------------------------------------------

class Comparisons:
    """Stands in for the macro in test mode.

    OTS rises at dc in a DC sweep. A comparison from untripped switches
    after k / (T - origin), so a 160 us one switches from switch upward and
    a 40 us one from switch + slower upward. With steady set, every edge
    comes at 30 us instead. chatter(number, temperature) gives the OTS edges
    of the comparison of that number, or None for a clean one.
    """

    def __init__(self, dc, switch, chatter=lambda number, temperature: None, failure=None,
                 slower=0.0023, steady=False):
        self.dc, self.switch, self.chatter, self.failure = dc, switch, chatter, failure
        self.slower, self.steady = slower, steady
        self.constant = slower / (1 / 40e-6 - 1 / 160e-6)
        self.origin = switch - self.constant / 160e-6
        self.comparisons = []
        self.windows = []

    def sweep(self, setting, low, high, step):
        assert setting.test and setting.code == 16
        temperatures = np.arange(round((high - low) / step) + 1) * step + low
        return temperatures, np.where(temperatures >= self.dc, setting.vdd, 0.0)

    def edge_time(self, temperature, stop):
        if self.steady:
            return 30e-6 if temperature >= self.switch + (self.slower if stop == 40e-6 else 0) else None
        if temperature <= self.origin:
            return None
        when = self.constant / (temperature - self.origin)
        return when if when < stop else None

    def run(self, temperature, setting, tripped, stop):
        assert setting.test and setting.code == 16 and not tripped and stop in (40e-6, 160e-6)
        if self.failure:
            raise self.failure
        first = self.edge_time(temperature, stop)
        edges = self.chatter(len(self.comparisons), temperature)
        if edges is None:
            edges = int(first is not None)
        first = first if first is not None else 1e-6
        self.comparisons.append(temperature)
        self.windows.append(stop)

        # levels alternate, the first edge at its time and one a microsecond after it
        time = np.linspace(0, stop, 16001)
        ots = np.zeros_like(time)
        for index in range(edges):
            ots[time >= first + index * 1e-6] = setting.vdd * ((index + 1) % 2)
        return {"time": time, "v(ots)": ots}


def edge_run(macro, vdd=3.3):
    env = Environment(header=None, netlist=None, folder=None, top=None, vdd=vdd)
    figures = {}
    benches.edges_in_test_mode(macro, env, figures)
    return figures


def test_rising_crossing_of_a_known_sweep():
    temperatures = np.array([120.0, 121.0, 122.0, 123.0])
    index, threshold = benches.rising_crossing(temperatures, np.array([0.0, 0.2, 3.0, 3.3]), 3.3)
    assert index == 1
    assert threshold == pytest.approx(121.0 + (1.65 - 0.2) / 2.8)


@pytest.mark.parametrize("ots, words", [
    ([0.0, 0.1, 0.2, 0.1], "stays low"),
    ([3.3, 3.3, 3.2, 3.3], "stays high"),
    ([3.3, 3.3, 0.1, 0.0], "no single threshold"),
    ([0.0, 3.3, 0.0, 3.3], "3 times"),
])
def test_sweep_without_one_rising_threshold_fails(ots, words):
    with pytest.raises(BenchError, match=words):
        benches.rising_crossing(np.array([120.0, 121.0, 122.0, 123.0]), np.array(ots), 3.3)


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        benches.rising_crossing(np.array([120.0, 121.0, 122.0]), np.array([0.0, np.nan, 3.3]), 3.3)
    with pytest.raises(MeasureError):
        benches.rising_crossing(np.array([120.0, 121.0]), np.array([0.0, 3.3, 3.3]), 3.3)


def test_edges_of_a_clean_part():
    # DC threshold 124.7242 C, the 160 us comparison switches 3 mK higher and
    # the 40 us one 2.3 mK above that
    macro = Comparisons(dc=124.7242, switch=124.7272)
    figures = edge_run(macro)
    assert figures["dc_threshold_c"] == pytest.approx(124.5)
    assert figures["threshold_c"] == pytest.approx(124.7272, abs=10e-6)
    assert figures["edges_max"] == 1
    assert figures["comparisons"] == len(macro.comparisons) == 2 + 10 + 1 + 5

    # bracket ends from the 1 C sweep and the first reading's bisection on
    # 40 us, then a probe and 5 comparisons 10 uK apart on 160 us across the
    # threshold that the edge times place
    assert macro.comparisons[:2] == [124.0, 125.0]
    assert macro.windows == [40e-6] * 12 + [160e-6] * 6
    across = macro.comparisons[-5:]
    assert np.diff(across) == pytest.approx(np.full(4, 10e-6), abs=1e-9)
    assert abs(across[2] - 124.7272) < 5e-6


@pytest.mark.parametrize("slower", [0.0005, 0.02])
def test_edges_place_the_second_reading_from_the_edge_times(slower):
    macro = Comparisons(dc=124.7242, switch=124.7272, slower=slower)
    figures = edge_run(macro)
    assert figures["threshold_c"] == pytest.approx(124.7272, abs=10e-6)
    assert macro.windows[-5:] == [160e-6] * 5 and len(macro.comparisons) <= 2 + 10 + 1 + 5


def test_edges_bisect_the_second_reading_when_the_edge_times_mislead():
    # every edge at 30 us, so the edge times place nothing and the first row
    # of comparisons switches throughout
    macro = Comparisons(dc=124.7242, switch=124.7272, slower=0.006, steady=True)
    figures = edge_run(macro)
    assert figures["threshold_c"] == pytest.approx(124.7272, abs=10e-6)
    assert figures["edges_max"] == 1


def predicted(switched):
    return benches.predicted_threshold(switched, 160e-6)


def test_prediction_of_a_known_law():
    # 1/t = (T - 124.0) / 1e-7, so 160 us falls at 124.000625 C
    law = [(124.0 + 1e-7 / when, when) for when in (20e-6, 39e-6, 10e-6)]
    assert predicted(law) == pytest.approx(124.000625, abs=1e-9)
    assert predicted(law[::-1]) == pytest.approx(124.000625, abs=1e-9)


@pytest.mark.parametrize("switched", [[], [(124.1, 30e-6)], [(124.1, 30e-6), (124.2, 30e-6)],
                                      [(124.1, 20e-6), (124.2, 30e-6)]])
def test_prediction_refuses_a_flat_or_falling_law(switched):
    assert predicted(switched) is None


def test_edges_move_the_upper_end_past_a_slow_comparison():
    macro = Comparisons(dc=124.9, switch=125.3)
    figures = edge_run(macro)
    assert macro.comparisons[:3] == [124.0, 125.0, 126.0]
    assert figures["threshold_c"] == pytest.approx(125.3, abs=10e-6)


@pytest.mark.parametrize("first, second", [(13, 17), (17, 13)])
def test_edges_pick_the_largest_count_in_either_order(first, second):
    macro = Comparisons(dc=126.89, switch=126.8953,
                        chatter=lambda number, temperature: {first: 3, second: 2}.get(number))
    figures = edge_run(macro)
    assert figures["edges_max"] == 3
    assert figures["edges_max_at_c"] == macro.comparisons[first]


def test_edges_count_a_chatter_in_the_bisection():
    macro = Comparisons(dc=126.89, switch=126.8953,
                        chatter=lambda number, temperature: 4 if number == 5 else None)
    assert edge_run(macro)["edges_max"] == 4


def test_edges_fail_when_the_lower_end_switches():
    macro = Comparisons(dc=124.5, switch=123.0)
    with pytest.raises(BenchError, match="below the DC threshold"):
        edge_run(macro)


def test_edges_fail_when_no_comparison_switches():
    macro = Comparisons(dc=124.5, switch=128.5)
    with pytest.raises(BenchError, match="no comparison switches up to 127"):
        edge_run(macro)


def test_edges_fail_without_a_dc_threshold():
    with pytest.raises(BenchError, match="no threshold"):
        edge_run(Comparisons(dc=170.0, switch=170.0))


def test_edges_fail_when_a_transient_fails(capsys):
    macro = Comparisons(dc=124.5, switch=124.6, failure=SpiceError("timestep too small"))
    env = Environment(header=None, netlist=None, folder=None, top=None, vdd=3.3)
    status = benches.run("test_edges", lambda figures, counts: benches.edges_in_test_mode(macro, env, figures))
    out, err = capsys.readouterr()
    assert status == 1
    assert "dc_threshold_c = 124.5000" in out and "edges_max" not in out
    assert "SpiceError: timestep too small" in err
