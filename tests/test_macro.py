# ---------------------------------------------------------------------------
# test_macro.py: step readings of the macro on a scripted session
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cobalt_trip import deck
from cobalt_trip.deck import Setting
from cobalt_trip.macro import MAX_STEPS, SLOW_MAX_STEPS, SLOW_WINDOWS, WINDOWS, Macro
from cobalt_trip.measure import Undecided
from cobalt_trip.spice import SpiceError, TimestepError


class Script:
    """Stands in for a Session and plays back one reply per transient."""

    def __init__(self, replies):
        self.replies = list(replies)
        self.runs, self.altered = [], []
        self.transients = 0

    def alter(self, values):
        self.altered.append(dict(values))

    def transient(self, temperature, stop, max_step, vectors):
        self.transients += 1
        self.runs.append((temperature, stop, max_step))
        reply = self.replies.pop(0)
        if isinstance(reply, Exception):
            raise reply
        time = np.linspace(0, stop, 301)
        return {"time": time, "v(ots)": reply(time), "v(vdd)": np.full_like(time, 3.3),
                "v(xdut.xsense.nc)": np.full_like(time, 0.62)}


def scripted(replies):
    macro = Macro.__new__(Macro)
    macro.session = Script(replies)
    macro.vce_peak = -np.inf
    macro.step_retries = 0
    return macro


def rises_at(moment):
    return lambda time: np.where(time > moment, 3.3, 0.0)


def test_trip_step_reads_one_rising_edge_and_a_high_level():
    macro = scripted([rises_at(3e-6)])
    outcome = macro.outcome(151.0, Setting(), tripped=False)
    assert (outcome.level, outcome.edges) == (1, 1)
    assert macro.session.runs == [(151.0, WINDOWS[0], MAX_STEPS[0])]
    assert macro.session.altered[0]["col0"] == 3.3 and macro.session.altered[0]["hys0"] == 3.3
    assert macro.vce_peak == pytest.approx(0.62)


def test_mid_level_at_the_end_is_undecided():
    macro = scripted([lambda time: np.where(time > 3e-6, 1.6, 0.0)])
    with pytest.raises(Undecided):
        macro.outcome(150.0, Setting(), tripped=False)


def test_timestep_failure_is_run_again_with_a_finer_step():
    macro = scripted([TimestepError("timestep too small"), rises_at(3e-6)])
    assert macro.outcome(150.0, Setting(), tripped=False).level == 1
    assert [max_step for _, _, max_step in macro.session.runs] == list(MAX_STEPS[:2])
    assert macro.step_retries == 1


def test_timestep_failure_at_every_step_fails():
    macro = scripted([TimestepError("timestep too small")] * len(MAX_STEPS))
    with pytest.raises(TimestepError):
        macro.outcome(150.0, Setting(), tripped=False)


def test_other_simulator_errors_are_not_retried():
    macro = scripted([SpiceError("operating point failed"), rises_at(3e-6)])
    with pytest.raises(SpiceError):
        macro.outcome(150.0, Setting(), tripped=False)
    assert len(macro.session.runs) == 1


def test_confirming_run_retries_an_undecided_level_on_the_longer_window():
    macro = scripted([lambda time: np.where(time > 3e-6, 1.6, 0.0), rises_at(40e-6)])
    assert macro.confirm(150.5, Setting(), tripped=False, edges=1, level=1)
    assert [stop for _, stop, _ in macro.session.runs] == list(WINDOWS)


def test_slow_step_and_its_retry_run_on_the_slow_windows():
    macro = scripted([lambda time: np.where(time > 3e-6, 1.6, 0.0), rises_at(100e-6)])
    step = macro.stepper(Setting(), tripped=False)
    with pytest.raises(Undecided):
        step(150.0, 0, slow=True)
    assert step(150.0, 1, slow=True).level == 1
    assert [stop for _, stop, _ in macro.session.runs] == list(SLOW_WINDOWS)
    assert [max_step for _, _, max_step in macro.session.runs] == [SLOW_MAX_STEPS[0]] * 2


def test_late_edge_is_missed_on_the_first_window_and_seen_on_the_slow_one():
    macro = scripted([rises_at(40e-6), rises_at(40e-6)])
    step = macro.stepper(Setting(), tripped=False)
    quick, slow = step(150.0, 0), step(150.0, 0, slow=True)
    assert (quick.level, quick.edges) == (0, 0)
    assert (slow.level, slow.edges) == (1, 1)


def test_powerup_starts_from_zero_with_the_ramp():
    macro = scripted([lambda time: np.where((time > 2e-6) & (time < 20e-6), 3.3, 0.0)])
    assert macro.powerup(27.0, Setting()) == 0
    values = macro.session.altered[0]
    assert values["ramp"] == 1 and values["col0"] == values["n1_0"] == values["hys0"] == 0
    assert values["ripple_delay"] == deck.PARKED
