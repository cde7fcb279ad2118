"""Datasheet table of every specification row at every corner, from signoff's spec/values.csv files."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
EXTRACTED = re.compile(r"^\* (\S+), extracted by ", re.M)


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str = ""
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    corners: list = field(default_factory=list)
    samples: int = 0
    stretch: bool = False

    def margin(self, value):
        """Distance to the nearer limit in the row's unit, positive when met."""
        return min([value - bar for bar in [self.min] if bar is not None]
                   + [bar - value for bar in [self.max] if bar is not None], default=math.inf)

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            text = f"{self.min:g} to {self.max:g}{unit}"
        elif self.min is not None:
            text = f"{self.min:g}{unit} min"
        elif self.max is not None:
            text = f"{self.max:g}{unit} max"
        else:
            text = "none"
        return text + ", stretch" * self.stretch


@dataclass
class Value:
    row: str
    corner: str
    where: str
    value: float
    unit: str
    netlist: str
    spec: Path


# Configuration

def read_config(path, root="."):
    """(rows, corner names, typical corner) of a configuration, its included files first."""
    rows, corners, processes, seen = [], [], [], set()

    def visit(file):
        if file in seen:
            return
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except OSError as error:
            raise TableError(f"{file}: cannot read the configuration ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{file}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            visit(Path(root) / name)
        for corner in data.get("corner", []):
            corners.append(corner["name"])
            processes.append(corner.get("process"))
        known = {name for name in Row.__dataclass_fields__}
        for entry in data.get("spec", []):
            rows.append(Row(**{key: value for key, value in entry.items() if key in known}))

    visit(Path(path))
    if not corners:
        raise TableError(f"{path}: no [[corner]] in the configuration or its includes")
    typical = corners[processes.index("tt")] if "tt" in processes else corners[0]
    return rows, corners, typical


# Values

def read_values(place):
    """Every line of a values.csv, given as a run folder, its spec folder or the file."""
    place = Path(place)
    path = place if not place.is_dir() else place / "values.csv" if (place / "values.csv").exists() else place / "spec" / "values.csv"
    spec = path.parent
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path}: cannot read the values ({error.strerror})") from None
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")

    values = []
    for number, words in enumerate(lines[1:], start=2):
        if not words:
            continue
        if len(words) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(words)} fields, not {len(COLUMNS)}")
        row, where, text, unit, netlist = words
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: '{text}' is not finite")
        corner = re.match(r"[^\s,]*", where)[0]
        if not row or not corner:
            raise TableError(f"{path}:{number}: no row or no corner")
        values.append(Value(row, corner, where, value, unit, netlist, spec))
    return values


def extracted_cells(spec, bench):
    """Cells simulated from their extracted layouts in a bench's runs, from its cells.spice files."""
    found = set()
    for path in (spec / bench).rglob("cells.spice"):
        found.update(EXTRACTED.findall(path.read_text()))
    return sorted(found)


# Benches whose figures come from no transistor netlist
OWN_SOURCES = {
    "model": "model against the transistors",
    "logic": "RTL with the model, Icarus",
    "flow": "routed logic, OpenROAD",
}


def source(row, values):
    """Where the row's figures come from, in words."""
    bench = row.figure.split(".")[0]
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    words = []
    for netlist in dict.fromkeys(value.netlist for value in values):
        if netlist == "layout":
            words.append("extracted layout")
        elif netlist == "configured":
            words.append("configured netlist")
        elif netlist == "schematic":
            cells = sorted({cell for value in values if value.netlist == netlist
                            for cell in extracted_cells(value.spec, bench)})
            words.append(f"{' and '.join(cells)} extracted, other blocks schematic" if cells else "schematic")
        else:
            raise TableError(f"row {row.name}: unknown netlist '{netlist}'")
    return "; ".join(words)


# Table

def number(value):
    return f"{value:.4g}"


def build(rows, corners, typical, values):
    """Lines of the table: a header, then one per row in the configuration's order."""
    by_row, seen = {}, {}
    for value in values:
        if value.corner not in corners:
            raise TableError(f"row {value.row}: value at {value.where}, a corner the configuration does not have")
        key = (value.row, value.where)
        if key in seen:
            if seen[key] != value.value:
                raise TableError(f"row {value.row}: two values at {value.where}, {seen[key]:g} and {value.value:g}")
            continue
        seen[key] = value.value
        by_row.setdefault(value.row, []).append(value)
    names = {row.name for row in rows}
    unknown = sorted(set(by_row) - names)
    if unknown:
        raise TableError(f"values of rows that the configuration does not have: {', '.join(unknown)}")

    table = [["Row", "Limit", *corners, "Worst margin", "Source"]]
    for row in rows:
        found = by_row.get(row.name, [])
        for value in found:
            if value.unit != row.unit:
                raise TableError(f"row {row.name}: unit '{value.unit}' in the values, '{row.unit}' in the configuration")
        applies = row.corners or ([typical] if row.samples else corners)
        cells = []
        for corner in corners:
            numbers = [value.value for value in found if value.corner == corner]
            if not numbers:
                cells.append("not run" if corner in applies else "")
            elif len(numbers) == 1:
                cells.append(number(numbers[0]))
            else:
                cells.append(f"{number(min(numbers))} to {number(max(numbers))}")
        if row.min is None and row.max is None:
            worst = "no limit"
        elif found:
            margin = min(row.margin(value.value) for value in found)
            worst = f"{margin:+.3g} {row.unit}".strip()
        else:
            worst = "not run"
        table.append([row.about or row.name, row.limit(), *cells, worst, source(row, found) if found else ""])
    return table


def rst(table):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in table:
        for index, cell in enumerate(line):
            lines.append(("   * - " if index == 0 else "     - ") + cell.replace("|", r"\|"))
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="run folders of signoff (build/signoff/CONFIG), their spec folders or values.csv files")
    parser.add_argument("--config", default="signoff/readout.toml")
    parser.add_argument("--root", default=".", help="the project's root, where included paths start")
    parser.add_argument("--output", help="the table file (default: standard output)")
    args = parser.parse_args(argv)

    try:
        rows, corners, typical = read_config(args.config, args.root)
        values = [value for folder in args.folders for value in read_values(folder)]
        text = rst(build(rows, corners, typical, values))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
