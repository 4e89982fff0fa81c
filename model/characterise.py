"""Model parameters from the block runs"""

import re
from pathlib import Path

import numpy as np
from scipy import signal
from scipy.optimize import least_squares

from model import chain

FIT_STEP = chain.STEP
PUMP_CURRENT_A = 4e-6
LOOP_CAPACITANCE_F = 10e-12
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
               "g": 1e9}


class CharacterisationError(Exception):
    """A block run whose data give no parameter."""


def spice_number(text):
    """Return a SPICE number such as 253.3p or 4.7735m as a float."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise CharacterisationError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def read_columns(path, names):
    """Read a wrdata file with a header into {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CharacterisationError(f"{path}: fewer than two data lines")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise CharacterisationError(f"{path}: missing column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise CharacterisationError(f"{path}: a line that is not numbers") from None
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: ragged or non-finite data")
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return {name: data[keep, header.index(name)] for name in names}


def crossing(times, values, level, after, rising):
    """Return the first time after 'after' where values crosses level in one direction."""
    above = values > level
    start = np.searchsorted(times, after)
    if rising:
        found = np.nonzero(~above[start:-1] & above[start + 1:])[0]
    else:
        found = np.nonzero(above[start:-1] & ~above[start + 1:])[0]
    if found.size == 0:
        raise CharacterisationError(f"no {'rising' if rising else 'falling'} crossing of "
                                    f"{level:.4f} after {after * 1e6:.2f} us")
    index = start + found[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def forward_jacobian(run, deltas):
    """Return a forward-difference Jacobian of run, which takes one parameter set a column.

    The base point and every step go into a single vectorised run, which keeps
    each fit to a few seconds.
    """
    def jacobian(values):
        columns = [values] + [values + np.eye(len(values))[index] * deltas[index]
                              for index in range(len(values))]
        runs = run(np.array(columns))
        return (runs[:, 1:] - runs[:, :1]) / deltas[None, :]

    return jacobian


# Tank

def tank_parameters(deck):
    """Return the tank and drive of a front-end deck."""
    text = Path(deck).read_text()
    found = {}
    for key, pattern in (("tank_inductance_h", r"^LTANK\s+\S+\s+\S+\s+(\S+)"),
                         ("tank_capacitance_f", r"^CTANK\s+\S+\s+\S+\s+(\S+)"),
                         ("coil_resistance_ohm", r"^RCOIL\s+\S+\s+\S+\s+(\S+)"),
                         ("load_resistance_ohm", r"^RLOAD\s+\S+\s+\S+\s+(\S+)"),
                         ("drive_peak_a", r"^\.param\s+ipk\s*=\s*(\S+)")):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise CharacterisationError(f"{deck}: no {key}")
        found[key] = spice_number(match.group(1))
    return found


# Envelope detector

def fit_gate(data, bias):
    """Fit the gate's coupling, rectification and time constant."""
    rfin, gate = data["rfin"], data["gate"]

    def model(values):
        coupling, rectification, tau = values
        parameters = {"gate_bias_v": bias, "gate_coupling": coupling,
                      "gate_rectification_per_v": rectification, "gate_tau_s": tau * 1e-6}
        return chain.gate(rfin, parameters)

    result = least_squares(lambda values: model(values) - gate, [1.0, 0.05, 0.5],
                           bounds=([0.5, -1.0, 0.01], [1.5, 1.0, 5.0]))
    coupling, rectification, tau = result.x
    return {"gate_coupling": coupling, "gate_rectification_per_v": rectification,
            "gate_tau_s": tau * 1e-6}, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_hold(data, supply):
    """Fit the hold node's pull-up, follower and feedthrough to its run."""
    gate, hold = data["gate"], data["hold"]
    names = ["hold_slew_v_per_s", "pullup_knee_v", "follower_vsg_v", "follower_slope_v",
             "gate_feedthrough"]
    scale = np.array([1e6, 1.0, 1.0, 1.0, 1.0])
    deltas = np.array([0.02, 0.005, 0.001, 0.0005, 0.002])

    def run(columns):
        columns = np.atleast_2d(columns)
        parameters = {name: columns[:, index] * scale[index] for index, name in enumerate(names)}
        parameters["supply_v"] = supply
        gates = np.repeat(gate[:, None], len(columns), axis=1)
        return chain.hold(gates, parameters, start=np.full(len(columns), hold[0]))

    def residual(values):
        return run(values)[:, 0] - hold

    result = least_squares(residual, [4.0, 0.3, 0.4, 0.04, 0.05], jac=forward_jacobian(run, deltas),
                           bounds=([0.5, 0.02, 0.1, 0.01, 0.0], [50, 2.0, 1.0, 0.2, 0.5]))
    fitted = {name: float(result.x[index] * scale[index]) for index, name in enumerate(names)}
    return fitted, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_smoothing(data):
    """Fit the detector's output RC from hold to ENV."""
    hold, envelope = data["hold"], data["env"]

    def residual(values):
        return chain.smooth(hold, {"smoothing_tau_s": values[0] * 1e-9}) - envelope

    result = least_squares(residual, [40.0], bounds=([1.0], [500.0]))
    return result.x[0] * 1e-9, float(np.sqrt(np.mean(result.fun ** 2)))


def detector_parameters(folder, figures, supply):
    """Return the detector's parameters and the fits' rms errors in V."""
    raw = read_columns(Path(folder) / "detector.dat", ["time", "rfin", "gate", "hold", "env"])

    # Resample onto the model's step
    grid = np.arange(raw["time"][0], raw["time"][-1], FIT_STEP)
    data = {name: np.interp(grid, raw["time"], raw[name]) for name in ("rfin", "gate", "hold", "env")}

    parameters = {"gate_bias_v": figures["vbin_v"], "supply_v": supply}
    gate_fit, gate_error = fit_gate(data, figures["vbin_v"])
    parameters.update(gate_fit)
    hold_fit, hold_error = fit_hold(data, supply)
    parameters.update(hold_fit)
    parameters["smoothing_tau_s"], smoothing_error = fit_smoothing(data)
    errors = {"gate_fit_rms_mv": gate_error * 1e3, "hold_fit_rms_mv": hold_error * 1e3,
              "smoothing_fit_rms_mv": smoothing_error * 1e3}
    return parameters, errors


# Low-pass

def lowpass_parameters(folder):
    """Fit the low-pass transfer function to its AC run, up to 10 MHz."""
    data = read_columns(Path(folder) / "lowpass.dat", ["frequency", "real_part", "imaginary_part"])
    band = data["frequency"] <= 10e6
    frequency = data["frequency"][band]
    measured = (data["real_part"] + 1j * data["imaginary_part"])[band]
    names = ["lowpass_gain", "lowpass_f0_hz", "lowpass_q", "lowpass_pole_hz", "lowpass_zero_hz"]
    scale = np.array([1.0, 1e6, 1.0, 1e6, 1e6])

    def residual(values):
        parameters = dict(zip(names, values * scale))
        numerator, denominator = chain.lowpass_transfer(parameters)
        _, response = signal.freqs(numerator, denominator, worN=2 * np.pi * frequency)
        difference = response - measured
        return np.concatenate([difference.real, difference.imag])

    result = least_squares(residual, [1.0, 2.0, 0.7, 10.0, 12.0],
                           bounds=([0.5, 0.2, 0.3, 1.0, 1.0], [1.5, 20.0, 3.0, 500.0, 500.0]))
    fitted = dict(zip(names, (result.x * scale).tolist()))
    fitted.update(fit_lowpass_slew(folder, fitted))
    return fitted, float(np.max(np.abs(result.fun)))


def fit_lowpass_slew(folder, linear):
    """Fit the OTAs' slew rates and asymmetry to the low-pass's large steps.

    The small-signal parameters stay as the AC fit gave them. The DC level of
    LPF is matched at the first sample, since the OTAs' offsets do not enter
    the model (the threshold follows LPF).
    """
    raw = read_columns(Path(folder) / "lowpass_step.dat", ["time", "env", "lpf"])
    grid = np.arange(raw["time"][0], raw["time"][-1], FIT_STEP)
    envelope = np.interp(grid, raw["time"], raw["env"])
    lpf = np.interp(grid, raw["time"], raw["lpf"])
    names = ["lowpass_slew1_v_per_s", "lowpass_slew2_v_per_s", "lowpass_slew_asymmetry"]
    scale = np.array([1e6, 1e6, 1.0])
    deltas = np.array([0.01, 0.01, 0.002])

    def run(columns):
        columns = np.atleast_2d(columns)
        parameters = dict(linear)
        parameters.update({name: columns[:, index] * scale[index] for index, name in enumerate(names)})
        output = chain.lowpass(np.repeat(envelope[:, None], len(columns), axis=1), parameters)
        return output - output[:1] + lpf[0]

    def residual(values):
        return run(values)[:, 0] - lpf

    result = least_squares(residual, [2.0, 2.0, 0.0], jac=forward_jacobian(run, deltas),
                           bounds=([0.05, 0.05, -0.5], [50.0, 50.0, 0.5]))
    return {name: float(result.x[index] * scale[index]) for index, name in enumerate(names)}


# Averager

def fit_averager_step(path, poles):
    """Fit one or two real poles to an averager step run; return (taus, rms error)."""
    data = read_columns(path, ["time", "input", "vth"])
    times = np.arange(data["time"][0], data["time"][-1], 10e-9)
    source = np.interp(times, data["time"], data["input"])
    vth = np.interp(times, data["time"], data["vth"])
    offset = vth[0] - source[0]

    def response(values):
        denominator = [1.0]
        for tau in values:
            denominator = np.polymul(denominator, [tau * 1e-6, 1.0])
        _, output, _ = signal.lsim(signal.lti([1.0], denominator), source - source[0], times)
        return output + source[0] + offset

    start, low, high = ([0.5, 8.0], [0.01, 0.05], [10.0, 100.0]) if poles == 2 else ([1.0], [0.01], [100.0])
    result = least_squares(lambda values: response(values) - vth, start, bounds=(low, high))
    return result.x * 1e-6, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_acquisition_step(path, step_time=1e-6):
    """Fit the time constant and offset of the averager in acquisition; return (tau, offset, rms error).

    The run starts from the normal mode's state, so the acquisition offset is
    still settling at the start. The fit therefore takes the 10 mV step alone,
    from 0.1 us before it, as one pole from the threshold's level there onto
    the input plus a constant offset.
    """
    data = read_columns(path, ["time", "input", "vth"])
    times = np.arange(step_time - 0.1e-6, data["time"][-1], 10e-9)
    source = np.interp(times, data["time"], data["input"])
    vth = np.interp(times, data["time"], data["vth"])

    def response(values):
        tau, offset = values[0] * 1e-6, values[1] * 1e-3
        decay = np.exp(-10e-9 / tau)
        output, _ = signal.lfilter([1 - decay], [1, -decay], source + offset, zi=[decay * vth[0]])
        return output

    result = least_squares(lambda values: response(values) - vth, [1.0, 0.0],
                           bounds=([0.01, -50.0], [100.0, 50.0]))
    return result.x[0] * 1e-6, result.x[1] * 1e-3, float(np.sqrt(np.mean(result.fun ** 2)))


def averager_parameters(folder, figures):
    """Return the averager's two time constants, pre-average pole and offset."""
    folder = Path(folder)
    (pre_tau, tau), normal_error = fit_averager_step(folder / "averager_normal.dat", 2)
    acquire_tau, acquire_offset, acquire_error = fit_acquisition_step(folder / "averager_acquire.dat")
    parameters = {"averager_pre_tau_s": pre_tau, "averager_tau_s": tau,
                  "averager_acquire_tau_s": acquire_tau,
                  "averager_acquire_offset_v": acquire_offset,
                  "averager_offset_v": figures["offset_mv"] * 1e-3}
    errors = {"averager_fit_rms_mv": normal_error * 1e3,
              "averager_acquire_fit_rms_mv": acquire_error * 1e3}
    return parameters, errors


# Comparator

COMPARATOR_SWEEPS = {
    # name: (start of its window in s, LPF rising)
    "sweep_up": (1e-6, True),
    "sweep_down": (14e-6, False),
    "fast_up": (28e-6, True),
    "fast_down": (29e-6, False),
    "slow_up": (30e-6, True),
    "slow_down": (31.5e-6, False),
}
COMPARATOR_FAST_V_PER_S = 0.65e6
COMPARATOR_SLOW_V_PER_S = 0.325e6


def comparator_parameters(folder):
    """Return the trip points, relative to the threshold input, and the delays from them.

    The LPF input is the comparator's negative input, so the output falls when
    LPF rises through the upper trip point and rises when LPF falls through the
    lower one.
    """
    data = read_columns(Path(folder) / "comparator.dat", ["time", "inp", "inn", "out", "vdd"])
    times = data["time"]
    difference = data["inn"] - data["inp"]
    half = 0.5 * data["vdd"][0]

    def output_edge(name):
        start, rising = COMPARATOR_SWEEPS[name]
        return crossing(times, data["out"], half, start, rising=not rising)

    # Static trip points from the slow sweep
    trips = {}
    for name in ("sweep_up", "sweep_down"):
        edge = output_edge(name)
        trips[name] = float(np.interp(edge, times, difference))
    trip_rise, trip_fall = trips["sweep_up"], trips["sweep_down"]

    # Delays from the trip point on the ramps
    delays = {}
    for name in ("fast_up", "fast_down", "slow_up", "slow_down"):
        start, rising = COMPARATOR_SWEEPS[name]
        level = trip_rise if rising else trip_fall
        trip = crossing(times, difference, level, start, rising=rising)
        delays[name] = output_edge(name) - trip
    return {
        "comparator_trip_rise_v": trip_rise,
        "comparator_trip_fall_v": trip_fall,
        "comparator_slope_fast_v_per_s": COMPARATOR_FAST_V_PER_S,
        "comparator_slope_slow_v_per_s": COMPARATOR_SLOW_V_PER_S,
        "comparator_delay_rise_fast_s": delays["fast_down"],
        "comparator_delay_fall_fast_s": delays["fast_up"],
        "comparator_delay_rise_slow_s": delays["slow_down"],
        "comparator_delay_fall_slow_s": delays["slow_up"],
    }


# Delay line

def line_parameters(figures, stages):
    """Return the line's stage delay, mismatch, tap errors, loop gain and jitter.

    Odd and even stages time opposite edges, so the mismatch is the rms of
    each set's sigma about its own mean.
    """
    delays = np.array([stages[f"stage_{index}"] for index in range(1, 37)])
    odd, even = delays[0::2], delays[1::2]
    mismatch = np.sqrt(0.5 * (np.var(odd, ddof=1) / np.mean(odd) ** 2
                              + np.var(even, ddof=1) / np.mean(even) ** 2))
    kdl = figures["kdl_ns_per_mv"] * 1e-6
    return {
        "bit_period_s": 1e-6,
        "stage_delay_s": figures["stage_delay_ns"] * 1e-9,
        "stage_mismatch": float(mismatch),
        "tap16_error_s": figures["tap16_error_ns"] * 1e-9,
        "tap20_error_s": figures["tap20_error_ns"] * 1e-9,
        "loop_beta": kdl * PUMP_CURRENT_A / LOOP_CAPACITANCE_F,
        "line_jitter_s": figures["line_jitter_ns"] / 6 * 1e-9,
    }
