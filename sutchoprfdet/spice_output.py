# ============================================================================
# spice_output.py   Readers for ngspice wrdata files and logs
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def finite_number(field):
    if not NUMBER.match(field):
        return None
    value = float(field)
    return value if math.isfinite(value) else None


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: expected an ngspice output file, found none")
    lines = path.read_text().splitlines()
    if not any(line.strip() for line in lines):
        raise ValueError(f"{path}: expected ngspice output, found an empty file")
    return path, lines


# ----------------------------------------------------------------------------
# wrdata
# ----------------------------------------------------------------------------

def read_wrdata(path, columns):
    path, lines = read_lines(path)
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        row = [finite_number(field) for field in fields]
        if None in row:
            field = fields[row.index(None)]
            raise ValueError(f"{path}:{number}: expected a finite number, found '{field}'")
        if rows and row[0] <= rows[-1][0]:
            raise ValueError(f"{path}:{number}: expected a scale above {rows[-1][0]:.9g}, "
                             f"found {row[0]:.9g}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: expected rows of {columns} numbers, found only comments")
    return np.array(rows)


# ----------------------------------------------------------------------------
# name = number figures
# ----------------------------------------------------------------------------

def read_figures(path, known=()):
    path, lines = read_lines(path)
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        value = finite_number(text.split()[0]) if text else None
        if value is not None:
            if name in figures:
                raise ValueError(f"{path}:{number}: expected '{name}' once, found it again")
            figures[name] = value
        elif name in known or not text:
            raise ValueError(f"{path}:{number}: expected a finite number for '{name}', "
                             f"found '{text}'")
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"expected figures {', '.join(names)}, "
                         f"found no {', '.join(missing)} among {sorted(figures) or 'none'}")
    return [figures[name] for name in names]
