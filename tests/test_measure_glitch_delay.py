# ============================================================================
# test_measure_glitch_delay.py   known-answer tests of measure.glitch_delay
# ============================================================================
import pytest

from measure_helpers import fails, figures, run_measure, write_events, write_record
from test_measure_glitch import AREA_PVS, CARRY_EDGE, EVENTS, LATENCY, PULSE, piecewise, pulse, staircase


def record(path, *pieces):
    t, vd = piecewise(*pieces)
    write_record(path, t, {"vd": vd})
    return path


def call(tmp_path, on, off, events=EVENTS):
    names = tmp_path / "events.txt"
    write_events(names, events)
    return run_measure("glitch_delay", on, off, names)


def carry_pulse(scale):
    return pulse(CARRY_EDGE + LATENCY + 1e-9, scale * PULSE)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("on_scale, off_scale, ratio", [(1, 4, 0.25), (4, 1, 4.0)])
def test_ratio_of_unequal_glitches_in_both_orders(tmp_path, on_scale, off_scale, ratio):
    on  = record(tmp_path / "on.txt", staircase(), carry_pulse(on_scale))
    off = record(tmp_path / "off.txt", staircase(), carry_pulse(off_scale))
    found = figures(call(tmp_path, on, off))
    assert found["on_over_off"] == pytest.approx(ratio, rel=1e-3)
    assert found["glitch_off_pvs"] == pytest.approx(off_scale * AREA_PVS, rel=1e-3)


def test_ratio_is_of_magnitudes(tmp_path):
    on  = record(tmp_path / "on.txt", staircase(), carry_pulse(-1))
    off = record(tmp_path / "off.txt", staircase(), carry_pulse(2))
    found = figures(call(tmp_path, on, off))
    assert found["on_over_off"] == pytest.approx(0.5, rel=1e-3)
    assert found["glitch_on_signed_pvs"] == pytest.approx(-AREA_PVS, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_zero_off_glitch_fails(tmp_path):
    on  = record(tmp_path / "on.txt", staircase(), carry_pulse(1))
    off = record(tmp_path / "off.txt", staircase())
    fails(call(tmp_path, on, off), "zero")


def test_missing_off_record_fails(tmp_path):
    on = record(tmp_path / "on.txt", staircase(), carry_pulse(1))
    fails(call(tmp_path, on, tmp_path / "absent.txt"), "cannot read")
