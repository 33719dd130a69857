# ---------------------------------------------------------------------------
# test_measure.py: levels, edges and settling on known waveforms
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cobalt_trip import measure
from cobalt_trip.measure import MeasureError, Undecided

VDD = 3.3


def pulse(rise, fall, stop=10e-6, step=1e-8, width=20e-9):
    """OTS-like pulse with linear edges of the given width."""
    time = np.arange(0.0, stop + step / 2, step)
    signal = VDD * np.clip((time - rise) / width, 0, 1) * np.clip((fall - time) / width + 1, 0, 1)
    return time, signal


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

def test_level_clear_high_and_low():
    assert measure.level(3.0, VDD) == 1
    assert measure.level(0.3, VDD) == 0


@pytest.mark.parametrize("value", [0.34, 1.65, 2.96])
def test_level_between_bands_is_undecided(value):
    with pytest.raises(Undecided):
        measure.level(value, VDD)


@pytest.mark.parametrize("value, supply", [(math.nan, VDD), (1.0, 0.0), (1.0, -3.3)])
def test_level_rejects_garbage(value, supply):
    with pytest.raises(MeasureError):
        measure.level(value, supply)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_edges_of_a_pulse_in_order_and_direction():
    time, signal = pulse(2e-6, 5e-6)
    found = measure.edges(time, signal, 0.3 * VDD, 0.7 * VDD)
    assert [direction for _, direction in found] == [+1, -1]
    # the rising edge passes 70% of VDD 14 ns after it starts, the falling one 30% at 14 ns
    assert found[0][0] == pytest.approx(2e-6 + 14e-9, abs=1e-10)
    assert found[1][0] == pytest.approx(5e-6 + 14e-9, abs=1e-10)


def test_edges_of_an_inverted_pulse_fall_first():
    time, signal = pulse(2e-6, 5e-6)
    found = measure.edges(time, VDD - signal, 0.3 * VDD, 0.7 * VDD)
    assert [direction for _, direction in found] == [-1, +1]


def test_glitch_inside_the_band_is_no_edge():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where((time > 3e-6) & (time < 4e-6), 0.6 * VDD, 0.0)
    assert measure.count_edges(time, signal, VDD) == 0
    signal = np.where((time > 3e-6) & (time < 4e-6), 0.75 * VDD, 0.0)
    assert measure.count_edges(time, signal, VDD) == 2


def test_edges_inside_a_window_only():
    time, signal = pulse(2e-6, 5e-6)
    assert measure.count_edges(time, signal, VDD, start=1e-6, stop=3e-6) == 1
    assert measure.count_edges(time, signal, VDD, start=3e-6, stop=9e-6) == 1
    assert measure.count_edges(time, signal, VDD, start=6e-6, stop=9e-6) == 0


def test_oscillation_counts_every_edge():
    time = np.linspace(0, 10e-6, 10001)
    signal = VDD * (np.sin(2 * np.pi * 1e6 * time) > 0)
    assert measure.count_edges(time, signal, VDD) == 20


def test_start_inside_the_band_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.count_edges(time, np.full(11, 0.5 * VDD), VDD)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_garbled_waveform_fails(garble):
    time, signal = pulse(2e-6, 5e-6)
    if garble == "nan":
        signal[100] = np.nan
    elif garble == "short":
        signal = signal[:-1]
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        measure.count_edges(time, signal, VDD)


# ---------------------------------------------------------------------------
# Ramps and settling
# ---------------------------------------------------------------------------

def exponential(tau, begin, final=1.2, stop=100e-6, step=5e-9):
    time = np.arange(0.0, stop + step / 2, step)
    signal = final * (1 - np.exp(-np.clip(time - begin, 0, None) / tau))
    return time, signal


def test_settling_of_an_exponential_is_tau_ln_100():
    tau = 2e-6
    time, signal = exponential(tau, 10e-6)
    assert measure.settling_time(time, signal, 10e-6, 0.01) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_settling_counts_from_the_given_start():
    tau = 2e-6
    time, signal = exponential(tau, 10e-6)
    assert measure.settling_time(time, signal, 12e-6, 0.01) == pytest.approx(tau * math.log(100) - 2e-6, rel=5e-3)


def test_settling_of_a_falling_exponential():
    tau = 3e-6
    time, signal = exponential(tau, 5e-6)
    signal = 2.0 - signal
    assert measure.settling_time(time, signal, 5e-6, 0.01) == pytest.approx(tau * math.log(1.2 / 0.008), rel=2e-3)


def test_ramp_end_of_a_linear_ramp():
    time = np.linspace(0, 60e-6, 6001)
    vdd = np.clip(time / 10e-6, 0, 1) * VDD
    assert measure.ramp_end(time, vdd, 1e-4) == pytest.approx(10e-6, abs=2e-9)


def test_ramp_still_going_at_the_end_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.ramp_end(time, time / 10e-6 * VDD, 1e-4)


def test_still_moving_sees_a_slow_drift():
    time, signal = exponential(50e-6, 10e-6, stop=60e-6)
    assert measure.still_moving(time, signal, 10e-6, 0.01)
    time, signal = exponential(1e-6, 10e-6, stop=60e-6)
    assert not measure.still_moving(time, signal, 10e-6, 0.01)


def test_last_fall_below_a_threshold():
    time, signal = pulse(1e-6, 25e-6, stop=60e-6)
    assert measure.last_above(time, signal, 0.1 * VDD, 10e-6) == pytest.approx(15e-6 + 18e-9, abs=1e-10)
    with pytest.raises(MeasureError):
        measure.last_above(time, VDD - signal, 0.1 * VDD, 10e-6)


# ---------------------------------------------------------------------------
# Thermal shutdown cycle
# ---------------------------------------------------------------------------

def sawtooth_cycle(peaks, troughs, supply=3.3):
    """Die temperature and OTS of cycles with the given peaks and troughs.

    The die heats from 105 C to the first peak, then cools to each trough and
    heats to the next peak; OTS is high while it cools.
    """
    corners = [(0.0, 105.0)]
    moment = 0.0
    for index, peak in enumerate(peaks):
        moment += 10.0
        corners.append((moment, peak))
        if index < len(troughs):
            moment += 10.0
            corners.append((moment, troughs[index]))
    corner_times, corner_values = zip(*corners)
    time = np.linspace(0.0, corner_times[-1] + 1.0, 20001)
    temperature = np.interp(time, corner_times, corner_values)
    ots = np.zeros_like(time)
    for start, stop in zip(corner_times[1::2], list(corner_times[2::2]) + [time[-1] + 1]):
        ots[(time >= start + 0.01) & (time < stop + 0.01)] = supply
    return time, temperature, ots


def test_cycle_peaks_troughs_and_periods_of_known_cycles():
    time, temperature, ots = sawtooth_cycle([150.0, 150.6, 149.7], [130.0, 129.2])
    peaks, troughs, periods = measure.cycle_extremes(time, temperature, ots, 3.3)
    assert peaks == pytest.approx([150.0, 150.6], abs=0.01)
    assert troughs == pytest.approx([130.0, 129.2], abs=0.01)
    assert periods == pytest.approx([20.0, 20.0], abs=0.01)


def test_cycle_extremes_in_the_other_order():
    time, temperature, ots = sawtooth_cycle([150.6, 150.0, 149.7], [129.2, 130.0])
    peaks, troughs, _ = measure.cycle_extremes(time, temperature, ots, 3.3)
    assert max(peaks) == pytest.approx(150.6, abs=0.01)
    assert min(troughs) == pytest.approx(129.2, abs=0.01)


def test_cycle_with_inverted_ots_fails():
    time, temperature, ots = sawtooth_cycle([150.0, 150.0, 150.0], [130.0, 130.0])
    with pytest.raises(MeasureError):
        measure.cycle_extremes(time, temperature, 3.3 - ots, 3.3)


def test_cycle_with_one_shutdown_only_fails():
    time, temperature, ots = sawtooth_cycle([150.0], [])
    with pytest.raises(MeasureError):
        measure.cycle_extremes(time, temperature, ots, 3.3)


def test_cycle_with_a_garbled_temperature_fails():
    time, temperature, ots = sawtooth_cycle([150.0, 150.0, 150.0], [130.0, 130.0])
    temperature[500] = np.nan
    with pytest.raises(MeasureError):
        measure.cycle_extremes(time, temperature, ots, 3.3)
