"""KILAR datasheet table"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["typical", "slow_cold", "fast_hot"]
BEGIN = ".. rows begin, written by python3 -m kilar.datasheet"
END = ".. rows end"

# Where each bench's figures come from
SOURCES = {
    "receiver": "schematic, front end extracted",
    "receiver_fast": "schematic, front end extracted",
    "front_end": "extracted",
    "lowpass": "extracted",
    "averager": "extracted",
    "comparator": "extracted",
    "envelope_detector": "extracted",
    "delay_line": "schematic",
    "buffer": "schematic",
    "flip_flop": "schematic",
    "model": "model, front end extracted",
    "test_mode": "RTL simulation",
    "flow": "routed checker",
}


class DatasheetError(Exception):
    """A configuration or run that cannot give the table."""


def read_rows(config):
    """Return the [[spec]] rows of a configuration and of the files that it includes."""
    path = Path(config)
    data = tomllib.loads(path.read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += read_rows(include)
    return rows + data.get("spec", [])


def read_values(path):
    """Return {row: [(where, value, unit)]} from a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = defaultdict(list)
    with path.open() as file:
        for record in csv.DictReader(file):
            values[record["row"]].append((record["where"], float(record["value"]), record["unit"]))
    return values


def read_pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def margin(row, value):
    """Return the distance of value inside the row's limits, negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"{row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number(value):
    if value == int(value) or abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.4g}"


def corner_of(where):
    for corner in CORNERS:
        if where.startswith(corner):
            return corner
    raise DatasheetError(f"unknown corner in {where!r}")


def cells(row, entries):
    """Return the value text at each corner and the worst margin."""
    by_corner = defaultdict(list)
    for where, value, _ in entries:
        by_corner[corner_of(where)].append(value)
    texts = []
    for corner in CORNERS:
        values = by_corner.get(corner)
        if not values:
            texts.append("")
        elif row.get("statistic") or len(values) == 1:
            texts.append(" to ".join(number(value) for value in sorted(values)))
        else:
            texts.append(f"{number(min(values))} to {number(max(values))}")
    margins = [margin(row, value) for _, value, _ in entries]
    margins = [value for value in margins if value is not None]
    return texts, (min(margins) if margins else None)


def state(row, key, worst, pending):
    if row.get("stretch"):
        return "stretch, met" if worst is not None and worst >= 0 else "stretch"
    if worst is None:
        return "pending" if key in pending else "not run"
    if worst >= 0:
        return "met"
    return "pending" if key in pending else "missed"


def table(configs, pending):
    """Return the RST list-table of every row of the configurations."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - typical", "     - slow_cold",
             "     - fast_hot", "     - margin", "     - source", "     - state"]
    for name, config, values in configs:
        for row in read_rows(config):
            entries = values.get(row["name"], [])
            texts, worst = cells(row, entries)
            bench = row["figure"].split(".")[0]
            key = f"{name}:spec:{row['name']}"
            about = row.get("about", "")
            label = row["name"] if name == "kilar" else f"{row['name']} (drawn cell alone)"
            lines += [f"   * - {label}: {about}" if about else f"   * - {label}",
                      f"     - {limit_text(row)}"]
            lines += [f"     - {text}" for text in texts]
            lines += [f"     - {number(worst) if worst is not None else ''}",
                      f"     - {SOURCES.get(bench, 'schematic')}",
                      f"     - {state(row, key, worst, pending)}"]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m kilar.datasheet DATASHEET RUN KILAR_VALUES FRONT_END_VALUES",
              file=sys.stderr)
        return 2
    datasheet, run, kilar_values, front_end_values = argv
    try:
        configs = [("kilar", "signoff/kilar.toml", read_values(kilar_values)),
                   ("front_end", "signoff/front_end.toml", read_values(front_end_values))]
        text = Path(datasheet).read_text()
        if BEGIN not in text or END not in text:
            raise DatasheetError(f"{datasheet}: no rows markers")
        rows = table(configs, read_pending("signoff/pending"))
        pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
        rows = f"The figures come from {run}.\n\n{rows}"
        text = pattern.sub(lambda _: f"{BEGIN}\n\n{rows}\n\n{END}", text)
        Path(datasheet).write_text(text)
    except (DatasheetError, OSError, KeyError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote the rows of {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
