# ---------------------------------------------------------------------------
# test_search.py: bisection on a stub with hysteresis
# ---------------------------------------------------------------------------

import pytest

from cobalt_trip.macro import SLOW_WINDOWS, WINDOWS
from cobalt_trip.measure import Undecided
from cobalt_trip.search import (RESOLUTION, NotBracketed, Outcome, SearchError, decide,
                                find_threshold)


class Die:
    """Comparator with hysteresis: trips at or above trip, releases below release."""

    def __init__(self, trip, release):
        self.trip, self.release = trip, release
        self.temperatures = []

    def step(self, tripped):
        def run(temperature, attempt, slow=False):
            self.temperatures.append(temperature)
            if tripped:
                level = int(temperature >= self.release)
                return Outcome(level, 1 - level)
            level = int(temperature >= self.trip)
            return Outcome(level, level)
        return run


def test_trip_and_release_of_a_die_with_hysteresis():
    die = Die(trip=151.37, release=128.91)
    trip = find_threshold(die.step(False), 125, 175, start=0)
    release = find_threshold(die.step(True), 105, 155, start=1)
    assert trip.temperature == pytest.approx(151.37, abs=0.05)
    assert release.temperature == pytest.approx(128.91, abs=0.05)
    assert trip.high - trip.low <= 0.1
    assert trip.low <= 151.37 <= trip.high


def test_searches_from_the_wrong_state_find_the_other_threshold():
    die = Die(trip=151.37, release=128.91)
    found = find_threshold(die.step(True), 125, 175, start=1)
    assert found.temperature < 130


def test_step_count_of_a_bisection():
    die = Die(trip=150.2, release=130.0)
    found = find_threshold(die.step(False), 125, 175, start=0)
    # two bracket ends, nine halvings of 50 C down to 0.1 C, one slow check
    assert len(die.temperatures) == 12
    assert die.temperatures[:2] == [125, 175]
    assert die.temperatures[-1] == found.low


def test_bracket_widens_once_upward_and_downward():
    die = Die(trip=181.0, release=160.0)
    assert find_threshold(die.step(False), 125, 175, start=0, widen=1).temperature == pytest.approx(181.0, abs=0.05)
    die = Die(trip=119.0, release=99.0)
    assert find_threshold(die.step(False), 125, 175, start=0, widen=1).temperature == pytest.approx(119.0, abs=0.05)


@pytest.mark.parametrize("trip", [185.0, 240.0, 60.0])
def test_threshold_outside_the_bracket_is_not_found(trip):
    die = Die(trip=trip, release=trip - 20)
    with pytest.raises(NotBracketed):
        find_threshold(die.step(False), 125, 175, start=0, widen=0 if trip == 185.0 else 1)


def test_two_edges_void_the_search():
    def oscillating(temperature, attempt, slow):
        return Outcome(int(temperature > 150), 2 if abs(temperature - 150) < 5 else int(temperature > 150))
    with pytest.raises(SearchError, match="oscillates"):
        find_threshold(oscillating, 125, 175, start=0)


def test_final_level_without_its_edge_voids_the_search():
    def inconsistent(temperature, attempt, slow):
        return Outcome(int(temperature > 150), 0)
    with pytest.raises(SearchError):
        find_threshold(inconsistent, 125, 175, start=0)


def test_undecided_step_is_retried_once_on_a_longer_window():
    attempts = []

    def late(temperature, attempt, slow):
        attempts.append(attempt)
        if attempt == 0:
            raise Undecided("mid-level")
        return Outcome(1, 1)
    assert decide(late, 150.0).level == 1
    assert attempts == [0, 1]


def test_undecided_twice_fails():
    def garbled(temperature, attempt, slow):
        raise Undecided("mid-level")
    with pytest.raises(SearchError, match="undecided"):
        find_threshold(garbled, 125, 175, start=0)


# ---------------------------------------------------------------------------
# Slow regeneration near the threshold
# ---------------------------------------------------------------------------

class SlowDie:
    """Comparator whose switching time is product / distance beyond its threshold.

    The macro at tt releases after 1.03 us C over the distance below
    130.2245 C, so a step 0.03 C below the release switches only after 34 us.
    """

    def __init__(self, threshold, product, start, windows=None):
        self.threshold, self.product, self.start = threshold, product, start
        self.windows = windows
        self.slow_steps = []

    def __call__(self, temperature, attempt, slow=False):
        windows = self.windows or (SLOW_WINDOWS if slow else WINDOWS)
        if slow:
            self.slow_steps.append(temperature)
        beyond = self.threshold - temperature if self.start else temperature - self.threshold
        if beyond > 0 and self.product / beyond < windows[attempt]:
            return Outcome(1 - self.start, 1)
        return Outcome(self.start, 0)


@pytest.mark.parametrize("start, threshold, low, high", [
    (1, 130.2245, 105.0, 155.0),     # release at tt
    (0, 150.1750, 125.0, 175.0),     # trip, slow above its threshold
])
def test_slow_edge_misread_on_the_first_window_is_found_by_the_slow_check(start, threshold,
                                                                          low, high):
    # the first window for every step, as the bisection ran without its slow check
    quick = SlowDie(threshold, 1.03e-6, start=start, windows=(WINDOWS[0], WINDOWS[0]))
    misread = find_threshold(quick, low, high, start=start)
    assert abs(misread.temperature - threshold) > 0.06
    assert not misread.low <= threshold <= misread.high

    die = SlowDie(threshold, 1.03e-6, start=start)
    found = find_threshold(die, low, high, start=start)
    assert abs(found.temperature - threshold) <= RESOLUTION / 2
    assert found.low <= threshold <= found.high
    # the end read on the first window switched late, so the bracket moved once
    assert len(die.slow_steps) == 2


def test_release_at_tt_moves_up_by_the_misread():
    quick = SlowDie(130.2245, 1.03e-6, start=1, windows=(WINDOWS[0], WINDOWS[0]))
    assert find_threshold(quick, 105, 155, start=1).temperature == pytest.approx(130.146, abs=0.001)
    found = find_threshold(SlowDie(130.2245, 1.03e-6, start=1), 105, 155, start=1)
    assert found.temperature == pytest.approx(130.244, abs=0.001)


@pytest.mark.parametrize("start", [0, 1])
def test_slow_edges_anywhere_in_the_bracket_stay_within_the_resolution(start):
    # worst case bound: half the final bracket plus product over the slow window
    bound = 0.5 * 50 / 512 + 2e-6 / SLOW_WINDOWS[0]
    for index in range(400):
        threshold = 120.0 + index * 0.0253
        die = SlowDie(threshold, 2e-6, start=start)
        found = find_threshold(die, 105, 155, start=start)
        assert abs(found.temperature - threshold) <= bound, threshold


def test_end_that_keeps_switching_on_the_slow_window_fails():
    def drifting(temperature, attempt, slow):
        if slow:
            return Outcome(0, 1)
        level = int(temperature >= 130.0)
        return Outcome(level, 1 - level)
    with pytest.raises(SearchError, match="slow window"):
        find_threshold(drifting, 105, 155, start=1)
