# ============================================================================
# check_ports.py   cell pin order against the kit and gate netlist
# ============================================================================
"""Check a standard-cell SPICE netlist against the kit and the gate netlist.

    python3 rtl/check_ports.py --kit KIT.spice --verilog GATES.v NETLIST.spice

Each instance must name a kit cell and carry, pin by pin in the kit's order,
the nets that the gate netlist gives those pins. Net names follow
rtl/v2spice.py. The exit status is 0 when all holds, 1 with one line per
problem, and 2 on a usage error.
"""
import argparse
import os
import sys

from gate_netlist import NetlistError, net_name, read_module

POWER = {"vdd": "vddd", "vss": "vss"}


class CheckError(Exception):
    """An input that cannot be checked at all."""


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read(path, what):
    if not os.path.isfile(path):
        raise CheckError(f"missing file: {what} {path}")
    with open(path, encoding="utf-8", errors="replace") as f:
        return f.read()


def spice_lines(text):
    """Numbered SPICE lines, continuations joined and comments dropped."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1][1].extend(s[1:].split())
            continue
        out.append((no, s.split()))
    return out


def kit_cells(text):
    cells = {}
    for _, w in spice_lines(text):
        if w[0].lower() == ".subckt" and len(w) >= 2:
            cells[w[1].lower()] = [p for p in w[2:] if "=" not in p]
    if not cells:
        raise CheckError("the kit file holds no .subckt line")
    return cells


# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------

def verilog(text):
    name, ports, assigns, instances = read_module(text)
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    # assigns join nets
    for lhs, rhs in assigns:
        a, b = find(net_name(lhs)), find(net_name(rhs))
        if a != b:
            parent[a] = b
    insts = {inst: (cell, pins) for cell, inst, pins in instances}
    return name, ports, insts, find


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(kit_path, v_path, net_path):
    kit = kit_cells(read(kit_path, "kit SPICE"))
    vtext = read(v_path, "gate netlist")
    ntext = read(net_path, "SPICE netlist")
    top, vports, vinsts, find = verilog(vtext)
    errs = []
    lines = spice_lines(ntext)
    # uses of each net
    usage = {}
    for _, w in lines:
        if w[0][:1].lower() == "x":
            for n in w[1:-1]:
                usage[n] = usage.get(n, 0) + 1
    # subcircuit and its ports
    subckts = [(no, w) for no, w in lines if w[0].lower() == ".subckt"]
    if len(subckts) != 1 or subckts[0][1][1] != top:
        errs.append(f"netlist: expected exactly one .subckt {top}, found "
                    + (", ".join(w[1] for _, w in subckts) or "none"))
    else:
        want = vports + ["vddd", "vss"]
        got = subckts[0][1][2:]
        if got != want:
            errs.append(f"netlist: .subckt {top} ports are\n    {' '.join(got)}\n  expected\n    {' '.join(want)}")
    # instances and control lines
    seen = set()
    inside = False
    for no, w in lines:
        key = w[0].lower()
        if key in (".include", ".inc", ".lib"):
            errs.append(f"line {no}: the netlist must not include the kit or models ({' '.join(w)})")
        elif key == ".subckt":
            inside = True
        elif key == ".ends":
            inside = False
        elif key[0] == "x":
            if not inside:
                errs.append(f"line {no}: instance {w[0]} outside the subcircuit")
            cell = w[-1].lower()
            nets = w[1:-1]
            inst = w[0][1:]
            if inst in seen:
                errs.append(f"line {no}: instance {w[0]} appears twice")
                continue
            if inst in vinsts:
                seen.add(inst)
            if cell not in kit:
                errs.append(f"line {no}: instance {w[0]}: unknown cell {w[-1]} (not a .subckt of the kit)")
                continue
            pins = kit[cell]
            if len(nets) != len(pins):
                errs.append(f"line {no}: instance {w[0]} ({cell}): {len(nets)} nets for the kit's "
                            f"{len(pins)} pins ({' '.join(pins)})")
                continue
            if inst not in vinsts:
                errs.append(f"line {no}: instance {w[0]} ({cell}) is not in the gate netlist")
                continue
            vcell, vpins = vinsts[inst]
            if vcell.lower() != cell:
                errs.append(f"line {no}: instance {w[0]} is {cell} here but {vcell} in the gate netlist")
                continue
            unknown = set(vpins) - set(pins)
            if unknown:
                errs.append(f"line {no}: instance {w[0]} ({cell}): gate-netlist pins {sorted(unknown)} "
                            f"not on the kit cell ({' '.join(pins)})")
            # Compare pin by pin in the kit's order, since a swapped pair
            # still carries the right set of nets.
            for i, (pin, net) in enumerate(zip(pins, nets), 1):
                if pin.lower() in POWER:
                    want = POWER[pin.lower()]
                    ok = net == want
                elif pin not in vpins or vpins[pin] == "":
                    want = "(a net of its own: pin unconnected)"
                    ok = usage.get(net, 0) == 1 and net not in vports + ["vddd", "vss"]
                else:
                    want = net_name(vpins[pin])
                    ok = net == want or (want not in ("vddd", "vss") and find(net) == find(want))
                if not ok:
                    errs.append(f"line {no}: instance {w[0]} ({cell}): pin {i} ({pin}) is on {net}, "
                                f"the gate netlist has {want}; kit order: {' '.join(pins)}")
        elif key.startswith("."):
            if key not in (".end", ".global", ".param"):
                errs.append(f"line {no}: unexpected control line {w[0]}")
        else:
            errs.append(f"line {no}: unexpected element {w[0]} (only cell instances are expected)")
    # instances never written
    for inst in sorted(set(vinsts) - seen):
        errs.append(f"gate-netlist instance {inst} ({vinsts[inst][0]}) is missing from the SPICE netlist")
    return errs, len(seen)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, help="the kit's sg13g2_stdcell.spice")
    ap.add_argument("--verilog", required=True, help="Yosys gate netlist")
    ap.add_argument("netlist", help="SPICE netlist to check")
    a = ap.parse_args(argv)
    try:
        errs, n = check(a.kit, a.verilog, a.netlist)
    except (CheckError, NetlistError) as e:
        print(f"check_ports: FAIL: {e}", file=sys.stderr)
        return 1
    if errs:
        for e in errs:
            print(f"check_ports: FAIL: {a.netlist}: {e}", file=sys.stderr)
        print(f"check_ports: {len(errs)} problem(s) in {a.netlist}", file=sys.stderr)
        return 1
    print(f"check_ports: OK: {a.netlist}: {n} instances match the kit's pin order")
    return 0


if __name__ == "__main__":
    sys.exit(main())
