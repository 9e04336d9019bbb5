# ngspice table reader

import math
import re
from pathlib import Path

import numpy as np


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


class SpiceOutputError(ValueError):
    pass


def number(word):
    """A SPICE number with its scale suffix (22meg, 14p, 1.6e-13)."""
    found = NUMBER.fullmatch(word.lower())
    if not found:
        raise SpiceOutputError(f"{word} is not a SPICE number")
    return float(found[1]) * SCALES.get(found[2], 1.0)


def read_table(path, names, min_rows=3):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A vector named twice in a row in the header is complex (real, imaginary).
    Returns {name: array}, the scale under its own header name as well.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: no such file, so the deck did not write it")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SpiceOutputError(f"{path}: the file is empty")
    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise SpiceOutputError(f"{path}: the first line is no header of vector names (set wr_vecnames)")

    # group the header into vectors, complex ones over two columns
    columns, index = {}, 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise SpiceOutputError(f"{path}: the vector {name} appears twice in the header")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = (index,)
            index += 1
    missing = [name for name in names if name not in columns]
    if missing:
        raise SpiceOutputError(f"{path}: no column {', '.join(missing)} (the header has {' '.join(columns)})")

    # read every row, and refuse any that is cut short or garbled
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise SpiceOutputError(f"{path}, line {number}: {len(words)} fields where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceOutputError(f"{path}, line {number}: a field is not a number: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceOutputError(f"{path}, line {number}: a field is not finite: {line.strip()[:80]}")
        rows.append(values)
    if len(rows) < min_rows:
        raise SpiceOutputError(f"{path}: {len(rows)} rows, fewer than the {min_rows} needed")

    data = np.array(rows)
    table = {}
    for name, where in columns.items():
        table[name] = data[:, where[0]] + 1j * data[:, where[1]] if len(where) == 2 else data[:, where[0]]
    scale = table[header[0]]
    if np.any(np.diff(scale.real) <= 0):
        raise SpiceOutputError(f"{path}: the scale {header[0]} does not rise from row to row")
    return table


def read_values(path, names):
    """Named numbers from lines 'name = value' that a deck printed or echoed."""
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: no such file, so the deck did not write it")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            word = value.split()[0] if value.split() else ""
            if not _is_number(word):
                raise SpiceOutputError(f"{path}: {name.strip()} is not a number: {line.strip()[:80]}")
            found[name.strip()] = float(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceOutputError(f"{path}: no value for {', '.join(missing)}")
    return found


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False
