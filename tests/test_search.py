# ---------------------------------------------------------------------------
# test_search.py: bisection on a stub with hysteresis
# ---------------------------------------------------------------------------

import pytest

from cobalt_trip.measure import Undecided
from cobalt_trip.search import NotBracketed, Outcome, SearchError, decide, find_threshold


class Die:
    """Comparator with hysteresis: trips at or above trip, releases below release."""

    def __init__(self, trip, release):
        self.trip, self.release = trip, release
        self.temperatures = []

    def step(self, tripped):
        def run(temperature, attempt):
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
    find_threshold(die.step(False), 125, 175, start=0)
    # two bracket ends, then nine halvings of 50 C down to 0.1 C
    assert len(die.temperatures) == 11
    assert die.temperatures[:2] == [125, 175]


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
    def oscillating(temperature, attempt):
        return Outcome(int(temperature > 150), 2 if abs(temperature - 150) < 5 else int(temperature > 150))
    with pytest.raises(SearchError, match="oscillates"):
        find_threshold(oscillating, 125, 175, start=0)


def test_final_level_without_its_edge_voids_the_search():
    def inconsistent(temperature, attempt):
        return Outcome(int(temperature > 150), 0)
    with pytest.raises(SearchError):
        find_threshold(inconsistent, 125, 175, start=0)


def test_undecided_step_is_retried_once_on_a_longer_window():
    attempts = []

    def slow(temperature, attempt):
        attempts.append(attempt)
        if attempt == 0:
            raise Undecided("mid-level")
        return Outcome(1, 1)
    assert decide(slow, 150.0).level == 1
    assert attempts == [0, 1]


def test_undecided_twice_fails():
    def garbled(temperature, attempt):
        raise Undecided("mid-level")
    with pytest.raises(SearchError, match="undecided"):
        find_threshold(garbled, 125, 175, start=0)
