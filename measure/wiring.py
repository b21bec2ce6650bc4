# ============================================================================
# wiring.py   drawn capacitance of the slice's drive and switch nets
# ============================================================================
"""Wiring capacitance of each drive-chain and switch net of the extracted slice.

    python3 -m measure.wiring NETLIST [--bits 6]

Each net's figure is the sum of every capacitor of the netlist that has the
net on one end, to ground or to any other net, in fF. A capacitor between
two listed nets counts on both. The driver's inner node is xdnK_a for the
gn phase and xdpK_a for the gp phase. The switch nodes are xswK_xp and
xswK_xn, the common source sK. Figures are named NET_bitK_fF.
"""
import argparse
import re
import sys

from measure.record import MeasureError, read_lines, run

FEMTO = 1e-15

# Figure name and net of bit k
NETS = (
    ("q",       "q{k}"),
    ("qb",      "qb{k}"),
    ("an",      "an{k}"),
    ("ap",      "ap{k}"),
    ("mn",      "mn{k}"),
    ("mp",      "mp{k}"),
    ("ln",      "ln{k}"),
    ("lp",      "lp{k}"),
    ("first_n", "xdn{k}_a"),
    ("first_p", "xdp{k}_a"),
    ("gn",      "gn{k}"),
    ("gp",      "gp{k}"),
    ("xp",      "xsw{k}_xp"),
    ("xn",      "xsw{k}_xn"),
    ("s",       "s{k}"),
)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def spice_value(text):
    """A SPICE number with an optional scale suffix and unit F."""
    found = VALUE.match(text.lower())
    if not found:
        raise MeasureError(f"unreadable capacitance '{text}'")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def capacitors(lines):
    """(node, node, farads) of every capacitor line."""
    found = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasureError(f"line {number}: capacitor without two nodes and a value")
        try:
            farads = spice_value(fields[3])
        except MeasureError as error:
            raise MeasureError(f"line {number}: {error}") from None
        if farads < 0:
            raise MeasureError(f"line {number}: negative capacitance")
        found.append((fields[1], fields[2], farads))
    return found


def net_totals(caps):
    totals = {}
    for a, b, farads in caps:
        if a == b:
            continue
        totals[a] = totals.get(a, 0.0) + farads
        totals[b] = totals.get(b, 0.0) + farads
    return totals


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def wiring(netlist_path, bits):
    if bits < 1:
        raise MeasureError("bits must be at least 1")
    lines = read_lines(netlist_path)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasureError(f"{netlist_path}: no .subckt")
    totals = net_totals(capacitors(lines))
    figures = {}
    for k in range(bits):
        for name, pattern in NETS:
            net = pattern.format(k=k)
            if net not in totals:
                raise MeasureError(f"no capacitance on net {net}")
            figures[f"{name}_bit{k}_fF"] = totals[net] / FEMTO
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.wiring", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist")
    parser.add_argument("--bits", type=int, default=6)
    args = parser.parse_args(argv)
    return run("wiring", lambda: wiring(args.netlist, args.bits))


if __name__ == "__main__":
    sys.exit(main())
