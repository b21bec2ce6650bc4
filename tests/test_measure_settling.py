# ============================================================================
# test_measure_settling.py   known-answer tests of measure.settling
# ============================================================================
import math

import numpy as np
import pytest

from measure_helpers import fails, figures, run_measure, write_events, write_record

LSB       = 4e-4
LATENCY   = 6.5e-9
UP_EDGE   = 10e-9
UP_END    = 40e-9
DOWN_EDGE = 40e-9
DOWN_END  = 70e-9
STOP      = 72e-9
KICK_LEAD = 0.5e-9
LOW       = -511.5 * LSB
HIGH      = 511.5 * LSB

EVENTS = {"up_edge": UP_EDGE, "up_end": UP_END, "down_edge": DOWN_EDGE, "down_end": DOWN_END}


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def uneven_grid(*breaks):
    steps = 2e-12 + 8e-12 * np.random.default_rng(11).random(20000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.union1d(t[t < STOP], breaks)


def first_order(tau_up, tau_down, low=LOW, high=HIGH):
    """Up step then down step, each 1 - exp(-t / tau) from edge + latency."""
    t = uneven_grid(UP_EDGE + LATENCY, DOWN_EDGE + LATENCY,
                    UP_EDGE + LATENCY - KICK_LEAD, DOWN_EDGE + LATENCY - KICK_LEAD)
    rise = np.clip(t - UP_EDGE - LATENCY, 0, None) / tau_up
    fall = np.clip(t - DOWN_EDGE - LATENCY, 0, None) / tau_down
    vd = low + (high - low) * (1 - np.exp(-rise)) - (high - low) * (1 - np.exp(-fall))
    return t, vd


def band_settling(tau):
    """tau * ln(2 * 1023) to 0.5 LSB, less the tau * 1/2046 taken to leave the start band."""
    return tau * (math.log(2046) + math.log(1 - 1 / 2046))


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def write_inputs(tmp_path, t, vd, events=EVENTS, column="vd"):
    record, names = tmp_path / "settling.txt", tmp_path / "events.txt"
    write_record(record, t, {column: vd}, digits=10)
    write_events(names, events)
    return record, names


def call(record, names, *options):
    return run_measure("settling", record, names, *options)


def run(tmp_path, t, vd, events=EVENTS, *options, column="vd"):
    return call(*write_inputs(tmp_path, t, vd, events, column), *options)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_first_order_step_settles_in_tau_ln_2046(tmp_path):
    tau = 0.5e-9
    found = figures(run(tmp_path, *first_order(tau, tau)))
    assert found["settling_up_ns"] == pytest.approx(band_settling(tau) / 1e-9, rel=1e-3)
    assert found["settling_down_ns"] == pytest.approx(band_settling(tau) / 1e-9, rel=1e-3)
    assert found["settling_ns"] == pytest.approx(3.812, abs=2e-3)


@pytest.mark.parametrize("tau_up, tau_down", [(0.8e-9, 0.3e-9), (0.3e-9, 0.8e-9)])
def test_worse_step_is_picked_in_both_orders(tmp_path, tau_up, tau_down):
    found = figures(run(tmp_path, *first_order(tau_up, tau_down)))
    assert found["settling_up_ns"] == pytest.approx(band_settling(tau_up) / 1e-9, rel=1e-3)
    assert found["settling_down_ns"] == pytest.approx(band_settling(tau_down) / 1e-9, rel=1e-3)
    assert found["settling_ns"] == pytest.approx(band_settling(0.8e-9) / 1e-9, rel=1e-3)


def test_swapped_outputs_settle_the_same(tmp_path):
    tau = 0.5e-9
    found = figures(run(tmp_path, *first_order(tau, tau, low=HIGH, high=LOW)))
    assert found["settling_ns"] == pytest.approx(band_settling(tau) / 1e-9, rel=1e-3)


def test_wider_band_settles_sooner(tmp_path):
    tau = 0.5e-9
    found = figures(run(tmp_path, *first_order(tau, tau), EVENTS, "--band-lsb", "1"))
    expected = tau * (math.log(1023) + math.log(1 - 1 / 1023))
    assert found["settling_ns"] == pytest.approx(expected / 1e-9, rel=1e-3)


@pytest.mark.parametrize("step", ["up", "down"])
def test_late_ring_leaves_the_band_late(tmp_path, step):
    # One cycle of 2 LSB from 8 ns to 9 ns after the move last exceeds 0.5 LSB where sin = -1/4.
    tau = 0.2e-9
    t, vd = first_order(tau, tau)
    start = (UP_EDGE if step == "up" else DOWN_EDGE) + LATENCY + 8e-9
    phase = np.clip((t - start) / 1e-9, 0, 1)
    vd = vd + 2 * LSB * np.sin(2 * np.pi * phase)
    found = figures(run(tmp_path, t, vd))
    late = (8 + 1 - math.asin(0.25) / (2 * math.pi)) - tau * -math.log(1 - 1 / 2046) / 1e-9
    assert found[f"settling_{step}_ns"] == pytest.approx(late, abs=5e-3)
    assert found["settling_ns"] == pytest.approx(late, abs=5e-3)


def with_kick(t, vd, edge, size_lsb, direction):
    """A triangle of size_lsb against direction, peaking KICK_LEAD before the move."""
    peak = edge + LATENCY - KICK_LEAD
    shape = np.clip(1 - np.abs(t - peak) / 0.5e-9, 0, None)
    return vd - direction * size_lsb * LSB * shape


def test_kick_against_the_step_is_measured_in_lsb(tmp_path):
    t, vd = first_order(0.3e-9, 0.3e-9)
    vd = with_kick(t, vd, UP_EDGE, 330, +1)
    found = figures(run(tmp_path, t, vd))
    assert found["kick_up_lsb"] == pytest.approx(330, rel=2e-3)
    assert found["kick_down_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["kick_lsb"] == pytest.approx(330, rel=2e-3)


@pytest.mark.parametrize("up, down", [(120, 40), (40, 120)])
def test_larger_kick_is_picked_in_both_orders(tmp_path, up, down):
    t, vd = first_order(0.3e-9, 0.3e-9)
    vd = with_kick(t, with_kick(t, vd, UP_EDGE, up, +1), DOWN_EDGE, down, -1)
    found = figures(run(tmp_path, t, vd))
    assert found["kick_up_lsb"] == pytest.approx(up, rel=2e-3)
    assert found["kick_down_lsb"] == pytest.approx(down, rel=2e-3)
    assert found["kick_lsb"] == pytest.approx(max(up, down), rel=2e-3)


def test_overshoot_with_the_step_is_no_kick(tmp_path):
    t, vd = first_order(0.3e-9, 0.3e-9)
    vd = with_kick(t, vd, UP_EDGE, 50, -1)
    assert figures(run(tmp_path, t, vd))["kick_up_lsb"] == pytest.approx(0, abs=1e-6)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_step_that_never_settles_fails(tmp_path):
    fails(run(tmp_path, *first_order(5e-9, 0.3e-9)), "up step")


def test_step_settling_only_in_final_window_fails(tmp_path):
    t, vd = first_order(0.3e-9, 0.3e-9)
    vd = vd + np.where((t > DOWN_END - 0.8e-9) & (t < DOWN_END - 0.6e-9), 2 * LSB, 0)
    fails(run(tmp_path, t, vd), "not settled before the last 1 ns")


def test_missing_event_fails(tmp_path):
    events = {name: value for name, value in EVENTS.items() if name != "down_end"}
    fails(run(tmp_path, *first_order(0.3e-9, 0.3e-9), events), "missing down_end")


def test_garbled_event_line_fails(tmp_path):
    record, names = write_inputs(tmp_path, *first_order(0.3e-9, 0.3e-9))
    names.write_text(names.read_text().replace("up_end = ", "up_end = 4e-08 s", 1))
    fails(call(record, names), "bad value")


def test_event_outside_record_fails(tmp_path):
    fails(run(tmp_path, *first_order(0.3e-9, 0.3e-9), {**EVENTS, "down_end": STOP + 1e-9}), "outside the record")


def test_missing_column_fails(tmp_path):
    fails(run(tmp_path, *first_order(0.3e-9, 0.3e-9), column="v(outp)"), "no column 'vd'")


def test_garbled_header_fails(tmp_path):
    record, names = write_inputs(tmp_path, *first_order(0.3e-9, 0.3e-9))
    record.write_text(record.read_text().replace("time vd", "time vd vd", 1))
    fails(call(record, names), "header")


def test_nan_in_record_fails(tmp_path):
    t, vd = first_order(0.3e-9, 0.3e-9)
    vd[-5] = np.nan
    fails(run(tmp_path, t, vd), "NaN")


def test_missing_events_file_fails(tmp_path):
    record, names = write_inputs(tmp_path, *first_order(0.3e-9, 0.3e-9))
    names.unlink()
    fails(call(record, names), "cannot read")
