"""Model bench"""

import os
import subprocess
import sys
from pathlib import Path

from kilar import measure
from model import characterise, decks, parameters, pattern, stream

PATTERN = decks.PROJECT_ROOT / "tests" / "cases" / "front_end_pattern.txt"
STRETCH_INDEX = 0.15
STRETCH_BITS = 1_000_000
STRETCH_SEED = 1
FRONT_END_INCLUDES = ["spice/front_end.sp", "tests/cases/front_end_pattern.sp"]
LINE_INCLUDES = ["spice/delay_line.sp"]

# Printed units of the parameters
PRINTED = {"s": ("_s", "_ns", 1e9), "V": ("_v", "_mv", 1e3), "Hz": ("_hz", "_mhz", 1e-6),
           "V/s": ("_v_per_s", "_mv_per_ns", 1e-6)}


def progress(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


def revision():
    """Return the project's commit, marked when the tree has changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=decks.PROJECT_ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=decks.PROJECT_ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with local changes" if changed else "")


def front_end_dcd(folder):
    """Return the extracted front end's figures from its four phase runs."""
    starts, widths, measured = measure.read_pattern(PATTERN)
    waveforms = [measure.read_waveform(Path(folder) / f"front_end_phase{phase}.dat",
                                       measure.FRONT_END_COLUMNS)
                 for phase in range(measure.FRONT_END_PHASES)]
    return measure.front_end_figures(waveforms, starts, widths, measured)


def characterise_blocks(folder, corner):
    """Run every block deck at the corner; return (values, sources, extra figures, iterations)."""
    supply = float(decks.environment("SIGNOFF_VDD"))
    values, sources, extra, iterations = {}, {}, {}, {}

    def take(found, source):
        for name, value in found.items():
            values[name] = float(value)
            sources[name] = f"{source}, {corner}"

    # Extracted front end on the pattern, for its threshold level, slope and jitter
    title = f"KILAR model bench: extracted front end at {corner}"
    front, iterations["front_end"] = decks.run("front_end", title, FRONT_END_INCLUDES, folder=folder)
    level = front["vth_mean_v"]
    figures = front_end_dcd(folder)
    extra["front_end_dcd_ns"] = figures["dcd_ns"]
    extra["front_end_slope_mv_per_ns"] = front["slope_mv_per_ns"]
    take({"front_end_jitter_s": front["jitter_estimate_ns"] / 6 * 1e-9},
         "front-end deck .noise estimate at the comparator input over the crossing slope, "
         "one sixth of its 6-sigma figure (benches/model/front_end.sp)")

    # Tank and drive as the front-end bench draws them
    take(characterise.tank_parameters(decks.DECKS / "front_end.sp"),
         "front-end deck tank and drive (LTANK, CTANK, RCOIL, RLOAD, ipk)")
    take({"carrier_hz": 10e6, "modulation_index": 0.3, "bit_period_s": 1e-6},
         "specification: 10 MHz carrier, 30% index, 1 Mb/s")

    # Envelope detector
    title = f"KILAR model bench: envelope detector at {corner}"
    detector, iterations["detector"] = decks.run("detector", title, folder=folder)
    found, errors = characterise.detector_parameters(folder, detector, supply)
    take(found, "detector deck, fit of gate, hold and ENV to its keyed-carrier run "
                "(benches/model/detector.sp)")
    sources["gate_bias_v"] = f"detector deck operating point of VBIN, {corner}"
    sources["supply_v"] = f"corner supply, {corner}"
    extra.update(errors)

    # Low-pass
    title = f"KILAR model bench: low-pass at {corner}"
    _, iterations["lowpass"] = decks.run("lowpass", title, ["spice/front_end.sp"],
                                         params={"venv": level}, folder=folder)
    found, error = characterise.lowpass_parameters(folder)
    take(found, "low-pass deck, fit of LPF over ENV from 10 kHz to 10 MHz (benches/model/lowpass.sp)")
    extra["lowpass_fit_error"] = error

    # Averager
    title = f"KILAR model bench: averager at {corner}"
    averager, iterations["averager"] = decks.run("averager", title, params={"level": level},
                                                 folder=folder)
    found, errors = characterise.averager_parameters(folder, averager)
    take(found, "averager deck, fit of 10 mV steps in each mode (benches/model/averager.sp)")
    values["averager_offset_v"] = averager["ripple_offset_mv"] * 1e-3
    sources["averager_offset_v"] = (f"averager deck, threshold less input mean on zeros of the "
                                    f"front end's swing, {corner}")
    extra.update(errors)
    extra["averager_dc_offset_mv"] = averager["offset_mv"]

    # Comparator
    title = f"KILAR model bench: comparator at {corner}"
    _, iterations["comparator"] = decks.run("comparator", title, params={"reference": level},
                                            folder=folder)
    take(characterise.comparator_parameters(folder),
         "comparator deck, trip points on a 2 mV/us sweep and delays from them on ramps "
         "(benches/model/comparator.sp)")

    # Delay line at the lock point, then its mismatch there
    title = f"KILAR model bench: delay line at {corner}"
    line, iterations["line"] = decks.run("line", title, LINE_INCLUDES, folder=folder)
    title = f"KILAR model bench: delay-line mismatch at {corner}"
    stages, iterations["line_mismatch"] = decks.run("line_mismatch", title, LINE_INCLUDES,
                                                    params={"vctrl": line["lock_vctrl_v"]},
                                                    mismatch=True, folder=folder)
    take(characterise.line_parameters(line, stages),
         "line deck at the loop's lock point (benches/model/line.sp)")
    sources["stage_delay_s"] = f"line deck, line delay over 36 with the loop capacitor empty, {corner}"
    sources["stage_mismatch"] = (f"line mismatch deck, sigma over mean of the 36 stage delays of one "
                                 f"mismatch sample at the lock point, {corner}")
    sources["loop_beta"] = (f"line deck gain at lock times the charge pump's 4 uA over the 10 pF "
                            f"loop capacitor, {corner}")
    sources["line_jitter_s"] = (f"line deck .noise estimate of the starving current at tap 20, one "
                                f"sixth of its 6-sigma figure, {corner}")
    extra["lock_vctrl_v"] = line["lock_vctrl_v"]
    extra["lock_delay_ns"] = line["lock_delay_ns"]
    return values, sources, extra, iterations


def printed(name, value):
    """Return a parameter's printed name and value."""
    unit, _ = parameters.SPECIFICATION[name]
    if unit in PRINTED:
        suffix, new, scale = PRINTED[unit]
        return name[:-len(suffix)] + new, value * scale
    return name, value


def main():
    try:
        folder = Path(decks.environment("SIGNOFF_DIR"))
        corner = decks.environment("SIGNOFF_CORNER")
        values, sources, extra, iterations = characterise_blocks(folder, corner)

        # Parameter step
        path = folder / "parameters.json"
        run = (f"signoff's model bench at {corner} on {revision()}, run folder "
               f"{os.environ.get('SIGNOFF_DIR')}")
        parameters.write(path, values, sources, "python3 -m model.bench", run)
        model_parameters = parameters.load(path)
        progress(f"parameters written to {path}")

        # Model on the front-end pattern
        progress("running the model on the front-end pattern")
        figures, _ = pattern.figures(PATTERN, model_parameters)

        # Model over a long stream at the stretch index
        progress(f"running the model over {STRETCH_BITS} bits at a {STRETCH_INDEX:.0%} index")
        stretch = dict(model_parameters, modulation_index=STRETCH_INDEX)
        errors, counted, _ = stream.bit_error_run(stretch, bits=STRETCH_BITS, seed=STRETCH_SEED)
    except (decks.DeckError, characterise.CharacterisationError, parameters.ParameterError,
            measure.MeasureError, ValueError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"model bench: error: a block deck printed no figure {error}", file=sys.stderr)
        return 1

    # Figures
    print(f"dcd_error_ns = {figures['dcd_ns'] - extra['front_end_dcd_ns']:.4f}")
    print(f"errors_15pct = {errors}")
    print(f"bits_15pct = {counted}")
    print(f"model_dcd_ns = {figures['dcd_ns']:.4f}")
    print(f"model_worst_phase_deg = {figures['worst_phase_deg']}")
    print(f"model_phase_spread_ns = {figures['phase_spread_ns']:.4f}")
    for name, value in extra.items():
        print(f"{name} = {value:.4f}")
    for name in parameters.SPECIFICATION:
        shown, value = printed(name, model_parameters[name])
        print(f"{shown} = {value:.6g}")
    for name, count in iterations.items():
        print(f"newton_iterations_{name} = {count}")
    print(f"newton_iterations = {sum(iterations.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
