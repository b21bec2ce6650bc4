# ============================================================================
# glitch.py   glitch energy at the major carry
# ============================================================================
"""Glitch area of the differential output at the 511 to 512 carry.

    python3 -m measure.glitch RECORD EVENTS [--column vd] [--also outp ...]
                              [--lsb-volts 4e-4 | --lsb-from-step]

The area is the integral of vd less the ideal carry step, which switches at
carry_edge plus the latency of the full-scale step in the same record, so
that the step itself is not counted. Each --also column gets the same
figures under its own name, each output alone for example.
"""
import argparse
import sys

import numpy as np

from measure.record import (NANOSECOND, MeasureError, crossing, level_before,
                            number, read_events, read_record, run, segment,
                            trapezoid)

EVENTS     = ("step_edge", "step_end", "carry_edge", "carry_end", "period")
PICOSECOND = 1e-12
FULL_SCALE = 1023
STEP_LIMIT = 2.0


# ----------------------------------------------------------------------------
# Latency
# ----------------------------------------------------------------------------

def latency(time, value, edge, end):
    """Time from edge to the 50% crossing of the step, in its own direction."""
    start  = level_before(time, value, edge, "level before the step")
    final  = level_before(time, value, end, "level after the step")
    middle = (start + final) / 2
    direction = np.sign(final - start)
    if direction == 0:
        raise MeasureError("the full-scale step does not move the output")
    ts, vs = segment(time, value, edge, end - NANOSECOND, "step window")
    past = direction * (vs - middle) >= 0
    if past[0]:
        raise MeasureError("the output is past 50% of the step at its edge")
    if not past.any():
        raise MeasureError("the output never crosses 50% of the step "
                           "before the level window of step_end")
    k = int(np.argmax(past))
    return crossing(ts[k - 1], vs[k - 1], ts[k], vs[k], middle) - edge


def full_scale_lsb(time, value, edge, end):
    """LSB = (level after the full-scale step - level before) / 1023, signed."""
    start = level_before(time, value, edge, "level before the step")
    final = level_before(time, value, end, "level after the step")
    return (final - start) / FULL_SCALE


# ----------------------------------------------------------------------------
# Carry error
# ----------------------------------------------------------------------------

def carry_error(time, value, edge, end, switch):
    """Samples of vd - ideal on [edge, end], ideal stepping at switch."""
    before = level_before(time, value, edge, "level before the carry")
    after  = level_before(time, value, end, "level after the carry")
    if not edge < switch < end - NANOSECOND:
        raise MeasureError("the ideal carry step falls outside the carry "
                           "window or inside its final level window")
    ts, vs = segment(time, value, edge, end, "carry window")
    at = np.interp(switch, ts, vs)
    early, late = ts < switch, ts > switch
    # The ideal step is a jump, so switch appears twice, once on each level.
    t = np.concatenate((ts[early], [switch, switch], ts[late]))
    e = np.concatenate((vs[early] - before, [at - before, at - after],
                        vs[late] - after))
    return t, e, after - before


def positive_area(t, e):
    """Integral of max(e, 0), segments split where e crosses zero."""
    dt, e0, e1 = np.diff(t), e[:-1], e[1:]
    straddle = e0 * e1 < 0
    span  = np.where(straddle, np.abs(e0) + np.abs(e1), 1.0)
    whole = dt * (np.maximum(e0, 0) + np.maximum(e1, 0)) / 2
    split = dt * np.maximum(np.maximum(e0, e1), 0) ** 2 / (2 * span)
    return float(np.sum(np.where(straddle, split, whole)))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def check_windows(step_edge, step_end, carry_edge, carry_end, period):
    if period <= 0:
        raise MeasureError("period must be positive")
    for name, start, stop in (("step", step_edge, step_end),
                              ("carry", carry_edge, carry_end)):
        if stop - start < period * (1 - 1e-6):
            raise MeasureError(f"the {name} window is shorter than one period")


def glitch(time, value, events, lsb_volts):
    """Figures of one column; lsb_volts None takes the LSB from the step."""
    step_edge, step_end, carry_edge, carry_end, _ = (
        number(events, name) for name in EVENTS)
    delay = latency(time, value, step_edge, step_end)
    t, error, step = carry_error(time, value, carry_edge, carry_end,
                                 carry_edge + delay)
    full_scale = full_scale_lsb(time, value, step_edge, step_end)
    if lsb_volts is None:
        lsb_volts = abs(full_scale)
    net      = trapezoid(t, error)
    positive = positive_area(t, error)
    negative = positive_area(t, -error)
    # The carry moves the way the full-scale step does. A die that meets the
    # DNL row steps by 0 to 2 LSB there, so any such step is taken.
    step_lsb = step * np.sign(full_scale) / lsb_volts
    if not 0 < step_lsb < STEP_LIMIT:
        raise MeasureError(f"carry step of {step_lsb:.3g} LSB against the "
                           f"full-scale step, not above 0 and below "
                           f"{STEP_LIMIT:g}, so the window missed the carry "
                           "or --lsb-volts is wrong")
    return {
        "latency_ns":        delay / NANOSECOND,
        "glitch_pvs":        abs(net) / PICOSECOND,
        "glitch_signed_pvs": net / PICOSECOND,
        "lobe_positive_pvs": positive / PICOSECOND,
        "lobe_negative_pvs": negative / PICOSECOND,
        "carry_step_lsb":    step_lsb,
    }


def glitch_record(record_path, events_path, column, also, lsb_volts):
    if lsb_volts is not None and lsb_volts <= 0:
        raise MeasureError("--lsb-volts must be positive")
    record = read_record(record_path)
    events = read_events(events_path, EVENTS)
    check_windows(*(number(events, name) for name in EVENTS))
    found = glitch(record.time, record.column(column), events, lsb_volts)
    # A single output swings half the differential LSB.
    single = None if lsb_volts is None else lsb_volts / 2
    for name in also:
        each = glitch(record.time, record.column(name), events, single)
        found.update({f"{name}_{key}": value for key, value in each.items()})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.glitch", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record")
    parser.add_argument("events")
    parser.add_argument("--column", default="vd")
    parser.add_argument("--also", action="append", default=[],
                        help="another column, its figures prefixed by its name")
    parser.add_argument("--lsb-volts", type=float, default=4e-4)
    parser.add_argument("--lsb-from-step", action="store_true",
                        help="take the LSB from the full-scale step instead")
    args = parser.parse_args(argv)
    lsb_volts = None if args.lsb_from_step else args.lsb_volts
    return run("glitch", lambda: glitch_record(args.record, args.events,
                                               args.column, args.also,
                                               lsb_volts))


if __name__ == "__main__":
    sys.exit(main())
