# ============================================================================
# test_measure_glitch_delay.py   known-answer tests of measure.glitch_delay
# ============================================================================
import numpy as np
import pytest

from measure_helpers import fails, figures, run_measure, write_events, write_record
from test_measure_glitch import AREA_PVS, EDGE, LATENCY, LSB, PERIOD, PULSE, RAMP, WIDTH, level

STEP_EDGE  = 20e-9
STEP_END   = 30e-9
CARRY_EDGE = 40e-9
CARRY_END  = 50e-9
OFF_EDGE   = 60e-9
OFF_END    = 70e-9
STOP       = 72e-9

EVENTS = {"step_edge": STEP_EDGE, "step_end": STEP_END, "carry_edge": CARRY_EDGE,
          "carry_end": CARRY_END, "off_edge": OFF_EDGE, "off_end": OFF_END,
          "period": PERIOD}


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def staircase():
    """Codes 0, 1023, 511, 512, 511 and 512, each a short ramp at edge + latency."""
    changes = [(STEP_EDGE, 1023), (STEP_END, 511), (CARRY_EDGE, 512),
               (CARRY_END, 511), (OFF_EDGE, 512)]
    points, code = [(0.0, level(0, LSB))], 0
    for edge, new in changes:
        middle = edge + LATENCY
        points += [(middle - RAMP / 2, level(code, LSB)), (middle + RAMP / 2, level(new, LSB))]
        code = new
    return points + [(STOP, level(code, LSB))]


def pulse(start, amplitude):
    return [(0.0, 0.0), (start - EDGE / 2, 0.0), (start + EDGE / 2, amplitude),
            (start + WIDTH - EDGE / 2, amplitude), (start + WIDTH + EDGE / 2, 0.0),
            (STOP, 0.0)]


def carry_pulse(edge, scale):
    return pulse(edge + LATENCY + 1e-9, scale * PULSE)


def record(path, on_scale, off_scale):
    pieces = [staircase(), carry_pulse(CARRY_EDGE, on_scale), carry_pulse(OFF_EDGE, off_scale)]
    breaks = [t for piece in pieces for t, _ in piece]
    steps = 5e-12 + 40e-12 * np.random.default_rng(11).random(6000)
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.union1d(grid[grid < STOP], breaks)
    vd = sum(np.interp(t, *zip(*piece)) for piece in pieces)
    write_record(path, t, {"vd": vd})
    return path


def call(tmp_path, path, events=EVENTS):
    names = tmp_path / "events.txt"
    write_events(names, events)
    return run_measure("glitch_delay", path, names)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("on_scale, off_scale, ratio", [(1, 4, 0.25), (4, 1, 4.0)])
def test_ratio_of_unequal_glitches_in_both_orders(tmp_path, on_scale, off_scale, ratio):
    found = figures(call(tmp_path, record(tmp_path / "r.txt", on_scale, off_scale)))
    assert found["on_over_off"] == pytest.approx(ratio, rel=1e-3)
    assert found["glitch_on_pvs"] == pytest.approx(on_scale * AREA_PVS, rel=1e-3)
    assert found["glitch_off_pvs"] == pytest.approx(off_scale * AREA_PVS, rel=1e-3)


def test_ratio_is_of_magnitudes(tmp_path):
    found = figures(call(tmp_path, record(tmp_path / "r.txt", -1, 2)))
    assert found["on_over_off"] == pytest.approx(0.5, rel=1e-3)
    assert found["glitch_on_signed_pvs"] == pytest.approx(-AREA_PVS, rel=1e-3)
    assert found["glitch_off_signed_pvs"] == pytest.approx(2 * AREA_PVS, rel=1e-3)


def test_lobes_of_each_carry(tmp_path):
    found = figures(call(tmp_path, record(tmp_path / "r.txt", -1, 3)))
    assert found["lobe_on_negative_pvs"] == pytest.approx(AREA_PVS, rel=1e-3)
    assert found["lobe_on_positive_pvs"] == pytest.approx(0, abs=0.01)
    assert found["lobe_off_positive_pvs"] == pytest.approx(3 * AREA_PVS, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_zero_off_glitch_fails(tmp_path):
    fails(call(tmp_path, record(tmp_path / "r.txt", 1, 0)), "zero")


def test_missing_record_fails(tmp_path):
    fails(call(tmp_path, tmp_path / "absent.txt"), "cannot read")


def test_missing_off_window_fails(tmp_path):
    events = {name: value for name, value in EVENTS.items() if name != "off_end"}
    fails(call(tmp_path, record(tmp_path / "r.txt", 1, 1), events), "off_end")


def test_off_window_inside_the_on_window_fails(tmp_path):
    events = dict(EVENTS, off_edge=CARRY_EDGE + 5e-9, off_end=CARRY_EDGE + 15e-9)
    fails(call(tmp_path, record(tmp_path / "r.txt", 1, 1), events), "inside")
