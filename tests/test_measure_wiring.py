# ============================================================================
# test_measure_wiring.py   known-answer tests of measure.wiring
# ============================================================================
import pytest

from measure_helpers import fails, figures, run_measure

NETS = ["q", "qb", "an", "ap", "mn", "mp", "ln", "lp", "xdn{k}_a", "xdp{k}_a", "gn", "gp",
        "xsw{k}_xp", "xsw{k}_xn", "s"]
NAMES = ["q", "qb", "an", "ap", "mn", "mp", "ln", "lp", "first_n", "first_p", "gn", "gp",
         "xp", "xn", "s"]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def net(pattern, k):
    return pattern.format(k=k) if "{k}" in pattern else f"{pattern}{k}"


def netlist(bits=2, extra=(), drop=None):
    """Net i of bit k has (i + 1 + 20 k) fF to vss, written in both forms."""
    lines = ["* slice, extracted", ".subckt slice d0 vdda vss"]
    for k in range(bits):
        for i, pattern in enumerate(NETS):
            name = net(pattern, k)
            if name == drop:
                continue
            value = (i + 1 + 20 * k) * 1e-15
            text = f"{value:.6e}" if i % 2 else f"{i + 1 + 20 * k}f"
            lines.append(f"Cw{k}_{i} {name} vss {text}")
    lines += list(extra)
    lines.append("X0 vdda gn0 vdda vdda sg13_hv_pmos w=3.15u l=0.4u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def measure(tmp_path, text, *args):
    path = tmp_path / "slice.spice"
    path.write_text(text)
    return run_measure("wiring", path, *args)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_sums_per_net(tmp_path):
    found = figures(measure(tmp_path, netlist(), "--bits", 2))
    assert len(found) == 30
    for k in range(2):
        for i, name in enumerate(NAMES):
            assert found[f"{name}_bit{k}_fF"] == pytest.approx(i + 1 + 20 * k, abs=1e-9)


COUPLING = {
    "drive chain": (["Cw90 gn1 gp1 3.0f", "Cw91 ln0 vdda 0.5e-15", "Cw92 gn1 gn1 7f"],
                    {"gn_bit1_fF": 31 + 3.0, "gp_bit1_fF": 32 + 3.0, "ln_bit0_fF": 7 + 0.5, "lp_bit0_fF": 8}),
    "switch nodes": (["Cw93 xsw1_xp xsw1_xn 2.0f", "Cw94 s0 xsw0_xn 0.25f"],
                     {"xp_bit1_fF": 33 + 2.0, "xn_bit1_fF": 34 + 2.0, "xn_bit0_fF": 14 + 0.25,
                      "s_bit0_fF": 15 + 0.25, "xp_bit0_fF": 13}),
}


@pytest.mark.parametrize("case", sorted(COUPLING))
def test_coupling_counts_on_both_nets(tmp_path, case):
    extra, expected = COUPLING[case]
    found = figures(measure(tmp_path, netlist(extra=extra), "--bits", 2))
    for name, value in expected.items():
        assert found[name] == pytest.approx(value)


def test_scale_suffixes(tmp_path):
    extra = ["C1 q0 vss 0.002p", "C2 qb0 vss 1000a", "C3 an0 vss 1.0e-3pF"]
    found = figures(measure(tmp_path, netlist(extra=extra), "--bits", 1))
    assert found["q_bit0_fF"] == pytest.approx(1 + 2)
    assert found["qb_bit0_fF"] == pytest.approx(2 + 1)
    assert found["an_bit0_fF"] == pytest.approx(3 + 1)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_net_fails(tmp_path):
    fails(measure(tmp_path, netlist(drop="xdp1_a"), "--bits", 2), "xdp1_a")


def test_missing_switch_node_fails(tmp_path):
    fails(measure(tmp_path, netlist(drop="xsw0_xn"), "--bits", 2), "xsw0_xn")


def test_bit_beyond_netlist_fails(tmp_path):
    fails(measure(tmp_path, netlist(bits=2), "--bits", 3), "q2")


def test_garbled_value_fails(tmp_path):
    fails(measure(tmp_path, netlist(extra=["C9 gp0 vss 1.2x"]), "--bits", 1), "unreadable")


def test_short_capacitor_line_fails(tmp_path):
    fails(measure(tmp_path, netlist(extra=["C9 gp0 1f"]), "--bits", 1), "capacitor")


def test_negative_value_fails(tmp_path):
    fails(measure(tmp_path, netlist(extra=["C9 gp0 vss -1f"]), "--bits", 1), "negative")


def test_no_subcircuit_fails(tmp_path):
    text = netlist().replace(".subckt slice d0 vdda vss\n", "")
    fails(measure(tmp_path, text, "--bits", 1), ".subckt")


def test_missing_file_fails(tmp_path):
    fails(run_measure("wiring", tmp_path / "none.spice"), "cannot read")
