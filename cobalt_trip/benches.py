# ---------------------------------------------------------------------------
# benches.py: whole-macro command benches for signoff
# ---------------------------------------------------------------------------

import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deck, measure
from .deck import Setting
from .macro import CONFIRM_OFFSET, Macro
from .measure import MeasureError
from .search import NotBracketed, SearchError
from .spice import SpiceError
from .trim import (CENTRE_CODE, INSERTION_C, INSERTION_VDD, TARGET_C, TrimError,
                   successive_approximation, test_mode_comparison)

NOTE = ("note: the npn13G2 and rppd models are used above their characterised "
        "range (-40 to 125 C) near 150 to 170 C")

TRIM_WINDOWS    = (40e-6, 160e-6)   # s, one tester comparison and its second reading
LSB_C           = 1.25     # C, design step between codes
TEST_STEP_C     = 25.625   # C, design test step, 25 C plus half an LSB
HYSTERESIS_C    = 20.0     # C, design hysteresis
TRIP_BRACKET    = 25.0     # C either side of the design trip
RELEASE_C       = 130.0    # C, design release
TRIMMED_BRACKET = 5.0      # C either side of the target after trim
RELEASE_BRACKET = 3.0      # C either side of the design hysteresis
CODE_BRACKET    = 1.0      # C either side of a trip estimated from the code
TEST_BRACKET    = 1.5      # C either side of the design test step
SUPPLY_BRACKET  = 0.8      # C either side of the 3.3 V trip
NEAR_MOVES      = 3        # bracket moves allowed around an estimate
MIN_HYSTERESIS  = 10.0     # C, least release distance that counts as working
POWERUP_C       = 27.0
RIPPLE_OFFSET   = 2.0      # C below the trimmed trip
SUPPLIES        = (2.7, 3.3, 3.6)
CODE_STEP_LOW   = 0.4      # C, bracket of the next code's trip above the last one
CODE_STEP_HIGH  = 2.0      # C
CODE_MOVES      = 4
SWEEP_RANGE     = (95.0, 160.0)    # C, DC sweep in test mode
SWEEP_STEP      = 1.0      # C
EDGE_SPACING    = 10e-6    # C, comparisons across the second reading's threshold
EDGE_POINTS     = 5
EDGE_MOVES      = 2        # bracket moves above the DC crossing
COARSE_SPACING  = 1e-3     # C, first-reading bisection
SECOND_SPAN     = 4e-3     # C, first step down when the comparisons all switch
SECOND_MOVES    = 8        # doublings of that step
PROBE_SHARE     = 0.03     # of the way from the predicted to the first threshold
# The 32 codes run as four ladders in parallel to hold the bench's wall time,
# each starting from a design-step estimate with the full trip bracket.
CODE_PARTS      = tuple(tuple(range(first, first + 8)) for first in range(0, 32, 8))

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


class BenchError(RuntimeError):
    """A figure that the bench owes could not be measured."""


class Unmeasured(RuntimeError):
    """A search for a figure that feeds no row failed; the figures before it stand."""

    def __init__(self, figure, error):
        super().__init__(f"{figure} not measured: {type(error).__name__}: {error}")
        self.figure = figure


@dataclass
class Environment:
    header:  Path
    netlist: Path
    folder:  Path
    top:     Path       # None for the flat macro
    vdd:     float


def environment(root, flat=False):
    """flat: the netlist holds the whole drawn macro, so no top cell is included."""
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    # the tests point COBALT_TRIP_TOP at the behavioural stand-in
    top = Path(os.environ.get("COBALT_TRIP_TOP", root / "cells" / "cobalt_trip.spice"))
    return Environment(Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                       Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                       Path(os.environ["SIGNOFF_DIR"]).resolve(),
                       None if flat else top.resolve(), vdd)


# ---------------------------------------------------------------------------
# Shared steps
# ---------------------------------------------------------------------------

def run_trim(macro):
    """The tester's SAR at the insertion, TEST high, one transient a reading."""
    def run_step(code, reading):
        return macro.outcome(INSERTION_C, Setting(code=code, test=True, vdd=INSERTION_VDD),
                             tripped=False, stop=TRIM_WINDOWS[reading])
    return successive_approximation(test_mode_comparison(run_step))


def design_trip(macro, setting):
    return macro.trip(setting, TARGET_C - TRIP_BRACKET, TARGET_C + TRIP_BRACKET).temperature


def design_release(macro, setting):
    return macro.release(setting, RELEASE_C - TRIP_BRACKET, RELEASE_C + TRIP_BRACKET).temperature


def near_trip(macro, setting, estimate, half_width):
    return macro.trip(setting, estimate - half_width, estimate + half_width,
                      widen=NEAR_MOVES).temperature


# ---------------------------------------------------------------------------
# function: trip, release and power-up at code 16
# ---------------------------------------------------------------------------

def function(macro, env, figures):
    setting = Setting(code=CENTRE_CODE, vdd=env.vdd)
    powered_low = macro.powerup(POWERUP_C, setting) == 0

    # The release is searched 20 C under the trip, where the bracket may
    # still move three times its width, so a part with no hysteresis fails.
    try:
        trip = design_trip(macro, setting)
        release = macro.release(setting, trip - HYSTERESIS_C - RELEASE_BRACKET,
                                trip - HYSTERESIS_C + RELEASE_BRACKET, widen=NEAR_MOVES).temperature
    except NotBracketed as error:
        figures["works"] = 0
        figures["vce_peak_v"] = macro.vce_peak
        raise BenchError(f"threshold not found: {error}") from error

    # confirming runs
    confirmed = [
        macro.confirm(trip + CONFIRM_OFFSET, setting, tripped=False, edges=1, level=1),
        macro.confirm(trip - CONFIRM_OFFSET, setting, tripped=False, edges=0, level=0),
        macro.confirm(release - CONFIRM_OFFSET, setting, tripped=True, edges=1, level=0),
        macro.confirm(release + CONFIRM_OFFSET, setting, tripped=True, edges=0, level=1),
    ]
    works = powered_low and release <= trip - MIN_HYSTERESIS and all(confirmed)
    middle_high = macro.powerup(0.5 * (trip + release), setting) == 1

    figures["works"] = int(works)
    figures["trip_c"] = trip
    figures["release_c"] = release
    figures["hysteresis_c"] = trip - release
    figures["vce_peak_v"] = macro.vce_peak
    figures["powerup_mid_high"] = int(middle_high)
    figures["powerup_27c_low"] = int(powered_low)
    figures["confirmed"] = sum(confirmed)


# ---------------------------------------------------------------------------
# trim: the production procedure, then the trimmed trip at the row's supply
# ---------------------------------------------------------------------------

def trim(macro, env, figures):
    code = run_trim(macro)
    figures["code"] = code

    # trimmed trip and release at the row's supply
    trimmed = Setting(code=code, vdd=env.vdd)
    trip = near_trip(macro, trimmed, TARGET_C, TRIMMED_BRACKET)
    figures["trip_c"] = trip
    figures["trip_error_c"] = trip - TARGET_C
    release = macro.release(trimmed, trip - HYSTERESIS_C - RELEASE_BRACKET,
                            trip - HYSTERESIS_C + RELEASE_BRACKET, widen=NEAR_MOVES).temperature
    figures["release_c"] = release
    figures["hysteresis_c"] = trip - release

    # code 16
    centre = Setting(code=CENTRE_CODE, vdd=env.vdd)
    if code == CENTRE_CODE:
        untrimmed = trip
    else:
        untrimmed = near_trip(macro, centre, trip + (CENTRE_CODE - code) * LSB_C, CODE_BRACKET)
    figures["untrimmed_trip_c"] = untrimmed

    # test step at the insertion's supply, last
    # No row of the specification reads it, so a search that fails here costs
    # only this figure. A failed simulation still fails the run. Both of its
    # searches run at 3.3 V, so a run at a lower supply would only repeat
    # the 3.6 V run of the same die, and it is left out there.
    if env.vdd < INSERTION_VDD - 1e-9:
        return
    try:
        if abs(env.vdd - INSERTION_VDD) < 1e-9:
            normal = untrimmed
        else:
            normal = near_trip(macro, Setting(code=CENTRE_CODE, vdd=INSERTION_VDD), untrimmed,
                               SUPPLY_BRACKET)
        tested = near_trip(macro, Setting(code=CENTRE_CODE, test=True, vdd=INSERTION_VDD),
                           normal - TEST_STEP_C, TEST_BRACKET)
    except (SearchError, MeasureError) as error:
        raise Unmeasured("test_step_c", error) from error
    figures["test_step_c"] = normal - tested


# ---------------------------------------------------------------------------
# supply: trip at code 16 over the supply range
# ---------------------------------------------------------------------------

def supply(macro, env, figures):
    nominal = design_trip(macro, Setting(code=CENTRE_CODE, vdd=INSERTION_VDD))
    trips = {INSERTION_VDD: nominal}
    for vdd in SUPPLIES:
        if vdd not in trips:
            trips[vdd] = near_trip(macro, Setting(code=CENTRE_CODE, vdd=vdd), nominal,
                                   SUPPLY_BRACKET)
    for vdd in SUPPLIES:
        figures[f"trip_{int(vdd)}v{round(10 * vdd) % 10}_c"] = trips[vdd]
    figures["trip_shift_c"] = max(trips.values()) - min(trips.values())


# ---------------------------------------------------------------------------
# trim_range: rising trip at every code
# ---------------------------------------------------------------------------

def code_steps(trips):
    steps = [upper - lower for lower, upper in zip(trips, trips[1:])]
    if not steps:
        raise BenchError("fewer than two codes")
    return max(steps), min(steps)


def ladder(macro, vdd, codes):
    """Rising trips of consecutive codes, each searched just above the last."""
    first = codes[0]
    estimate = TARGET_C + (first - CENTRE_CODE) * LSB_C
    trips = [macro.trip(Setting(code=first, vdd=vdd), estimate - TRIP_BRACKET,
                        estimate + TRIP_BRACKET).temperature]
    for code in codes[1:]:
        last = trips[-1]
        trips.append(macro.trip(Setting(code=code, vdd=vdd), last + CODE_STEP_LOW,
                                last + CODE_STEP_HIGH, widen=CODE_MOVES).temperature)
    return trips


def _ladder_part(env, index, codes):
    folder = env.folder / f"ladder{index}"
    folder.mkdir(exist_ok=True)
    macro = Macro(folder, env.header, env.netlist, env.top, title=f"cobalt_trip trim_range part {index}")
    try:
        return ladder(macro, env.vdd, codes), macro.transients, macro.step_retries
    finally:
        macro.close()


def parallel_ladders(env, counts, parts):
    """One ngspice session a part, each in a process and a folder of its own."""
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(len(parts), mp_context=context) as pool:
        results = [pool.submit(_ladder_part, env, index, codes) for index, codes in enumerate(parts)]
        results = [result.result() for result in results]
    counts["transients"] = sum(transients for _, transients, _ in results)
    counts["step_retries"] = sum(retries for _, _, retries in results)
    return [trips for trips, _, _ in results]


def trim_range(ladders, env, figures):
    """ladders(parts) gives the trips of each part of the code range."""
    trips = [trip for part in ladders(CODE_PARTS) for trip in part]
    if len(trips) != 1 << deck.BITS:
        raise BenchError(f"{len(trips)} trips for {1 << deck.BITS} codes")
    with open(env.folder / "trim_range.csv", "w") as table:
        table.write("code,trip_c\n")
        table.writelines(f"{code},{trip:.4f}\n" for code, trip in enumerate(trips))

    step_max, step_min = code_steps(trips)
    figures["down_c"] = trips[CENTRE_CODE] - trips[0]
    figures["up_c"] = trips[-1] - trips[CENTRE_CODE]
    figures["step_max_c"] = step_max
    figures["step_min_c"] = step_min
    figures["trip_code0_c"] = trips[0]
    figures["trip_code31_c"] = trips[-1]


# ---------------------------------------------------------------------------
# ripple: supply ripple just below the trimmed trip
# ---------------------------------------------------------------------------

def ripple_edges(time, ots, vdd):
    """OTS edges inside the burst; OTS must be clearly low at both of its ends."""
    start = deck.RIPPLE_START
    stop = deck.RIPPLE_START + deck.RIPPLE_LENGTH
    for moment in (start, stop):
        value = float(np.interp(moment, time, ots))
        if measure.level(value, vdd) != 0:
            raise BenchError(f"OTS is high ({value:.3g} V) at {moment * 1e6:g} us, "
                             "so the part is not in the untripped state the burst must test")
    return len(measure.edges(time, ots, measure.EDGE_LOW * vdd, measure.EDGE_HIGH * vdd,
                             start, stop))


def ripple(macro, env, figures):
    code = run_trim(macro)
    trimmed = Setting(code=code, vdd=env.vdd)
    trip = near_trip(macro, trimmed, TARGET_C, TRIMMED_BRACKET)
    figures["code"] = code
    figures["trip_c"] = trip

    time, ots = macro.ripple(trip - RIPPLE_OFFSET, trimmed)
    figures["edges"] = ripple_edges(time, ots, env.vdd)

    time, ots = macro.ripple(trip + RIPPLE_OFFSET, trimmed)
    control = measure.count_edges(time, ots, env.vdd)
    figures["control_edges"] = control
    if control != 1:
        raise BenchError(f"the control run at trip + {RIPPLE_OFFSET:g} C shows {control} "
                         "OTS edges, not one")


# ---------------------------------------------------------------------------
# test_edges: OTS edges of test-mode comparisons across their threshold
# ---------------------------------------------------------------------------

class Fine(float):
    """A temperature printed to 1 uK."""


def rising_crossing(temperatures, ots, vdd):
    """Index before, and temperature of, the one rise of OTS through half the supply."""
    temperatures, ots = measure.waveform(temperatures, ots)
    above = ots > 0.5 * vdd
    changes = np.nonzero(above[1:] != above[:-1])[0]
    span = f"from {temperatures[0]:.6f} to {temperatures[-1]:.6f} C"
    if changes.size == 0:
        raise BenchError(f"OTS stays {'high' if above[0] else 'low'} {span}, "
                         "so the DC sweep finds no threshold")
    if above[0] or changes.size > 1:
        raise BenchError(f"OTS crosses half the supply {changes.size} times {span}, "
                         "so the DC sweep finds no single threshold")
    index = int(changes[0])
    return index, measure.crossing(temperatures, ots, index + 1, 0.5 * vdd)


def dc_bracket(macro, setting):
    """Neighbouring sweep temperatures between which test-mode OTS rises, and the crossing."""
    temperatures, ots = macro.sweep(setting, *SWEEP_RANGE, SWEEP_STEP)
    index, crossing = rising_crossing(temperatures, ots, setting.vdd)
    return temperatures[index], temperatures[index + 1], crossing


def comparison(macro, setting, temperature, window):
    """OTS edges of one tester comparison from untripped, and the first edge's time."""
    data = macro.run(temperature, setting, False, window)
    found = measure.edges(data["time"], data["v(ots)"], measure.EDGE_LOW * setting.vdd,
                          measure.EDGE_HIGH * setting.vdd)
    return len(found), (found[0][0] if found else None)


def narrowed(switches, low, high, spacing):
    """Bisection of a comparison's threshold to spacing; low stays, high switches."""
    while high - low > spacing:
        middle = 0.5 * (low + high)
        if switches(middle):
            high = middle
        else:
            low = middle
    return low, high


def predicted_threshold(switched, window):
    """Temperature whose comparison switches at the end of window, or None.

    COL approaches the first gate in a time k / (T - T0), so the inverse of
    the first edge's time is linear in temperature. The two switching
    comparisons nearest the threshold give the line.
    """
    nearest = sorted(switched)[:2]
    if len(nearest) < 2 or nearest[0][0] == nearest[1][0]:
        return None
    (low, low_time), (high, high_time) = nearest
    slope = (1 / high_time - 1 / low_time) / (high - low)
    if not slope > 0:
        return None
    origin = low - 1 / (low_time * slope)
    return origin + 1 / (window * slope)


def most_edges(seen):
    """Largest count of (temperature, edges) pairs and the first temperature that shows it."""
    if not seen:
        raise BenchError("no comparison to judge")
    worst = int(np.argmax([edges for _, edges in seen]))
    return seen[worst][1], seen[worst][0]


def edges_in_test_mode(macro, env, figures):
    """Largest OTS edge count of test-mode comparisons across their threshold.

    OTS chattered only where COL approached the first gate slowly, in about
    100 us or more (sample 10 at tt), so the comparisons across the
    threshold are judged on the second reading's 160 us window. The
    threshold is bisected on the 40 us first reading, and the edge times of
    those comparisons place the second reading's.
    """
    setting = Setting(code=CENTRE_CODE, test=True, vdd=env.vdd)
    low, high, crossing = dc_bracket(macro, setting)
    figures["dc_threshold_c"] = crossing
    first, second = TRIM_WINDOWS
    seen, switched = [], []

    def switches(window):
        def comparing(temperature):
            edges, when = comparison(macro, setting, temperature, window)
            seen.append((temperature, edges))
            if edges and window == first:
                switched.append((temperature, when))
            return edges > 0
        return comparing

    # bracket ends on the first reading
    # A comparison switches above the DC threshold, by as much as its slow
    # approach needs, so only the upper end may move.
    if switches(first)(low):
        raise BenchError(f"a comparison at {low:.4f} C, below the DC threshold, shows an OTS edge")
    moves = 0
    while not switches(first)(high):
        if moves == EDGE_MOVES:
            raise BenchError(f"no comparison switches up to {high:.4f} C, "
                             f"{high - crossing:.2f} C above the DC threshold")
        moves += 1
        low, high = high, high + SWEEP_STEP
    low, high = narrowed(switches(first), low, high, COARSE_SPACING)

    # comparisons across the second reading's threshold
    # Its window holds the first reading's, so it switches at the first
    # reading's threshold too. A row of comparisons that does not straddle
    # the threshold moves it by a bisection on the second window.
    # A probe on the second window just above the first prediction gives an
    # edge time near 160 us, and with the nearest first reading places the
    # threshold to a few tens of uK.
    centre = predicted_threshold(switched, second)
    if centre is None or not centre < high:
        centre = high
    else:
        probe = centre + PROBE_SHARE * (high - centre)
        edges, when = comparison(macro, setting, probe, second)
        seen.append((probe, edges))
        if edges:
            refined = predicted_threshold([(probe, when), min(switched)], second)
            centre = refined if refined is not None and refined < probe else probe
        else:
            centre = probe
    for attempt in range(2):
        row = [centre + (index - EDGE_POINTS // 2) * EDGE_SPACING for index in range(EDGE_POINTS)]
        result = [switches(second)(temperature) for temperature in row]
        if any(result) and not all(result):
            break
        if attempt:
            raise BenchError("the comparisons of the second reading do not straddle its threshold "
                             f"at {row[0]:.6f} to {row[-1]:.6f} C after a bisection")
        if all(result):
            upper, span = row[0], SECOND_SPAN
            for _ in range(SECOND_MOVES):
                if not switches(second)(upper - span):
                    break
                span *= 2
            else:
                raise BenchError(f"a 160 us comparison still switches at {upper - span:.6f} C")
            lower = upper - span
        else:
            lower, upper = row[-1], high
        lower, upper = narrowed(switches(second), lower, upper, EDGE_SPACING)
        centre = 0.5 * (lower + upper)
    stays = max(temperature for temperature, up in zip(row, result) if not up)
    figures["threshold_c"] = Fine(0.5 * (stays + min(temperature for temperature, up
                                                      in zip(row, result) if up and temperature > stays)))
    largest, where = most_edges(seen)
    figures["edges_max"] = largest
    figures["edges_max_at_c"] = Fine(where)
    figures["comparisons"] = len(seen)


BENCHES = {
    "function":   function,
    "trim":       trim,
    "supply":     supply,
    "trim_range": trim_range,
    "ripple":     ripple,
    "test_edges": edges_in_test_mode,
}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def format_figure(value):
    if isinstance(value, (bool, int)):
        return str(int(value))
    if isinstance(value, Fine):
        return f"{value:.6f}"
    return f"{value:.4f}"


class Figures(dict):
    """Figures of one run, each printed the moment it is measured.

    A figure printed twice would be judged twice, so it may be set once.
    """

    def __setitem__(self, figure, value):
        if figure in self:
            raise BenchError(f"figure {figure} measured twice")
        super().__setitem__(figure, value)
        print(f"{figure} = {format_figure(value)}", flush=True)

    def update(self, other=(), **more):
        for figure, value in dict(other, **more).items():
            self[figure] = value

    def failed(self, figure):
        """No value is printed, and a flag figure says the search failed."""
        if figure in self:
            raise BenchError(f"figure {figure} measured twice")
        super().__setitem__(figure, None)
        self[f"{figure}_failed"] = 1


ERRORS = (BenchError, SpiceError, SearchError, MeasureError, TrimError, FileNotFoundError)


def run(name, body, errors=ERRORS):
    """Run a bench body and return the exit status.

    body(figures, counts) fills both. Figures are printed as they are set,
    and counts at the end.
    """
    print(NOTE, flush=True)
    figures, counts = Figures(), {}
    status = 0
    started = time.process_time()
    try:
        body(figures, counts)
    except Unmeasured as error:
        # The sign-off voids every figure of a command that exits non-zero,
        # so a figure that feeds no row is left out, flagged, and the run
        # exits 0 with the reason on stderr. Its stretch row reads it as not
        # measured.
        figures.failed(error.figure)
        print(f"{name}: {error}", file=sys.stderr)
    except errors as error:
        print(f"{name}: {type(error).__name__}: {error}", file=sys.stderr)
        status = 1

    for count, value in counts.items():
        print(f"{count} = {value}")
    print(f"{name}: {time.process_time() - started:.1f} s of CPU", file=sys.stderr)
    sys.stdout.flush()
    return status


def main(argv):
    flat = argv[2:] == ["--flat"]
    if len(argv) - flat != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m cobalt_trip.benches {{{','.join(BENCHES)}}} [--flat]", file=sys.stderr)
        return 2
    name = argv[1]

    def body(figures, counts):
        env = environment(Path.cwd(), flat)
        if name == "trim_range":
            trim_range(lambda parts: parallel_ladders(env, counts, parts), env, figures)
            return
        macro = Macro(env.folder, env.header, env.netlist, env.top, title=f"cobalt_trip {name} bench")
        try:
            BENCHES[name](macro, env, figures)
        finally:
            counts["transients"] = macro.transients
            counts["step_retries"] = macro.step_retries
            counts["dc_sweeps"] = macro.sweeps
            macro.close()

    return run(name, body)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
