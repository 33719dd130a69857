# ---------------------------------------------------------------------------
# model_benches.py: model, thermal cycle and trim yield benches
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .benches import (ERRORS, BenchError, design_release, design_trip, environment, run,
                      run_trim)
from .deck import BITS, Setting
from .macro import Macro
from .measure import MeasureError
from .model import FitError, Model
from .search import NotBracketed, SearchError
from .spice import Session
from .trim import CENTRE_CODE, INSERTION_VDD, TARGET_C, TrimError, UndecidedTwice

MODEL_RESOLUTION = 0.01     # C, the model's own thresholds

# ---------------------------------------------------------------------------
# Fit at the run's corner
# ---------------------------------------------------------------------------


def fitted(env, figures):
    runs = model.run_blocks(env.folder / "fit", env.header, env.netlist, env.vdd)
    parameters = model.fit(runs)
    vbe_error, product_error = model.fit_residuals(runs, parameters)

    figures["vbe_ref_mv"] = parameters.vbe_ref * 1e3
    figures["vg_v"] = parameters.vg
    figures["eta"] = parameters.eta
    figures["i1_ua"] = parameters.g1 * model.VREF * 1e6
    figures["i1_tc_ppm"] = parameters.tc_g1 * 1e6
    figures["ib_ratio_pct"] = parameters.ib_ratio * 100
    figures["r16_kohm"] = parameters.r16 * 1e-3
    figures["r_lsb_ohm"] = parameters.r_lsb
    figures["r_hys_kohm"] = parameters.r_hys * 1e-3
    figures["r_test_kohm"] = parameters.r_test * 1e-3
    figures["r_tc_ppm"] = parameters.tc_r * 1e6
    figures["r_tc2_ppm"] = parameters.tc2_r * 1e6
    figures["vbe_fit_uv"] = vbe_error * 1e6
    figures["vb_fit_ppm"] = product_error * 1e6
    return parameters


def model_thresholds(session, setting, estimate, half_width=2.0):
    trip = session.trip(setting, estimate[0] - half_width, estimate[0] + half_width, widen=3,
                        resolution=MODEL_RESOLUTION).temperature
    release = session.release(setting, estimate[1] - half_width, estimate[1] + half_width,
                              widen=3, resolution=MODEL_RESOLUTION).temperature
    return trip, release


def static_thresholds(parameters, code):
    return (model.static_threshold(parameters, code),
            model.static_threshold(parameters, code, release=True))


# ---------------------------------------------------------------------------
# model: the model against the transistors at code 16
# ---------------------------------------------------------------------------

def model_bench(env, osdi, figures, counts):
    parameters = fitted(env, figures)
    setting = Setting(code=CENTRE_CODE, vdd=env.vdd)

    # the model by the transistors' bisection, then the transistors
    thresholds = {}
    for name, opened in (("model", lambda: Model(env.folder / "model", parameters, osdi)),
                         ("transistors", lambda: Macro(env.folder, env.header, env.netlist,
                                                       env.top, title="cobalt_trip model bench"))):
        stepper = opened()
        try:
            thresholds[name] = (design_trip(stepper, setting), design_release(stepper, setting))
            counts[f"{name}_transients"] = stepper.transients
        finally:
            stepper.close()
    model_trip, model_release = thresholds["model"]
    trip, release = thresholds["transistors"]

    figures["model_trip_c"] = model_trip
    figures["model_release_c"] = model_release
    figures["hysteresis_c"] = model_trip - model_release
    figures["trip_c"] = trip
    figures["release_c"] = release
    figures["trip_error_c"] = abs(model_trip - trip)
    figures["release_error_c"] = abs(model_release - release)


# ---------------------------------------------------------------------------
# thermal: shutdown cycles of a power stage on a die thermal RC
# ---------------------------------------------------------------------------

AMBIENT_C       = 105.0     # C, below the release
THERMAL_OHMS    = 20.0      # K/W, junction to ambient
THERMAL_FARADS  = 1e-3      # J/K, die and its share of the package
LOAD_WATTS      = 3.0       # W, power stage while OTS is low
CYCLE_STOP      = 150e-3    # s, the first heating and about four cycles
CYCLE_STEP      = 20e-6     # s
SIMULATOR_C     = 27.0      # C, unused by the model, which reads TDIE


def thermal_deck(parameters, code, vdd):
    bits = "\n".join(f"vt{bit} trim{bit} 0 {vdd * ((code >> bit) & 1):g}"
                     for bit in reversed(range(BITS)))
    return f"""cobalt_trip model on a die thermal RC
{parameters.card()}

vsup  vdd 0 {vdd:g}
vref  vref 0 {model.VREF:g}
rref  vref vref_pin 10k
{bits}
vtest test 0 0

* die: 1 V is 1 C, 1 A is 1 W
vamb  ambient 0 {AMBIENT_C:g}
rth   tdie ambient {THERMAL_OHMS:g}
cth   tdie 0 {THERMAL_FARADS:g}
bload 0 tdie i={LOAD_WATTS:g}*(1-v(ots)/v(vdd))

cots  ots 0 0.5p
ndut  vdd 0 vref_pin trim4 trim3 trim2 trim1 trim0 test ots tdie ctm

.ic v(tdie)={AMBIENT_C:g} v(ots)=0
.save v(tdie) v(ots)
.end
"""


def thermal_bench(env, osdi, figures, counts):
    parameters = fitted(env, figures)

    # trim the model, then its thresholds at the trimmed code
    session = Model(env.folder / "model", parameters, osdi)
    try:
        code = run_trim(session)
        setting = Setting(code=code, vdd=env.vdd)
        trip, release = model_thresholds(session, setting, static_thresholds(parameters, code))
        counts["model_transients"] = session.transients
    finally:
        session.close()
    figures["code"] = code
    figures["model_trip_c"] = trip
    figures["model_release_c"] = release

    # cycles
    path = env.folder / "thermal.sp"
    path.write_text(thermal_deck(parameters, code, env.vdd))
    cycle = Session(env.folder, path, log_name="thermal.log", osdi=[osdi])
    try:
        data = cycle.transient(SIMULATOR_C, CYCLE_STOP, CYCLE_STEP, ("v(tdie)", "v(ots)"))
    finally:
        cycle.close()
    moments, die, ots = data["time"], data["v(tdie)"], data["v(ots)"]
    peaks, troughs, periods = measure.cycle_extremes(moments, die, ots, env.vdd)
    write_cycle(env.folder / "thermal.csv", moments, die, ots)

    figures["cycles"] = len(periods)
    figures["peak_c"] = max(peaks)
    figures["trough_c"] = min(troughs)
    figures["period_ms"] = float(np.mean(periods)) * 1e3
    figures["peak_offset_c"] = max(abs(peak - trip) for peak in peaks)
    figures["trough_offset_c"] = max(abs(trough - release) for trough in troughs)


def write_cycle(path, moments, die, ots, points=2000):
    grid = np.linspace(moments[0], moments[-1], points)
    with open(path, "w") as table:
        table.write("time_ms,tdie_c,ots_v\n")
        for moment, temperature, level in zip(grid, np.interp(grid, moments, die),
                                              np.interp(grid, moments, ots)):
            table.write(f"{moment * 1e3:.5f},{temperature:.4f},{level:.4f}\n")


# ---------------------------------------------------------------------------
# yield: 1,000 dice through the production trim on the model
# ---------------------------------------------------------------------------

# Spread of one die, from `signoff run signoff/cobalt_trip.toml` on commit
# 3165163 (extracted core), trim bench. Corners at 3.3 V; mismatch sigmas
# over its 20 samples at tt and 3.6 V.
CORNER_SPREAD = {            # untrimmed trip, hysteresis, test step (C)
    "tt":   (150.117, 19.953, 25.391),
    "slow": (155.727, 20.234, 25.484),
    "fast": (146.633, 19.766, 25.297),
}
MISMATCH_SIGMA = (3.806, 0.371, 0.551)
CORNER_SIGMAS  = 3.0        # the slow and fast corners taken as 3 sigma of process
DICE           = 1000
SEED           = 1225
WITHIN_C       = (3.0, 2.0)


def draw_dice(count=DICE, seed=SEED):
    """(process z, untrimmed trip, hysteresis, test step) offsets of each die, C."""
    generator = np.random.default_rng(seed)
    process = generator.standard_normal(count)
    mismatch = generator.standard_normal((count, 3)) * np.array(MISMATCH_SIGMA)
    nominal = np.array(CORNER_SPREAD["tt"])
    upward = np.array(CORNER_SPREAD["slow"]) - nominal
    downward = nominal - np.array(CORNER_SPREAD["fast"])
    shift = np.where(process[:, None] >= 0, upward, downward) * process[:, None] / CORNER_SIGMAS
    return process, shift + mismatch


def die_offsets(parameters, offsets):
    """Model offsets that move the trip, hysteresis and test step by the given C."""
    trip_shift, hysteresis_shift, step_shift = offsets
    trip, release = static_thresholds(parameters, CENTRE_CODE)
    tested = model.static_threshold(parameters, CENTRE_CODE, test=True)
    slope = -model.vbe_slope(parameters, trip)
    return {"dvbe": trip_shift * slope,
            "k_hys": 1.0 + hysteresis_shift / (trip - release),
            "k_test": 1.0 + step_shift / (trip - tested)}


def yield_bench(env, osdi, figures, counts):
    parameters = fitted(env, figures)
    process, offsets = draw_dice()
    rows = []

    session = Model(env.folder / "model", parameters, osdi)
    try:
        for index, (z, offset) in enumerate(zip(process, offsets)):
            die = die_offsets(parameters, offset)
            session.die = die
            status, code, trip = "trimmed", -1, float("nan")
            try:
                code = run_trim(session)
                estimate = model.static_threshold(model.with_die(parameters, **die), code)
                trip = session.trip(Setting(code=code, vdd=INSERTION_VDD), estimate - 1.0,
                                    estimate + 1.0, widen=3).temperature
            except UndecidedTwice as error:
                status = f"undecided: {error}"
            except TrimError as error:
                status = f"rejected: {error}"
            except (NotBracketed, SearchError, MeasureError) as error:
                status = f"failed: {error}"
            rows.append((index, z, *offset, code, trip, status))
        counts["model_transients"] = session.transients
    finally:
        session.close()

    write_dice(env.folder / "yield.csv", rows)
    figures["dice"] = len(rows)
    figures["seed"] = SEED
    figures.update(summarise(rows))


def summarise(rows):
    """Yield figures of the die rows; a die without a trimmed trip counts as outside."""
    if not rows:
        raise BenchError("no dice")
    errors = np.array([row[6] - TARGET_C for row in rows], dtype=float)
    trimmed = np.isfinite(errors)
    if not np.any(trimmed):
        raise BenchError("no die was trimmed")
    figures = {}
    for limit in WITHIN_C:
        inside = np.count_nonzero(np.abs(errors[trimmed]) <= limit)
        figures[f"within_{int(limit)}c_pct"] = 100.0 * inside / len(rows)
    figures["rejected"] = sum(row[-1].startswith("rejected") for row in rows)
    figures["undecided"] = sum(row[-1].startswith("undecided") for row in rows)
    figures["failed"] = sum(row[-1].startswith("failed") for row in rows)
    figures["error_mean_c"] = float(np.mean(errors[trimmed]))
    figures["error_sigma_c"] = float(np.std(errors[trimmed]))
    figures["error_low_c"] = float(np.min(errors[trimmed]))
    figures["error_high_c"] = float(np.max(errors[trimmed]))
    return figures


def write_dice(path, rows):
    with open(path, "w") as table:
        table.write("die,process_z,trip_shift_c,hysteresis_shift_c,step_shift_c,code,"
                    "trimmed_trip_c,status\n")
        for index, z, trip_shift, hysteresis_shift, step_shift, code, trip, status in rows:
            table.write(f"{index},{z:.5f},{trip_shift:.4f},{hysteresis_shift:.4f},"
                        f"{step_shift:.4f},{code},{trip:.4f},\"{status}\"\n")


BENCHES = {
    "model":   model_bench,
    "thermal": thermal_bench,
    "yield":   yield_bench,
}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"usage: python3 -m cobalt_trip.model_benches {{{','.join(BENCHES)}}} MODEL.osdi",
              file=sys.stderr)
        return 2
    name, osdi = argv[1], Path(argv[2]).resolve()

    def body(figures, counts):
        if not osdi.is_file():
            raise BenchError(f"compiled model {osdi} is missing (make model)")
        BENCHES[name](environment(Path.cwd()), osdi, figures, counts)

    return run(name, body, ERRORS + (FitError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
