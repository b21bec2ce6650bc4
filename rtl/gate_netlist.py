# ============================================================================
# gate_netlist.py   Yosys gate netlist reader for the RTL scripts
# ============================================================================
"""Read the one module of a Yosys gate netlist and give its nets SPICE names.

Shared by rtl/v2spice.py and rtl/check_ports.py, so that the converter and
the checker read the gate netlist and name its nets the same way.
"""
import re

CONST = {"1'b0": "vss",  "1'h0": "vss",  "1'd0": "vss",
         "1'b1": "vddd", "1'h1": "vddd", "1'd1": "vddd"}


class NetlistError(Exception):
    """A gate netlist outside the subset that the scripts read."""


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def net_name(v):
    """SPICE name of a net, name[i] written namei."""
    v = v.strip()
    if v in CONST:
        return CONST[v]
    if v.startswith("\\"):
        v = v[1:].strip()
    m = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[\s*(\d+)\s*\]", v)
    if m:
        return f"{m.group(1)}{m.group(2)}"
    if re.fullmatch(r"[A-Za-z_][\w$.]*", v):
        return v
    raise NetlistError(f"gate netlist: unsupported net expression {v!r} "
                       "(buses and concatenations are not handled)")


# ----------------------------------------------------------------------------
# Module
# ----------------------------------------------------------------------------

def read_module(text):
    """Name, ports bit by bit, assigns and cell instances of the one module."""
    # comments and attributes
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    mods = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(mods) != 1:
        raise NetlistError(f"gate netlist: expected one module, found {len(mods)}")
    name, portlist, body = mods[0]
    decl = {}
    for _, rng, names in re.findall(r"\b(input|output|inout)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body):
        for n in names.split(","):
            decl[n.strip()] = rng
    # ports, buses bit 0 first
    ports = []
    for p in (x.strip() for x in portlist.split(",")):
        if not p:
            continue
        if p not in decl:
            raise NetlistError(f"gate netlist: port {p} has no direction declaration")
        if decl[p]:
            a, b = (int(x) for x in re.findall(r"\d+", decl[p]))
            ports += [f"{p}{i}" for i in range(min(a, b), max(a, b) + 1)]
        else:
            ports.append(p)
    assigns = re.findall(r"\bassign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;", body)
    # cell instances, in file order
    insts = []
    for cell, inst, conns in re.findall(
            r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*?)\)\s*;", body, flags=re.S | re.M):
        if cell in ("input", "output", "inout", "wire", "reg", "assign"):
            continue
        pins = {p: n.strip() for p, n in re.findall(r"\.(\w+)\s*\(([^()]*)\)", conns)}
        insts.append((cell, inst.lstrip("\\"), pins))
    return name, ports, assigns, insts
