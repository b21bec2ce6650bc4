# ============================================================================
# test_model_spectrum.py   known-answer tests of the model's SFDR
# ============================================================================
import numpy as np
import pytest

from model import ratiosteer_model as model

CYCLES  = 101
SAMPLES = 1024
LSB     = 2e-6
MIDDLE  = model.FULL_SCALE / 2


def figures(dac, oversample=16):
    return model.sine_figures(dac, CYCLES, SAMPLES, oversample)


def held_spectrum(codes):
    """DFT of the codes, weighted by the droop of a held output."""
    bins = np.arange(SAMPLES // 2 + 1)
    return np.abs(np.fft.rfft(codes))[: SAMPLES // 2 + 1] * np.abs(np.sinc(bins / SAMPLES))


# ----------------------------------------------------------------------------
# Ideal converter
# ----------------------------------------------------------------------------

def test_ideal_sfdr_is_that_of_the_held_codes():
    expected = model.sfdr_db(held_spectrum(model.sine_codes(CYCLES, SAMPLES)), CYCLES)
    found = figures(model.ideal_dac())[0]
    assert 70 < expected < 85
    assert found["sfdr_db"] == pytest.approx(expected, abs=0.05)
    assert found["sfdr_single_db"] == pytest.approx(expected, abs=0.05)


def test_signal_level_of_a_full_scale_sine():
    found = figures(model.ideal_dac())[0]
    peak = 2 * MIDDLE * LSB * 100 * np.sinc(CYCLES / SAMPLES)
    assert found["signal_vrms"] == pytest.approx(peak / np.sqrt(2), rel=2e-3)


# ----------------------------------------------------------------------------
# Weight error
# ----------------------------------------------------------------------------
# Bit 9 of a sine about mid-scale is a square wave, whose third harmonic has
# 2 / (3 pi) of its height.

def third_harmonic_db(error_lsb):
    dac = model.ideal_dac()
    dac.currents[9] += error_lsb * LSB
    magnitude = figures(dac)[1]
    return 20 * np.log10(magnitude[3 * CYCLES] / magnitude[CYCLES])


@pytest.mark.parametrize("error_lsb", [4.0, -8.0])
def test_msb_weight_error_gives_its_third_harmonic(error_lsb):
    droop = np.sinc(3 * CYCLES / SAMPLES) / np.sinc(CYCLES / SAMPLES)
    expected = 20 * np.log10(2 * abs(error_lsb) / (3 * np.pi) / MIDDLE * droop)
    assert third_harmonic_db(error_lsb) == pytest.approx(expected, abs=0.3)


def test_twice_the_weight_error_is_six_db_more():
    assert third_harmonic_db(8.0) - third_harmonic_db(4.0) == pytest.approx(6.02, abs=0.3)


def test_small_weight_error_fails_the_limit_only_when_large():
    dac = model.ideal_dac()
    dac.currents[7] -= 4 * LSB
    assert figures(dac)[0]["sfdr_db"] < 52
    dac = model.ideal_dac()
    dac.currents[7] -= 0.5 * LSB
    assert figures(dac)[0]["sfdr_db"] > 60


# ----------------------------------------------------------------------------
# Output conductance
# ----------------------------------------------------------------------------
# v = R i / (1 + R g n) with n = M (1 + sin) gives a second harmonic of
# R g M / 2 on one output, which the differential output cancels.

def test_unit_conductance_gives_the_single_ended_second_harmonic():
    g_unit = 2e-8
    dac = model.ideal_dac(g_unit=g_unit)
    codes = model.sine_codes(CYCLES, SAMPLES)
    _, v_p, v_n = model.outputs(dac, codes, 16)
    single = model.spectrum(v_p, SAMPLES)
    droop = np.sinc(2 * CYCLES / SAMPLES) / np.sinc(CYCLES / SAMPLES)
    expected = 20 * np.log10(100 * g_unit * MIDDLE / 2 * droop)
    assert 20 * np.log10(single[2 * CYCLES] / single[CYCLES]) == pytest.approx(expected, abs=0.3)
    found = figures(dac)[0]
    assert found["sfdr_single_db"] == pytest.approx(-expected, abs=0.3)
    assert found["sfdr_db"] > found["sfdr_single_db"] + 10


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_snr_estimate_from_the_noise():
    found = figures(model.ideal_dac(noise_vrms=1e-5))[0]
    assert found["snr_estimate_db"] == pytest.approx(20 * np.log10(found["signal_vrms"] / 1e-5))


def test_parameters_of_the_wrong_length_are_refused():
    with pytest.raises(ValueError):
        model.Moves(np.zeros(9), np.ones(10))
    with pytest.raises(ValueError):
        model.Moves(np.zeros(10), np.zeros(10))
