# ============================================================================
# moves.py   bit delays, edges and feedthrough from the transients
# ============================================================================
"""Each bit's moves from the records of the slice and of bits 6 to 9.

The half transfer of a move is where the bit's two switch nodes meet. The
area of each output's current less the ideal step there has a part of
opposite sign on the two outputs, a current that moves before or after the
half transfer, and a common part, the feedthrough charge. The delay of a
move is the half transfer corrected by the first part, so that the model's
edge carries the current's whole area, and the charge on each output is the
common part. The edge is the 10 to 90% time of the bit's differential
current, outp less outn, which the common dip of both outputs leaves alone.
"""
import numpy as np

from measure.record import MeasureError, level_before, read_events, segment, trapezoid
from model.decks import MOVE_START, MOVE_STOP, SMALL_BITS, UPPER_BITS, measured, own_kind
from model.ratiosteer_model import BITS, Moves, edge_width


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def delays(path, bits, moves):
    """Delay of each bit for each move, in s, by kind of move."""
    events = read_events(path, [f"delay_{kind}_{k}_{round(edge * 1e9)}"
                                for kind, edge in measured(moves) for k in bits])
    found = {}
    for kind, edge in measured(moves):
        found[kind] = np.array([events[f"delay_{kind}_{k}_{round(edge * 1e9)}"] for k in bits])
        if not np.all((found[kind] > MOVE_START) & (found[kind] < MOVE_STOP)):
            raise MeasureError(f"{path}: a {kind} delay outside the move window")
    return found


# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------

def window(time, current, edge):
    """Samples of one move's window with the levels before and after it."""
    start, stop = edge + MOVE_START, edge + MOVE_STOP
    before = level_before(time, current, start, "level before the move")
    after = level_before(time, current, stop, "level after the move")
    t, i = segment(time, current, start, stop, "move window")
    return t, i, before, after


def charge(time, current, edge, switch):
    """Area of the current less the ideal step at switch, in C."""
    t, i, before, after = window(time, current, edge)
    if not t[0] < switch < t[-1]:
        raise MeasureError(f"the half transfer at {switch * 1e9:.2f} ns lies outside its move window")
    at = np.interp(switch, t, i)
    early, late = t < switch, t > switch
    # The ideal step is a jump, so switch appears twice, once on each level.
    return trapezoid(np.concatenate((t[early], [switch, switch], t[late])),
                     np.concatenate((i[early] - before, [at - before, at - after], i[late] - after)))


def transfer_time(time, current, edge):
    """10 to 90% time of the current's move towards its new level."""
    t, i, before, after = window(time, current, edge)
    if abs(after - before) <= 0:
        raise MeasureError(f"the move at {edge * 1e9:.1f} ns does not move the current")
    share = (i - before) / (after - before)
    marks = []
    for target in (0.1, 0.9):
        past = np.flatnonzero(share >= target)
        if past.size == 0 or past[0] == 0:
            raise MeasureError(f"the move at {edge * 1e9:.1f} ns never passes {target:.0%}")
        k = past[0]
        marks.append(t[k - 1] + (target - share[k - 1]) * (t[k] - t[k - 1]) / (share[k] - share[k - 1]))
    return marks[1] - marks[0]


# ----------------------------------------------------------------------------
# Moves of the ten bits
# ----------------------------------------------------------------------------

def bit_moves(transients):
    """Moves of every kind for bits 0 to 9.

    Each transient gives its slice delays and record, its upper delays and
    record and its list of moves, and each kind of move is taken from the
    first transient that makes it. Bit 9 moves against bits 0 to 8, so its
    rise is read at the move that they make as a fall, and its fall at
    their rise. Bits 6 to 9 have their own outputs in
    the deck. Bits 0 to 5 share the slice's outputs, so they take bit 6's
    edge, which their drivers and loads copy, and share the slice's
    feedthrough charge by their units. Bits 6 to 9 have no delay buffer, so
    their delayed fall is a fall.
    """
    units = 2.0 ** np.arange(SMALL_BITS)
    source = {}
    for transient in transients:
        for kind, edge in measured(transient[4]):
            source.setdefault(kind, (edge, *transient[:4]))
    if missing := {"rise", "fall", "fall_delay"} - source.keys():
        raise MeasureError(f"no transient makes the move {', '.join(sorted(missing))}")
    found = {}
    for kind in ("rise", "fall"):
        width, charge_p, charge_n, step, delay = [], [], [], [], []
        for column, k in enumerate(UPPER_BITS):
            own = own_kind(kind, k)
            edge, _, _, upper_delays, upper_record = source[own]
            delay.append(upper_delays[own][column])
            switch = edge + delay[-1]
            outp, outn = upper_record.column(f"i(vop{k})"), upper_record.column(f"i(von{k})")
            width.append(edge_width(transfer_time(upper_record.time, outp - outn, edge)))
            charge_p.append(charge(upper_record.time, outp, edge, switch))
            charge_n.append(charge(upper_record.time, outn, edge, switch))
            _, _, before, after = window(upper_record.time, outp, edge)
            step.append(abs(after - before))
        found[kind] = [np.array(each) for each in (width, charge_p, charge_n, step, delay)]
    bits = {}
    for kind in ("rise", "fall", "fall_delay"):
        upper_kind = "fall" if kind == "fall_delay" else kind
        width, upper_p, upper_n, upper_step, upper_delay = found[upper_kind]
        edge, slice_delays, slice_record, _, _ = source[kind]
        share_p, share_n, share_step = slice_charges(slice_record, edge, slice_delays[kind], units)
        delay = np.concatenate((slice_delays[kind], upper_delay))
        charge_p = np.concatenate((share_p, upper_p))
        charge_n = np.concatenate((share_n, upper_n))
        sign = 1 if kind == "rise" else -1
        early = sign * (charge_p - charge_n) / (2 * np.concatenate((share_step, upper_step)))
        common = (charge_p + charge_n) / 2
        bits[kind] = Moves(delay - early, np.concatenate((np.full(SMALL_BITS, width[0]), width)),
                           common, common)
    return bits


def slice_charges(record, edge, delays, units):
    """The slice's area on each output and its current step, shared by units."""
    found = []
    for column in ("i(vop)", "i(von)"):
        t, i, before, after = window(record.time, record.column(column), edge)
        ideal = before + (after - before) * (
            (t[:, None] >= edge + delays[None, :]) @ units) / units.sum()
        found.append(trapezoid(t, i - ideal) * units / units.sum())
    found.append(abs(after - before) * units / units.sum())
    return found
