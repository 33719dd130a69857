# ---------------------------------------------------------------------------
# test_vref_ramp.py: bisection of the tolerated VREF ramp
# ---------------------------------------------------------------------------

import pytest

from cobalt_trip.vref_ramp import RATIO, RampError, bisect


@pytest.mark.parametrize("limit", [3.7, 48.0, 610.0])
def test_bisection_brackets_a_known_limit(limit):
    found = bisect(lambda ramp: ramp <= limit)
    assert found.passing <= limit < found.failing
    assert found.failing / found.passing <= RATIO


def test_bisection_does_not_take_a_factor_of_two():
    found = bisect(lambda ramp: ramp <= 40.0)
    assert 40.0 / RATIO <= found.passing <= 40.0


def test_a_hold_that_fails_the_shortest_ramp_is_an_error():
    with pytest.raises(RampError):
        bisect(lambda ramp: False)


def test_a_hold_that_tolerates_every_ramp_has_no_failing_end():
    found = bisect(lambda ramp: True)
    assert found.failing is None and found.passing == 1000.0


def test_a_failed_run_stops_the_search():
    def passes(ramp):
        if ramp > 100:
            raise RampError("run failed")
        return True
    with pytest.raises(RampError):
        bisect(passes)
