"""Test-mode benches of the checker"""

import argparse
import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "test_checker.sv"
RESET_BENCH = ROOT / "benches" / "test_mode_reset.sv"
CASES = "test_mode_cases"
SEED = 1


class BenchError(Exception):
    """A bench that could not run."""


def reset_test(folder):
    """Compile and run the Icarus reset test, and return whether it passed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = folder / "test_mode_reset.vvp"
    log = folder / "reset.log"

    # Compile the bench first so that the checker takes its timescale
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH), str(RTL)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    log.write_text(run.stdout + run.stderr)
    output = run.stdout + run.stderr
    for line in output.splitlines():
        if "reset test:" in line:
            print(f"test_mode: {line}")
    if run.returncode == 0 and "reset test: passed" in output:
        return True
    if run.returncode != 0 and "reset test: failed" in output:
        return False
    raise BenchError(f"the reset test ended without a verdict (exit {run.returncode}), see {log}")


def cocotb_cases(folder):
    """Run the cocotb cases on Icarus and return each case's name and result, and the figures."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from error

    # Let the cases import the project's stimulus
    for path in (ROOT / "benches", ROOT):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    build = folder / "cocotb"
    figures = folder / "figures.json"
    results = folder / "results.xml"
    for stale in (figures, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="test_checker", build_dir=build,
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "cocotb_build.log")
        runner.test(test_module=CASES, hdl_toplevel="test_checker", build_dir=build,
                    test_dir=folder, results_xml=str(results), seed=SEED,
                    extra_env={"TEST_MODE_FIGURES": str(figures)},
                    log_file=folder / "cocotb.log")
    except SystemExit as error:
        raise BenchError(f"the cocotb simulation failed (exit {error.code}), see {folder}") from error
    except subprocess.CalledProcessError as error:
        raise BenchError(f"the cocotb build failed, see {folder / 'cocotb_build.log'}") from error

    cases = read_cases(results)
    values = json.loads(figures.read_text()) if figures.exists() else {}
    return cases, values


def read_cases(results):
    """Return each case's name and whether it passed, from cocotb's results file."""
    try:
        root = ElementTree.parse(results).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cocotb's results in {results} cannot be read ({error})") from error
    cases = []
    for case in root.iter("testcase"):
        passed = all(case.find(tag) is None for tag in ("failure", "error", "skipped"))
        cases.append((case.get("name"), passed))
    if not cases:
        raise BenchError(f"cocotb ran no case ({results})")
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--require-pass", action="store_true",
                        help="exit non-zero when a case fails")
    args = parser.parse_args()
    if args.out is None:
        parser.error("give --out or set SIGNOFF_DIR")
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        print("test_mode: running the Icarus reset test", flush=True)
        results = [("reset", reset_test(folder))]
        print("test_mode: running the cocotb cases", flush=True)
        cases, values = cocotb_cases(folder)
        results += cases
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"test_mode: {error}", file=sys.stderr)
        return 1

    # Report every case, then the figures
    for name, passed in results:
        print(f"test_mode: {name} {'passed' if passed else 'FAILED'}")
    failures = sum(not passed for _, passed in results)
    print(f"failures = {failures}")
    print(f"tests_run = {len(results)}")
    if "flips_counted" not in values:
        print("test_mode: the three-flip case left no ERRCNT", file=sys.stderr)
        return 1
    print(f"flips_counted = {values['flips_counted']}")

    if args.require_pass and failures:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
