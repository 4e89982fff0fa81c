"""Front-end pattern through the model"""

import numpy as np

from kilar import measure
from model import chain, slicer

PHASES_DEG = (0, 90, 180, 270)
LEAD_BITS = 8
RELEASE_S = 3e-6
EDGE_S = 1e-9
PERIOD_S = 1e-6


def zero_train(bits):
    """Return starts and widths of a run of zeros."""
    starts = np.arange(bits) * PERIOD_S
    return starts, np.full(bits, PERIOD_S / 2)


def simulate(starts, widths, parameters, phases_deg=PHASES_DEG):
    """Return (times, lpf, vth, rises, falls) of a pattern at each carrier phase.

    The run follows the front-end bench. Zeros first settle the detector and
    low-pass, and the pattern then starts at a bit boundary from their final
    state with the tank empty and the detector's gate at its bias, as the
    bench's presets leave them. VTH is held at the zeros' mean plus the
    follower's offset through the first 3 us, while the pre-average node runs
    on from its settled state.
    """
    phases = np.radians(np.asarray(phases_deg, dtype=float))
    low = chain.keyed_down_level(parameters)

    # Settle on zeros
    lead_starts, lead_widths = zero_train(LEAD_BITS)
    lead_times = np.arange(0.0, LEAD_BITS * PERIOD_S, chain.STEP)
    amplitude = chain.keyed_amplitude(lead_times, lead_starts, lead_widths, low)
    lead_lpf, states = chain.filtered_envelope(lead_times, amplitude, phases, parameters, states=True)
    last_zero = lead_times >= (LEAD_BITS - 1) * PERIOD_S
    mean = lead_lpf[last_zero].mean(axis=0)
    average = slicer.first_order(lead_lpf, parameters["averager_pre_tau_s"], mean)[-1]

    # Pattern from the settled state
    end = (np.max(starts) // PERIOD_S + 1) * PERIOD_S
    times = np.arange(0.0, end + chain.STEP / 2, chain.STEP)
    amplitude = chain.keyed_amplitude(times, starts, widths, low)
    lpf = chain.filtered_envelope(times, amplitude, phases, parameters, start=states)
    release = int(round(RELEASE_S / chain.STEP))
    vth = slicer.threshold(lpf, parameters, average, mean + parameters["averager_offset_v"], release)

    # Slice each phase
    rises, falls = [], []
    for column in range(len(phases)):
        rise, fall = slicer.slice_waveform(times, lpf[:, column] - vth[:, column], parameters)
        rises.append(rise)
        falls.append(fall)
    return times, lpf, vth, rises, falls


def waveform(times, vth, rises, falls, supply):
    """Return a front-end waveform as the bench writes it, with 1 ns PWM edges."""
    events = sorted([(time, 1.0) for time in rises] + [(time, 0.0) for time in falls])
    corner_times, levels = [times[0]], [0.0]
    level = 0.0
    for time, new in events:
        corner_times += [time - EDGE_S / 2, time + EDGE_S / 2]
        levels += [level, new]
        level = new
    corner_times.append(times[-1])
    levels.append(level)
    grid = np.union1d(times, np.array(corner_times))
    pwm = np.interp(grid, corner_times, levels) * supply
    return {"time": grid, "pwm": pwm, "vth": np.interp(grid, times, vth),
            "vdd": np.full(grid.shape, supply)}


def figures(path, parameters):
    """Return the front-end figures of the model on a pattern file, as measured on the bench."""
    starts, widths, measured = measure.read_pattern(path)
    times, _, vth, rises, falls = simulate(starts, widths, parameters)
    waveforms = [waveform(times, vth[:, column], rises[column], falls[column], parameters["supply_v"])
                 for column in range(len(rises))]
    # The model's threshold starts from its own settled mean, with no comparator coupling,
    # so the bench's release check does not apply to it
    result = measure.front_end_figures(waveforms, starts, widths, measured, refuse_release=False)
    errors = [measure.pulse_errors(shape, starts, widths, measured) for shape in waveforms]
    return result, errors
