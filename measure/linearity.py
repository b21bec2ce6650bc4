# ============================================================================
# linearity.py   DNL and INL from the ten bit currents
# ============================================================================
"""End-point DNL and INL of the binary-weighted array from its bit currents.

    python3 -m measure.linearity CURRENTS

CURRENTS holds ``i_off`` (all bits off) and ``i_bit0`` ... ``i_bit9`` (bit k
alone on), in amperes, as ``name = value`` lines.
"""
import argparse
import sys

import numpy as np

from measure.record import MeasureError, number, read_events, run

BITS       = 10
FULL_SCALE = 2 ** BITS - 1
NAMES      = ("i_off",) + tuple(f"i_bit{k}" for k in range(BITS))
WEIGHTS    = 2.0 ** np.arange(BITS)


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def bit_currents(events):
    """I_k = i_bitk - i_off."""
    off = number(events, "i_off")
    return np.array([number(events, f"i_bit{k}") - off for k in range(BITS)])


def end_point_lsb(currents):
    """LSB = sum(I_k) / 1023."""
    return float(np.sum(currents)) / FULL_SCALE


def dnl(currents, lsb):
    """DNL_j = (I_j - sum_{k<j} I_k) / LSB - 1, codes 2^j - 1 to 2^j."""
    below = np.concatenate(([0.0], np.cumsum(currents)[:-1]))
    return (currents - below) / lsb - 1


def inl(currents, lsb):
    """INL(c) = sum_k b_k(c) * (I_k / LSB - 2^k), for all 1024 codes."""
    codes = np.arange(FULL_SCALE + 1)
    bits  = (codes[:, None] >> np.arange(BITS)) & 1
    return bits @ (currents / lsb - WEIGHTS)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def linearity(currents_path):
    currents = bit_currents(read_events(currents_path, NAMES))
    lsb = end_point_lsb(currents)
    if not lsb > 0:
        raise MeasureError(f"end-point LSB of {lsb:.4g} A, it must be positive")
    steps = dnl(currents, lsb)
    return {
        "dnl_max_lsb":   float(np.max(np.abs(steps))),
        "inl_max_lsb":   float(np.max(np.abs(inl(currents, lsb)))),
        "dnl_carry_lsb": float(steps[BITS - 1]),
        "lsb_amps":      lsb,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.linearity", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("currents")
    args = parser.parse_args(argv)
    return run("linearity", lambda: linearity(args.currents))


if __name__ == "__main__":
    sys.exit(main())
