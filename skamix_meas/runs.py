"""Figures that signoff wrote for a run (spec/values.csv), the rows and corners of a configuration, and
what the doc generators need to cite them."""

import csv
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

from .errors import MeasurementError
from .ngspice import read_text

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("row", "where", "value", "unit", "netlist")

Value = namedtuple("Value", "row corner detail value unit netlist")


def read_values(path):
    """Return the Values of a values.csv; where splits into the corner and what follows its comma."""
    path = Path(path)
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in COLUMNS):
        raise MeasurementError(f"{path}: header is not {','.join(COLUMNS)}")
    values = []
    for number, record in enumerate(reader, 2):
        if None in record or any(record[column] is None for column in COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(COLUMNS)} columns expected")
        try:
            value = float(record["value"])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: '{record['value']}' is NaN or infinite")
        corner, _, detail = record["where"].partition(",")
        if not record["row"] or not corner.strip():
            raise MeasurementError(f"{path}:{number}: names no row or no corner")
        values.append(Value(record["row"], corner.strip(), detail.strip(), value, record["unit"], record["netlist"]))
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def read_printed(path, names=()):
    """{name: value} of every `name = number` line that a bench printed; names must each be there.

    A name printed twice or a value that is not a number fails.
    """
    text = read_text(path)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.MULTILINE):
        if name in figures:
            raise MeasurementError(f"{path}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {value} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return figures


def read_config(path, root=ROOT, seen=()):
    """Return (rows, corners) by name from a configuration and every file that it includes."""
    path = Path(path)
    if path.resolve() in seen:
        raise MeasurementError(f"{path}: includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    rows, corners = {}, {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = read_config(root / include, root, seen + (path.resolve(),))
        rows.update(more_rows)
        corners.update(more_corners)
    for row in data.get("spec", []):
        if "name" not in row or "." not in row.get("figure", ""):
            raise MeasurementError(f"{path}: a row without a name or a BENCH.FIGURE figure")
        rows[row["name"]] = row
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return rows, corners


def bench_of(row):
    return row["figure"].split(".")[0]


def holds(row, value):
    """Tell whether value lies within the min and max of row."""
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "no limit"


def commit(root=ROOT):
    """Short commit of the work tree, noting uncommitted changes to tracked files."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git work tree)"
    return f"commit {head}" + (" with uncommitted changes" if changes else "")


def list_table(title, header, body, widths):
    """Lines of an RST list-table."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def write_page(make_page, out):
    """Write the page that make_page() returns as (text, missed); exit status 1 when it missed or failed."""
    try:
        text, missed = make_page()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(text + "\n")
    return 1 if missed else 0


def wrap(line):
    """A line of a page, folded at 100 characters unless it is indented or a directive."""
    return textwrap.fill(line, 100) if len(line) > 100 and not line.startswith((" ", "..")) else line
