# ============================================================================
# glitch_delay.py   major-carry glitch with delay on over delay off
# ============================================================================
"""Glitch of the same carry with delay on and delay off, in one record.

    python3 -m measure.glitch_delay RECORD EVENTS [--lsb-volts 4e-4]

The delay-on carry lies in carry_edge to carry_end and the delay-off carry
in off_edge to off_end. Both take the latency of the one full-scale step.
Each glitch is the magnitude of its net area, so the ratio is one of
magnitudes.
"""
import argparse
import sys

from measure.glitch import EVENTS, check_windows, glitch
from measure.record import MeasureError, number, read_events, read_record, run

# Below this the delay-off area is numerical noise, not a glitch.
SMALLEST_PVS = 1e-3


def glitch_delay(record_path, events_path, lsb_volts):
    if lsb_volts <= 0:
        raise MeasureError("--lsb-volts must be positive")
    record = read_record(record_path)
    events = read_events(events_path, EVENTS + ("off_edge", "off_end"))
    off_events = dict(events, carry_edge=number(events, "off_edge"),
                      carry_end=number(events, "off_end"))
    if number(off_events, "carry_edge") < number(events, "carry_end"):
        raise MeasureError("the delay-off carry starts inside the delay-on "
                           "carry window")
    for each in (events, off_events):
        check_windows(*(number(each, name) for name in EVENTS))
    vd  = record.column("vd")
    on  = glitch(record.time, vd, events, lsb_volts)
    off = glitch(record.time, vd, off_events, lsb_volts)
    if off["glitch_pvs"] < SMALLEST_PVS:
        raise MeasureError("the delay-off glitch is zero, so no ratio exists")
    return {
        "on_over_off":           on["glitch_pvs"] / off["glitch_pvs"],
        "glitch_on_pvs":         on["glitch_pvs"],
        "glitch_off_pvs":        off["glitch_pvs"],
        "glitch_on_signed_pvs":  on["glitch_signed_pvs"],
        "glitch_off_signed_pvs": off["glitch_signed_pvs"],
        "lobe_on_positive_pvs":  on["lobe_positive_pvs"],
        "lobe_on_negative_pvs":  on["lobe_negative_pvs"],
        "lobe_off_positive_pvs": off["lobe_positive_pvs"],
        "lobe_off_negative_pvs": off["lobe_negative_pvs"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.glitch_delay", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record")
    parser.add_argument("events")
    parser.add_argument("--lsb-volts", type=float, default=4e-4)
    args = parser.parse_args(argv)
    return run("glitch_delay", lambda: glitch_delay(args.record, args.events,
                                                    args.lsb_volts))


if __name__ == "__main__":
    sys.exit(main())
