# ---------------------------------------------------------------------------
# trim.py: production trim of TRIM[4:0] at one insertion
# ---------------------------------------------------------------------------

from .measure import Undecided

BITS           = 5
CENTRE_CODE    = 16
INSERTION_C    = 125.0
INSERTION_VDD  = 3.3
TARGET_C       = 150.0
READINGS       = 2        # a first reading, then one on a longer window


class TrimError(RuntimeError):
    pass


class UndecidedTwice(TrimError):
    """OTS lay between the rails at the end of both readings of one comparison."""


def successive_approximation(trips, bits=BITS):
    """Highest code at which the part trips, found one bit at a time from the MSB.

    The trip rises with the code, so every code below a tripping one trips
    too. A die whose trip is not bracketed by the trim range is rejected:
    one that ends at code 0 gets one more comparison there, and one that
    trips at the top code may belong above it.
    """
    top = (1 << bits) - 1
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if trips(trial):
            code = trial

    # rails
    if code == top:
        raise TrimError(f"trips at code {top}, so its trip is too low to trim and its code would lie above {top}")
    if code == 0 and not trips(0):
        raise TrimError("trips at no code, so its trip is too high to trim and its code would lie below 0")
    return code


def test_mode_comparison(run_step):
    """Turn a test-mode step runner into the tester's trips(code).

    run_step(code, reading) runs one transient from untripped at the
    insertion, over a longer window on the second reading, and returns an
    Outcome. TEST holds HYS high, so each comparison stands alone.
    """
    def read(code):
        # Close to its threshold the part may still be settling when the
        # first window ends, as in the bisection, so a level between the
        # rails is read once more on the longer window before the die is
        # rejected.
        for reading in range(READINGS):
            try:
                return run_step(code, reading)
            except Undecided as error:
                reason = error
        raise UndecidedTwice(f"code {code}: OTS undecided twice at the insertion: {reason}")

    def trips(code):
        outcome = read(code)
        if outcome.edges > 1:
            raise TrimError(f"code {code}: {outcome.edges} OTS edges at the insertion")
        if outcome.edges != outcome.level:
            raise TrimError(f"code {code}: OTS ends at {outcome.level} with {outcome.edges} edges")
        return outcome.level == 1

    return trips
