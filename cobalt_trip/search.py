# ---------------------------------------------------------------------------
# search.py: bisection of a threshold on temperature
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from .measure import Undecided

RESOLUTION  = 0.1    # C
ATTEMPTS    = 2      # a first window, then one longer window
SLOW_CHECKS = 4      # slow steps at the end that did not switch


class SearchError(RuntimeError):
    pass


class NotBracketed(SearchError):
    """The threshold lies outside the bracket after every allowed move."""


@dataclass
class Outcome:
    level: int           # OTS at the end of the step
    edges: int           # OTS edges during the step
    detail: dict = field(default_factory=dict)


@dataclass
class Threshold:
    temperature: float
    low: float
    high: float
    steps: list          # (temperature, Outcome) in the order run


def decide(step, temperature, slow=False):
    """Run one step, and once more over a longer window if OTS is left mid-level."""
    for attempt in range(ATTEMPTS):
        try:
            return step(temperature, attempt, slow)
        except Undecided as error:
            reason = error
    raise SearchError(f"OTS undecided at {temperature:.3f} C after {ATTEMPTS} windows: {reason}")


def _checked(step, temperature, start, steps, slow=False):
    outcome = decide(step, temperature, slow)
    steps.append((temperature, outcome))
    if outcome.edges > 1:
        raise SearchError(f"{outcome.edges} OTS edges at {temperature:.3f} C, so OTS oscillates")
    if outcome.edges != int(outcome.level != start):
        raise SearchError(f"OTS ends at {outcome.level} from {start} with {outcome.edges} "
                          f"edges at {temperature:.3f} C")
    return outcome.level


def find_threshold(step, low, high, start, resolution=RESOLUTION, widen=0):
    """Temperature where the step's final OTS level turns from 0 to 1.

    step(temperature, attempt, slow) runs from the fixed starting level start
    and returns an Outcome, over a longer window when slow is set. OTS must
    end low at the low end of the bracket and high at its high end. A
    bracket end that fails this is moved outward by the bracket's width, at
    most widen times in all, and the search fails after that.
    """
    if not high > low:
        raise SearchError("the bracket is empty")
    steps = []
    width = high - low

    # bracket ends
    moves = 0
    high_known = False
    while _checked(step, low, start, steps) != 0:
        if moves == widen:
            raise NotBracketed(f"OTS is already high at the low end {low:.3f} C")
        moves += 1
        high, low, high_known = low, low - width, True
    while not high_known:
        if _checked(step, high, start, steps) == 1:
            break
        if moves == widen:
            raise NotBracketed(f"OTS is still low at the high end {high:.3f} C")
        moves += 1
        low, high = high, high + width

    # bisection
    halvings = max(0, math.ceil(math.log2((high - low) / resolution)))
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        if _checked(step, middle, start, steps):
            high = middle
        else:
            low = middle

    # end that did not switch, again over the slow window
    # Near its threshold the macro regenerates in a time that grows as the
    # inverse of the distance, so a step just on the switching side can end
    # the first window still at its starting level. Only that reading can be
    # wrong, so the end that kept its level is stepped again slowly, and the
    # bracket moves past it by its width for as long as it switches.
    width = high - low
    for _ in range(SLOW_CHECKS):
        end = low if start == 0 else high
        if _checked(step, end, start, steps, slow=True) == start:
            return Threshold(0.5 * (low + high), low, high, steps)
        if start == 0:
            low, high = low - width, low
        else:
            low, high = high, high + width
    raise SearchError(f"OTS still switches on the slow window at {end:.3f} C "
                      f"after {SLOW_CHECKS} slow steps")
