"""Bit-error rate over a long stream"""

import itertools

import numpy as np
from scipy import linalg, signal

from model import chain, slicer

PHASES_DEG = (0, 90, 180, 270)
WIDTHS = (0.4, 0.5, 0.6)
LEAD_ZEROS = 5
TABLE_BITS = 1.45
SEARCH_START = 0.05
SEARCH_SPAN = 0.4
WINDOW_S = 60e-9
ACQUIRE_BITS = 8
SETTLE_BITS = 100
CHUNK = 4096
STRIDE = 4


def pwm_widths(bits):
    """Return each bit's pulse width as a share of the period: 0.5 for a zero, 0.4 and 0.6 for ones in turn."""
    bits = np.asarray(bits)
    ones = np.cumsum(bits)
    return np.where(bits == 0, 0.5, np.where(ones % 2 == 1, 0.4, 0.6))


def contexts(widths):
    """Return the context of each bit, from the widths of the two bits before it, its own and the next."""
    codes = np.rint((np.asarray(widths) - 0.4) * 10).astype(int)
    padded = np.concatenate([[1, 1], codes, [1]])
    return 27 * padded[:-3] + 9 * padded[1:-2] + 3 * padded[2:-1] + padded[3:]


def envelope_tables(parameters, phase_deg):
    """Return LPF over TABLE_BITS of a bit for every context, a column each.

    Each context is run through the tank, detector and low-pass after five
    zeros, so the table holds the chain's memory of two bits back and the
    start of the next bit, which the falling edge of a 60% pulse can reach.
    """
    period = parameters["bit_period_s"]
    combinations = list(itertools.product(range(3), repeat=4))
    bits_run = LEAD_ZEROS + 4
    times = np.arange(0.0, bits_run * period, chain.STEP)
    low = chain.keyed_down_level(parameters)
    amplitude = np.empty((len(times), len(combinations)))
    for column, combination in enumerate(combinations):
        widths = [0.5] * LEAD_ZEROS + [WIDTHS[code] for code in combination]
        starts = np.arange(bits_run) * period
        amplitude[:, column] = chain.keyed_amplitude(times, starts, np.array(widths) * period, low)
    lpf = chain.filtered_envelope(times, amplitude, np.radians(phase_deg), parameters)
    first = int(round((LEAD_ZEROS + 2) * period / chain.STEP))
    length = int(round(TABLE_BITS * period / chain.STEP))
    return lpf[first:first + length]


def averager_matrices(parameters, acquire=False):
    """Return the averager's state matrices for the state (AVG, VTH) and input (LPF, 1).

    In normal mode AVG = LPF / (1 + s tp) and VTH = (AVG + Vos) / (1 + s t). In
    acquisition the follower is fast and VTH = (LPF + Va) / (1 + s ta).
    """
    pre = parameters["averager_pre_tau_s"]
    if acquire:
        tau = parameters["averager_acquire_tau_s"]
        a = np.array([[-1 / pre, 0.0], [0.0, -1 / tau]])
        b = np.array([[1 / pre, 0.0], [1 / tau, parameters["averager_acquire_offset_v"] / tau]])
    else:
        tau = parameters["averager_tau_s"]
        a = np.array([[-1 / pre, 0.0], [1 / tau, -1 / tau]])
        b = np.array([[1 / pre, 0.0], [0.0, parameters["averager_offset_v"] / tau]])
    return a, b


def averager_responses(tables, parameters, acquire=False):
    """Return the averager's free response over a bit, forced response of each context and end states.

    free has shape (samples, 2, 2) and maps the state at the bit's start onto
    (AVG, VTH) at each sample. forced has shape (samples, 2, contexts).
    """
    a, b = averager_matrices(parameters, acquire)
    step = linalg.expm(a * chain.STEP)
    samples = int(round(parameters["bit_period_s"] / chain.STEP))
    length = tables.shape[0]

    # Exact discretisation with the input held over each step
    gain = np.linalg.solve(a, (step - np.eye(2)) @ b)
    free = np.empty((length, 2, 2))
    forced = np.empty((length, 2, tables.shape[1]))
    state_free = np.eye(2)
    state_forced = np.zeros((2, tables.shape[1]))
    for index in range(length):
        free[index] = state_free
        forced[index] = state_forced
        drive = gain[:, :1] * tables[index][None, :] + gain[:, 1:]
        state_free = step @ state_free
        state_forced = step @ state_forced + drive
    return free, forced, free[samples], forced[samples]


def threshold_states(codes, parameters, tables, start):
    """Return the averager state (AVG, VTH) at the start of every bit.

    The first ACQUIRE_BITS bits run in acquisition, then the normal-mode
    recursion x[n+1] = P x[n] + g[context n] runs over the bits as two modal
    first-order filters.
    """
    count = len(codes)
    states = np.empty((count, 2))
    state = np.asarray(start, dtype=float)

    # Acquire
    _, _, transition, ends = averager_responses(tables, parameters, acquire=True)
    for index in range(min(ACQUIRE_BITS, count)):
        states[index] = state
        state = transition @ state + ends[:, codes[index]]

    # Normal mode over the rest, one filter for each eigenvalue
    _, _, transition, ends = averager_responses(tables, parameters)
    eigenvalues, vectors = np.linalg.eig(transition)
    inverse = np.linalg.inv(vectors)
    drive = (inverse @ ends[:, codes[ACQUIRE_BITS:]]).real
    initial = (inverse @ state).real
    modes = np.empty((count - ACQUIRE_BITS, 2))
    for mode in range(2):
        pole = eigenvalues[mode].real
        shifted = np.concatenate([[0.0], drive[mode, :-1]])
        modes[:, mode], _ = signal.lfilter([1.0], [1.0, -pole], shifted,
                                           zi=[initial[mode]])
    states[ACQUIRE_BITS:] = (vectors.real @ modes.T).T
    return states


def edge_trips(tables, free, forced, codes, states, offsets, span, level, below):
    """Return the trip time within each bit, and the input slope there, of one edge a bit.

    The search for bit n starts at sample offsets[n] and spans span samples,
    read every STRIDE samples (1 ns), over which the filtered envelope is
    straight to a few microvolts. A bit without a trip there gives NaN.
    """
    times = np.full(len(codes), np.nan)
    slopes = np.full(len(codes), np.nan)
    for first in range(0, len(codes), CHUNK):
        last = min(first + CHUNK, len(codes))
        rows = offsets[None, first:last] + STRIDE * np.arange(span // STRIDE)[:, None]
        rows = np.clip(rows, 0, tables.shape[0] - 1)
        chunk_codes = codes[first:last]
        lpf = tables[rows, chunk_codes[None, :]]
        vth = (free[rows, 1, 0] * states[None, first:last, 0]
               + free[rows, 1, 1] * states[None, first:last, 1]
               + forced[rows, 1, chunk_codes[None, :]])
        difference = lpf - vth
        index, fraction = slicer.first_trip(difference, level, below)
        found = index > 0
        columns = np.nonzero(found)[0]
        sample = rows[index[found] - 1, columns] + STRIDE * fraction[found]
        times[first + columns] = sample * chain.STEP
        slopes[first + columns] = slicer.local_slope(difference[:, columns], index[found],
                                                     STRIDE * chain.STEP)
    return times, slopes


def search_windows(tables, free, forced, codes, start_state, starts, level, below):
    """Return where each bit's search starts and how far it runs.

    The trip of every context is found once over the whole search span with
    the threshold at start_state, and each bit is then searched within
    WINDOW_S of its context's trip, which keeps the arrays small. The
    threshold's wander moves a trip by far less than that.
    """
    samples = int(round(WINDOW_S / chain.STEP))
    span = int(round(SEARCH_SPAN * tables.shape[0] / TABLE_BITS))
    every = np.arange(tables.shape[1])
    states = np.tile(start_state, (len(every), 1))
    nominal, _ = edge_trips(tables, free, forced, every, states, starts, span, level, below)
    if np.any(np.isnan(nominal)):
        raise ValueError("a pulse context never trips the comparator at the settled threshold")
    centre = np.rint(nominal / chain.STEP).astype(int)
    return np.maximum(centre - samples, 1)[codes], 2 * samples


def taps(rises, parameters, random):
    """Return the tap 16 and tap 20 instants after each rising edge.

    The loop is first order: the line delay moves by beta times each phase
    error, D[n+1] = D[n] + beta (REF[n+1] - REF[n] - D[n]), and starts locked.
    Each of the 36 stages has its own delay mismatch, drawn once a run, which
    places taps 16 and 20 at their share of the line; the nominal line's tap
    errors and the line's jitter are added.
    """
    period = parameters["bit_period_s"]
    beta = parameters["loop_beta"]
    spacing = np.diff(rises, append=rises[-1] + period)
    spacing = np.where(np.isfinite(spacing), spacing, period)
    line, _ = signal.lfilter([beta], [1.0, -(1 - beta)], spacing, zi=[(1 - beta) * period])
    line = np.concatenate([[period], line[:-1]])

    stages = 1 + parameters["stage_mismatch"] * random.standard_normal(36)
    share16 = stages[:16].sum() / stages.sum()
    share20 = stages[:20].sum() / stages.sum()
    jitter = parameters["line_jitter_s"]
    tap16 = (rises + share16 * line + parameters["tap16_error_s"]
             + jitter * np.sqrt(16 / 20) * random.standard_normal(len(rises)))
    tap20 = (rises + share20 * line + parameters["tap20_error_s"]
             + jitter * random.standard_normal(len(rises)))
    return tap16, tap20


def run_phase(bits, parameters, phase_deg, random):
    """Return (errors, counted bits, margins) of one stream at one carrier phase."""
    period = parameters["bit_period_s"]
    widths = pwm_widths(bits)
    codes = contexts(widths)
    tables = envelope_tables(parameters, phase_deg)

    # Threshold at each bit start, from a settled zero's mean
    samples = int(round(period / chain.STEP))
    zero = 27 * 1 + 9 * 1 + 3 * 1 + 1
    mean = tables[:samples, zero].mean()
    states = threshold_states(codes, parameters, tables, [mean, mean])

    # Comparator trips on both edges of every pulse
    free, forced, _, _ = averager_responses(tables, parameters)
    start = int(round(SEARCH_START * samples))
    context_widths = np.array([WIDTHS[(code // 3) % 3] for code in range(tables.shape[1])])
    edges = {}
    for name, offsets, level, below in (
            ("rise", np.full(tables.shape[1], start), parameters["comparator_trip_fall_v"], True),
            ("fall", np.rint(context_widths * samples).astype(int) + start,
             parameters["comparator_trip_rise_v"], False)):
        windows, span = search_windows(tables, free, forced, codes, [mean, mean], offsets, level, below)
        edges[name] = edge_trips(tables, free, forced, codes, states, windows, span, level, below)
    rise_trip, rise_slope = edges["rise"]
    fall_trip, fall_slope = edges["fall"]

    # PWM edges with the comparator's delays and the front end's jitter
    starts = np.arange(len(bits)) * period
    sigma = parameters["front_end_jitter_s"]
    rises = (starts + rise_trip + slicer.delay(rise_slope, parameters, "rise")
             + sigma * random.standard_normal(len(bits)))
    falls = (starts + fall_trip + slicer.delay(fall_slope, parameters, "fall")
             + sigma * random.standard_normal(len(bits)))

    # Sample with taps 16 and 20 and decode
    tap16, tap20 = taps(np.where(np.isfinite(rises), rises, starts), parameters, random)
    first = tap16 < falls
    second = tap20 < falls
    decoded = np.where(first == second, 1, 0)
    missing = ~np.isfinite(rises) | ~np.isfinite(falls)
    wrong = (decoded != np.asarray(bits)) | missing

    # Margin of each falling edge to the nearer sampling instant, negative once crossed
    margins = np.where(widths < 0.45, tap16 - falls,
                       np.where(widths > 0.55, falls - tap20,
                                np.minimum(falls - tap16, tap20 - falls)))
    counted = slice(SETTLE_BITS, None)
    return int(wrong[counted].sum()), len(bits) - SETTLE_BITS, margins[counted]


def bit_error_run(parameters, bits=1_000_000, seed=1, phases_deg=PHASES_DEG):
    """Return (errors, counted bits, margins in s) over a random stream split over the phases."""
    random = np.random.default_rng(seed)
    share = bits // len(phases_deg)
    errors, counted, margins = 0, 0, []
    for phase in phases_deg:
        stream = random.integers(0, 2, share + SETTLE_BITS)
        phase_errors, phase_counted, phase_margins = run_phase(stream, parameters, phase, random)
        errors += phase_errors
        counted += phase_counted
        margins.append(phase_margins)
    return errors, counted, np.concatenate(margins)
