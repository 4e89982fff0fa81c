"""Timing measurement tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

from kilar import measure, stimulus
from kilar import guards
from test_guards import guard_waveform

NS = 1e-9
US = 1e-6
VDD = 1.2
EDGE = 1 * NS
FRONT_END_DELAY = 80 * NS
REF_DELAY = 30 * NS
FIRST_LINE_BIT = 11
PATTERN = stimulus.CASES / "front_end_pattern.txt"
BITS_103 = stimulus.CASES / "prbs7_103.bits"
BITS_FAST = stimulus.CASES / "prbs7_fast.bits"


# Synthetic waveforms

def logic_corners(rises, falls, end):
    """Return the PWL corners of a logic signal with 1 ns edges centred on each time."""
    events = sorted([(t, 1) for t in rises if t + EDGE < end] +
                    [(t, 0) for t in falls if t + EDGE < end])
    corners = [(0.0, 0.0)]
    level = 0
    for t, new in events:
        corners += [(t - EDGE / 2, level * VDD), (t + EDGE / 2, new * VDD)]
        level = new
    corners.append((end, level * VDD))
    return corners


def sample(signals, end, step=50 * NS):
    """Return {name: array} on one grid holding every corner of every signal."""
    times = [np.arange(0, end, step), [end]]
    times += [[t for t, _ in corners] for corners in signals.values()]
    time = np.unique(np.round(np.concatenate(times), 15))
    result = {"time": time}
    for name, corners in signals.items():
        t, v = zip(*corners)
        result[name] = np.interp(time, t, v)
    return result


def write_dat(path, waveform, columns):
    """Write a waveform as ngspice wrdata with vector names."""
    data = np.column_stack([waveform[name] for name in columns])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(columns), comments="")


def receiver_waveform(delays_ns, steady_ns, bits, period, flips=(), stuck=False,
                      end=None, first_bit=FIRST_LINE_BIT, ramp=1 * US):
    """Return a receiver run whose n-th line edge has delay delays_ns[n], then steady_ns.

    dout takes the bit of edge n at fb edge n, inverted where n is in flips,
    and rclk rises half way through each line period.
    """
    end = len(bits) * period if end is None else end
    widths = [w * NS for w in stimulus.ami_widths(bits, period / NS)]
    signals = {name: ([], []) for name in ("ref", "fb", "t16", "t20", "rclk", "dout")}
    level = 0
    for n, k in enumerate(range(first_bit, len(bits))):
        delay = (delays_ns[n] if n < len(delays_ns) else steady_ns) * NS
        ref = k * period + REF_DELAY
        for name, share in (("ref", 0), ("t16", 16 / 36), ("t20", 20 / 36),
                            ("rclk", 18 / 36), ("fb", 1)):
            signals[name][0].append(ref + share * delay)
            signals[name][1].append(ref + share * delay + widths[k])
        value = 0 if stuck else bits[k] ^ (n in flips)
        if value != level:
            signals["dout"][value == 0].append(ref + delay)
            level = value

    corners = {name: logic_corners(rises, falls, end) for name, (rises, falls) in signals.items()}
    corners["vdd"] = [(0.0, 0.0), (ramp, VDD), (end, VDD)] if ramp else [(0.0, VDD), (end, VDD)]
    corners["idd"] = [(0.0, 300e-6), (2 * US, 300e-6), (2 * US + EDGE, 120e-6), (end, 120e-6)]
    return sample(corners, end)


def front_end_waveform(phase, errors_ns, drift_mv=0.0, end=12.05 * US, skip=(), release_mv=0.0):
    """Return a front-end run whose pulse k is widened by errors_ns[k].

    vth ramps by drift_mv over 12 us, and steps by release_mv just after the
    first measured bit starts, where the bench releases it."""
    starts, widths, _ = measure.read_pattern(PATTERN)
    rises, falls = [], []
    for k, (start, width) in enumerate(zip(starts, widths)):
        if k in skip:
            continue
        rise = start + FRONT_END_DELAY + 5 * NS * phase
        rises.append(rise)
        falls.append(rise + width + errors_ns[k] * NS)
    release = 3.0 * US
    corners = {
        "pwm": logic_corners(rises, falls, end),
        "vth": [(0.0, 0.55), (release, 0.55 + drift_mv * 1e-3 * release / (12 * US)),
                (release + EDGE, 0.55 + (drift_mv * release / (12 * US) + release_mv) * 1e-3),
                (end, 0.55 + (drift_mv * end / (12 * US) + release_mv) * 1e-3)],
        "vdd": [(0.0, VDD), (end, VDD)],
    }
    return sample(corners, end)


def write_front_end(folder, errors_by_phase, **options):
    for phase, errors in enumerate(errors_by_phase):
        waveform = front_end_waveform(phase, errors, **options)
        write_dat(folder / f"front_end_phase{phase}.dat", waveform, measure.FRONT_END_COLUMNS)


def write_receiver(folder, name, waveform, columns=measure.RECEIVER_COLUMNS):
    """Write a receiver run with guarded nodes whose windows hold every line edge."""
    clocks = {clock: list(zip(waveform["time"], waveform[clock]))
              for clock in ("ref", "fb", "t16", "t20")}
    guarded = guard_waveform(clocks, end=waveform["time"][-1])
    merged = dict(guarded)
    for column in columns[1:]:
        merged[column] = np.interp(guarded["time"], waveform["time"], waveform[column])
    write_dat(folder / name, merged, list(columns) + [column for column in guards.GUARD_COLUMNS
                                                      if column not in columns])


def run_main(monkeypatch, capsys, folder, *argv):
    """Run the command line in folder and return (exit code, stdout, stderr)."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = measure.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures_of(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    names = [name for name, _ in pairs]
    assert len(names) == len(set(names)), "a figure printed twice"
    return {name: float(value) for name, value in pairs}


@pytest.fixture
def prbs103():
    return measure.read_bits(BITS_103)


# Pickers

@pytest.mark.parametrize("values, expected", [
    ([4, -9], -9), ([-9, 4], -9), ([9, -4], 9), ([-4, 9], 9),
    ([1.5, -2.5, 2.0], -2.5), ([-7.0], -7.0),
])
def test_worst_signed_keeps_sign_of_largest_magnitude(values, expected):
    assert measure.worst_signed(values) == expected


def test_worst_signed_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_signed([])


@pytest.mark.parametrize("delays_ns, expected", [
    ([600, 998, 900, 1010, 1003, 1003, 1002], 4),
    ([600, 1001, 1002, 994, 1003, 997], 4),
    ([1004, 996, 1000], 0),
    ([700, 850, 995], 2),
])
def test_lock_edge_is_first_edge_after_last_bad_delay(delays_ns, expected):
    assert measure.lock_edge(np.array(delays_ns) * NS, 1 * US) == expected


def test_lock_edge_fails_without_lock():
    with pytest.raises(measure.MeasureError, match="no lock"):
        measure.lock_edge(np.array([600, 1000, 1001, 1020]) * NS, 1 * US)


def test_best_alignment_finds_offset_inside_range():
    bits = stimulus.prbs7(103)
    samples = bits[5:65]
    assert measure.best_alignment(samples, bits, 60, 0, 10) == (5, 0)
    assert measure.best_alignment(samples, bits, 60, 5, 12) == (5, 0)
    assert measure.best_alignment(samples, bits, 60, 0, 5) == (5, 0)
    offset, mismatches = measure.best_alignment(samples, bits, 60, 6, 12)
    assert offset != 5 and mismatches > 15


def test_best_alignment_needs_enough_samples():
    with pytest.raises(measure.MeasureError):
        measure.best_alignment([0] * 59, stimulus.prbs7(103), 60, 0, 10)


# Edges

def test_edges_interpolate_both_directions():
    end = 3 * US
    waveform = sample({"x": logic_corners([1.0 * US], [1.7 * US], end),
                       "vdd": [(0.0, VDD), (end, VDD)]}, end)
    rising = measure.edges(waveform["time"], waveform["x"], waveform["vdd"], rising=True)
    falling = measure.edges(waveform["time"], waveform["x"], waveform["vdd"], rising=False)
    assert rising == pytest.approx([1.0 * US], abs=1e-12)
    assert falling == pytest.approx([1.7 * US], abs=1e-12)


def test_edges_use_half_of_local_vdd():
    # Ramp the signal from 0 to 1 V in 100 ns; with vdd at 1.0 V it crosses 0.5 V at 50 ns
    time = np.array([0, 100, 200]) * NS
    signal = np.array([0.0, 1.0, 1.0])
    vdd = np.array([1.0, 1.0, 1.0])
    assert measure.edges(time, signal, vdd) == pytest.approx([50 * NS])
    assert measure.edges(time, signal, vdd * 1.6) == pytest.approx([80 * NS])


def test_edges_count_ringing_once():
    time = np.array([0, 10, 11, 12, 13, 30]) * NS
    signal = np.array([0.0, 0.62, 0.58, 0.62, 1.2, 1.2])
    vdd = np.full(6, VDD)
    found = measure.edges(time, signal, vdd)
    assert len(found) == 1
    assert found[0] == pytest.approx(11.5 * NS)


def test_edges_during_supply_ramp_are_dropped():
    time = np.array([0, 200, 300, 400, 1000, 2000, 2001, 3000]) * NS
    vdd = np.array([0.0, 0.24, 0.36, 0.48, VDD, VDD, VDD, VDD])
    signal = np.array([0.0, 0.0, 0.36, 0.0, 0.0, 0.0, VDD, VDD])
    assert measure.edges(time, signal, vdd) == pytest.approx([2000.5 * NS])


def test_levels_are_read_before_a_simultaneous_change():
    end = 3 * US
    waveform = sample({"dout": logic_corners([1.0 * US], [2.0 * US], end),
                       "vdd": [(0.0, VDD), (end, VDD)]}, end)
    clocks = [1.0 * US, 1.5 * US, 2.0 * US, 2.0 * US + 2 * NS]
    levels = measure.levels_before(waveform["time"], waveform["dout"], waveform["vdd"], clocks)
    assert levels == [0, 1, 1, 0]


# Receiver

def test_receiver_figures_with_lagging_feedback(tmp_path, monkeypatch, capsys, prbs103):
    period, bits = prbs103
    waveform = receiver_waveform([600, 998, 900, 1010], 1003, bits, period)
    write_receiver(tmp_path, "receiver.dat", waveform)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "receiver", BITS_103)
    assert code == 0, err
    figures = figures_of(out)
    assert list(figures) == ["bit_errors", "bits_checked", "lock_bits", "delay_periods",
                             "phase_error_ns", "idd_ua", "tap16_ns", "tap20_ns"]
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] == 60

    # Lock at line edge 4, the edge of bit 15 at 15.03 us
    assert figures["lock_bits"] == 16
    assert figures["delay_periods"] == pytest.approx(1.003, abs=1e-4)
    assert figures["phase_error_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["tap16_ns"] == pytest.approx(16 / 36 * 1003, abs=0.01)
    assert figures["tap20_ns"] == pytest.approx(20 / 36 * 1003, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(120.0, abs=0.01)


def test_receiver_phase_error_leading_is_negative(prbs103):
    period, bits = prbs103
    waveform = receiver_waveform([600, 900, 990], 997, bits, period)
    figures = measure.receiver_figures(waveform, period, bits, 60)
    assert figures["phase_error_ns"] == pytest.approx(-3.0, abs=0.01)
    assert figures["delay_periods"] == pytest.approx(0.997, abs=1e-4)
    assert figures["lock_bits"] == 15
    assert figures["bit_errors"] == 0


def test_receiver_counts_three_flipped_bits(prbs103):
    period, bits = prbs103
    waveform = receiver_waveform([600, 998, 900, 1010], 1003, bits, period, flips={10, 30, 50})
    figures = measure.receiver_figures(waveform, period, bits, 60)
    assert figures["bit_errors"] == 3


def test_receiver_flips_outside_checked_bits_are_not_counted(prbs103):
    period, bits = prbs103
    waveform = receiver_waveform([600, 998, 900, 1010], 1003, bits, period, flips={1, 2, 80})
    assert measure.receiver_figures(waveform, period, bits, 60)["bit_errors"] == 0


def test_receiver_stuck_dout_gives_many_errors(prbs103):
    period, bits = prbs103
    waveform = receiver_waveform([600, 998, 900, 1010], 1003, bits, period, stuck=True)
    assert measure.receiver_figures(waveform, period, bits, 60)["bit_errors"] >= 15


def test_receiver_without_lock_fails(tmp_path, monkeypatch, capsys, prbs103):
    period, bits = prbs103
    delays = [600 + 4 * n for n in range(92)]
    waveform = receiver_waveform(delays, 1000, bits, period)
    write_receiver(tmp_path, "receiver.dat", waveform)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "receiver", BITS_103)
    assert code != 0 and out == ""
    assert "no lock" in err


def test_receiver_fast_decodes_from_preset_lock(tmp_path, monkeypatch, capsys):
    period, bits = measure.read_bits(BITS_FAST)
    waveform = receiver_waveform([], 801, bits, period, first_bit=0, ramp=0)
    write_receiver(tmp_path, "receiver_fast.dat", waveform)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "receiver_fast", BITS_FAST)
    assert code == 0, err
    assert figures_of(out) == {"bit_errors": 0, "bits_checked": 40}

    flipped = receiver_waveform([], 801, bits, period, first_bit=0, ramp=0,
                                flips={5, 20, 30})
    assert measure.receiver_fast_figures(flipped, period, bits, 40)["bit_errors"] == 3


# Front end

def test_front_end_wide_pulses(tmp_path, monkeypatch, capsys):
    write_front_end(tmp_path, [[7.0] * 12] * 4)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "front_end", PATTERN)
    assert code == 0, err
    figures = figures_of(out)
    assert figures["dcd_ns"] == pytest.approx(7.0, abs=0.01)
    assert figures["dcd_mean_ns"] == pytest.approx(7.0, abs=0.01)


def test_front_end_narrow_pulses(tmp_path, monkeypatch, capsys):
    write_front_end(tmp_path, [[-7.0] * 12] * 4)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "front_end", PATTERN)
    assert code == 0, err
    figures = figures_of(out)
    assert figures["dcd_ns"] == pytest.approx(-7.0, abs=0.01)
    assert figures["dcd_mean_ns"] == pytest.approx(-7.0, abs=0.01)


def test_front_end_worst_over_phases_and_pulses():
    starts, widths, measured = measure.read_pattern(PATTERN)
    errors = [[4.0] * 12 for _ in range(4)]
    errors[2][9] = -9.0
    errors[1][0] = 30.0
    waveforms = [front_end_waveform(phase, errors[phase]) for phase in range(4)]
    figures = measure.front_end_figures(waveforms, starts, widths, measured)
    assert figures["dcd_ns"] == pytest.approx(-9.0, abs=0.01)
    assert figures["dcd_mean_ns"] == pytest.approx((35 * 4.0 - 9.0) / 36, abs=0.01)


def test_front_end_phase_spread_and_worst_phase():
    starts, widths, measured = measure.read_pattern(PATTERN)
    errors = [[2.0] * 12, [6.0] * 12, [-3.0] * 12, [1.0] * 12]
    errors[3][9] = -8.0
    waveforms = [front_end_waveform(phase, errors[phase]) for phase in range(4)]
    figures = measure.front_end_figures(waveforms, starts, widths, measured)
    assert figures["dcd_ns"] == pytest.approx(-8.0, abs=0.01)
    assert figures["phase_spread_ns"] == pytest.approx(9.0, abs=0.01)
    assert figures["worst_phase_deg"] == 270


def test_front_end_figures_are_printed(tmp_path, monkeypatch, capsys):
    write_front_end(tmp_path, [[3.0] * 12, [-5.0] * 12, [3.0] * 12, [3.0] * 12])
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "front_end", PATTERN)
    assert code == 0, err
    figures = figures_of(out)
    assert figures["phase_spread_ns"] == pytest.approx(8.0, abs=0.01)
    assert figures["worst_phase_deg"] == 90


@pytest.mark.parametrize("errors, spread", [
    ([[1.0, 3.0], [-4.0]], 6.0),
    ([[-4.0], [1.0, 3.0]], 6.0),
    ([[5.0], [5.0], [5.0]], 0.0),
])
def test_phase_spread_is_between_phase_means(errors, spread):
    assert measure.phase_spread(errors) == pytest.approx(spread)


@pytest.mark.parametrize("errors", [[[1.0, 2.0]], [[1.0], []], []])
def test_phase_spread_without_two_phases_fails(errors):
    with pytest.raises(measure.MeasureError):
        measure.phase_spread(errors)


@pytest.mark.parametrize("errors, expected", [
    ([[1.0, -7.0], [5.0]], 0),
    ([[5.0], [1.0, -7.0]], 1),
    ([[2.0], [-2.0], [9.0], [3.0]], 2),
    ([[4.0], [-4.0]], 0),
])
def test_worst_phase_holds_the_worst_signed_error(errors, expected):
    assert measure.worst_phase(errors) == expected


def test_worst_phase_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_phase([[], []])


def test_front_end_unsettled_threshold_fails(tmp_path, monkeypatch, capsys):
    write_front_end(tmp_path, [[0.0] * 12] * 4, drift_mv=5.0)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "front_end", PATTERN)
    assert code != 0 and out == ""
    assert "not settled" in err


def test_front_end_small_threshold_drift_passes():
    starts, widths, measured = measure.read_pattern(PATTERN)
    waveforms = [front_end_waveform(phase, [2.0] * 12, drift_mv=0.5) for phase in range(4)]
    figures = measure.front_end_figures(waveforms, starts, widths, measured)
    assert figures["dcd_ns"] == pytest.approx(2.0, abs=0.01)


def test_front_end_release_is_balanced_starts_less_value_at_release():
    starts, widths, measured = measure.read_pattern(PATTERN)
    waveform = front_end_waveform(0, [0.0] * 12, release_mv=0.2)
    assert measure.threshold_release(waveform, starts, widths, measured) * 1e3 == pytest.approx(0.2, abs=0.005)

    # The pattern's balanced bits start at 7, 8 and 11 us, so a ramp of 1 mV over 12 us is
    # read there against bit 3's start
    waveform = front_end_waveform(0, [0.0] * 12, drift_mv=1.0)
    expected = ((7.0 + 8.0 + 11.0) / 3 - 3.0) / 12
    assert measure.threshold_release(waveform, starts, widths, measured) * 1e3 == pytest.approx(expected, abs=0.005)


def test_front_end_release_needs_a_balanced_bit():
    starts = np.array([0.0, 1.0, 2.0, 3.0]) * US
    widths = np.array([500.0, 400.0, 500.0, 500.0]) * NS
    measured = np.array([False, True, True, True])
    waveform = front_end_waveform(0, [0.0] * 12)
    with pytest.raises(measure.MeasureError, match="wander of the released one"):
        measure.threshold_release(waveform, starts, widths, measured)


@pytest.mark.parametrize("releases, expected", [
    ([0.1, -0.25, 0.05, 0.2], -0.25),
    ([0.2, 0.05, -0.25, 0.1], -0.25),
    ([-0.1, 0.28, 0.0, 0.0], 0.28),
])
def test_front_end_release_figure_is_worst_phase(releases, expected):
    starts, widths, measured = measure.read_pattern(PATTERN)
    waveforms = [front_end_waveform(phase, [1.0] * 12, release_mv=value)
                 for phase, value in enumerate(releases)]
    figures = measure.front_end_figures(waveforms, starts, widths, measured)
    assert figures["vth_release_mv"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("release_mv", [0.45, -0.45])
def test_front_end_threshold_released_away_fails(tmp_path, monkeypatch, capsys, release_mv):
    write_front_end(tmp_path, [[0.0] * 12] * 4)
    waveform = front_end_waveform(2, [0.0] * 12, release_mv=release_mv)
    write_dat(tmp_path / "front_end_phase2.dat", waveform, measure.FRONT_END_COLUMNS)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "front_end", PATTERN)
    assert code != 0 and out == ""
    assert "phase 2" in err and "not released where it settles" in err


def test_front_end_release_check_can_be_left_out():
    starts, widths, measured = measure.read_pattern(PATTERN)
    waveforms = [front_end_waveform(phase, [1.0] * 12, release_mv=0.45) for phase in range(4)]
    with pytest.raises(measure.MeasureError, match="not released where it settles"):
        measure.front_end_figures(waveforms, starts, widths, measured)
    figures = measure.front_end_figures(waveforms, starts, widths, measured, refuse_release=False)
    assert figures["vth_release_mv"] == pytest.approx(0.45, abs=0.005)


def test_front_end_truncated_before_last_balanced_bit_fails():
    starts, widths, measured = measure.read_pattern(PATTERN)
    waveform = front_end_waveform(0, [0.0] * 12, end=10.5 * US, skip={11})
    with pytest.raises(measure.MeasureError, match="before the bit at 11000.0 ns"):
        measure.threshold_release(waveform, starts, widths, measured)


def test_front_end_missing_pulse_fails(tmp_path, monkeypatch, capsys):
    write_front_end(tmp_path, [[0.0] * 12] * 4)
    waveform = front_end_waveform(3, [0.0] * 12, skip={6})
    write_dat(tmp_path / "front_end_phase3.dat", waveform, measure.FRONT_END_COLUMNS)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "front_end", PATTERN)
    assert code != 0 and out == ""
    assert "no pwm rising edge" in err


# Failures

def test_truncated_receiver_waveform_fails(tmp_path, monkeypatch, capsys, prbs103):
    period, bits = prbs103
    waveform = receiver_waveform([600, 998, 900, 1010], 1003, bits, period, end=60 * US)
    write_receiver(tmp_path, "receiver.dat", waveform)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "receiver", BITS_103)
    assert code != 0 and out == ""
    assert "needed" in err


def test_truncated_front_end_waveform_fails(tmp_path, monkeypatch, capsys):
    write_front_end(tmp_path, [[0.0] * 12] * 4, end=11.55 * US)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "front_end", PATTERN)
    assert code != 0 and out == ""


@pytest.mark.parametrize("damage", ["garbled", "short_row", "missing_column", "missing_file",
                                    "empty_file", "time_backwards", "nan"])
def test_damaged_receiver_file_fails(tmp_path, monkeypatch, capsys, prbs103, damage):
    period, bits = prbs103
    waveform = receiver_waveform([600, 998, 900, 1010], 1003, bits, period)
    path = tmp_path / "receiver.dat"
    columns = list(measure.RECEIVER_COLUMNS)
    if damage == "missing_column":
        columns.remove("rclk")
    write_receiver(tmp_path, "receiver.dat", waveform, columns)
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if damage == "garbled":
        lines[middle] = lines[middle].replace("e", "x", 1)
    elif damage == "short_row":
        lines[middle] = " ".join(lines[middle].split()[:-1])
    elif damage == "time_backwards":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif damage == "nan":
        words = lines[middle].split()
        lines[middle] = " ".join(words[:-1] + ["nan"])
    path.write_text("\n".join(lines) + "\n")
    if damage == "missing_file":
        path.unlink()
    elif damage == "empty_file":
        path.write_text("")

    code, out, err = run_main(monkeypatch, capsys, tmp_path, "receiver", BITS_103)
    assert code != 0
    assert out == ""
    assert "error" in err


def test_missing_case_file_and_run_folder_fail(tmp_path, monkeypatch, capsys):
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "receiver", tmp_path / "none.bits")
    assert code != 0 and out == "" and "no such file" in err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert measure.main(["front_end", str(PATTERN)]) != 0
    assert capsys.readouterr().out == ""


def test_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    code, out, _ = run_main(monkeypatch, capsys, tmp_path, "lowpass", PATTERN)
    assert code != 0 and out == ""


def test_repeated_time_keeps_later_row(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time pwm vth vdd\n0 0 0.5 1.2\n1e-9 0.3 0.5 1.2\n1e-9 1.2 0.5 1.2\n")
    waveform = measure.read_waveform(path, measure.FRONT_END_COLUMNS)
    assert list(waveform["pwm"]) == [0.0, 1.2]


def test_wrapped_vector_names_are_read(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time  v(pwm)  V(vth)  v(vdd)\n0 0 0.5 1.2\n1e-9 1.2 0.5 1.2\n")
    waveform = measure.read_waveform(path, measure.FRONT_END_COLUMNS)
    assert list(waveform["pwm"]) == [0.0, 1.2]


# Command line

def test_command_line_prints_figures_and_fails_cleanly(tmp_path):
    write_front_end(tmp_path, [[7.0] * 12] * 4)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "kilar.measure", "front_end"]
    result = subprocess.run(command, cwd=stimulus.PROJECT_ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ("dcd_ns = 7.0000\ndcd_mean_ns = 7.0000\n"
                             "phase_spread_ns = 0.0000\nworst_phase_deg = 0\n"
                             "vth_release_mv = 0.0000\n")

    (tmp_path / "front_end_phase2.dat").unlink()
    result = subprocess.run(command + [str(PATTERN)], cwd=stimulus.PROJECT_ROOT,
                            env=environment, capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "front_end_phase2.dat: no such file" in result.stderr
