"""Cases of the test-mode checker"""

import json
import os

import cocotb
from cocotb.triggers import Timer

from kilar.stimulus import ami_widths, prbs7

PERIOD_NS = 1000
WAIT_EDGES = 32
SEED_BITS = 7
RESET_NS = 1000
IDLE_NS = 2000


def outputs(dut):
    """Return LOCK and ERRCNT, or None for an unknown output."""
    lock, errcnt = dut.LOCK.value, dut.ERRCNT.value
    if not (lock.is_resolvable and errcnt.is_resolvable):
        return None
    return int(lock), int(errcnt)


async def reset(dut, tm=1):
    """Pulse RSTN with RCLK stopped, as the sequencer holds it until DLL_EN."""
    dut.RCLK.value = 0
    dut.DOUT.value = 0
    dut.TM.value = tm
    dut.RSTN.value = 0
    await Timer(RESET_NS, "ns")
    dut.RSTN.value = 1
    await Timer(IDLE_NS, "ns")


async def play(dut, bits, actions=None):
    """Send bits as the decoder does and return LOCK and ERRCNT before each bit and at the end.

    DOUT changes on tap 36 and RCLK (tap 18) rises half a period later, staying high for
    the pulse width of the bit, so entry k of the result follows k RCLK rising edges.
    actions maps a bit index to a function called just before that bit is driven.
    """
    actions = actions or {}
    widths = ami_widths(bits, PERIOD_NS)
    events = []
    for index, (bit, width) in enumerate(zip(bits, widths)):
        start = index * PERIOD_NS
        events.append((start, 0, index))
        events.append((start + PERIOD_NS // 2, 1, None))
        events.append((start + PERIOD_NS // 2 + width, 2, None))
    events.append((len(bits) * PERIOD_NS, 0, len(bits)))
    events.sort()

    history = []
    now = 0
    for time, kind, index in events:
        if time > now:
            await Timer(time - now, "ns")
            now = time
        if kind == 0:
            history.append(outputs(dut))
            if index in actions:
                actions[index]()
            if index < len(bits):
                dut.DOUT.value = bits[index]
        else:
            dut.RCLK.value = 1 if kind == 1 else 0
    return history


def flipped(bits, positions):
    """Return bits with the given positions inverted."""
    bits = list(bits)
    for position in positions:
        bits[position] ^= 1
    return bits


def first_lock(history):
    """Return the entry at which LOCK first reads high, or None."""
    for index, state in enumerate(history):
        if state is not None and state[0] == 1:
            return index
    return None


def assert_known(history):
    unknown = [index for index, state in enumerate(history) if state is None]
    assert not unknown, f"unknown outputs after RCLK edges {unknown[:5]}"


def record(name, value):
    """Keep a figure for the bench's summary."""
    path = os.environ.get("TEST_MODE_FIGURES")
    if not path:
        return
    figures = {}
    if os.path.exists(path):
        with open(path) as handle:
            figures = json.load(handle)
    figures[name] = value
    with open(path, "w") as handle:
        json.dump(figures, handle)


@cocotb.test()
async def clean_stream(dut):
    """A clean PRBS7 stream locks after the wait and counts no error."""
    await reset(dut)
    history = await play(dut, prbs7(300))
    assert_known(history)

    locked = first_lock(history)
    dut._log.info("LOCK rose after %s RCLK edges", locked)
    assert locked is not None and locked >= WAIT_EDGES + SEED_BITS, f"LOCK rose after {locked} edges"
    assert all(state[0] == 1 for state in history[locked:]), "LOCK fell while locked"
    assert all(state[1] == 0 for state in history), "errors counted on a clean stream"


@cocotb.test()
async def three_flips(dut):
    """Three flipped bits count as three."""
    await reset(dut)
    flips = [100, 150, 200]
    history = await play(dut, flipped(prbs7(300), flips))
    assert_known(history)

    lock, errcnt = history[-1]
    record("flips_counted", errcnt)
    dut._log.info("ERRCNT %d after flips at bits %s", errcnt, flips)
    assert lock == 1, "LOCK low at the end"
    for flip in flips:
        assert history[flip + 1][1] == history[flip][1] + 1, f"bit {flip} not counted once"
    assert errcnt == len(flips), f"ERRCNT {errcnt} for {len(flips)} flips"


@cocotb.test()
async def saturation(dut):
    """An inverted stream counts up to 255 and stays there."""
    await reset(dut)
    bits = prbs7(400)
    history = await play(dut, flipped(bits, range(60, len(bits))))
    assert_known(history)

    counts = [state[1] for state in history]
    dut._log.info("ERRCNT reached 255 after %s RCLK edges",
                  counts.index(255) if 255 in counts else None)
    assert history[59][0] == 1, "LOCK low before the inverted bits"
    assert all(later >= earlier for earlier, later in zip(counts, counts[1:])), "ERRCNT fell"
    assert counts[-1] == 255, f"ERRCNT {counts[-1]} at the end"


@cocotb.test()
async def ones_before_stream(dut):
    """With TM high from reset, 31 ones ahead of the stream do not seed the checker."""
    await reset(dut)
    ones = WAIT_EDGES - 1
    flips = [ones + 100, ones + 150, ones + 200]
    history = await play(dut, [1] * ones + flipped(prbs7(300), flips))
    assert_known(history)

    lock, errcnt = history[-1]
    dut._log.info("ERRCNT %d after %d ones and flips at bits %s", errcnt, ones, flips)
    assert all(state[0] == 0 for state in history[: ones + 1]), "LOCK high during the ones"
    assert lock == 1, "LOCK low at the end"
    assert errcnt == len(flips), f"ERRCNT {errcnt} for {len(flips)} flips"


@cocotb.test()
async def dout_stuck_at_zero(dut):
    """An all-zero DOUT never seeds, and the stream that follows does."""
    await reset(dut)
    zeros = await play(dut, [0] * 200)
    assert_known(zeros)
    assert all(state == (0, 0) for state in zeros), "LOCK or ERRCNT moved on a zero DOUT"

    stream = await play(dut, prbs7(200))
    assert_known(stream)
    locked = first_lock(stream)
    dut._log.info("LOCK rose %s RCLK edges into the stream", locked)
    assert locked is not None, "LOCK low on the stream after the zeros"
    assert stream[-1] == (1, 0), f"LOCK and ERRCNT {stream[-1]} at the end"


@cocotb.test()
async def tm_dropped_and_raised(dut):
    """Dropping TM clears the checker, which seeds and counts again once TM is back."""
    await reset(dut)
    first = await play(dut, flipped(prbs7(200), [100, 150]))
    assert_known(first)
    assert first[-1] == (1, 2), f"LOCK and ERRCNT {first[-1]} before TM fell"

    dut.TM.value = 0
    await Timer(PERIOD_NS // 4, "ns")
    assert outputs(dut) == (0, 0), f"LOCK and ERRCNT {outputs(dut)} just after TM fell"
    held = await play(dut, flipped(prbs7(60), [20, 40]))
    assert_known(held)
    assert all(state == (0, 0) for state in held), "the checker ran with TM low"

    # Raise TM at a bit boundary of the running stream
    def raise_tm():
        dut.TM.value = 1

    flips = [100, 150, 200]
    again = await play(dut, flipped(prbs7(300), flips), {0: raise_tm})
    assert_known(again)
    assert all(state[0] == 0 for state in again[: WAIT_EDGES + 1]), "LOCK high within the wait"
    assert again[-1] == (1, len(flips)), f"LOCK and ERRCNT {again[-1]} after TM rose"
