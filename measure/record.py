# ============================================================================
# record.py   ngspice records and bench event files
# ============================================================================
"""Strict readers for wrdata records and ``name = value`` files, with the
trapezoid and interpolation helpers that the measures share.

A record is what ngspice writes with ``set wr_singlescale``, ``set
wr_vecnames`` and ``wrdata FILE vec1 vec2 ...``: a header of names starting
with ``time``, then rows of floats. An events file holds lines such as
``carry_edge = 7.5e-08`` or ``codes = 0,1023,511``.
"""
import math
import re
import sys

import numpy as np

NANOSECOND = 1e-9

EVENT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class MeasureError(Exception):
    """An input that cannot give a figure."""


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

class Record:
    """Columns of one wrdata table, selected by name."""

    def __init__(self, path, names, table):
        self.path  = path
        self.names = names
        self.table = table
        self.time  = table[:, 0]

    def column(self, name):
        if name not in self.names:
            raise MeasureError(f"{self.path}: no column {name!r} "
                               f"(columns: {' '.join(self.names)})")
        return self.table[:, self.names.index(name)]


def read_record(path):
    lines = read_lines(path)
    if not lines:
        raise MeasureError(f"{path}: empty record")
    names = lines[0].split()
    if not names or names[0] != "time" or any(is_number(n) for n in names):
        raise MeasureError(f"{path}:1: header must be column names starting "
                           f"with 'time', found {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:1: repeated column name in header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields "
                               f"under a header of {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsable row "
                               f"{line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: record too short ({len(rows)} rows)")
    table = np.array(rows)
    backwards = np.flatnonzero(np.diff(table[:, 0]) < 0)
    if backwards.size:
        raise MeasureError(f"{path}: time runs backwards after row "
                           f"{backwards[0] + 1}")
    if table[-1, 0] <= table[0, 0]:
        raise MeasureError(f"{path}: record spans no time")
    return Record(path, names, table)


# ----------------------------------------------------------------------------
# Event files
# ----------------------------------------------------------------------------

def parse_value(text):
    """A float, or a comma-separated list of integers."""
    if "," in text:
        parts = [part.strip() for part in text.split(",")]
        if not all(re.fullmatch(r"[+-]?\d+", part) for part in parts):
            raise ValueError(text)
        return tuple(int(part) for part in parts)
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_events(path, required=()):
    events = {}
    for number, line in enumerate(read_lines(path), start=1):
        if not line.strip():
            continue
        match = EVENT_LINE.match(line)
        if not match or not match.group(2):
            raise MeasureError(f"{path}:{number}: cannot parse {line.strip()!r}, "
                               "expected 'name = value'")
        name, text = match.groups()
        if name in events:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            events[name] = parse_value(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: bad value {text!r} "
                               f"for {name}") from None
    missing = [name for name in required if name not in events]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return events


def number(events, name):
    value = events[name]
    if not isinstance(value, float):
        raise MeasureError(f"{name} must be one number, found a list")
    return value


# ----------------------------------------------------------------------------
# Sampled signals
# ----------------------------------------------------------------------------

def segment(time, value, start, stop, what="window"):
    """Samples on [start, stop], end points interpolated linearly."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{what} from {start:.6g} s to {stop:.6g} s lies "
                           f"outside the record ({time[0]:.6g} s to "
                           f"{time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def trapezoid(time, value):
    """Sum of dt * (v[i] + v[i+1]) / 2."""
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2))


def window_mean(time, value, start, stop, what="window"):
    """Integral of v over [start, stop], divided by stop - start."""
    return trapezoid(*segment(time, value, start, stop, what)) / (stop - start)


def level_before(time, value, when, what):
    """Mean of v over the 1 ns before when."""
    return window_mean(time, value, when - NANOSECOND, when, what)


def crossing(t0, v0, t1, v1, target):
    """Time where the line from (t0, v0) to (t1, v1) reaches target."""
    return t0 + (target - v0) * (t1 - t0) / (v1 - v0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.9g}"


def run(program, measure):
    """Print the figures of measure(), or its error on stderr."""
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figure(n, v) for n, v in figures.items()))
    return 0
