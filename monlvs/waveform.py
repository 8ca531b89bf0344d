"""Waveform reader"""

import io
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or a run that cannot give trustworthy figures."""


# A plain decimal or exponent number. Python's float() would also take nan,
# inf and digit separators, none of which ngspice writes in a good run.
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER_FIELD = re.compile(NUMBER + r"\Z")
NUMBER_LINE = re.compile(r"\s*" + NUMBER + r"(?:\s+" + NUMBER + r")*\s*\Z")
FOREIGN = re.compile(r"[^0-9eE+\-. \t\n]")

MIN_ROWS = 2


@dataclass
class Waveform:
    path: Path
    columns: dict

    @property
    def time(self):
        return self.columns["time"]

    def __getitem__(self, name):
        return self.columns[name]

    def __contains__(self, name):
        return name in self.columns

    def __len__(self):
        return len(self.columns["time"])


def read_waveform(path, required=(), optional=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Only the required and optional columns are kept. A column that is
    required and absent, any row that is not all numbers, and a time axis
    that does not increase raise MeasurementError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read as text ({error})") from None

    # Split header and rows
    names = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            continue
        if names is None:
            names = [node_name(name) for name in line.split()]
            if not names:
                raise MeasurementError(f"{path}:{number}: empty header line")
            check_header(path, number, names)
            continue
        rows.append((number, line))
    if names is None:
        raise MeasurementError(f"{path}: no header line")

    # Check columns
    missing = [name for name in ("time", *required) if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing column(s) {', '.join(missing)}")
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} data row(s), too few for a waveform")

    # Convert kept columns
    table = parse_rows(path, rows, len(names))
    keep = {"time", *required, *(name for name in optional if name in names)}
    columns = {name: table[:, index] for index, name in enumerate(names) if name in keep}

    # Check time axis
    steps = np.diff(columns["time"])
    if not np.all(steps > 0):
        row = int(np.nonzero(steps <= 0)[0][0]) + 1
        raise MeasurementError(f"{path}:{rows[row][0]}: time does not increase")

    return Waveform(path, columns)


def parse_rows(path, rows, width):
    """Numbers of every row, or MeasurementError naming the first bad line."""
    body = "\n".join(line for _, line in rows)
    if not FOREIGN.search(body):
        try:
            table = np.loadtxt(io.StringIO(body), dtype=float, ndmin=2, comments=None)
        except ValueError:
            table = None
        if (table is not None and table.shape == (len(rows), width)
                and np.all(np.isfinite(table))):
            return table

    # Find the first bad line for the message
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, the header names {width}"
                " (truncated or garbled row)")
        if not NUMBER_LINE.match(line):
            bad = next(f for f in fields if not NUMBER_FIELD.match(f))
            raise MeasurementError(f"{path}:{number}: field '{bad}' is not a number")
        if not all(np.isfinite(float(field)) for field in fields):
            raise MeasurementError(f"{path}:{number}: value out of range")
    raise MeasurementError(f"{path}: rows cannot be read as numbers")


def node_name(name):
    # Take ngspice's v(node) as the bare node name
    if name.startswith("v(") and name.endswith(")") and len(name) > 3:
        return name[2:-1]
    return name


def check_header(path, number, names):
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasurementError(f"{path}:{number}: duplicate column(s) {', '.join(duplicates)}")
    numeric = [name for name in names if NUMBER_FIELD.match(name)]
    if numeric:
        raise MeasurementError(f"{path}:{number}: header holds numbers, no column names")
