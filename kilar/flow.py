"""KILAR test checker through the stock OpenROAD flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGN = "test_checker"
PLATFORM = "ihp-sg13g2"
WORK = Path("build/flow")
THREADS = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"(-?\d+(?:\.\d+)?)"


class FlowError(Exception):
    pass


def route_violations(log_text, drc_report_text):
    """Return the detailed router's last violation count, checked against its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed-route log has no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router logged {count} violations but its DRC report lists {listed}")
    return count


def section(text, name):
    """Return the lines that the timing script printed under '== name'."""
    match = re.search(rf"^== {name}\n(.*?)(?=^== |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"the timing report has no '{name}' section")
    return match.group(1)


def latency(text):
    """Return the clock tree's (min, max) latency of a report_clock_latency section."""
    found = re.findall(rf"^\s*{NUMBER}\s+{NUMBER}\s+latency$", text, re.MULTILINE)
    if not found:
        raise FlowError("no clock latency in the timing report")
    early = min(float(pair[0]) for pair in found)
    late = max(float(pair[1]) for pair in found)
    if early <= 0 or late <= 0:
        raise FlowError("the clock latency is zero, so the clock tree is not timed")
    return early, late


def timing(text):
    """Return setup slack, hold slack and derate (%) from the output of flow/timing.tcl."""
    if section(text, "constraints").strip():
        raise FlowError("check_setup found unclocked or unconstrained logic")
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")):
            raise FlowError(f"the timer reported: {line}")
    plain = latency(section(text, "latency plain"))
    derated = latency(section(text, "latency derated"))
    early_pct = 100 * (1 - derated[0] / plain[0])
    late_pct = 100 * (derated[1] / plain[1] - 1)
    slack = section(text, "slack")
    figures = {}
    for kind, key in (("max", "setup"), ("min", "hold")):
        match = re.search(rf"^worst slack {kind} {NUMBER}$", slack, re.MULTILINE)
        if not match:
            raise FlowError(f"no {key} slack in the timing report")
        figures[key] = float(match.group(1))
    figures["derate_pct"] = min(early_pct, late_pct)
    return figures


def design_size(report_text):
    """Return the design area (um2) and the count of cells other than fill."""
    area = re.search(r"^Design area (\d+(?:\.\d+)?) um\^2", report_text, re.MULTILINE)
    total = re.search(r"^\s+Total\s+(\d+)\s", report_text, re.MULTILINE)
    fill = re.search(r"^\s+Fill cell\s+(\d+)\s", report_text, re.MULTILINE)
    if not (area and total):
        raise FlowError("the final report has no design area or cell count")
    return float(area.group(1)), int(total.group(1)) - (int(fill.group(1)) if fill else 0)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run(command, log, env=None):
    """Run a command into a log file, raising on a non-zero exit."""
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with exit {result.returncode} (see {log}):\n"
                        + "\n".join(tail))


def main():
    root = Path.cwd()
    flow_home = environment("FLOW_HOME")
    liberty_dir = environment("PDK_ROOT") / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    work = root / WORK

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the stock flow
    print(f"flow: running the stock flow of {DESIGN} into {WORK}", flush=True)
    start = time.monotonic()
    # Yosys's abc can hang under a long TMPDIR, so the flow gets /tmp.
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={root / 'flow/config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}"], work / "flow.log",
        dict(os.environ, TMPDIR="/tmp"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: finished in {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)

    # Read the router's violations and the design's size
    tail = Path(PLATFORM) / DESIGN / "base"
    results, logs, reports = (work / kind / tail for kind in ("results", "logs", "reports"))
    violations = route_violations((logs / "5_2_route.log").read_text(),
                                  (reports / "5_route_drc.rpt").read_text())
    area, cells = design_size((logs / "6_report.log").read_text())
    print(f"flow: {cells} cells besides fill, {area:g} um2 of cell area", flush=True)

    # Time the routed design one corner at a time
    figures = {}
    for corner, liberty in LIBERTY.items():
        print(f"flow: timing at the {corner} corner", flush=True)
        env = dict(os.environ, FLOW_LIBERTY=str(liberty_dir / liberty),
                   FLOW_NETLIST=str(results / "6_final.v"), FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=str(root / "flow/constraint.sdc"))
        log = work / f"timing_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(root / "flow/timing.tcl")], log, env)
        figures[corner] = timing(log.read_text())

    # Print the figures
    print(f"setup_slack_slow_ns = {figures['slow']['setup']:.4f}")
    print(f"hold_slack_slow_ns = {figures['slow']['hold']:.4f}")
    print(f"setup_slack_fast_ns = {figures['fast']['setup']:.4f}")
    print(f"hold_slack_fast_ns = {figures['fast']['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(figure['derate_pct'] for figure in figures.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
