# ============================================================================
# levels.py   settled code levels against the end-point line
# ============================================================================
"""Settled level of each code of a sequence, against the end-point line.

    python3 -m measure.levels RECORD EVENTS [--column vd]

EVENTS gives ``codes`` (the sequence), ``first_edge`` (launch edge of the
first code), ``period`` and, optionally, ``latency``. Each level is the mean
of vd over 1 ns that ends 2 ns before the next code's output crosses 50%.
Without a latency, it is taken from the sequence's full-scale step, whose
output may cross 50% up to two periods after its edge.
"""
import argparse
import sys

import numpy as np

from measure.record import (NANOSECOND, MeasureError, crossing, level_before,
                            number, read_events, read_record, run, segment,
                            window_mean)

EVENTS     = ("codes", "first_edge", "period")
GUARD      = 2 * NANOSECOND
FULL_SCALE = 1023


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

def code_list(events):
    value = events["codes"]
    codes = (value,) if isinstance(value, float) else value
    if not all(float(c).is_integer() and 0 <= c <= FULL_SCALE for c in codes):
        raise MeasureError(f"codes must be integers from 0 to {FULL_SCALE}")
    codes = [int(c) for c in codes]
    for end_point in (0, FULL_SCALE):
        if end_point not in codes:
            raise MeasureError(f"codes must include {end_point}")
    return codes


def full_scale_step(codes):
    """Index of the first code that is a 0 to 1023 or 1023 to 0 step."""
    for i in range(1, len(codes)):
        if {codes[i - 1], codes[i]} == {0, FULL_SCALE}:
            return i
    raise MeasureError("no latency given and no full-scale step in codes")


def step_latency(time, value, edge, period):
    """Time from edge to the 50% crossing of a full-scale step held one period.

    The step's far level is the extreme of the two periods after its edge,
    so that a latency near one period, where the next code follows before
    the step has settled in its own period, is still found.
    """
    start = level_before(time, value, edge, "level before the step")
    ts, vs = segment(time, value, edge, edge + 2 * period, "step window")
    far = vs[np.argmax(np.abs(vs - start))]
    if far == start:
        raise MeasureError("the full-scale step does not move the output")
    middle    = (start + far) / 2
    direction = np.sign(far - start)
    past = direction * (vs - middle) >= 0
    if past[0]:
        raise MeasureError("the output is past 50% of the step at its edge")
    k = int(np.argmax(past))
    return crossing(ts[k - 1], vs[k - 1], ts[k], vs[k], middle) - edge


# ----------------------------------------------------------------------------
# Levels and errors
# ----------------------------------------------------------------------------

def settled_levels(time, value, count, first_edge, period, delay):
    """Mean over the 1 ns before first_edge + (i + 1) * period + latency - GUARD."""
    ends = first_edge + (np.arange(count) + 1) * period + delay - GUARD
    return np.array([window_mean(time, value, end - NANOSECOND, end,
                                 f"level window of code {i}")
                     for i, end in enumerate(ends)])


def end_point_errors(codes, levels):
    """error(c) = (level_c - (level_0 + c * LSB)) / LSB."""
    codes = np.array(codes)
    zero  = float(np.mean(levels[codes == 0]))
    top   = float(np.mean(levels[codes == FULL_SCALE]))
    lsb   = (top - zero) / FULL_SCALE
    if lsb == 0:
        raise MeasureError("codes 0 and 1023 give the same level")
    return (levels - (zero + codes * lsb)) / lsb, lsb


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def levels(record_path, events_path, column):
    record = read_record(record_path)
    time, vd = record.time, record.column(column)
    events = read_events(events_path, EVENTS)
    codes  = code_list(events)
    first_edge, period = number(events, "first_edge"), number(events, "period")
    if period <= NANOSECOND + GUARD:
        raise MeasureError("period must be longer than the level window and its guard")
    if "latency" in events:
        delay = number(events, "latency")
    else:
        edge  = first_edge + full_scale_step(codes) * period
        delay = step_latency(time, vd, edge, period)
    if delay < 0:
        raise MeasureError("latency must not be negative")

    found = settled_levels(time, vd, len(codes), first_edge, period, delay)
    errors, lsb = end_point_errors(codes, found)
    return {
        "max_error_lsb":  float(np.max(np.abs(errors))),
        "lsb_volts":      lsb,
        "levels_checked": len(codes),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.levels", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record")
    parser.add_argument("events")
    parser.add_argument("--column", default="vd")
    args = parser.parse_args(argv)
    return run("levels", lambda: levels(args.record, args.events, args.column))


if __name__ == "__main__":
    sys.exit(main())
