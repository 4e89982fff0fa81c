"""Step-guard coverage tests"""

import numpy as np
import pytest

from kilar import guards, measure

NS = 1e-9
US = 1e-6
VDD = 1.2
RAMP = 10 * NS
WINDOWS = {"line_low_v": 0.3, "line_high_v": 0.7, "edge_low_v": 0.3, "edge_high_v": 0.7,
           "stage_low_v": 0.1, "stage_high_v": 0.9}


def sawtooth(time, centres):
    """Return a node that ramps from 0 to VDD across RAMP either side of the nearest centre."""
    centres = np.sort(np.asarray(centres))
    if centres.size == 0:
        return np.zeros(len(time))
    index = np.clip(np.searchsorted(centres, time), 1, max(centres.size - 1, 1))
    before, after = centres[index - 1], centres[np.minimum(index, centres.size - 1)]
    nearest = np.where(np.abs(time - before) <= np.abs(time - after), before, after)
    offset = time - nearest
    return np.where(np.abs(offset) < RAMP, VDD * (offset + RAMP) / (2 * RAMP), 0.0)


def clock_corners(rises, end, width=200 * NS):
    """Return PWL corners of a clock with 1 ns edges rising at each time."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - 0.5 * NS, 0.0), (rise + 0.5 * NS, VDD),
                    (rise + width - 0.5 * NS, VDD), (rise + width + 0.5 * NS, 0.0)]
    corners.append((end, 0.0))
    return corners


def guard_waveform(clocks, end=20 * US, guarded=None, offset=0.0, flat=None):
    """Return the guard columns of a receiver run around the clocks, given as {name: PWL corners}.

    Every guarded node ramps through its window around each edge of the clocks
    named in guarded (all by default), shifted by offset; a node named in flat
    stays at 0 V. Clocks not given stay low.
    """
    guarded = clocks if guarded is None else guarded
    centres = []
    for name in guarded:
        t, v = zip(*clocks[name])
        time = np.unique(np.concatenate([t, np.linspace(0, end, 2001)]))
        signal = np.interp(time, t, v)
        for rising in (True, False):
            centres += list(measure.edges(time, signal, np.full(len(time), VDD), rising))
    centres = [t + offset for t in centres]

    signals = {name: clocks.get(name, [(0.0, 0.0), (end, 0.0)]) for name in guards.CLOCKS}
    for name, share in WINDOWS.items():
        signals[name] = [(0.0, share * VDD), (end, share * VDD)]
    signals["vdd"] = [(0.0, VDD), (end, VDD)]

    marks = [np.linspace(0, end, 2001)] + [[t for t, _ in corners] for corners in signals.values()]
    marks += [np.asarray(centres) + shift * RAMP for shift in (-1, -0.5, 0, 0.5, 1)]
    times = np.unique(np.round(np.concatenate(marks), 15))
    times = times[(times >= 0) & (times <= end)]
    waveform = {"time": times}
    for name, corners in signals.items():
        t, v = zip(*corners)
        waveform[name] = np.interp(times, t, v)
    for name in guards.GUARDS:
        waveform[name] = np.zeros(len(times)) if name == flat else sawtooth(times, centres)
    return waveform


def write_guards(path, waveform, columns=guards.GUARD_COLUMNS):
    """Write the guard columns as the receiver benches do, or the given columns."""
    data = np.column_stack([waveform[name] for name in columns])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(columns), comments="")


END = 20 * US
CLOCKS = {"ref": clock_corners([2 * US, 3 * US, 4 * US], END),
          "t16": clock_corners([2.444 * US, 3.444 * US], END),
          "sequencer_clock": clock_corners([2.1 * US, 3.1 * US], END)}


def test_every_edge_inside_a_window_passes(tmp_path):
    write_guards(tmp_path / "receiver.dat", guard_waveform(CLOCKS))
    # Three clocks, seven rising and seven falling edges
    assert guards.check_guards(tmp_path / "receiver.dat") == 14


def test_edge_outside_every_window_is_named(tmp_path):
    waveform = guard_waveform(CLOCKS, guarded=["ref", "t16"])
    missed = guards.unguarded_edges(waveform)
    assert [clock for clock, _ in missed] == ["sequencer_clock"] * 4
    assert missed[0][1] == pytest.approx(2.1 * US, abs=1 * NS)
    write_guards(tmp_path / "receiver.dat", waveform)
    with pytest.raises(measure.MeasureError, match="4 flip-flop clock edges outside"):
        guards.check_guards(tmp_path / "receiver.dat")


def test_window_that_passed_before_the_edge_misses_it():
    # Move every ramp 15 ns early, so it ends 5 ns before its edge
    early = guard_waveform(CLOCKS, offset=-15 * NS)
    assert len(guards.unguarded_edges(early)) == 14
    late = guard_waveform(CLOCKS, offset=15 * NS)
    assert len(guards.unguarded_edges(late)) == 14
    near = guard_waveform(CLOCKS, offset=-5 * NS)
    assert guards.unguarded_edges(near) == []


def test_node_that_does_not_span_its_window_fails(tmp_path):
    write_guards(tmp_path / "receiver.dat", guard_waveform(CLOCKS, flat="guard_t20"))
    with pytest.raises(measure.MeasureError, match="guard_t20 swings 0.000 to 0.000 V"):
        guards.check_guards(tmp_path / "receiver.dat")


def test_node_inside_its_window_throughout_fails():
    waveform = guard_waveform(CLOCKS)
    waveform["guard_pwm"] = np.full(len(waveform["time"]), 0.6)
    with pytest.raises(measure.MeasureError, match="guard_pwm"):
        guards.check_spans(waveform)


@pytest.mark.parametrize("damage", ["missing_file", "missing_column", "garbled"])
def test_damaged_guard_file_fails(tmp_path, damage):
    path = tmp_path / "receiver.dat"
    waveform = guard_waveform(CLOCKS)
    write_guards(path, waveform)
    if damage == "missing_file":
        path.unlink()
    elif damage == "missing_column":
        text = path.read_text().replace("counter_bit1", "counter_bit2", 1)
        path.write_text(text)
    else:
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        guards.check_guards(path)


def test_closed_window_holds_no_edge():
    # Leave only the comparator's window, and close it after 2.5 us as the benches do
    # once PASS is high
    waveform = guard_waveform({"sequencer_clock": CLOCKS["sequencer_clock"]})
    for column in ("line_low_v", "line_high_v", "edge_low_v", "edge_high_v"):
        waveform[column] = np.zeros(len(waveform["time"]))
    closed = waveform["time"] > 2.5 * US
    for column in ("stage_low_v", "stage_high_v"):
        waveform[column] = np.where(closed, 0.0, waveform[column])
    missed = guards.unguarded_edges(waveform)
    assert [clock for clock, _ in missed] == ["sequencer_clock"] * 2
    assert [when for _, when in missed] == pytest.approx([3.1 * US, 3.3 * US], abs=1 * NS)


def test_guard_never_enabled_fails_unless_idle():
    waveform = guard_waveform(CLOCKS)
    for column in ("stage_low_v", "stage_high_v"):
        waveform[column] = np.zeros(len(waveform["time"]))
    with pytest.raises(measure.MeasureError, match="guard_pwm is never enabled"):
        guards.check_spans(waveform)
    guards.check_spans(waveform, idle=("guard_pwm",))


def write_sequencer_guards(path, waveform):
    """Write the columns of the reduced deck, which has the comparator's guard only."""
    write_guards(path, waveform, guards.guard_columns(guards.SEQUENCER_GUARDS,
                                                      guards.SEQUENCER_CLOCKS))


def test_reduced_deck_checks_the_sequencer_clocks(tmp_path):
    counter = {"sequencer_clock": CLOCKS["sequencer_clock"],
               "counter_bit0": clock_corners([2.1 * US], END, width=1 * US)}
    write_sequencer_guards(tmp_path / "reduced.dat", guard_waveform(counter))
    assert guards.check_guards(tmp_path / "reduced.dat", guards=guards.SEQUENCER_GUARDS,
                               clocks=guards.SEQUENCER_CLOCKS) == 6
    # A counter bit that switches 2 us after the comparator's edge lies outside its window
    late = dict(counter, counter_bit1=clock_corners([5 * US], END))
    write_sequencer_guards(tmp_path / "late.dat", guard_waveform(late, guarded=list(counter)))
    with pytest.raises(measure.MeasureError, match="2 flip-flop clock edges outside"):
        guards.check_guards(tmp_path / "late.dat", guards=guards.SEQUENCER_GUARDS,
                            clocks=guards.SEQUENCER_CLOCKS)
