# ============================================================================
# test_netlist.py   xschem leaf-cell netlists against the reference cells
# ============================================================================
"""The netlists written by `make netlist` into build/netlist/ must equal the
reference cells of tests/cases/netlist_reference.spice device for device:
same kit model, same nets in terminal order (ports compared by position),
same w, l, m and other parameters. Device names may differ. cs_array is
checked against its rule. The schematic checks run without a build."""
import collections
import pathlib
import re

import pytest

ROOT      = pathlib.Path(__file__).resolve().parent.parent
BUILT     = ROOT / "build" / "netlist"
SCHEMATIC = ROOT / "xschem"
REFERENCE = ROOT / "tests" / "cases" / "netlist_reference.spice"

CELLS = ["level_shifter", "clock_buffer", "retime_ff", "vdb_unit", "vdb",
         "driver", "switch_pair", "bias_gen", "cs_array"]
SMALL = CELLS[:-1]

KIT_SYMBOLS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
DEFAULTS = {
    "sg13_hv_nmos": {"ng": "1", "m": "1"},
    "sg13_hv_pmos": {"ng": "1", "m": "1"},
    "sg13_lv_nmos": {"ng": "1", "m": "1"},
    "sg13_lv_pmos": {"ng": "1", "m": "1"},
    "rppd":         {"b": "0", "m": "1"},
    "cap_cmim":     {"m": "1"},
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

PORTS = {
    "cs_array": ["vbp", "vcas", "vdda"] + [f"s{k}" for k in range(10)],
}
PARAMS = {
    "driver":      {"wp": "1u", "wn": "1u", "lpmos": "0.4u", "lnmos": "0.45u",
                    "wo": "2u", "wr": "0.5u", "ws": "2u", "lslow": "1u"},
    "switch_pair": {"units": "1"},
}


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def value(text):
    """A SPICE number as a rounded float, an expression as its text."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not m:
        return text.replace(" ", "")
    return float(f"{float(m.group(1)) * SCALE.get(m.group(2), 1.0):.9g}")


def parse(text):
    """Subcircuits of a netlist: {name: {ports, params, devices}}, plus top-level lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, top, cell = {}, [], None
    for line in lines:
        tokens = line.split()
        key = tokens[0].lower()
        if key == ".subckt":
            cell = cells[tokens[1]] = {
                "ports":   [t for t in tokens[2:] if "=" not in t],
                "params":  dict(t.split("=", 1) for t in tokens[2:] if "=" in t),
                "devices": [],
            }
        elif key == ".ends":
            cell = None
        elif cell is not None:
            plain = [t for t in tokens if "=" not in t]
            cell["devices"].append({
                "name":   plain[0],
                "nets":   plain[1:-1],
                "model":  plain[-1],
                "params": dict(t.split("=", 1) for t in tokens if "=" in t),
            })
        else:
            top.append(line)
    return cells, top


def signature(device, ports):
    """What makes a device electrically itself, its name left out."""
    params = dict(DEFAULTS.get(device["model"], {}))
    params.update(device["params"])
    nets = tuple(f"port{ports.index(n)}" if n in ports else n for n in device["nets"])
    return (device["model"], nets, tuple(sorted((k, value(v)) for k, v in params.items())))


def compare(expected, actual):
    """Differences between two cells as readable lines, none when equal."""
    lines = []
    if expected["ports"] != actual["ports"]:
        lines.append(f"ports {actual['ports']} instead of {expected['ports']}")
    want = collections.Counter(signature(d, expected["ports"]) for d in expected["devices"])
    have = collections.Counter(signature(d, actual["ports"]) for d in actual["devices"])
    for sig, n in sorted((want - have).items()):
        lines.append(f"missing {n} x {sig}")
    for sig, n in sorted((have - want).items()):
        lines.append(f"extra {n} x {sig}")
    return lines


def cs_array_rule():
    """cs_array as designed: bit k has 2^k units in kit instances of m <= 4."""
    devices = []
    for k in range(10):
        units = 2 ** k
        while units:
            m = min(4, units)
            devices.append({"name": f"Ms{k}", "nets": [f"c{k}", "vbp", "vdda", "vdda"],
                            "model": "sg13_hv_pmos", "params": {"w": "2u", "l": "4u", "m": str(m)}})
            units -= m
        devices.append({"name": f"Mc{k}", "nets": [f"s{k}", "vcas", f"c{k}", "vdda"],
                        "model": "sg13_hv_pmos", "params": {"w": "1u", "l": "0.5u", "m": str(2 ** k)}})
    return {"ports": PORTS["cs_array"], "params": {}, "devices": devices}


def reference():
    cells, _ = parse(REFERENCE.read_text())
    cells["cs_array"] = cs_array_rule()
    return cells


def built(cell):
    path = BUILT / f"{cell}.spice"
    if not BUILT.is_dir():
        pytest.skip("no build/netlist (run make netlist)")
    assert path.is_file(), f"{path} missing"
    return path.read_text()


# ----------------------------------------------------------------------------
# Reference and comparison
# ----------------------------------------------------------------------------

def test_reference_holds_the_small_cells():
    cells = reference()
    assert sorted(cells) == sorted(CELLS)
    assert sum(len(cells[c]["devices"]) for c in SMALL) == 78
    assert cells["driver"]["params"] == PARAMS["driver"]
    assert cells["switch_pair"]["params"] == PARAMS["switch_pair"]


def test_cs_array_rule_counts():
    sources = [d for d in cs_array_rule()["devices"] if d["params"]["l"] == "4u"]
    assert len(sources) == 257
    assert sum(int(d["params"]["m"]) for d in sources) == 1023
    assert max(int(d["params"]["m"]) for d in sources) == 4


def test_values_compare_by_number():
    assert value("1u") == value("1e-6") == value("1.0u")
    assert value("0.45u") == value("450n")
    assert value("{wn}") == "{wn}"
    assert value("20u") != value("2u")


@pytest.mark.parametrize("change", ["swap", "width", "drop", "ports", "model"])
def test_compare_catches_a_change(change):
    expected = reference()["level_shifter"]
    actual = {"ports": list(expected["ports"]), "params": {},
              "devices": [dict(d, nets=list(d["nets"]), params=dict(d["params"])) for d in expected["devices"]]}
    assert compare(expected, actual) == []
    victim = actual["devices"][2]
    if change == "swap":
        victim["nets"][0], victim["nets"][1] = victim["nets"][1], victim["nets"][0]
    elif change == "width":
        victim["params"]["w"] = "2.5u"
    elif change == "drop":
        actual["devices"].remove(victim)
    elif change == "ports":
        actual["ports"][1], actual["ports"][2] = actual["ports"][2], actual["ports"][1]
    elif change == "model":
        victim["model"] = "sg13_lv_nmos"
    assert compare(expected, actual)


def test_compare_ignores_names_and_default_parameters():
    expected = reference()["vdb_unit"]
    actual = {"ports": expected["ports"], "params": {},
              "devices": [dict(d, name=f"XM{i}", params=dict(d["params"], ng="1", m="1"))
                          for i, d in enumerate(expected["devices"])]}
    assert compare(expected, actual) == []


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

def schematic(cell):
    """Device symbols and text objects of a schematic."""
    text = (SCHEMATIC / f"{cell}.sch").read_text()
    devices = [(m.group(1), float(m.group(2)), float(m.group(3)), m.group(4))
               for m in re.finditer(r"^C \{sg13g2_pr/(\w+)\.sym\} (\S+) (\S+) \S+ \S+ \{(.*?)\}$", text, re.M | re.S)]
    texts = [(m.group(1), float(m.group(2)), float(m.group(3)))
             for m in re.finditer(r"^T \{(.*?)\} (\S+) (\S+) ", text, re.M)]
    return text, devices, texts


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_uses_kit_symbols_and_numbered_pins(cell):
    text, devices, _ = schematic(cell)
    assert devices
    assert {symbol for symbol, *_ in devices} <= KIT_SYMBOLS
    pins = re.findall(r"^C \{(?:ipin|opin|iopin)\.sym\} .*lab=(\S+) sim_pinnumber=(\d+)\}", text, re.M)
    order = [lab for lab, _ in sorted(pins, key=lambda p: int(p[1]))]
    assert order == reference()[cell]["ports"]


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_has_a_short_comment_beside_it(cell):
    _, devices, texts = schematic(cell)
    for symbol, x, y, attrs in devices:
        name = re.search(r"name=(\S+)", attrs).group(1)
        near = [t for t, tx, ty in texts if abs(tx - x) <= 120 and 0 < ty - y <= 120]
        assert len(near) == 1, f"{cell} {name}: {near}"
        assert 2 <= len(near[0].split()) <= 8, f"{cell} {name}: {near[0]!r}"


# ----------------------------------------------------------------------------
# Built netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_built_netlist_holds_only_its_subckt(cell):
    text = built(cell)
    cells, top = parse(text)
    assert list(cells) == [cell]
    assert top == []
    assert not re.search(r"^\s*\.(end|include|lib|param|option)\b", text, re.M | re.I)
    assert text.rstrip().splitlines()[-1].strip().lower() == ".ends"
    assert cells[cell]["params"] == PARAMS.get(cell, {})


@pytest.mark.parametrize("cell", CELLS)
def test_built_netlist_equals_reference(cell):
    actual = parse(built(cell))[0][cell]
    assert compare(reference()[cell], actual) == []


@pytest.mark.parametrize("cell", CELLS)
def test_built_netlist_uses_kit_devices_only(cell):
    for device in parse(built(cell))[0][cell]["devices"]:
        assert device["name"].startswith("X")
        assert device["model"] in KIT_SYMBOLS, device


def test_built_cs_array_sources_and_cascodes():
    devices = parse(built("cs_array"))[0]["cs_array"]["devices"]
    sources = [d for d in devices if d["nets"][1] == "vbp"]
    cascodes = [d for d in devices if d["nets"][1] == "vcas"]
    assert len(sources) == 257 and len(cascodes) == 10
    assert all(int(d["params"]["m"]) <= 4 for d in sources)
    assert sum(int(d["params"]["m"]) for d in sources) == 1023
    for k in range(10):
        units = sum(int(d["params"]["m"]) for d in sources if d["nets"][0] == f"c{k}")
        cascode = [d for d in cascodes if d["nets"][2] == f"c{k}"]
        assert units == 2 ** k
        assert len(cascode) == 1 and int(cascode[0]["params"]["m"]) == 2 ** k
        assert cascode[0]["nets"][0] == f"s{k}"


def test_built_device_counts_per_model():
    if not BUILT.is_dir():
        pytest.skip("no build/netlist (run make netlist)")
    want, have = collections.Counter(), collections.Counter()
    for cell, expected in reference().items():
        want.update(d["model"] for d in expected["devices"])
        have.update(d["model"] for d in parse(built(cell))[0][cell]["devices"])
    assert have == want
    assert have == {"sg13_hv_pmos": 313, "sg13_hv_nmos": 26, "sg13_lv_pmos": 1,
                    "sg13_lv_nmos": 1, "rppd": 1, "cap_cmim": 3}
