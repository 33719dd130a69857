# ---------------------------------------------------------------------------
# test_trim.py: the tester's procedure on known dice
# ---------------------------------------------------------------------------

import pytest

from cobalt_trip import benches
from cobalt_trip.measure import Undecided
from cobalt_trip.search import Outcome
from cobalt_trip import trim as procedure
from cobalt_trip.trim import INSERTION_C, TrimError, UndecidedTwice, successive_approximation


class Die:
    """Normal trip rising linearly with the code, test mode lower by a fixed step.

    undecided maps a code to the number of readings there that end between
    the rails before one decides.
    """

    def __init__(self, trip_at_zero, lsb, test_step, undecided=None):
        self.trip_at_zero, self.lsb, self.test_step = trip_at_zero, lsb, test_step
        self.undecided = dict(undecided or {})
        self.codes, self.readings = [], []

    def normal_trip(self, code):
        return self.trip_at_zero + self.lsb * code

    def run_step(self, code, reading=0):
        self.codes.append(code)
        self.readings.append(reading)
        if self.undecided.get(code, 0) > 0:
            self.undecided[code] -= 1
            raise Undecided("OTS at 1.6 V")
        level = int(INSERTION_C >= self.normal_trip(code) - self.test_step)
        return Outcome(level, level)

    def highest_tripping(self):
        return max(code for code in range(32) if self.normal_trip(code) - self.test_step <= INSERTION_C)


def trimmed_code(die):
    return successive_approximation(procedure.test_mode_comparison(die.run_step))


# ---------------------------------------------------------------------------
# Known dice
# ---------------------------------------------------------------------------

def test_die_between_codes_keeps_the_highest_code_that_trips():
    # normal trips at codes 7, 8 and 9 are 148.4, 149.6 and 150.8 C, and the
    # test step is 25 C plus half an LSB: code 8 lands 0.4 C under target.
    # Keeping the lowest code that does not trip gives 9 (150.8 C), and a
    # step of 25 C minus half an LSB gives 7 (148.4 C).
    die = Die(trip_at_zero=148.4 - 7 * 1.2, lsb=1.2, test_step=25 + 0.6)
    code = trimmed_code(die)
    assert code == 8
    assert die.normal_trip(code) == pytest.approx(149.6)


def test_half_lsb_sign_of_the_test_step():
    wrong_sign = Die(trip_at_zero=148.4 - 7 * 1.2, lsb=1.2, test_step=25 - 0.6)
    assert trimmed_code(wrong_sign) == 7


def test_sar_uses_one_comparison_a_bit_from_the_msb():
    die = Die(trip_at_zero=130.0, lsb=1.25, test_step=25.625)
    code = trimmed_code(die)
    assert die.codes[:2] == [16, 24]
    assert len(die.codes) == 5
    assert code == die.highest_tripping()


@pytest.mark.parametrize("trip_at_zero", [116.2, 123.9, 128.35, 130.0, 131.1, 137.45, 143.7])
def test_sar_matches_a_search_over_every_code(trip_at_zero):
    die = Die(trip_at_zero=trip_at_zero, lsb=1.25, test_step=25.625)
    code = trimmed_code(die)
    assert code == die.highest_tripping()
    assert abs(die.normal_trip(code) - 150.0) <= 0.625 + 1e-9


# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------
# With a 25.625 C test step, code c trips at the insertion when
# trip_at_zero + 1.25 c <= 150.625 C.

@pytest.mark.parametrize("trip_at_zero", [100.0, 111.875])
def test_die_that_trips_at_the_top_code_is_rejected(trip_at_zero):
    die = Die(trip_at_zero=trip_at_zero, lsb=1.25, test_step=25.625)
    with pytest.raises(TrimError, match="too low to trim"):
        trimmed_code(die)


def test_die_just_inside_the_top_rail_trims_to_30():
    die = Die(trip_at_zero=113.0, lsb=1.25, test_step=25.625)
    assert trimmed_code(die) == 30
    assert die.codes == [16, 24, 28, 30, 31]


@pytest.mark.parametrize("trip_at_zero", [160.0, 150.7])
def test_die_that_trips_at_no_code_is_rejected(trip_at_zero):
    die = Die(trip_at_zero=trip_at_zero, lsb=1.25, test_step=25.625)
    with pytest.raises(TrimError, match="too high to trim"):
        trimmed_code(die)
    assert die.codes == [16, 8, 4, 2, 1, 0]


def test_die_just_inside_the_bottom_rail_trims_to_0():
    die = Die(trip_at_zero=150.5, lsb=1.25, test_step=25.625)
    assert trimmed_code(die) == 0
    assert die.codes == [16, 8, 4, 2, 1, 0]


def test_die_at_code_1_needs_no_extra_comparison():
    die = Die(trip_at_zero=149.0, lsb=1.25, test_step=25.625)
    assert trimmed_code(die) == 1
    assert die.codes == [16, 8, 4, 2, 1]


# ---------------------------------------------------------------------------
# Garbled readings
# ---------------------------------------------------------------------------

def test_die_undecided_once_is_read_again_and_trimmed():
    plain = Die(trip_at_zero=130.0, lsb=1.25, test_step=25.625)
    expected = trimmed_code(plain)
    die = Die(trip_at_zero=130.0, lsb=1.25, test_step=25.625, undecided={24: 1})
    assert trimmed_code(die) == expected == 16
    assert die.codes == [16, 24, 24, 20, 18, 17]
    assert die.readings == [0, 0, 1, 0, 0, 0]


def test_die_undecided_twice_is_rejected():
    die = Die(trip_at_zero=130.0, lsb=1.25, test_step=25.625, undecided={24: 2})
    with pytest.raises(UndecidedTwice, match="code 24: OTS undecided twice"):
        trimmed_code(die)
    assert die.codes == [16, 24, 24]
    assert die.readings == [0, 0, 1]


def test_undecided_twice_is_a_rejection():
    calls = []

    def garbled(code, reading):
        calls.append((code, reading))
        raise Undecided("OTS at 1.6 V")
    with pytest.raises(TrimError, match="undecided twice"):
        successive_approximation(procedure.test_mode_comparison(garbled))
    assert calls == [(16, 0), (16, 1)]


def test_second_reading_is_judged_on_its_own_edges():
    readings = iter([Undecided("OTS at 1.6 V"), Outcome(1, 2)])

    def chattering(code, reading):
        outcome = next(readings)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    with pytest.raises(TrimError, match="2 OTS edges"):
        successive_approximation(procedure.test_mode_comparison(chattering))


@pytest.mark.parametrize("outcome", [Outcome(1, 2), Outcome(1, 0), Outcome(0, 1)])
def test_inconsistent_reading_fails(outcome):
    with pytest.raises(TrimError):
        successive_approximation(procedure.test_mode_comparison(lambda code, reading: outcome))


# ---------------------------------------------------------------------------
# Bench procedure
# ---------------------------------------------------------------------------

class Insertion:
    """Stands in for the macro and records what each comparison asked for."""

    def __init__(self, die):
        self.die, self.calls = die, []

    def outcome(self, temperature, setting, tripped, attempt=0, stop=None):
        self.calls.append((temperature, setting, tripped, stop))
        return self.die.run_step(setting.code, reading=int(stop > benches.TRIM_WINDOWS[0]))


def test_bench_trim_runs_at_the_insertion_in_test_mode():
    die = Die(trip_at_zero=148.4 - 7 * 1.2, lsb=1.2, test_step=25.6)
    tester = Insertion(die)
    assert benches.run_trim(tester) == 8
    for temperature, setting, tripped, stop in tester.calls:
        assert temperature == 125.0
        assert setting.test and setting.vdd == 3.3 and not tripped
        assert not setting.ramp and not setting.ripple
        assert stop == 40e-6


def test_bench_trim_reads_again_on_the_longer_window():
    die = Die(trip_at_zero=130.0, lsb=1.25, test_step=25.625, undecided={16: 1})
    tester = Insertion(die)
    assert benches.run_trim(tester) == 16
    assert [stop for *_, stop in tester.calls[:3]] == [40e-6, 160e-6, 40e-6]
    assert die.codes[:3] == [16, 16, 24]
