"""Readers for what the benches leave behind: wrdata tables and name = number lines."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DataError(Exception):
    pass


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")
    names = lines[0]
    if any(re.fullmatch(r"[-+0-9.eE]+", name) for name in names):
        raise DataError(f"{path}: no header of vector names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise DataError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}:{number}: value not finite")
        rows.append(row)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def read_figures(path):
    """Every name = number line of a log, nan and inf kept; a name printed twice keeps its last value."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            continue
    return figures


def operating_point_solved(path):
    """Fail a log in which ngspice fell back on a transient operating point, which can end unsettled."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    if "Transient op started" in path.read_text(errors="replace"):
        raise DataError(f"{path}: the operating point fell back on a transient run")


def need(figures, *names):
    """The named figures; a missing or non-finite one fails."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise DataError("missing figures: " + ", ".join(missing))
    broken = [name for name in names if not math.isfinite(figures[name])]
    if broken:
        raise DataError("figures not finite: " + ", ".join(broken))
    return [figures[name] for name in names]


def run_post(name, measure):
    """Run a bench's post script: measure(folder) yields the lines to print, and any data error fails it."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = list(measure(folder))
    except (DataError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
