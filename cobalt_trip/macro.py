# ---------------------------------------------------------------------------
# macro.py: the macro in one ngspice session, step by step
# ---------------------------------------------------------------------------

import dataclasses

import numpy as np

from . import deck, measure
from .search import RESOLUTION, Outcome, SearchError, decide, find_threshold
from .spice import Session, TimestepError

MAX_STEPS      = (0.1e-6, 0.05e-6, 0.02e-6)   # s, then finer after 'timestep too small'
SLOW_MAX_STEPS = (0.4e-6, 0.1e-6, 0.05e-6)    # s, the same for a bisection's slow check
WINDOWS        = (30e-6, 120e-6)              # s, first window and the one retry
SLOW_WINDOWS   = (120e-6, 240e-6)             # s, the same for a bisection's slow check
POWERUP_STOP   = (60e-6, 120e-6)              # s
RIPPLE_STOP    = 15e-6                        # s
CONFIRM_OFFSET = 0.5                          # C


class Macro:
    """cobalt_trip loaded once, with every step altered, reset and simulated."""

    def __init__(self, folder, header, netlist, top, title="cobalt_trip bench"):
        path = deck.write_deck(folder, title, header, netlist, top)
        self.vectors = deck.vectors(top)
        self.sense_node = self.vectors[-1]
        self.session = Session(folder, path)
        self.vce_peak = -np.inf
        self.step_retries = 0

    vectors = deck.VECTORS
    sense_node = deck.VECTORS[-1]
    sweeps = 0

    @property
    def transients(self):
        return self.session.transients

    def close(self):
        self.session.close()

    # -----------------------------------------------------------------------
    # One transient
    # -----------------------------------------------------------------------

    def step_values(self, temperature, setting, tripped):
        return deck.parameters(tripped, setting)

    def note(self, data):
        self.vce_peak = max(self.vce_peak, float(np.max(data[self.sense_node])))

    def run(self, temperature, setting, tripped, stop, max_steps=MAX_STEPS):
        # Near the trip the SG13G2 models can stop on 'timestep too small' at
        # 0.1 us; the same step is run again with a finer limit before it counts.
        for max_step in max_steps:
            self.session.alter(self.step_values(temperature, setting, tripped))
            try:
                data = self.session.transient(temperature, stop, max_step, self.vectors)
                break
            except TimestepError:
                if max_step == max_steps[-1]:
                    raise
                self.step_retries += 1
        self.note(data)
        return data

    def outcome(self, temperature, setting, tripped, attempt=0, stop=None, slow=False):
        """Final OTS level and its edges over one step; Undecided if OTS is mid-level."""
        # A slow check runs on a coarser step limit to keep its cost near that
        # of a first window. At tt the edge times 10 to 70 us into the step
        # moved by under 0.15 us between 0.1 and 0.4 us limits.
        windows, max_steps = (SLOW_WINDOWS, SLOW_MAX_STEPS) if slow else (WINDOWS, MAX_STEPS)
        data = self.run(temperature, setting, tripped, stop or windows[attempt], max_steps)
        time, ots = data["time"], data["v(ots)"]
        found = measure.edges(time, ots, measure.EDGE_LOW * setting.vdd,
                              measure.EDGE_HIGH * setting.vdd)
        final = measure.level(ots[-1], setting.vdd)
        return Outcome(final, len(found), {"edges": found})

    def stepper(self, setting, tripped):
        def step(temperature, attempt, slow=False):
            return self.outcome(temperature, setting, tripped, attempt, slow=slow)
        return step

    # -----------------------------------------------------------------------
    # DC temperature sweep
    # -----------------------------------------------------------------------

    def sweep(self, setting, low, high, step):
        """Temperatures and OTS of a .dc temp sweep, for a setting that holds no state.

        A part with hysteresis has two states between release and trip, and a
        DC sweep shows only one, so only test mode may be swept.
        """
        if not setting.test:
            raise SearchError("a DC sweep finds no threshold of a part with hysteresis")
        if not (high > low and 0 < step <= high - low):
            raise SearchError(f"sweep from {low} to {high} C in steps of {step} C")
        self.session.alter(self.step_values(low, setting, False))
        self.sweeps += 1
        self.session.command(f"dc temp {low:.15g} {high:.15g} {step:.15g}")
        temperatures = self.session.vector("temp-sweep")
        ots = self.session.vector("v(ots)")
        self.session.command("destroy all")

        # ngspice may drop the last point to rounding, never more
        expected = round((high - low) / step) + 1
        if not expected - 1 <= temperatures.size <= expected or ots.size != temperatures.size:
            raise SearchError(f"DC sweep from {low:.6f} to {high:.6f} C gave {temperatures.size} "
                              f"of {expected} points")
        return temperatures, ots

    # -----------------------------------------------------------------------
    # Thresholds
    # -----------------------------------------------------------------------

    def trip(self, setting, low, high, widen=1, resolution=RESOLUTION):
        """Rising trip, every step from untripped."""
        return find_threshold(self.stepper(setting, False), low, high, start=0, widen=widen,
                              resolution=resolution)

    def release(self, setting, low, high, widen=1, resolution=RESOLUTION):
        """Falling release, every step from tripped."""
        return find_threshold(self.stepper(setting, True), low, high, start=1, widen=widen,
                              resolution=resolution)

    def confirm(self, temperature, setting, tripped, edges, level):
        """True when one step shows the given edge count and final level.

        More than one edge is an oscillation and voids the run.
        """
        outcome = decide(self.stepper(setting, tripped), temperature)
        if outcome.edges > 1:
            raise SearchError(f"{outcome.edges} OTS edges at {temperature:.3f} C")
        return outcome.edges == edges and outcome.level == level

    # -----------------------------------------------------------------------
    # Power-up
    # -----------------------------------------------------------------------

    def powerup(self, temperature, setting):
        """OTS level at the end of a VDD ramp from zero."""
        ramped = dataclasses.replace(setting, ramp=True, ripple=False)
        for attempt, stop in enumerate(POWERUP_STOP):
            data = self.run(temperature, ramped, False, stop)
            try:
                return measure.level(data["v(ots)"][-1], setting.vdd)
            except measure.Undecided as error:
                if attempt == len(POWERUP_STOP) - 1:
                    raise SearchError(f"OTS undecided after power-up at {temperature:.3f} C: "
                                      f"{error}") from error

    # -----------------------------------------------------------------------
    # Ripple
    # -----------------------------------------------------------------------

    def ripple(self, temperature, setting):
        """Time and OTS of a run with the ripple burst, from untripped."""
        burst = dataclasses.replace(setting, ramp=False, ripple=True)
        data = self.run(temperature, burst, False, RIPPLE_STOP)
        return data["time"], data["v(ots)"]
