"""KILAR datasheet curves"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kilar.measure import (MeasureError, RECEIVER_COLUMNS, edges, line_delays, read_bits,
                           read_waveform)

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RECEIVER_CASE = "tests/cases/prbs7_103.bits"
DCD_LIMIT_NS = 18.0
CARRIER_HZ = 10e6
FIGURE_SIZE = (6.4, 3.6)
DPI = 100


def figure_path(folder, name):
    return Path(folder) / f"{name}.png"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def read_response(path):
    """Return frequency, gain in dB and phase in degrees from the low-pass bench."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4:
        raise MeasureError(f"{path}: expected four columns, frequency and gain, frequency and phase")
    return data[:, 0], data[:, 1], data[:, 3]


def lowpass_response(spec, out):
    """Plot the extracted low-pass's gain at each corner."""
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        frequency, gain, _ = read_response(spec / "lowpass" / corner / "lowpass_response.dat")
        axis.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
    axis.axvline(CARRIER_HZ, color="grey", linestyle=":", label="carrier")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain, LPF over ENV (dB)")
    axis.set_ylim(-60, 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    save(figure, figure_path(out, "lowpass_response"))


def lock_transient(spec, out):
    """Plot VCTRL and the line delay by bit from power-up at each corner."""
    period, _ = read_bits(RECEIVER_CASE)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    for corner in CORNERS:
        path = spec / "receiver" / corner / "receiver.dat"
        print(f"plots: reading {path}")
        waveform = read_waveform(path, RECEIVER_COLUMNS + ["vctrl"])
        step = max(1, len(waveform["time"]) // 20000)
        upper.plot(waveform["time"][::step] / period, waveform["vctrl"][::step],
                   color=COLOURS[corner], label=corner)
        ref, delays = line_delays(waveform)
        lower.plot(ref / period, delays / period, "o-", markersize=2.5,
                   color=COLOURS[corner], label=corner)
    upper.set_ylabel("VCTRL (V)")
    upper.legend()
    upper.grid(True, linewidth=0.3)
    lower.axhline(1.0, color="grey", linestyle=":")
    lower.set_xlabel("time (bits)")
    lower.set_ylabel("line delay (periods)")
    lower.grid(True, linewidth=0.3)
    save(figure, figure_path(out, "lock_transient"))


def sample_figures(spec, bench, corner, name):
    """Return one printed figure of every mismatch sample of a bench."""
    values = []
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)$", re.MULTILINE)
    folders = sorted((spec / bench).glob(f"{corner}_sample_*"))
    for folder in folders:
        log = folder / "post.log"
        found = pattern.search(log.read_text()) if log.is_file() else None
        if found is None:
            raise MeasureError(f"{log}: no figure {name}")
        values.append(float(found.group(1)))
    if not values:
        raise MeasureError(f"{spec / bench}: no {corner} samples")
    return np.array(values)


def dcd_histogram(spec, out):
    """Plot the worst width error of every mismatch sample of the front end."""
    values = sample_figures(spec, "front_end", "typical", "dcd_ns")
    mean, sigma = values.mean(), values.std(ddof=1)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.axvspan(mean - 3 * sigma, mean + 3 * sigma, color="grey", alpha=0.15,
                 label="mean and 3 sigma")
    axis.hist(values, bins=np.arange(-30, 34, 2), color="tab:blue", edgecolor="white")
    for bound in (-DCD_LIMIT_NS, DCD_LIMIT_NS):
        axis.axvline(bound, color="tab:red", linestyle="--",
                     label="limit" if bound > 0 else None)
    axis.axvline(mean, color="black", linestyle=":")
    axis.legend(fontsize=8)
    axis.set_xlabel("worst pulse-width error of each sample (ns)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} samples at typical: mean {mean:.1f} ns, sigma {sigma:.1f} ns",
                   fontsize=10)
    save(figure, figure_path(out, "dcd_histogram"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m kilar.plots SPEC_FOLDER [OUT_FOLDER]", file=sys.stderr)
        return 2
    spec = Path(argv[0])
    out = Path(argv[1]) if len(argv) == 2 else Path("doc")
    try:
        lowpass_response(spec, out)
        lock_transient(spec, out)
        dcd_histogram(spec, out)
    except MeasureError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
