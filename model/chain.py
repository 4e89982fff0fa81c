"""Tank, envelope detector and low-pass"""

import numpy as np
from scipy import signal
from scipy.special import wrightomega

STEP = 0.25e-9
KEY_RAMP = 1e-9


def keyed_amplitude(times, starts, widths, low):
    """Return the carrier amplitude, 1 in each pulse and low between them.

    Each pulse ramps up over 1 ns from its start and down over 1 ns from its
    end, as the front-end bench keys its carrier.
    """
    corners = [(0.0, low)]
    for start, width in zip(starts, widths):
        corners += [(start, low), (start + KEY_RAMP, 1.0), (start + width, 1.0),
                    (start + width + KEY_RAMP, low)]
    corner_times, levels = (np.array(column) for column in zip(*corners))
    return np.interp(times, corner_times, levels)


def keyed_down_level(parameters):
    """Return the keyed-down amplitude of the modulation index, (1 - m) / (1 + m)."""
    index = parameters["modulation_index"]
    return (1 - index) / (1 + index)


def digital_filter(numerator, denominator, series, start=None):
    """Filter columns of series by an s-domain transfer function at STEP.

    The filter starts in the steady state of the first sample, or of start.
    """
    b, a = signal.bilinear(numerator, denominator, fs=1 / STEP)
    first = series[0] if start is None else start
    initial = np.multiply.outer(signal.lfilter_zi(b, a), first)
    output, _ = signal.lfilter(b, a, series, axis=0, zi=initial)
    return output


def tank(times, amplitude, phase, parameters):
    """Return the tank voltage for a keyed drive current, empty tank at time zero.

    The coil with its series resistance, the tank capacitor and the rectifier's
    load resistor are in parallel: Z = (sL + Rc) / (s^2 LC + s(C Rc + L / Rl) + Rc / Rl + 1).
    """
    inductance = parameters["tank_inductance_h"]
    capacitance = parameters["tank_capacitance_f"]
    coil = parameters["coil_resistance_ohm"]
    load = parameters["load_resistance_ohm"]
    omega = 2 * np.pi * parameters["carrier_hz"]

    # Drive the node with the keyed carrier current, a column for each amplitude or phase
    amplitude = amplitude[:, None] if amplitude.ndim == 1 else amplitude
    phase = np.atleast_1d(np.asarray(phase, dtype=float))
    drive = (parameters["drive_peak_a"] * amplitude
             * np.sin(omega * times[:, None] + phase[None, :]))

    numerator = [inductance, coil]
    denominator = [inductance * capacitance, capacitance * coil + inductance / load, coil / load + 1]
    return digital_filter(numerator, denominator, drive, start=np.zeros(drive.shape[1]))


def gate(rfin, parameters):
    """Return the follower's gate voltage.

    The gate takes the tank through its coupling capacitor on a fixed bias.
    Its mean falls with the square of the carrier, rectified by the follower's
    gate capacitance, and follows with the bias resistor's time constant.
    """
    rectified = -parameters["gate_rectification_per_v"] * 2 * rfin ** 2
    shift = digital_filter([1.0], [parameters["gate_tau_s"], 1.0], rectified)
    return parameters["gate_bias_v"] + parameters["gate_coupling"] * rfin + shift


def hold(gate_voltage, parameters, start=None):
    """Return the hold node, which follows the gate's negative peaks.

    The pull-up source charges the hold capacitor at a slew that falls near the
    supply, S tanh((VDD - h) / Vk), and the follower discharges it with a
    subthreshold current, S exp((h - g - Vsg) / nUt) at the same scale. The
    gate also couples onto the hold node through the follower's capacitance.
    Each step is implicit in the follower current and solved in closed form
    with the Wright omega function, since that current is stiff.
    """
    slew = parameters["hold_slew_v_per_s"]
    supply = parameters["supply_v"]
    knee = parameters["pullup_knee_v"]
    vsg = parameters["follower_vsg_v"]
    slope = parameters["follower_slope_v"]
    feedthrough = parameters["gate_feedthrough"]

    # Start from the idle level, where the two currents balance
    level = gate_voltage[0] + vsg if start is None else np.asarray(start, dtype=float)
    level = np.array(level, dtype=float)
    steps = np.diff(gate_voltage, axis=0, prepend=gate_voltage[:1])
    output = np.empty_like(gate_voltage)
    for index in range(len(gate_voltage)):
        level = level + feedthrough * steps[index]
        charge = slew * STEP * np.tanh(np.maximum(supply - level, 1e-6) / knee)
        centre = gate_voltage[index] + vsg
        balance = (centre - level - charge) / slope
        level = centre - slope * (balance + wrightomega(np.log(charge / slope) - balance).real)
        output[index] = level
    return output


def smooth(hold_voltage, parameters, start=None):
    """Return ENV, the hold node through the detector's output RC."""
    return digital_filter([1.0], [parameters["smoothing_tau_s"], 1.0], hold_voltage, start)


def lowpass_transfer(parameters):
    """Return the low-pass as (numerator, denominator) in s.

    H(s) = G (1 + s / wz) / ((1 + s / (w0 Q) + s^2 / w0^2) (1 + s / wp)), a biquad
    with a pole and a zero of the OTAs above it.
    """
    gain = parameters["lowpass_gain"]
    natural = 2 * np.pi * parameters["lowpass_f0_hz"]
    quality = parameters["lowpass_q"]
    pole = 2 * np.pi * parameters["lowpass_pole_hz"]
    zero = 2 * np.pi * parameters["lowpass_zero_hz"]
    numerator = [gain / zero, gain]
    denominator = np.polymul([1 / natural ** 2, 1 / (natural * quality), 1.0], [1 / pole, 1.0])
    return numerator, denominator


def lowpass(envelope, parameters, start=None):
    """Return LPF, the envelope through the gm-C low-pass with slewing OTAs."""
    return lowpass_run(envelope, parameters, start)[0]


def lowpass_run(envelope, parameters, start=None):
    """Return LPF and the final (middle, output) state of the low-pass.

    start holds the (middle, output) state at the first sample; without it the
    filter starts in the steady state of the first sample.

    The biquad's OTAs each give S C tanh(v / V), where S is the OTA's slew
    rate into its capacitor and S / V its small-signal gm over C, so that
    C1 dm/dt = gm1 (G env - lpf) and C2 dlpf/dt = gm2 (m - lpf) set w0 and Q of
    the fitted transfer function: gm1 / C1 = w0 Q and gm2 / C2 = w0 / Q. The
    first OTA slews faster in one direction by the asymmetry share. The pole
    and zero above the biquad follow as a linear filter. Each step is Heun's.
    """
    natural = 2 * np.pi * parameters["lowpass_f0_hz"]
    quality = parameters["lowpass_q"]
    first_slew = parameters["lowpass_slew1_v_per_s"]
    second_slew = parameters["lowpass_slew2_v_per_s"]
    asymmetry = parameters["lowpass_slew_asymmetry"]
    first_range = first_slew / (natural * quality)
    second_range = second_slew * quality / natural
    source = parameters["lowpass_gain"] * envelope

    def rates(middle, output, value):
        drive = (value - output) / first_range
        return (first_slew * np.tanh(drive) * (1 + asymmetry * np.sign(drive)),
                second_slew * np.tanh((middle - output) / second_range))

    # Integrate from the given state or the steady state of the first sample
    if start is None:
        start = (source[0], source[0])
    middle = np.array(start[0], dtype=float)
    output = np.array(start[1], dtype=float)
    result = np.empty_like(source)
    last = len(source) - 1
    for index in range(len(source)):
        first = rates(middle, output, source[index])
        middle_end = middle + STEP * first[0]
        output_end = output + STEP * first[1]
        second = rates(middle_end, output_end, source[min(index + 1, last)])
        middle = middle + 0.5 * STEP * (first[0] + second[0])
        output = output + 0.5 * STEP * (first[1] + second[1])
        result[index] = output

    # Pole and zero above the biquad
    pole = 2 * np.pi * parameters["lowpass_pole_hz"]
    zero = 2 * np.pi * parameters["lowpass_zero_hz"]
    return digital_filter([1 / zero, 1.0], [1 / pole, 1.0], result), middle, output


def filtered_envelope(times, amplitude, phase, parameters, start=None, states=False):
    """Return LPF for keyed amplitudes and carrier phases, a column for each.

    start presets the hold node, ENV and the low-pass, as the front-end bench
    presets them at a bit boundary, while the tank starts empty and the gate at
    its bias. With states, the final (hold, env, middle, lpf) comes back too.
    """
    start = start or {}
    rfin = tank(times, amplitude, phase, parameters)
    hold_voltage = hold(gate(rfin, parameters), parameters, start.get("hold"))
    envelope = smooth(hold_voltage, parameters, start.get("env"))
    lowpass_start = (start["middle"], start["lpf"]) if "lpf" in start else None
    lpf, middle, _ = lowpass_run(envelope, parameters, lowpass_start)
    if not states:
        return lpf
    return lpf, {"hold": hold_voltage[-1], "env": envelope[-1], "middle": middle, "lpf": lpf[-1]}
