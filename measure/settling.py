# ============================================================================
# settling.py   full-scale step settling to a band in LSB
# ============================================================================
"""Settling time of the 0 to 1023 step and of the 1023 to 0 step.

    python3 -m measure.settling RECORD EVENTS [--column vd] [--band-lsb 0.5]

A step settles from the first time vd leaves the band around its initial
level to the last time vd is outside the band around its final level. The
kick of a step is its largest excursion against its own direction before
the output first passes half of the step, in LSB.
"""
import argparse
import sys

import numpy as np

from measure.record import (NANOSECOND, MeasureError, crossing, level_before,
                            number, read_events, read_record, run, segment)

EVENTS     = ("up_edge", "up_end", "down_edge", "down_end")
FULL_SCALE = 1023


# ----------------------------------------------------------------------------
# Band crossings
# ----------------------------------------------------------------------------

def measured_lsb(final_up, final_down):
    """LSB = (final level of the up step - that of the down step) / 1023."""
    return (final_up - final_down) / FULL_SCALE


def leave_time(ts, vs, level, band, name):
    """First time |v - level| > band."""
    outside = np.abs(vs - level) > band
    if not outside.any():
        raise MeasureError(f"the {name} step never leaves the band around "
                           "its initial level")
    k = int(np.argmax(outside))
    if k == 0:
        return ts[0]
    edge = level + band * np.sign(vs[k] - level)
    return crossing(ts[k - 1], vs[k - 1], ts[k], vs[k], edge)


def settle_time(ts, vs, level, band, name):
    """Last time |v - level| > band, where v enters the band for good."""
    outside = np.abs(vs - level) > band
    if not outside.any():
        raise MeasureError(f"the {name} step never leaves the band around "
                           "its final level")
    k = len(outside) - 1 - int(np.argmax(outside[::-1]))
    if k == len(outside) - 1:
        raise MeasureError(f"the {name} step does not re-enter the band "
                           "before its window ends")
    edge = level + band * np.sign(vs[k] - level)
    return crossing(ts[k], vs[k], ts[k + 1], vs[k + 1], edge)


def step_settling(time, value, edge, end, band, name):
    """Settling = last exit from the final band - first exit from the initial."""
    initial = level_before(time, value, edge, f"level before the {name} step")
    final   = level_before(time, value, end, f"final level of the {name} step")
    ts, vs  = segment(time, value, edge, end, f"{name} step window")
    start   = leave_time(ts, vs, initial, band, name)
    settled = settle_time(ts, vs, final, band, name)
    # The final level is the mean of the last 1 ns, so it must be settled there.
    if settled > end - NANOSECOND:
        raise MeasureError(f"the {name} step is not settled before the last "
                           "1 ns of its window")
    if settled < start:
        raise MeasureError(f"the {name} step is smaller than the band")
    return settled - start


def step_kick(time, value, edge, end, name):
    """Largest move against the step before the output passes half of it."""
    initial = level_before(time, value, edge, f"level before the {name} step")
    final   = level_before(time, value, end, f"final level of the {name} step")
    ts, vs  = segment(time, value, edge, end, f"{name} step window")
    direction = np.sign(final - initial)
    if direction == 0:
        raise MeasureError(f"the {name} step does not move the output")
    reached = direction * (vs - (initial + final) / 2) >= 0
    if not reached.any():
        raise MeasureError(f"the {name} step never passes half of its move")
    before = vs[:int(np.argmax(reached)) + 1]
    return max(0.0, float(np.max(direction * (initial - before))))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def settling(record_path, events_path, column, band_lsb):
    if band_lsb <= 0:
        raise MeasureError("--band-lsb must be positive")
    record = read_record(record_path)
    time, vd = record.time, record.column(column)
    events = read_events(events_path, EVENTS)
    up_edge, up_end, down_edge, down_end = (number(events, n) for n in EVENTS)

    lsb = measured_lsb(level_before(time, vd, up_end, "final level of the up step"),
                       level_before(time, vd, down_end, "final level of the down step"))
    if lsb == 0:
        raise MeasureError("the steps do not move the output")
    band = band_lsb * abs(lsb)
    up   = step_settling(time, vd, up_edge, up_end, band, "up")
    down = step_settling(time, vd, down_edge, down_end, band, "down")
    kick_up   = step_kick(time, vd, up_edge, up_end, "up") / abs(lsb)
    kick_down = step_kick(time, vd, down_edge, down_end, "down") / abs(lsb)
    return {
        "settling_up_ns":   up / NANOSECOND,
        "settling_down_ns": down / NANOSECOND,
        "settling_ns":      max(up, down) / NANOSECOND,
        "kick_up_lsb":      kick_up,
        "kick_down_lsb":    kick_down,
        "kick_lsb":         max(kick_up, kick_down),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.settling", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record")
    parser.add_argument("events")
    parser.add_argument("--column", default="vd")
    parser.add_argument("--band-lsb", type=float, default=0.5)
    args = parser.parse_args(argv)
    return run("settling", lambda: settling(args.record, args.events,
                                            args.column, args.band_lsb))


if __name__ == "__main__":
    sys.exit(main())
