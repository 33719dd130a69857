# ---------------------------------------------------------------------------
# post.py: settling figures from a deck's settle.dat
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

DATA_FILE       = "settle.dat"
SETTLE_BAND     = 0.01     # of the final value
RAMP_TOLERANCE  = 1e-4     # of the final value, ends a stimulus ramp
RAMP_DEPARTURE  = 1e-3     # of the step, starts a stimulus ramp
HOLD_FROM       = 15e-6    # s, OTS must be high from here to the VREF ramp
SUPPLY_FLOOR    = 2.7      # V, lowest specified supply


class PostError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# settle.dat
# ---------------------------------------------------------------------------

def read_columns(path, least):
    """Names and columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise PostError(f"{path} holds {max(len(lines) - 1, 0)} rows of data")
    names = [name.lower() for name in lines[0]]
    if len(names) < least:
        raise PostError(f"{path} has {len(names)} columns, {least} are needed")
    if names[0] != "time":
        raise PostError(f"{path} starts with column {names[0]!r}, not time")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise PostError(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PostError(f"{path} line {number} holds a value that is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path} holds a value that is not finite")
    return names, {name: data[:, index] for index, name in enumerate(names)}


def column(names, columns, index):
    return columns[names[index]]


# ---------------------------------------------------------------------------
# Stimulus ramps
# ---------------------------------------------------------------------------

def ramp_start(time, stimulus):
    """Time at which the stimulus first leaves its starting value."""
    time, stimulus = measure.waveform(time, stimulus)
    step = stimulus[-1] - stimulus[0]
    if step == 0:
        raise MeasureError("stimulus ends where it starts, so it has no ramp")
    moved = np.nonzero(np.abs(stimulus - stimulus[0]) > RAMP_DEPARTURE * abs(step))[0]
    index = moved[0]
    edge = stimulus[0] + math.copysign(RAMP_DEPARTURE * abs(step), step)
    return measure.crossing(time, stimulus, index, edge)


# ---------------------------------------------------------------------------
# Modes
# ---------------------------------------------------------------------------

def startup(names, columns):
    """Settling of the V-to-I resistor top after the supply ramp."""
    time = columns["time"]
    stimulus, response = column(names, columns, 1), column(names, columns, 2)
    end = measure.ramp_end(time, stimulus, RAMP_TOLERANCE)
    if measure.still_moving(time, response, end, SETTLE_BAND):
        raise PostError(f"{names[2]} is still moving at the end of the record")
    return {"settle_us": measure.settling_time(time, response, end, SETTLE_BAND) * 1e6}


def powerup(names, columns):
    """Time from the VDD ramp end until OTS last falls below 10% of VDD."""
    time = columns["time"]
    vdd, ots = column(names, columns, 1), column(names, columns, 2)
    end = measure.ramp_end(time, vdd, RAMP_TOLERANCE)
    if measure.level(ots[-1], vdd[-1]) != 0:
        raise PostError(f"OTS ends high ({ots[-1]:.3g} V) after power-up")
    settle = measure.last_above(time, ots, measure.CLEAR_LOW * vdd[-1], end)
    return {"settle_us": settle * 1e6}


def supply_range(time, vdd):
    """The floor that VDD must reach, and the first sample at or above it.

    Where the run's supply lies at the floor itself, VDD is taken to be in
    range from the end of its ramp.
    """
    time, vdd = measure.waveform(time, vdd)
    final = vdd[-1]
    if final < (1 - RAMP_TOLERANCE) * SUPPLY_FLOOR:
        raise PostError(f"VDD ends at {final:.4g} V, below the {SUPPLY_FLOOR:g} V floor")
    floor = min(SUPPLY_FLOOR, (1 - RAMP_TOLERANCE) * final)
    return floor, int(np.nonzero(vdd >= floor)[0][0])


def powerup_hold(names, columns):
    """OTS at the end of the record, and its lowest share of VDD once VDD is in range."""
    vdd, ots = column(names, columns, 1), column(names, columns, 2)
    _, first = supply_range(columns["time"], vdd)
    return {"ots_end_high": measure.level(ots[-1], vdd[-1]),
            "ots_min_ratio": float(np.min(ots[first:] / vdd[first:]))}


def brownout(names, columns):
    """OTS during a supply dip below the floor after power-up, and at the end.

    The dip is every sample after VDD first reaches its floor at which VDD
    lies below it again, and VDD must be back in range at the end.
    """
    vdd, ots = column(names, columns, 1), column(names, columns, 2)
    floor, first = supply_range(columns["time"], vdd)
    dip = np.nonzero(vdd[first:] < floor)[0] + first
    if dip.size == 0:
        raise PostError(f"VDD never dips below {floor:.4g} V after the power-up")
    return {"ots_end_high": measure.level(ots[-1], vdd[-1]),
            "dip_raised": int(bool(np.max(ots[dip] / vdd[dip]) > measure.CLEAR_HIGH))}


def startup_vref(names, columns, supply):
    """Settling after a late VREF, OTS held high while VREF is absent, and
    the lowest share of the supply that OTS reaches from HOLD_FROM on."""
    time = columns["time"]
    vref, node, ots = (column(names, columns, index) for index in (1, 2, 3))
    if "v(vdd)" in columns:
        supply = columns["v(vdd)"][-1]
    if supply is None:
        raise PostError("neither a v(vdd) column nor SIGNOFF_VDD gives the supply")

    begin = ramp_start(time, vref)
    end = measure.ramp_end(time, vref, RAMP_TOLERANCE)
    if not begin > HOLD_FROM:
        raise PostError(f"VREF starts at {begin * 1e6:.3g} us, before {HOLD_FROM * 1e6:g} us")
    if measure.still_moving(time, node, end, SETTLE_BAND):
        raise PostError(f"{names[2]} is still moving at the end of the record")

    # the edge samples are interpolated so the check ends exactly at the ramp start
    inside = (time > HOLD_FROM) & (time < begin)
    held = np.concatenate((ots[inside], np.interp([HOLD_FROM, begin], time, ots)))
    after = time >= HOLD_FROM
    return {"settle_us": measure.settling_time(time, node, end, SETTLE_BAND) * 1e6,
            "ots_held": int(bool(np.all(held > measure.CLEAR_HIGH * supply))),
            "ots_kept": float(np.min(ots[after])) / supply}


MODES = {"startup": (startup, 3), "powerup": (powerup, 3), "powerup_hold": (powerup_hold, 3),
         "brownout": (brownout, 3), "startup_vref": (startup_vref, 4)}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def supply_from_environment():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: python3 -m cobalt_trip.post {{{','.join(MODES)}}}", file=sys.stderr)
        return 2
    mode, least = MODES[argv[1]]
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    try:
        names, columns = read_columns(folder / DATA_FILE, least)
        if mode is startup_vref:
            figures = mode(names, columns, supply_from_environment())
        else:
            figures = mode(names, columns)
    except (PostError, MeasureError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value if isinstance(value, int) else f'{value:.4f}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
