"""Step-guard coverage of a receiver run"""

import numpy as np

from kilar.measure import MeasureError, edges, read_waveform, SUPPLY_SETTLED_SHARE

# Guarded nodes and the columns of their windows
GUARDS = {
    "guard_ref": ("line_low_v", "line_high_v"),
    "guard_t16": ("line_low_v", "line_high_v"),
    "guard_t20": ("line_low_v", "line_high_v"),
    "guard_t36": ("line_low_v", "line_high_v"),
    "guard_pwm": ("stage_low_v", "stage_high_v"),
    "guard_edge_ref": ("edge_low_v", "edge_high_v"),
    "guard_edge_t16": ("edge_low_v", "edge_high_v"),
    "guard_edge_t20": ("edge_low_v", "edge_high_v"),
    "guard_edge_t36": ("edge_low_v", "edge_high_v"),
}

# Flip-flop clocks and resets, each edge of which must fall inside a window
CLOCKS = ["ref", "fb", "t16", "t20", "sequencer_clock", "counter_bit0", "counter_bit1",
          "swallower_clock", "detector_reset"]

# The reduced deck (bias, front end and sequencer) has the comparator's guard only
SEQUENCER_GUARDS = {"guard_pwm": GUARDS["guard_pwm"]}
SEQUENCER_CLOCKS = ["sequencer_clock", "counter_bit0", "counter_bit1"]


def guard_columns(guards=GUARDS, clocks=CLOCKS):
    """Return the columns that a guard check reads."""
    return (["time", "vdd"] + list(guards)
            + sorted({column for window in guards.values() for column in window})
            + list(clocks))


GUARD_COLUMNS = guard_columns()


def settled(waveform):
    """Return a mask of the samples taken once the supply has settled."""
    vdd = waveform["vdd"]
    ramp_end = np.nonzero(vdd < SUPPLY_SETTLED_SHARE * vdd[-1])[0]
    mask = np.ones(len(vdd), dtype=bool)
    if ramp_end.size:
        mask[:ramp_end[-1] + 1] = False
    return mask


def check_spans(waveform, idle=(), guards=GUARDS):
    """Raise unless every guarded node swings through its whole window while it is open.

    A window is open where its low edge lies below its high edge; a bench closes it
    (both edges at 0 V) while its guard is disabled. Only the guards named in idle may
    stay closed for the whole run.
    """
    mask = settled(waveform)
    if not mask.any():
        raise MeasureError("the supply never settles")
    for name, (low, high) in guards.items():
        open_ = mask & (waveform[low] < waveform[high])
        if not open_.any():
            if name in idle:
                continue
            raise MeasureError(f"{name} is never enabled")
        node = waveform[name][open_]
        bottom = float(np.max(waveform[low][open_]))
        top = float(np.min(waveform[high][open_]))
        if node.min() >= bottom or node.max() <= top:
            raise MeasureError(f"{name} swings {node.min():.3f} to {node.max():.3f} V and does "
                               f"not span its window {bottom:.3f} to {top:.3f} V")


def inside_any(waveform, when, guards=GUARDS):
    """Return True if some guarded node lies inside its window at time when."""
    time = waveform["time"]
    for name, (low, high) in guards.items():
        value = np.interp(when, time, waveform[name])
        if np.interp(when, time, waveform[low]) < value < np.interp(when, time, waveform[high]):
            return True
    return False


def unguarded_edges(waveform, guards=GUARDS, clocks=CLOCKS):
    """Return (clock, time) of every clock edge with no guarded node inside its window."""
    time, vdd = waveform["time"], waveform["vdd"]
    missed = []
    for clock in clocks:
        for rising in (True, False):
            for when in edges(time, waveform[clock], vdd, rising=rising):
                if not inside_any(waveform, when, guards):
                    missed.append((clock, float(when)))
    return sorted(missed, key=lambda item: item[1])


def check_guards(path, idle=(), guards=GUARDS, clocks=CLOCKS):
    """Check a run's guards and return the number of clock edges checked."""
    waveform = read_waveform(path, guard_columns(guards, clocks))
    check_spans(waveform, idle, guards)
    missed = unguarded_edges(waveform, guards, clocks)
    if missed:
        listed = ", ".join(f"{clock} at {when * 1e9:.1f} ns" for clock, when in missed[:5])
        raise MeasureError(f"{len(missed)} flip-flop clock edges outside every guard window: "
                           f"{listed}")
    time, vdd = waveform["time"], waveform["vdd"]
    return sum(len(edges(time, waveform[clock], vdd, rising=rising))
               for clock in clocks for rising in (True, False))
