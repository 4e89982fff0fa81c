"""Behavioural model tests"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from model import chain, parameters, pattern, slicer, stream

PROJECT_ROOT = Path(__file__).resolve().parent.parent
TYPICAL = PROJECT_ROOT / "model" / "typical.json"
PATTERN = PROJECT_ROOT / "tests" / "cases" / "front_end_pattern.txt"
NS = 1e-9
BITS = 4000
OFFSET_V = 2e-3
JITTER_S = 15 * NS


@pytest.fixture
def clean():
    """Typical parameters without offset, jitter or mismatch, and a loop that holds one period."""
    values = parameters.load(TYPICAL)
    half = 0.5 * (values["comparator_trip_rise_v"] - values["comparator_trip_fall_v"])
    values.update(comparator_trip_rise_v=half, comparator_trip_fall_v=-half, averager_offset_v=0.0,
                  front_end_jitter_s=0.0, line_jitter_s=0.0, stage_mismatch=0.0,
                  tap16_error_s=0.0, tap20_error_s=0.0, loop_beta=1e-6)
    return values


def typical_document():
    return json.loads(TYPICAL.read_text())


# Parameter file

def test_committed_parameters_name_their_sources():
    document = typical_document()
    assert "model.bench" in document["generator"]
    assert all(entry["source"].strip() for entry in document["parameters"].values())
    parameters.load(TYPICAL)


@pytest.mark.parametrize("damage, message", [
    (lambda document: document["parameters"].pop("averager_tau_s"), "missing parameter averager_tau_s"),
    (lambda document: document["parameters"]["lowpass_q"].update(unit="Hz"), "lowpass_q is in 'Hz'"),
    (lambda document: document["parameters"]["stage_delay_s"].update(value="fast"),
     "stage_delay_s has no finite value"),
    (lambda document: document["parameters"]["loop_beta"].update(source=""), "loop_beta names no source"),
    (lambda document: document["parameters"]["averager_tau_s"].update(value=-1.0),
     "averager_tau_s must be above zero"),
])
def test_bad_parameter_file_fails_clearly(tmp_path, damage, message):
    document = typical_document()
    damage(document)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(document))
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.load(path)

    # The command line refuses it with the same words
    result = subprocess.run([sys.executable, "-m", "model", "ber", "--parameters", str(path),
                             "--bits", "100"], cwd=PROJECT_ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(TYPICAL.read_text()[:500])
    with pytest.raises(parameters.ParameterError, match="not JSON"):
        parameters.load(path)


# Decoding

def test_clean_stream_decodes_every_bit(clean):
    errors, counted, margins = stream.bit_error_run(clean, bits=BITS, seed=3, phases_deg=(0,))
    print(f"clean stream: {errors} errors in {counted} bits, smallest margin "
          f"{np.nanmin(margins) / NS:.1f} ns")
    assert counted == BITS
    assert errors == 0
    assert np.all(np.isfinite(margins))
    assert np.nanmin(margins) > 20 * NS


def test_widths_and_contexts_follow_the_code():
    widths = stream.pwm_widths([0, 1, 1, 0, 1])
    assert widths.tolist() == [0.5, 0.4, 0.6, 0.5, 0.4]
    codes = stream.contexts(widths)
    # The third bit, a 60% one after a zero and a 40% one, before a zero
    assert codes[2] == 27 * 1 + 9 * 0 + 3 * 2 + 1


# Offset

def trip_slopes(times, difference, trips):
    """Return the slope of difference at each trip time."""
    return np.interp(trips, times, np.gradient(difference, times))


def test_offset_widens_pulses_by_twice_the_offset_over_the_slope(clean):
    # Hold the comparator's delay fixed, so that an edge moves by its trip point alone
    clean.update(comparator_delay_rise_slow_s=clean["comparator_delay_rise_fast_s"],
                 comparator_delay_fall_slow_s=clean["comparator_delay_fall_fast_s"])
    starts, widths, _ = pattern.measure.read_pattern(PATTERN)
    times, lpf, vth, rises, falls = pattern.simulate(starts, widths, clean, phases_deg=(0,))

    # Slice the same waveform again with both trip points raised by the offset
    difference = lpf[:, 0] - vth[:, 0]
    shifted = dict(clean, comparator_trip_fall_v=clean["comparator_trip_fall_v"] + OFFSET_V,
                   comparator_trip_rise_v=clean["comparator_trip_rise_v"] + OFFSET_V)
    moved_rises, moved_falls = (np.array([edges]) for edges in
                                slicer.slice_waveform(times, difference, shifted))
    assert moved_rises.shape[1] == len(rises[0]) and moved_falls.shape[1] == len(falls[0])

    # Slopes at the trip points, before the comparator's delay
    fall_slope = trip_slopes(times, difference, rises[0] - clean["comparator_delay_rise_fast_s"])
    rise_slope = trip_slopes(times, difference, falls[0] - clean["comparator_delay_fall_fast_s"])
    assert np.all(fall_slope < 0) and np.all(rise_slope > 0)

    # A positive offset trips the falling input early and the rising one late
    change = (moved_falls[0] - moved_rises[0]) - (falls[0] - rises[0])
    expected = OFFSET_V / np.abs(fall_slope) + OFFSET_V / rise_slope
    slope = np.mean(np.abs(np.concatenate([fall_slope, rise_slope])))
    print(f"offset {OFFSET_V * 1e3:.1f} mV: widths grew {change.mean() / NS:.2f} ns, "
          f"2 x offset / slope = {2 * OFFSET_V / slope / NS:.2f} ns")
    assert np.all(change > 0)
    np.testing.assert_allclose(change, expected, rtol=0.05)
    assert change.mean() == pytest.approx(2 * OFFSET_V / slope, rel=0.1)


# Jitter

def test_jitter_gives_its_expected_error_count(clean):
    # Margins without jitter, then the same bits with it
    _, _, margins = stream.bit_error_run(clean, bits=BITS, seed=5, phases_deg=(0,))
    noisy = dict(clean, front_end_jitter_s=JITTER_S)
    errors, counted, _ = stream.bit_error_run(noisy, bits=BITS, seed=5, phases_deg=(0,))

    # Each falling edge moves against its taps by the jitter of two edges, since the taps follow
    # the rising edge. A zero's edge can cross either tap; for a one the far tap's term is below
    # 1e-5 and is summed all the same.
    sigma = np.sqrt(2) * JITTER_S
    span = 4 / 36 * clean["bit_period_s"]
    expected = float(np.sum(norm.cdf(-margins / sigma) + norm.cdf(-(span - margins) / sigma)))
    spread = 3 * np.sqrt(expected)
    print(f"jitter {JITTER_S / NS:.0f} ns: {errors} errors in {counted} bits, expected "
          f"{expected:.1f} +- {spread:.1f}")
    assert 20 < expected < 400
    assert abs(errors - expected) <= spread


# Chain

def test_tank_envelope_has_its_time_constant():
    values = parameters.load(TYPICAL)
    times = np.arange(0, 2e-6, chain.STEP)
    amplitude = np.ones_like(times)
    rfin = chain.tank(times, amplitude, 0.0, values)[:, 0]
    envelope = np.abs(rfin[(times > 1.5e-6)]).max()

    # The envelope reaches 63% one time constant after the carrier starts
    period = 1 / values["carrier_hz"]
    peaks = np.array([np.abs(rfin[(times >= start) & (times < start + period)]).max()
                      for start in np.arange(0, 1e-6, period)])
    reached = np.interp(1 - np.exp(-1), peaks / envelope, np.arange(len(peaks)) * period + period / 2)
    print(f"tank: {envelope:.3f} V peak, 63% at {reached / NS:.1f} ns")
    assert envelope == pytest.approx(values["drive_peak_a"] * 125.7, rel=0.02)
    assert reached == pytest.approx(64 * NS, abs=25 * NS)


def test_comparator_delay_follows_the_slope():
    values = parameters.load(TYPICAL)
    fast = slicer.delay(values["comparator_slope_fast_v_per_s"], values, "rise")
    slow = slicer.delay(values["comparator_slope_slow_v_per_s"], values, "rise")
    assert fast == pytest.approx(values["comparator_delay_rise_fast_s"])
    assert slow == pytest.approx(values["comparator_delay_rise_slow_s"])
