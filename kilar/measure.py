"""KILAR timing measurements"""

import math
import os
import sys
from pathlib import Path

import numpy as np

PROJECT_ROOT = Path(__file__).resolve().parent.parent

LOCK_WINDOW_NS = 5.0
AVERAGED_EDGES = 20
SAMPLE_LEAD_NS = 1.0
ALIGN_SPAN_BITS = 8
PULSE_SEARCH_NS = 600.0
VTH_SETTLED_MV = 3.0
VTH_RELEASE_MV = 0.3
WIDTH_TIE_NS = 0.001
SUPPLY_SETTLED_SHARE = 0.9
HYSTERESIS_SHARE = 0.1
RECEIVER_CHECKED_BITS = 60

RECEIVER_COLUMNS = ["time", "ref", "fb", "t16", "t20", "dout", "rclk", "idd", "vdd"]
FRONT_END_COLUMNS = ["time", "pwm", "vth", "vdd"]
FRONT_END_PHASES = 4

DEFAULT_CASES = {
    "receiver": "tests/cases/prbs7_103.bits",
    "receiver_fast": "tests/cases/prbs7_fast.bits",
    "front_end": "tests/cases/front_end_pattern.txt",
}


class MeasureError(Exception):
    """A waveform or case file that cannot give a figure."""


# Input files

def column_name(text):
    """Return a wrdata column name without its v() or i() wrapper."""
    name = text.strip().lower()
    for prefix in ("v(", "i("):
        if name.startswith(prefix) and name.endswith(")"):
            return name[len(prefix):-1]
    return name


def read_waveform(path, columns):
    """Read an ngspice wrdata file into {column: array}.

    The file must have a header of vector names, first time, and every
    column named in columns; time must not go backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [column_name(word) for word in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: header must start with time, found {lines[0][:60]!r}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data lines")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0)) + 3
        raise MeasureError(f"{path}:{bad}: time goes backwards")

    # Keep the later of two rows whose times print alike, which ngspice
    # writes when two time points are closer than its printed precision
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return {name: data[:, header.index(name)] for name in columns}


def read_bits(path):
    """Read a .bits file into (period in seconds, list of bits)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    fields = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if "=" not in line:
            raise MeasureError(f"{path}: unparsed line {line[:60]!r}")
        key, value = (part.strip() for part in line.split("=", 1))
        fields[key] = value
    try:
        period_ns = float(fields["period_ns"])
        bits = [int(char) for char in fields["bits"]]
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: needs period_ns = NUMBER and bits = 0s and 1s") from None
    if period_ns <= 0 or not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"{path}: bad period or bits")
    return period_ns * 1e-9, bits


def read_pattern(path):
    """Read a front-end pattern into arrays of start (s), width (s) and measured flags."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0] != ["start_ns", "width_ns", "measured"]:
        raise MeasureError(f"{path}: header must be 'start_ns width_ns measured'")
    rows = []
    for words in lines[1:]:
        try:
            start, width, measured = float(words[0]), float(words[1]), int(words[2])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: unparsed row {' '.join(words)!r}") from None
        if len(words) != 3 or measured not in (0, 1):
            raise MeasureError(f"{path}: unparsed row {' '.join(words)!r}")
        rows.append((start * 1e-9, width * 1e-9, bool(measured)))
    if len(rows) < 2 or not any(row[2] for row in rows):
        raise MeasureError(f"{path}: needs two pulses or more, one of them measured")
    starts, widths, measured = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(starts) <= 0):
        raise MeasureError(f"{path}: pulse starts do not increase")
    return starts, widths, measured


# Edges and levels

def edges(time, signal, vdd, rising=True):
    """Return the times where signal crosses half of vdd in one direction.

    A crossing counts once the signal has passed the threshold by a tenth
    of vdd, so ringing near the threshold gives one edge, timed at its last
    crossing. Edges while vdd is below 90% of its final value are dropped,
    because logic is undefined during the supply ramp.
    """
    offset = signal - 0.5 * vdd
    band = HYSTERESIS_SHARE * np.abs(vdd)

    # Interpolate every threshold crossing
    below = offset < 0
    crossing = np.nonzero(below[1:] != below[:-1])[0]
    fraction = offset[crossing] / (offset[crossing] - offset[crossing + 1])
    cross_time = time[crossing] + fraction * (time[crossing + 1] - time[crossing])
    cross_vdd = vdd[crossing] + fraction * (vdd[crossing + 1] - vdd[crossing])

    # Track the level with hysteresis
    state = np.where(offset > band, 1, np.where(offset < -band, -1, 0))
    known = np.nonzero(state)[0]
    if known.size < 2:
        return np.array([])
    levels = state[known]
    wanted = 1 if rising else -1
    changes = known[1:][(levels[1:] == wanted) & (levels[:-1] == -wanted)]

    # Time each change by the last crossing before it
    last = np.searchsorted(crossing + 1, changes, side="right") - 1
    keep = cross_vdd[last] >= SUPPLY_SETTLED_SHARE * vdd[-1]
    return cross_time[last[keep]]


def level_at(time, signal, vdd, when):
    """Return the logic level of signal at time when, by interpolation."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"no sample at {when * 1e9:.1f} ns")
    value = np.interp(when, time, signal)
    threshold = 0.5 * np.interp(when, time, vdd)
    return int(value > threshold)


def levels_before(time, signal, vdd, clocks, lead=SAMPLE_LEAD_NS * 1e-9):
    """Return the logic level of signal lead before each clock time."""
    return [level_at(time, signal, vdd, t - lead) for t in clocks]


def window_mean(time, signal, start, stop):
    """Return the time average of signal from start to stop."""
    # Forgive rounding of a window that ends on the last sample
    if time[-1] < stop <= time[-1] + 1e-12:
        stop = time[-1]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"waveform does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(stop, time, signal)]))
    area = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))
    return area / (stop - start)


# Pickers

def worst_signed(values):
    """Return the value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)


def lock_edge(delays, period, window=LOCK_WINDOW_NS * 1e-9):
    """Return the first index from which every delay is within window of period."""
    delays = np.asarray(delays)
    if delays.size == 0:
        raise MeasureError("no delay-line edges")
    off = np.abs(delays - period) > window
    if off[-1]:
        raise MeasureError(f"no lock: last delay is {delays[-1] * 1e9:.1f} ns against "
                           f"{period * 1e9:.1f} ns")
    if not off.any():
        return 0
    return int(np.nonzero(off)[0][-1]) + 1


def best_alignment(samples, bits, count, first, last):
    """Return (offset, mismatches) of the offset with fewest mismatches.

    Sample i is compared with bits[offset + i] over the first count samples,
    for offsets first to last inclusive; the earliest offset wins a tie.
    """
    samples = np.asarray(samples[:count])
    bits = np.asarray(bits)
    first = max(first, 0)
    last = min(last, len(bits) - count)
    if len(samples) < count:
        raise MeasureError(f"only {len(samples)} samples, {count} needed")
    if last < first:
        raise MeasureError("no alignment offset leaves enough sent bits")
    best = None
    for offset in range(first, last + 1):
        mismatches = int(np.sum(samples != bits[offset:offset + count]))
        if best is None or mismatches < best[1]:
            best = (offset, mismatches)
    return best


# Benches

def line_delays(waveform):
    """Return the ref rising edges and the delay of each to its fb edge.

    The line starts empty, so the n-th fb edge is launched by the n-th
    ref edge; ref edges still in the line at the end are left out.
    """
    time, vdd = waveform["time"], waveform["vdd"]
    ref = edges(time, waveform["ref"], vdd)
    fb = edges(time, waveform["fb"], vdd)
    pairs = min(len(ref), len(fb))
    if pairs == 0:
        raise MeasureError("no rising edges on ref and fb")
    return ref[:pairs], fb[:pairs] - ref[:pairs]


def receiver_figures(waveform, period, bits, checked):
    """Return the lock, delay and decode figures of a receiver run."""
    time, vdd = waveform["time"], waveform["vdd"]
    ref, delays = line_delays(waveform)
    pairs = len(ref)

    # Find lock
    lock = lock_edge(delays, period)
    if pairs - lock < AVERAGED_EDGES:
        raise MeasureError(f"only {pairs - lock} delay-line edges after lock, "
                           f"{AVERAGED_EDGES} needed")
    t_lock = ref[lock]
    figures = {"lock_bits": math.ceil(t_lock / period - 1e-9)}

    # Average the last edges
    last = slice(pairs - AVERAGED_EDGES, pairs)
    figures["delay_periods"] = float(np.mean(delays[last] / period))
    figures["phase_error_ns"] = float(np.mean(delays[last] - period) * 1e9)
    for name, column in (("tap16_ns", "t16"), ("tap20_ns", "t20")):
        taps = edges(time, waveform[column], vdd)
        if len(taps) < pairs:
            raise MeasureError(f"{column} has {len(taps)} rising edges, {pairs} needed")
        figures[name] = float(np.mean(taps[last] - ref[last]) * 1e9)
    figures["idd_ua"] = float(window_mean(time, waveform["idd"], t_lock, time[-1]) * 1e6)

    # Decode after lock
    figures.update(decode(waveform, period, bits, checked, t_lock))
    return figures


def decoded_bits(waveform, period, bits, checked, t_lock):
    """Return (samples, offset, mismatches) of dout sampled on rclk after t_lock.

    dout is read 1 ns before each rclk crossing, so a change at the same
    instant is not taken. The sent bit of the first sample is searched for
    within 8 bits of the bit before the one in which its clock falls.
    """
    time, vdd = waveform["time"], waveform["vdd"]
    clocks = edges(time, waveform["rclk"], vdd)

    # Skip the first two bits, in which dout holds no decided bit yet
    clocks = clocks[(clocks > t_lock) & (clocks >= 2 * period)]
    if len(clocks) < checked:
        raise MeasureError(f"only {len(clocks)} rclk edges after lock, {checked} needed")
    samples = levels_before(time, waveform["dout"], vdd, clocks[:checked])
    expected = math.floor(clocks[0] / period) - 1
    offset, mismatches = best_alignment(samples, bits, checked,
                                        expected - ALIGN_SPAN_BITS, expected + ALIGN_SPAN_BITS)
    return samples, offset, mismatches


def decode(waveform, period, bits, checked, t_lock):
    """Return bit_errors and bits_checked of dout sampled on rclk after t_lock."""
    _, _, mismatches = decoded_bits(waveform, period, bits, checked, t_lock)
    return {"bit_errors": mismatches, "bits_checked": checked}


def lock_instant(waveform, period):
    """Return the time of the first reference edge from which the line stays locked."""
    ref, delays = line_delays(waveform)
    return ref[lock_edge(delays, period)]


def receiver_fast_figures(waveform, period, bits, checked):
    """Return the decode figures of a run preset at lock."""
    return decode(waveform, period, bits, checked, lock_instant(waveform, period))


def pulse_errors(waveform, starts, widths, measured):
    """Return the width error of each measured pulse in seconds."""
    time, vdd = waveform["time"], waveform["vdd"]
    rises = edges(time, waveform["pwm"], vdd, rising=True)
    falls = edges(time, waveform["pwm"], vdd, rising=False)
    errors = []
    for start, width, flag in zip(starts, widths, measured):
        after = rises[(rises > start) & (rises <= start + PULSE_SEARCH_NS * 1e-9)]
        if after.size == 0:
            raise MeasureError(f"no pwm rising edge within {PULSE_SEARCH_NS:.0f} ns "
                               f"of the pulse at {start * 1e9:.0f} ns")
        rise = after[0]
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasureError(f"no pwm falling edge after {rise * 1e9:.1f} ns")
        if flag:
            errors.append((later[0] - rise) - width)
    return errors


def threshold_drift(waveform, starts, measured):
    """Return the vth average of the last bit less that of the first measured bit."""
    period = float(np.median(np.diff(starts)))
    first = starts[np.nonzero(measured)[0][0]]
    last = starts[-1]
    time, vth = waveform["time"], waveform["vth"]
    return window_mean(time, vth, last, last + period) - window_mean(time, vth, first, first + period)


def threshold_release(waveform, starts, widths, measured, tie=WIDTH_TIE_NS * 1e-9):
    """Return vth's mean at the balanced measured bits' starts less its value at release.

    The bench releases vth where the first measured bit starts. A later bit
    whose measured predecessors are as much wider as narrower than the lead-in
    zeros starts with the threshold's wander where it was at release, so a
    settled vth is back at its released value there. Reading vth at bit starts
    leaves out the low-pass ripple that the comparator couples into it.
    """
    time, vth = waveform["time"], waveform["vth"]
    chosen = np.nonzero(measured)[0]
    zero = float(np.median(widths[~measured])) if (~measured).any() else float(np.median(widths))
    balance = np.concatenate(([0.0], np.cumsum(widths[chosen] - zero)[:-1]))
    balanced = [starts[k] for k, offset in zip(chosen[1:], balance[1:]) if abs(offset) <= tie]
    if not balanced:
        raise MeasureError("no measured bit starts with the wander of the released one")
    if balanced[-1] > time[-1]:
        raise MeasureError(f"waveform ends at {time[-1] * 1e9:.1f} ns, before the bit at "
                           f"{balanced[-1] * 1e9:.1f} ns")
    released = float(np.interp(starts[chosen[0]], time, vth))
    return float(np.mean(np.interp(balanced, time, vth))) - released


def phase_spread(errors_by_phase):
    """Return the largest less the smallest of the phases' mean errors."""
    means = [float(np.mean(errors)) for errors in errors_by_phase if len(errors)]
    if len(means) < 2 or len(means) != len(errors_by_phase):
        raise MeasureError("the phase spread needs two phases or more, each with a pulse")
    return max(means) - min(means)


def worst_phase(errors_by_phase, tie=WIDTH_TIE_NS * 1e-9):
    """Return the index of the phase holding the worst signed error.

    Errors within tie of the worst count as equal and the first phase wins,
    so that phases alike but for interpolation noise give phase 0.
    """
    worst = worst_signed([error for errors in errors_by_phase for error in errors])
    for index, errors in enumerate(errors_by_phase):
        if any(abs(error - worst) <= tie for error in errors):
            return index
    raise MeasureError("no phase holds the worst error")


def front_end_figures(waveforms, starts, widths, measured, refuse_release=True):
    """Return dcd_ns, dcd_mean_ns, phase_spread_ns, worst_phase_deg and vth_release_mv.

    refuse_release=False leaves out the release check, for a threshold that is
    not held and released by the bench."""
    errors_by_phase, releases = [], []
    for phase, waveform in enumerate(waveforms):
        drift = threshold_drift(waveform, starts, measured)
        if abs(drift) * 1e3 > VTH_SETTLED_MV:
            raise MeasureError(f"phase {phase}: vth moved {drift * 1e3:.2f} mV from the first "
                               f"measured bit to the last, more than {VTH_SETTLED_MV} mV; "
                               "the averager has not settled")

        # Refuse a threshold released away from where it settles
        release = threshold_release(waveform, starts, widths, measured)
        if refuse_release and abs(release) * 1e3 > VTH_RELEASE_MV:
            raise MeasureError(f"phase {phase}: vth at the balanced bits' starts is "
                               f"{release * 1e3:.2f} mV from its value at release, more than "
                               f"{VTH_RELEASE_MV} mV; the threshold was not released where it settles")
        releases.append(release)
        errors_by_phase.append(pulse_errors(waveform, starts, widths, measured))
    errors = [error for phase_errors in errors_by_phase for error in phase_errors]
    return {"dcd_ns": worst_signed(errors) * 1e9,
            "dcd_mean_ns": float(np.mean(errors)) * 1e9,
            "phase_spread_ns": phase_spread(errors_by_phase) * 1e9,
            "worst_phase_deg": worst_phase(errors_by_phase) * 360 // len(errors_by_phase),
            "vth_release_mv": worst_signed(releases) * 1e3}


# Command line

def run_folder():
    """Return the run folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def check_guards(path, idle=()):
    """Fail a receiver run whose step guards missed a flip-flop clock edge."""
    from kilar import guards
    checked = guards.check_guards(path, idle)
    print(f"measure: {checked} flip-flop clock edges inside a guard window", file=sys.stderr)


def measure(bench, case):
    """Return the figures of bench as an ordered dict."""
    folder = run_folder()
    if bench == "receiver":
        period, bits = read_bits(case)
        waveform = read_waveform(folder / "receiver.dat", RECEIVER_COLUMNS)
        figures = receiver_figures(waveform, period, bits, RECEIVER_CHECKED_BITS)
        order = ["bit_errors", "bits_checked", "lock_bits", "delay_periods",
                 "phase_error_ns", "idd_ua", "tap16_ns", "tap20_ns"]
        check_guards(folder / "receiver.dat")
        return {name: figures[name] for name in order}
    if bench == "receiver_fast":
        period, bits = read_bits(case)
        waveform = read_waveform(folder / "receiver_fast.dat", RECEIVER_COLUMNS)
        figures = receiver_fast_figures(waveform, period, bits, 40)
        # The sequencer is preset frozen, so the comparator's guard never opens
        check_guards(folder / "receiver_fast.dat", idle=("guard_pwm",))
        return figures
    if bench == "reduced_receiver":
        # The study deck of the start-up: only the sequencer's clocks and one guard
        from kilar import guards
        checked = guards.check_guards(folder / "reduced_receiver.dat",
                                      guards=guards.SEQUENCER_GUARDS,
                                      clocks=guards.SEQUENCER_CLOCKS)
        return {"guarded_edges": checked}
    if bench == "front_end":
        starts, widths, measured = read_pattern(case)
        waveforms = [read_waveform(folder / f"front_end_phase{phase}.dat", FRONT_END_COLUMNS)
                     for phase in range(FRONT_END_PHASES)]
        return front_end_figures(waveforms, starts, widths, measured)
    raise MeasureError(f"unknown bench {bench!r}, expected one of {', '.join(DEFAULT_CASES)}")


def format_value(value):
    """Return a figure as printed."""
    if isinstance(value, (int, np.integer)):
        return str(int(value))

    # Print a value that rounds to zero without a sign
    text = f"{value:.4f}"
    return text.lstrip("-") if float(text) == 0 else text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m kilar.measure BENCH [CASE_FILE]", file=sys.stderr)
        return 2
    bench = argv[0]
    if len(argv) == 2:
        case = Path(argv[1])
    else:
        case = PROJECT_ROOT / DEFAULT_CASES.get(bench, "")

    try:
        print(f"measure: {bench} from {case}", file=sys.stderr)
        figures = measure(bench, case)
    except MeasureError as error:
        print(f"measure {bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
