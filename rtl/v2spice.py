# ============================================================================
# v2spice.py   Yosys gate netlist to a SPICE subcircuit
# ============================================================================
"""Convert the Yosys gate netlist of ratiosteer_ctrl to a SPICE subcircuit.

    python3 rtl/v2spice.py GATES.v KIT.spice OUT.spice

Each cell instance becomes an X line with its pins in the order of the kit's
.subckt line. The kit is read for that order only and is not included.
"""
import sys

from gate_netlist import NetlistError, net_name, read_module

POWER = {"VDD": "vddd", "VSS": "vss"}


class ConvertError(Exception):
    """A gate netlist that cannot be converted."""


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_text(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise ConvertError(f"cannot read {what} {path}: {e.strerror}")


def kit_subckts(text):
    """Pins of each kit cell in .subckt order."""
    cells = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            words = [w for w in words if "=" not in w]  # drop parameters
            cells[words[1]] = words[2:]
        i += 1
    return cells


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def convert(vtext, kittext):
    name, ports, assigns, insts = read_module(vtext)
    kit = kit_subckts(kittext)
    portset = set(ports)
    # Rename a net behind an assign to the port it drives, so that the port
    # keeps its own name in the subcircuit.
    alias = {}
    for lhs, rhs in assigns:
        a, b = net_name(lhs), net_name(rhs)
        if a in portset and (b in portset or b in ("vddd", "vss")):
            raise ConvertError(f"assign {lhs} = {rhs} joins two ports or a port to a constant: not convertible, add a buffer or tie cell")
        if a in portset:
            alias[b] = a
        else:
            alias[a] = b

    def resolve(n):
        seen = set()
        while n in alias and n not in seen:
            seen.add(n)
            n = alias[n]
        return n

    out = ["* " + "=" * 76,
           f"* {name}   SG13G2 standard-cell subcircuit from rtl/v2spice.py",
           "* " + "=" * 76,
           "* Include the kit's sg13g2_stdcell.spice as well, since this file",
           "* defines no cells.",
           f".subckt {name} " + " ".join(ports + ["vddd", "vss"])]
    for cell, inst, pins in insts:
        if cell not in kit:
            raise ConvertError(f"instance {inst}: cell {cell} is not in the kit's SPICE")
        order = kit[cell]
        extra = set(pins) - set(order)
        if extra:
            raise ConvertError(f"instance {inst}: pins {sorted(extra)} not on kit cell {cell} ({' '.join(order)})")
        # power, open pin, signal
        nets = []
        for p in order:
            if p in POWER:
                nets.append(POWER[p])
            elif p not in pins or pins[p] == "":
                nets.append(f"nc_{inst}_{p}")
            else:
                nets.append(resolve(net_name(pins[p])))
        out.append(f"X{inst} " + " ".join(nets) + f" {cell}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", len(insts)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 4:
        print("usage: v2spice.py GATES.v KIT.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        text, n = convert(read_text(argv[1], "gate netlist"), read_text(argv[2], "kit SPICE"))
    except (ConvertError, NetlistError) as e:
        print(f"v2spice: ERROR: {e}", file=sys.stderr)
        return 1
    with open(argv[3], "w", encoding="utf-8") as f:
        f.write(text)
    print(f"v2spice: wrote {argv[3]} with {n} cell instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
