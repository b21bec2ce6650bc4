# ============================================================================
# test_measure_linearity.py   known-answer tests of measure.linearity
# ============================================================================
import pytest

from measure_helpers import fails, figures, run_measure

UNIT = 2e-6
OFF  = 5e-8


# ----------------------------------------------------------------------------
# Inputs and reference
# ----------------------------------------------------------------------------

def bit_units(errors=None):
    """Bit currents in units, 2^k plus the given error per bit."""
    errors = errors or {}
    return [2 ** k + errors.get(k, 0.0) for k in range(10)]


def write_currents(path, units, off=OFF):
    lines = [f"i_off = {off:.12e}"] + [f"i_bit{k} = {off + u * UNIT:.12e}" for k, u in enumerate(units)]
    path.write_text("\n".join(lines) + "\n")


def sweep_reference(units):
    """Worst DNL and INL from every code's output, code by code."""
    output = [sum(u for k, u in enumerate(units) if code >> k & 1) for code in range(1024)]
    lsb = (output[1023] - output[0]) / 1023
    dnl = [(output[c + 1] - output[c]) / lsb - 1 for c in range(1023)]
    inl = [(output[c] - output[0]) / lsb - c for c in range(1024)]
    return max(abs(x) for x in dnl), max(abs(x) for x in inl), dnl[511]


def call(path):
    return run_measure("linearity", path)


def measure(tmp_path, units):
    path = tmp_path / "currents.txt"
    write_currents(path, units)
    return figures(call(path))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_weights_give_zero(tmp_path):
    found = measure(tmp_path, bit_units())
    assert found["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["dnl_carry_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["lsb_amps"] == pytest.approx(UNIT, rel=1e-9)


def test_heavy_bit_9_gives_plus_one_at_the_carry(tmp_path):
    # LSB = 1024 / 1023 units, DNL_9 = 2 * 1023 / 1024 - 1, INL peaks at 511 / 1024.
    found = measure(tmp_path, bit_units({9: 1.0}))
    assert found["dnl_carry_lsb"] == pytest.approx(0.998046875, abs=1e-6)
    assert found["dnl_max_lsb"] == pytest.approx(0.998046875, abs=1e-6)
    assert found["inl_max_lsb"] == pytest.approx(511 / 1024, abs=1e-6)
    assert found["lsb_amps"] == pytest.approx(UNIT * 1024 / 1023, rel=1e-6)


def test_light_bit_9_gives_minus_one_at_the_carry(tmp_path):
    # LSB = 1022 / 1023 units, DNL_9 = 0 / LSB - 1, INL peaks at 511 / 1022.
    found = measure(tmp_path, bit_units({9: -1.0}))
    assert found["dnl_carry_lsb"] == pytest.approx(-1.0, abs=1e-6)
    assert found["dnl_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert found["inl_max_lsb"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("errors", [{8: 0.6, 3: -0.2}, {8: -0.2, 3: 0.6}, {9: -0.3, 0: 0.45}, {9: 0.45, 0: -0.3}])
def test_two_bit_errors_match_a_code_sweep(tmp_path, errors):
    units = bit_units(errors)
    dnl_max, inl_max, dnl_carry = sweep_reference(units)
    found = measure(tmp_path, units)
    assert found["dnl_max_lsb"] == pytest.approx(dnl_max, abs=1e-6)
    assert found["inl_max_lsb"] == pytest.approx(inl_max, abs=1e-6)
    assert found["dnl_carry_lsb"] == pytest.approx(dnl_carry, abs=1e-6)


def test_two_bit_errors_pick_the_larger_in_both_orders(tmp_path):
    # LSB = 1023.8 / 1023 units in both, and the worst step is the one into bit 8.
    first = measure(tmp_path, bit_units({8: 1.0, 3: -0.2}))
    second = measure(tmp_path, bit_units({8: -0.2, 3: 1.0}))
    lsb = 1023.8 / 1023
    assert first["dnl_max_lsb"] == pytest.approx(2.2 / lsb - 1, abs=1e-6)
    assert second["dnl_max_lsb"] == pytest.approx(1 + 0.2 / lsb, abs=1e-6)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_line_fails(tmp_path):
    path = tmp_path / "currents.txt"
    write_currents(path, bit_units())
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("i_bit4")))
    fails(call(path), "missing i_bit4")


def test_unparsable_line_fails(tmp_path):
    path = tmp_path / "currents.txt"
    write_currents(path, bit_units())
    path.write_text(path.read_text() + "i_bit10: 2e-3\n")
    fails(call(path), "cannot parse")


def test_unparsable_value_fails(tmp_path):
    path = tmp_path / "currents.txt"
    write_currents(path, bit_units())
    path.write_text(path.read_text().replace("i_bit2 = ", "i_bit2 = 2uA ", 1))
    fails(call(path), "bad value")


def test_nan_value_fails(tmp_path):
    path = tmp_path / "currents.txt"
    write_currents(path, bit_units())
    path.write_text(path.read_text().replace("i_bit7 = ", "i_bit7 = nan #", 1))
    fails(call(path), "bad value")


def test_negative_lsb_fails(tmp_path):
    path = tmp_path / "currents.txt"
    write_currents(path, [-u for u in bit_units()])
    fails(call(path), "must be positive")


def test_zero_lsb_fails(tmp_path):
    path = tmp_path / "currents.txt"
    write_currents(path, [0.0] * 10)
    fails(call(path), "must be positive")


def test_missing_file_fails(tmp_path):
    fails(call(tmp_path / "none.txt"), "cannot read")
