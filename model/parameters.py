"""Model parameters"""

import json
import math
from pathlib import Path

# Name, unit and whether the value must be above zero
SPECIFICATION = {
    # Tank and drive, from the front-end bench's tank
    "carrier_hz": ("Hz", True),
    "drive_peak_a": ("A", True),
    "modulation_index": ("1", True),
    "tank_inductance_h": ("H", True),
    "tank_capacitance_f": ("F", True),
    "coil_resistance_ohm": ("Ohm", True),
    "load_resistance_ohm": ("Ohm", True),
    # Detector gate
    "gate_bias_v": ("V", True),
    "gate_coupling": ("1", True),
    "gate_rectification_per_v": ("1/V", False),
    "gate_tau_s": ("s", True),
    # Detector hold node
    "supply_v": ("V", True),
    "hold_slew_v_per_s": ("V/s", True),
    "pullup_knee_v": ("V", True),
    "follower_vsg_v": ("V", True),
    "follower_slope_v": ("V", True),
    "gate_feedthrough": ("1", False),
    "smoothing_tau_s": ("s", True),
    # Low-pass
    "lowpass_gain": ("1", True),
    "lowpass_f0_hz": ("Hz", True),
    "lowpass_q": ("1", True),
    "lowpass_pole_hz": ("Hz", True),
    "lowpass_zero_hz": ("Hz", True),
    "lowpass_slew1_v_per_s": ("V/s", True),
    "lowpass_slew2_v_per_s": ("V/s", True),
    "lowpass_slew_asymmetry": ("1", False),
    # Averager
    "averager_pre_tau_s": ("s", True),
    "averager_tau_s": ("s", True),
    "averager_acquire_tau_s": ("s", True),
    "averager_acquire_offset_v": ("V", False),
    "averager_offset_v": ("V", False),
    # Comparator
    "comparator_trip_fall_v": ("V", False),
    "comparator_trip_rise_v": ("V", False),
    "comparator_slope_fast_v_per_s": ("V/s", True),
    "comparator_slope_slow_v_per_s": ("V/s", True),
    "comparator_delay_rise_fast_s": ("s", True),
    "comparator_delay_fall_fast_s": ("s", True),
    "comparator_delay_rise_slow_s": ("s", True),
    "comparator_delay_fall_slow_s": ("s", True),
    # Jitter, one sigma an edge
    "front_end_jitter_s": ("s", False),
    "line_jitter_s": ("s", False),
    # Delay line and loop
    "bit_period_s": ("s", True),
    "stage_delay_s": ("s", True),
    "stage_mismatch": ("1", False),
    "tap16_error_s": ("s", False),
    "tap20_error_s": ("s", False),
    "loop_beta": ("1", True),
}


class ParameterError(Exception):
    """A parameter file that the model cannot use."""


def load(path):
    """Read a parameter file into {name: value}.

    The file is a JSON object with generator, run and parameters, where each
    parameter holds value, unit and source. Every parameter of the model must
    be there, with its unit, a finite value and a source.
    """
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(document, dict) or not isinstance(document.get("parameters"), dict):
        raise ParameterError(f"{path}: needs an object with a 'parameters' object")
    for key in ("generator", "run"):
        if not str(document.get(key, "")).strip():
            raise ParameterError(f"{path}: needs a '{key}' entry")

    entries = document["parameters"]
    missing = sorted(set(SPECIFICATION) - set(entries))
    if missing:
        raise ParameterError(f"{path}: missing parameter {', '.join(missing)}")
    unknown = sorted(set(entries) - set(SPECIFICATION))
    if unknown:
        raise ParameterError(f"{path}: unknown parameter {', '.join(unknown)}")

    values = {}
    for name, (unit, positive) in SPECIFICATION.items():
        entry = entries[name]
        if not isinstance(entry, dict):
            raise ParameterError(f"{path}: {name} must hold value, unit and source")
        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} has no finite value")
        if entry.get("unit") != unit:
            raise ParameterError(f"{path}: {name} is in {entry.get('unit')!r}, expected {unit!r}")
        if not str(entry.get("source", "")).strip():
            raise ParameterError(f"{path}: {name} names no source")
        if positive and value <= 0:
            raise ParameterError(f"{path}: {name} must be above zero, found {value}")
        values[name] = float(value)
    if values["modulation_index"] >= 1:
        raise ParameterError(f"{path}: modulation_index must be below 1")
    return values


def write(path, values, sources, generator, run):
    """Write a parameter file with a source for every parameter."""
    missing = sorted(set(SPECIFICATION) - set(values))
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    parameters = {}
    for name, (unit, _) in SPECIFICATION.items():
        parameters[name] = {"value": float(values[name]), "unit": unit, "source": sources[name]}
    document = {"generator": generator, "run": run, "parameters": parameters}
    Path(path).write_text(json.dumps(document, indent=2) + "\n")
