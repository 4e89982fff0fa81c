"""Block decks of the model bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DECKS = PROJECT_ROOT / "benches" / "model"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)", re.IGNORECASE)
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                      "cornerHBT.lib")


class DeckError(Exception):
    """A block run that failed or printed no usable figure."""


def environment(name):
    """Return a variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set; run the model bench through signoff")
    return value


def mismatch_header(header):
    """Return the corner's header with the kit's mismatch section of each library.

    The model bench runs at one corner without samples, so its header loads the
    nominal sections. The stage-mismatch deck swaps each for the section of the
    same name with _mismatch, which the kit defines beside it, and keeps the
    header's seed.
    """
    lines = []
    swapped = 0
    for line in header.splitlines():
        words = line.split()
        if (len(words) == 3 and words[0].lower() == ".lib"
                and Path(words[1]).name in MISMATCH_LIBRARIES):
            library, section = Path(words[1]), words[2] + "_mismatch"
            text = library.read_text(errors="replace")
            if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text,
                             re.IGNORECASE | re.MULTILINE):
                raise DeckError(f"{library.name} has no section {section}")
            line = f".lib {library} {section}"
            swapped += 1
        lines.append(line)
    if swapped == 0:
        raise DeckError("the corner's header names no kit library with a mismatch section")
    return "\n".join(lines) + "\n"


def run(name, title, includes=(), params=None, mismatch=False, folder=None):
    """Run benches/model/NAME.sp at the corner and return (figures, iterations).

    The deck is written into the run folder behind the corner's header and
    the cells' netlist, with the given .param values set ahead of its body.
    """
    folder = Path(folder or environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST"))
    body = (DECKS / f"{name}.sp").read_text().splitlines()[1:]

    # Assemble the deck
    if mismatch:
        header = mismatch_header(header)
    lines = [f"* {title}", header.rstrip("\n"), f".include {netlist}"]
    lines += [f".include {PROJECT_ROOT / path}" for path in includes]
    lines += [f".param {key} = {value}" for key, value in (params or {}).items()]
    lines += body
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    # Simulate
    print(f"model bench: simulating {name}", file=sys.stderr, flush=True)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise DeckError(f"{name}: {line.strip()} (see {log})")

    # Read the figures and the Newton iterations
    figures = {}
    iterations = 0
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        # Each count runs from the last reset, and the deck prints one before every reset
        match = ITERATIONS.match(line)
        if match:
            iterations += int(match.group(1))
    if iterations == 0:
        raise DeckError(f"{name}: no iteration count in {log}")
    return figures, iterations
