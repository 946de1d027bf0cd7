import argparse
import csv
import math
import sys
import tomllib
from collections import defaultdict
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VIEWS = {"extracted": "extracted layout", "schematic": "schematic"}
MODES = {1: "fast", 0: "low power"}
TYPICAL = "tt"
DRAWN_CELL = ".subckt railfda_stage1"
LEAF_CELLS = ("railfda_bias", "railfda_stage1", "railfda_outstage", "railfda_cmfb", "railfda_comp")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


def fail(message):
    sys.exit(f"datasheet: {message}")


def read_toml(path):
    """A configuration and, ahead of its own entries, the corners and rows of its includes."""
    resolved = path if path.is_absolute() else ROOT / path
    try:
        data = tomllib.loads(resolved.read_text())
    except FileNotFoundError:
        fail(f"{path}: no such configuration")
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")
    corners, specs = [], []
    included = data.get("include", [])
    for item in [included] if isinstance(included, str) else included:
        _, inner_corners, inner_specs = read_toml(Path(item))
        corners += inner_corners
        specs += inner_specs
    return data.get("name", resolved.stem), corners + data.get("corner", []), specs + data.get("spec", [])


def read_config(path):
    """Name, corners and [[spec]] rows of a configuration, every row with a limit."""
    name, corners, specs = read_toml(Path(path))
    for spec in specs:
        if spec.get("min") is None and spec.get("max") is None:
            fail(f"row {spec['name']} has no limit in {path} or its includes")
    if not any(corner["name"] == TYPICAL for corner in corners):
        fail(f"{path} has no {TYPICAL} corner")
    return name, corners, specs


def read_pending(path, name):
    """Patterns of the rows that signoff/pending lists for this configuration."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        fail(f"{path}: no such pending list")
    patterns = []
    for line in lines:
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatchcase(name, parts[0]):
            continue
        patterns.append(parts[2] if len(parts) > 2 else "*")
    return patterns


def parse_where(text, corner_names, path):
    """Corner and mode of one `where` field, such as "tt mode=1 vdd=3.0" or "tt mode=1 sample 4"."""
    fields = text.replace(",", " ").split()
    if not fields or fields[0] not in corner_names:
        fail(f"{path}: {text!r} names no corner of the configuration")
    mode = None
    for field in fields[1:]:
        if field.startswith("mode="):
            try:
                mode = int(float(field.partition("=")[2]))
            except ValueError:
                fail(f"{path}: unparsed mode in {text!r}")
    return fields[0], mode


def read_values(folder, corner_names):
    """Row name -> list of (corner, mode, value, unit), from one run's values.csv."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        fail(f"{path} is missing")
    values = defaultdict(list)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            fail(f"{path}: header {reader.fieldnames} is not {','.join(COLUMNS)}")
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                fail(f"{path}:{number}: not five fields")
            try:
                value = float(record["value"])
            except ValueError:
                fail(f"{path}:{number}: unparsed value {record['value']!r}")
            if not math.isfinite(value):
                fail(f"{path}:{number}: value {record['value']!r} is not finite")
            corner, mode = parse_where(record["where"], corner_names, f"{path}:{number}")
            values[record["row"]].append((corner, mode, value, record["unit"]))
    return values


def netlist_view(text):
    """extracted when every leaf cell that a run netlist defines was extracted by Magic, schematic
    when none was, and mixed otherwise. A bench may list fewer cells than the amplifier has (the
    stress bench has no capacitors to judge), so a cell that the netlist does not define is not
    counted."""
    lowered = text.lower()
    defined = [cell for cell in LEAF_CELLS if f".subckt {cell} " in lowered]
    marks = [f"{cell}, extracted by Magic" in text for cell in defined]
    return "extracted" if marks and all(marks) else "schematic" if not any(marks) else "mixed"


def check_view(folder, view):
    """Fail unless the netlists of the run agree with the view stated for it."""
    # signoff labels every row "met on the schematic" whatever the run simulated, so the view
    # is stated on the command line and held against the netlists here.
    netlists = {}
    for path in sorted(Path(folder).glob("*/*/cells.spice")):
        text = path.read_text()
        if DRAWN_CELL in text.lower():
            netlists[path] = netlist_view(text)
    if not netlists:
        fail(f"{folder}: no run netlist holds {DRAWN_CELL!r}, so the view {view!r} cannot be confirmed")
    for path, found in netlists.items():
        if found != view:
            fail(f"{folder}: stated as {view}, but the netlist {path} is {found}")


def worst(samples, low, high):
    """The value that the row is judged by: farthest past, or nearest to, its limit."""
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(samples, key=lambda value: abs(value - middle))
    if high is not None:
        return max(samples)
    return min(samples)


def missed(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def number(value):
    return "no figure" if value is None else f"{value:.5g}"


def limit_text(low, high, unit):
    suffix = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{suffix}"
    if low is not None:
        return f"at least {low:g}{suffix}"
    return f"at most {high:g}{suffix}"


def expected_corners(spec, corners):
    if "corners" in spec:
        return list(spec["corners"])
    if "samples" in spec:
        return [corner["name"] for corner in corners if corner.get("process") == TYPICAL]
    return [corner["name"] for corner in corners]


def corner_text(spec, names, corners):
    text = "all" if names == [corner["name"] for corner in corners] else ", ".join(names)
    if "samples" in spec:
        statistic = spec.get("statistic")
        seeds = f"{spec['samples']} seeds"
        text += f", {statistic} of {seeds}" if statistic else f", every one of {seeds}"
    return text


def default_mode(corners):
    for corner in corners:
        if corner["name"] == TYPICAL:
            return corner.get("params", {}).get("mode")
    return None


def row_lines(spec, found, corners, pending, view):
    """One line per mode of a row: cells of the table and whether the row is met."""
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    for *_, printed_unit in found:
        if printed_unit != unit:
            fail(f"row {spec['name']}: unit {printed_unit!r} in the run against {unit!r} in the configuration")

    modes = spec.get("at", {}).get("mode")
    modes = [None] if modes is None else modes if isinstance(modes, list) else [modes]
    names = expected_corners(spec, corners)
    is_pending = any(fnmatchcase(spec["name"], pattern) for pattern in pending)
    row_view = "model" if spec["figure"].startswith("model.") else VIEWS[view]

    lines = []
    for mode in modes:
        by_corner = defaultdict(list)
        for corner, found_mode, value, _ in found:
            if found_mode == mode or (mode is None and found_mode in (None, default_mode(corners))):
                by_corner[corner].append(value)
        figures = {corner: worst(by_corner[corner], low, high) for corner in names if by_corner[corner]}
        absent = [corner for corner in names if corner not in figures]
        failing = [corner for corner, value in figures.items() if missed(value, low, high)]

        if is_pending:
            status = "unmet, pending"
        elif not figures:
            status = "unmet, no figure"
        elif absent:
            status = f"unmet, no figure at {', '.join(absent)}"
        elif failing:
            status = f"unmet at {', '.join(failing)}"
        else:
            status = "met"
        if spec.get("stretch"):
            status += " (stretch)"

        mode_name = MODES.get(default_mode(corners) if mode is None else mode, str(mode))
        cells = [spec.get("about", spec["name"]), mode_name,
                 number(min(figures.values()) if figures else None),
                 number(figures.get(TYPICAL)) if TYPICAL in names else "",
                 number(max(figures.values()) if figures else None),
                 limit_text(low, high, unit), corner_text(spec, names, corners), row_view, status]
        lines.append((cells, status.startswith("met")))
    return lines


def table(title, folder, view, specs, corners, pending):
    values = read_values(folder, {corner["name"] for corner in corners})
    check_view(folder, view)
    names = {spec["name"] for spec in specs}
    for row in values:
        if row not in names:
            fail(f"{folder}: row {row} has no limit in the configuration")

    lines = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    header = ["row", "mode", "minimum", "typical", "maximum", "limit", "corners", "view", "status"]
    lines.append(f"   * - {header[0]}")
    lines += [f"     - {cell}" for cell in header[1:]]
    unmet = 0
    for spec in specs:
        for cells, met in row_lines(spec, values.get(spec["name"], []), corners, pending, view):
            unmet += not met
            lines.append(f"   * - {cells[0]}")
            lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    lines.append("")
    return lines, unmet


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of doc/datasheet_tables.rst, from the values.csv of sign-off runs.")
    parser.add_argument("runs", nargs="+", metavar="VIEW=FOLDER",
                        help="the spec folder of one run, with VIEW extracted or schematic")
    parser.add_argument("--output", required=True)
    parser.add_argument("--name", required=True, help="the run as it should be named, such as its command")
    parser.add_argument("--date", required=True, help="the date of the run")
    parser.add_argument("--config", default="signoff/railfda.toml")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    runs = []
    for run in args.runs:
        view, _, folder = run.partition("=")
        if view not in VIEWS or not folder:
            fail(f"{run!r} is not extracted=FOLDER or schematic=FOLDER")
        runs.append((view, folder))

    name, corners, specs = read_config(args.config)
    pending = read_pending(ROOT / args.pending, name)
    sources = ", ".join(f"{folder} ({VIEWS[view]})" for view, folder in runs)
    lines = [".. Generated by tools/datasheet.py from the values.csv of " + sources + ";",
             "   edit the script or rerun it, not this file.", "",
             f"Figures of {args.name}, {args.date}.", ""]
    for view, folder in runs:
        body, unmet = table(f"{VIEWS[view].capitalize()}, {folder}", folder, view, specs, corners, pending)
        lines += body
        print(f"{folder}: {unmet} unmet lines")
    Path(args.output).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
