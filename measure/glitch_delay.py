# ============================================================================
# glitch_delay.py   major-carry glitch with delay on over delay off
# ============================================================================
"""Glitch of two records of the same carry, delay on and delay off.

    python3 -m measure.glitch_delay ON_RECORD OFF_RECORD EVENTS [--lsb-volts 4e-4]

Each glitch is the magnitude of its net area, so the ratio is one of
magnitudes.
"""
import argparse
import sys

from measure.glitch import glitch_record
from measure.record import MeasureError, run

# Below this the delay-off area is numerical noise, not a glitch.
SMALLEST_PVS = 1e-3


def glitch_delay(on_path, off_path, events_path, lsb_volts):
    on  = glitch_record(on_path, events_path, "vd", [], lsb_volts)
    off = glitch_record(off_path, events_path, "vd", [], lsb_volts)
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
    parser.add_argument("on_record")
    parser.add_argument("off_record")
    parser.add_argument("events")
    parser.add_argument("--lsb-volts", type=float, default=4e-4)
    args = parser.parse_args(argv)
    return run("glitch_delay", lambda: glitch_delay(args.on_record, args.off_record,
                                                    args.events, args.lsb_volts))


if __name__ == "__main__":
    sys.exit(main())
