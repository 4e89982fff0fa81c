"""KILAR behavioural model"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from kilar.measure import MeasureError
from model import parameters, pattern, stream

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_PARAMETERS = PROJECT_ROOT / "model" / "typical.json"
DEFAULT_PATTERN = PROJECT_ROOT / "tests" / "cases" / "front_end_pattern.txt"
BIN_NS = 2.0
BAR_WIDTH = 50


def histogram(margins_ns):
    """Return (edges, counts) of the margins in 2 ns bins."""
    low = np.floor(margins_ns.min() / BIN_NS) * BIN_NS
    high = np.ceil(margins_ns.max() / BIN_NS) * BIN_NS + BIN_NS
    return np.histogram(margins_ns, bins=np.arange(low, high + BIN_NS / 2, BIN_NS))


def print_histogram(margins_ns):
    counts, edges = histogram(margins_ns)
    largest = counts.max()
    print("edge margin to the nearer sampling instant, falling edges (ns)")
    for count, low in zip(counts, edges[:-1]):
        bar = "#" * int(round(BAR_WIDTH * count / largest))
        print(f"  {low:6.1f} to {low + BIN_NS:6.1f}  {count:8d}  {bar}")


def plot_histogram(margins_ns, path, title):
    """Write the margin histogram as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    counts, edges = histogram(margins_ns)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.bar(edges[:-1], counts, width=BIN_NS, align="edge", color="tab:blue")
    axes.set_yscale("log")
    axes.set_xlabel("margin of a falling PWM edge to the nearer tap (ns)")
    axes.set_ylabel("edges")
    axes.set_title(title, fontsize=9)
    axes.axvline(0, color="tab:red", linewidth=1)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bit_error_rate(arguments):
    values = parameters.load(arguments.parameters)
    values["modulation_index"] = arguments.index
    print(f"model: {arguments.bits} bits at a {arguments.index:.0%} index, seed {arguments.seed}, "
          f"parameters {arguments.parameters}", flush=True)
    started = time.perf_counter()
    errors, counted, margins = stream.bit_error_run(values, bits=arguments.bits, seed=arguments.seed)
    elapsed = time.perf_counter() - started

    # Report
    margins_ns = margins * 1e9
    known = margins_ns[np.isfinite(margins_ns)]
    print(f"model: {counted} bits decoded in {elapsed:.1f} s")
    print(f"bit errors = {errors}")
    print(f"bit-error rate = {errors / counted:.3g}")
    print(f"smallest edge margin = {known.min():.2f} ns, mean {known.mean():.2f} ns, "
          f"{len(margins_ns) - len(known)} edges missing")
    print_histogram(known)
    if arguments.plot:
        title = (f"model, {counted} bits at a {arguments.index:.0%} index, "
                 f"{Path(arguments.parameters).name}")
        plot_histogram(known, arguments.plot, title)
        print(f"model: histogram written to {arguments.plot}")
    return 0


def plot_sweep(indices, rates, bounds, margins, path, bits):
    """Write the bit-error rate and the smallest margin against the index as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    percent = 100 * np.asarray(indices)
    rates = np.asarray(rates)
    seen = rates > 0
    axes.semilogy(percent[seen], rates[seen], "o-", color="tab:blue", label="bit-error rate")
    axes.semilogy(percent[~seen], np.asarray(bounds)[~seen], "v", color="tab:blue",
                  fillstyle="none", label="no error, under 1 in the bits run")
    axes.set_xlabel("modulation index (%)")
    axes.set_ylabel("bit-error rate")
    axes.grid(alpha=0.3)
    margin_axes = axes.twinx()
    margin_axes.plot(percent, margins, "s--", color="tab:green", label="smallest edge margin")
    margin_axes.set_ylabel("smallest edge margin (ns)")
    lines = axes.get_legend_handles_labels()
    more = margin_axes.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="center right")
    axes.set_title(f"model, {bits} bits at each index, typical parameters", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def index_sweep(arguments):
    values = parameters.load(arguments.parameters)
    indices = [round(index, 3) for index in np.arange(arguments.low, arguments.high + 1e-9, arguments.step)]
    rates, bounds, smallest = [], [], []
    for index in indices:
        values["modulation_index"] = index
        errors, counted, margins = stream.bit_error_run(values, bits=arguments.bits, seed=arguments.seed)
        known = margins[np.isfinite(margins)] * 1e9
        rates.append(errors / counted)
        bounds.append(1 / counted)
        smallest.append(known.min())
        print(f"index {index:.0%}: {errors} errors in {counted} bits, smallest margin {known.min():.1f} ns",
              flush=True)
    if arguments.plot:
        plot_sweep(indices, rates, bounds, smallest, arguments.plot, arguments.bits)
        print(f"model: sweep written to {arguments.plot}")
    return 0


def front_end_pattern(arguments):
    values = parameters.load(arguments.parameters)
    figures, errors = pattern.figures(arguments.pattern, values)
    for phase, phase_errors in zip(pattern.PHASES_DEG, errors):
        widths = " ".join(f"{error * 1e9:+.2f}" for error in phase_errors)
        print(f"phase {phase:3d} deg: width errors {widths} ns")
    for name, value in figures.items():
        print(f"{name} = {float(value):.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    ber = commands.add_parser("ber", help="bit-error rate and edge margins over a random stream")
    ber.add_argument("--parameters", default=DEFAULT_PARAMETERS)
    ber.add_argument("--bits", type=int, default=1_000_000)
    ber.add_argument("--index", type=float, default=0.3, help="modulation index")
    ber.add_argument("--seed", type=int, default=1)
    ber.add_argument("--plot", help="PNG file for the margin histogram")
    sweep = commands.add_parser("sweep", help="bit-error rate against the modulation index")
    sweep.add_argument("--parameters", default=DEFAULT_PARAMETERS)
    sweep.add_argument("--bits", type=int, default=100_000)
    sweep.add_argument("--low", type=float, default=0.04)
    sweep.add_argument("--high", type=float, default=0.30)
    sweep.add_argument("--step", type=float, default=0.02)
    sweep.add_argument("--seed", type=int, default=1)
    sweep.add_argument("--plot", help="PNG file for the sweep")
    front = commands.add_parser("pattern", help="width errors on the front-end pattern")
    front.add_argument("--parameters", default=DEFAULT_PARAMETERS)
    front.add_argument("pattern", nargs="?", default=DEFAULT_PATTERN)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "ber":
            return bit_error_rate(arguments)
        if arguments.command == "sweep":
            return index_sweep(arguments)
        return front_end_pattern(arguments)
    except (parameters.ParameterError, MeasureError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
