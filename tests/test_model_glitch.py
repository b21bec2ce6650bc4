# ============================================================================
# test_model_glitch.py   known-answer tests of the model's carry glitch
# ============================================================================
import dataclasses

import numpy as np
import pytest

from measure.glitch import glitch
from model import ratiosteer_model as model

LSB        = 2e-6
DIFFERENCE = 2 * LSB * 100
PERIOD     = 10e-9
EVENTS     = {"step_edge": 20e-9, "step_end": 40e-9, "carry_edge": 50e-9,
              "carry_end": 70e-9, "period": PERIOD}
CHANGES    = [(20e-9, 1023), (40e-9, 511), (50e-9, 512)]
STOP       = 90e-9


def carry_area_pvs(dac):
    t, v_p, v_n = model.code_steps(dac, CHANGES, STOP, step=2e-12)
    return glitch(t, v_p - v_n, EVENTS, None)["glitch_signed_pvs"]


def with_delays(rise, fall, bit=None, shift=0.0):
    rise_delay = np.full(model.BITS, rise)
    if bit is not None:
        rise_delay[bit] += shift
    width = np.full(model.BITS, 10e-12)
    return model.Dac(LSB * model.WEIGHTS.astype(float), model.Moves(rise_delay, width),
                     model.Moves(np.full(model.BITS, fall), width))


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_equal_delays_give_no_glitch():
    assert abs(carry_area_pvs(with_delays(1.5e-9, 1.5e-9))) < 0.01


def test_late_msb_takes_511_lsb_for_its_delay():
    # Bits 0 to 8 fall, and the output stays at code 0 until bit 9 rises.
    shift = 20e-12
    expected = -511 * DIFFERENCE * shift / 1e-12
    assert carry_area_pvs(with_delays(1.5e-9, 1.5e-9, bit=9, shift=shift)) == pytest.approx(expected, rel=0.03)


def test_late_falls_give_a_positive_glitch_and_swapped_edges_a_negative_one():
    expected = 511 * DIFFERENCE * 0.2e-9 / 1e-12
    assert carry_area_pvs(with_delays(1.0e-9, 1.2e-9)) == pytest.approx(expected, rel=0.03)
    assert carry_area_pvs(with_delays(1.2e-9, 1.0e-9)) == pytest.approx(-expected, rel=0.03)


def test_buffers_delay_the_small_bits_only_at_the_carry():
    dac = with_delays(1.5e-9, 1.5e-9)
    slow = dac.fall.delay.copy()
    slow[:model.SMALL_BITS] += 50e-12
    delayed = dataclasses.replace(dac, fall_delay=model.Moves(slow, dac.fall.width))
    expected = 63 * DIFFERENCE * 50e-12 / 1e-12
    assert carry_area_pvs(delayed) == pytest.approx(expected, rel=0.03)
    codes = np.array([63, 0, 64, 126, 64])
    assert list(model.delayed_moves(codes)) == [False, True, False, False, False]


# ----------------------------------------------------------------------------
# Feedthrough
# ----------------------------------------------------------------------------

def test_feedthrough_charge_adds_its_area_on_each_output():
    charge = 1e-15
    dac = with_delays(1.5e-9, 1.5e-9)
    dac.fall.charge_p[:] = 0
    dac.fall.charge_p[9] = charge
    dac.rise.charge_p[9] = charge
    t, v_p, _ = model.code_steps(dac, CHANGES, STOP, step=2e-12)
    single = glitch(t, v_p, EVENTS, None)["glitch_signed_pvs"]
    assert single == pytest.approx(charge * 100 / 1e-12, rel=0.03)
