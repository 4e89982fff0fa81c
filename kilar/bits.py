"""KILAR decoded bits against the sent ones"""

import sys
from pathlib import Path

from kilar.measure import (MeasureError, RECEIVER_CHECKED_BITS as CHECKED, RECEIVER_COLUMNS,
                           decoded_bits, lock_instant, read_bits, read_waveform)


def listing(waveform_path, bits_path):
    """Return the lines that compare the decoded bits with the sent ones."""
    period, bits = read_bits(bits_path)
    waveform = read_waveform(waveform_path, RECEIVER_COLUMNS)
    t_lock = lock_instant(waveform, period)
    samples, offset, mismatches = decoded_bits(waveform, period, bits, CHECKED, t_lock)
    sent = bits[offset:offset + CHECKED]
    marks = "".join("^" if a != b else " " for a, b in zip(samples, sent))
    return [f"lock at {t_lock * 1e6:.2f} us, first checked bit is sent bit {offset}",
            "sent    " + "".join(map(str, sent)),
            "decoded " + "".join(map(str, samples)),
            "        " + marks.rstrip(),
            f"{mismatches} errors in {CHECKED} bits"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m kilar.bits RECEIVER_DAT BITS_FILE", file=sys.stderr)
        return 2
    try:
        lines = listing(Path(argv[0]), Path(argv[1]))
    except MeasureError as error:
        print(f"bits: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
