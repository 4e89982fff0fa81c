"""Averager and comparator"""

import numpy as np
from scipy import signal

from model.chain import STEP


def first_order(series, tau, start):
    """Return series through 1 / (1 + s tau) at STEP, from the state start."""
    decay = np.exp(-STEP / tau)
    initial = decay * np.asarray(start, dtype=float)[None, ...] * np.ones((1,) + series.shape[1:])
    output, _ = signal.lfilter([1 - decay], [1, -decay], series, axis=0, zi=initial)
    return output


def threshold(lpf, parameters, average_start, vth_start, release):
    """Return VTH for LPF in normal mode, held at vth_start before sample release.

    The pre-average RC runs throughout, and the follower takes its output
    plus its offset from the release on: VTH = (LPF / (1 + s tp) + Vos) / (1 + s t).
    """
    average = first_order(lpf, parameters["averager_pre_tau_s"], average_start)
    vth = np.empty_like(lpf)
    vth[:release] = vth_start
    vth[release:] = first_order(average[release:] + parameters["averager_offset_v"],
                                parameters["averager_tau_s"], vth_start)
    return vth


def delay(slope, parameters, edge):
    """Return the comparator delay from its trip point at an input slope in V/s.

    The delay is linear in 1 / slope between the two ramps of its block run,
    since it is mostly the time that the input takes to build the overdrive.
    """
    fast = parameters[f"comparator_delay_{edge}_fast_s"]
    slow = parameters[f"comparator_delay_{edge}_slow_s"]
    inverse_fast = 1 / parameters["comparator_slope_fast_v_per_s"]
    inverse_slow = 1 / parameters["comparator_slope_slow_v_per_s"]
    inverse = 1 / np.maximum(np.abs(slope), 1e3)
    return fast + (slow - fast) * (inverse - inverse_fast) / (inverse_slow - inverse_fast)


def local_slope(difference, index, spacing=STEP):
    """Return the slope of difference in V/s over 2 ns around index, for rows spacing apart."""
    span = max(1, int(round(1e-9 / spacing)))
    last = difference.shape[0] - 1
    after = np.minimum(index + span, last)
    before = np.maximum(index - span, 0)
    rows = np.arange(difference.shape[1]) if difference.ndim == 2 else None
    if rows is None:
        return (difference[after] - difference[before]) / ((after - before) * spacing)
    return (difference[after, rows] - difference[before, rows]) / ((after - before) * spacing)


def slice_waveform(times, difference, parameters):
    """Return the PWM rise and fall times of a comparator on difference = LPF - VTH.

    PWM is high while LPF lies under VTH. It rises when LPF falls through the
    lower trip point and falls when LPF rises through the upper one, each a
    delay later that depends on the slope there.
    """
    lower = parameters["comparator_trip_fall_v"]
    upper = parameters["comparator_trip_rise_v"]
    rises, falls = [], []
    high = difference[0] < 0.5 * (lower + upper)
    index = 0
    while True:
        # Find the next trip in the present state
        if high:
            beyond = np.nonzero(difference[index:] > upper)[0]
            level = upper
        else:
            beyond = np.nonzero(difference[index:] < lower)[0]
            level = lower
        if beyond.size == 0:
            break
        index += int(beyond[0])
        if index == 0:
            high = not high
            continue

        # Interpolate the trip and add the delay
        fraction = (level - difference[index - 1]) / (difference[index] - difference[index - 1])
        trip = times[index - 1] + fraction * STEP
        slope = local_slope(difference, index)
        if high:
            falls.append(trip + delay(slope, parameters, "fall"))
        else:
            rises.append(trip + delay(slope, parameters, "rise"))
        high = not high
    return np.array(rises), np.array(falls)


def first_trip(difference, level, below):
    """Return (index, fraction) of the first sample of each column past level.

    difference has one column per edge. below picks a falling input. A column
    that never passes level gives index -1.
    """
    past = difference < level if below else difference > level
    index = np.argmax(past, axis=0)
    found = past[index, np.arange(difference.shape[1])] & (index > 0)
    columns = np.arange(difference.shape[1])
    previous = difference[np.maximum(index - 1, 0), columns]
    current = difference[index, columns]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(found, (level - previous) / (current - previous), 0.0)
    return np.where(found, index, -1), fraction
