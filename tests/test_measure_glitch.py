# ============================================================================
# test_measure_glitch.py   known-answer tests of measure.glitch
# ============================================================================
import math

import numpy as np
import pytest

from measure_helpers import fails, figures, run_measure, write_events, write_record

LSB        = 4e-4
PERIOD     = 10e-9
LATENCY    = 6.5e-9
STEP_EDGE  = 20e-9
STEP_END   = 30e-9
CARRY_EDGE = 40e-9
CARRY_END  = 50e-9
STOP       = 52e-9
RAMP       = 20e-12
EDGE       = 1e-12
PULSE      = 4e-3
WIDTH      = 0.5e-9
AREA_PVS   = PULSE * WIDTH / 1e-12

EVENTS = {"step_edge": STEP_EDGE, "step_end": STEP_END, "carry_edge": CARRY_EDGE,
          "carry_end": CARRY_END, "period": PERIOD}


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def level(code, lsb):
    return (code - 511.5) * lsb


def uneven_grid():
    steps = 5e-12 + 40e-12 * np.random.default_rng(7).random(4000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t < STOP]


def staircase(lsb=LSB, carry_shift=0.0, carry_step=1.0):
    """Codes 0, 1023, 511 and 511 + carry_step, each a short ramp centred on edge + latency."""
    changes = [(STEP_EDGE, 1023), (STEP_END, 511), (CARRY_EDGE + carry_shift, 511 + carry_step)]
    points, code = [(0.0, level(0, lsb))], 0
    for edge, new in changes:
        middle = edge + LATENCY
        points += [(middle - RAMP / 2, level(code, lsb)), (middle + RAMP / 2, level(new, lsb))]
        code = new
    return points + [(STOP, level(code, lsb))]


def pulse(start, amplitude, width=WIDTH):
    """Rectangle of area amplitude * width, with 1 ps edges."""
    return [(0.0, 0.0), (start - EDGE / 2, 0.0), (start + EDGE / 2, amplitude),
            (start + width - EDGE / 2, amplitude), (start + width + EDGE / 2, 0.0),
            (STOP, 0.0)]


def piecewise(*pieces):
    breaks = [t for piece in pieces for t, _ in piece]
    t = np.union1d(uneven_grid(), breaks)
    vd = sum(np.interp(t, *zip(*piece)) for piece in pieces)
    return t, vd


def first_order(tau, lsb=LSB):
    """Codes 0, 1023, 511, 512, each moving as 1 - exp(-t / tau) from edge + latency."""
    t = uneven_grid()
    vd = np.full_like(t, level(0, lsb))
    code = 0
    for edge, new in [(STEP_EDGE, 1023), (STEP_END, 511), (CARRY_EDGE, 512)]:
        x = np.clip(t - edge - LATENCY, 0, None) / tau
        vd += (level(new, lsb) - level(code, lsb)) * (1 - np.exp(-x))
        code = new
    return t, vd


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def call(record, names, *options):
    return run_measure("glitch", record, names, *options)


def write_inputs(tmp_path, t, vd, events=EVENTS, column="vd", outputs=False):
    """Outputs alone, when asked, are vd / 2 about a common level, outn inverted."""
    record, names = tmp_path / "glitch.txt", tmp_path / "events.txt"
    columns = {column: vd}
    if outputs:
        columns.update(outp=0.2 + vd / 2, outn=0.2 - vd / 2)
    write_record(record, t, columns)
    write_events(names, events)
    return record, names


def run(tmp_path, t, vd, events=EVENTS, *options, column="vd", outputs=False):
    return call(*write_inputs(tmp_path, t, vd, events, column, outputs), *options)


def measure(tmp_path, *pieces, **options):
    return figures(run(tmp_path, *piecewise(*pieces), **options))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_step_gives_no_glitch(tmp_path):
    found = measure(tmp_path, staircase())
    assert found["latency_ns"] == pytest.approx(6.5, abs=1e-4)
    assert found["glitch_pvs"] == pytest.approx(0, abs=1e-4)
    assert found["lobe_positive_pvs"] == pytest.approx(0, abs=2e-3)
    assert found["lobe_negative_pvs"] == pytest.approx(0, abs=2e-3)
    assert found["carry_step_lsb"] == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_doublet_cancels_with_equal_lobes(tmp_path, sign):
    start = CARRY_EDGE + 2e-9
    found = measure(tmp_path, staircase(), pulse(start, sign * PULSE), pulse(start + WIDTH, -sign * PULSE))
    assert found["glitch_pvs"] == pytest.approx(0, abs=1e-3)
    assert found["lobe_positive_pvs"] == pytest.approx(AREA_PVS, abs=5e-3)
    assert found["lobe_negative_pvs"] == pytest.approx(AREA_PVS, abs=5e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_single_pulse_gives_magnitude_and_sign(tmp_path, sign):
    found = measure(tmp_path, staircase(), pulse(CARRY_EDGE + 2e-9, sign * PULSE))
    assert found["glitch_pvs"] == pytest.approx(AREA_PVS, abs=5e-3)
    assert found["glitch_signed_pvs"] == pytest.approx(sign * AREA_PVS, abs=5e-3)
    lobes = (found["lobe_positive_pvs"], found["lobe_negative_pvs"])
    assert lobes == pytest.approx((AREA_PVS, 0) if sign > 0 else (0, AREA_PVS), abs=5e-3)


@pytest.mark.parametrize("first, second", [(PULSE, -PULSE / 4), (-PULSE / 4, PULSE)])
def test_unequal_lobes_in_both_orders(tmp_path, first, second):
    start = CARRY_EDGE + 2e-9
    found = measure(tmp_path, staircase(), pulse(start, first), pulse(start + WIDTH, second))
    assert found["glitch_signed_pvs"] == pytest.approx(0.75 * AREA_PVS, abs=5e-3)
    assert found["lobe_positive_pvs"] == pytest.approx(AREA_PVS, abs=5e-3)
    assert found["lobe_negative_pvs"] == pytest.approx(0.25 * AREA_PVS, abs=5e-3)


def test_pulse_across_the_ideal_switch(tmp_path):
    start = CARRY_EDGE + LATENCY - WIDTH / 2
    found = measure(tmp_path, staircase(), pulse(start, -PULSE))
    assert found["glitch_signed_pvs"] == pytest.approx(-AREA_PVS, abs=5e-3)
    assert found["lobe_negative_pvs"] == pytest.approx(AREA_PVS, abs=5e-3)


def test_twice_the_pulse_gives_twice_the_area(tmp_path):
    single = measure(tmp_path, staircase(), pulse(CARRY_EDGE + 2e-9, PULSE))
    double = measure(tmp_path, staircase(), pulse(CARRY_EDGE + 2e-9, 2 * PULSE))
    assert double["glitch_pvs"] == pytest.approx(2 * single["glitch_pvs"], rel=5e-3)
    assert double["glitch_pvs"] == pytest.approx(2 * AREA_PVS, abs=5e-3)


@pytest.mark.parametrize("shift, signed", [(1e-9, -LSB * 1e-9 / 1e-12), (-1e-9, LSB * 1e-9 / 1e-12)])
def test_latency_error_of_one_ns_moves_area_by_step_times_ns(tmp_path, shift, signed):
    found = measure(tmp_path, staircase(carry_shift=shift))
    assert found["glitch_signed_pvs"] == pytest.approx(signed, abs=2e-3)
    assert found["glitch_pvs"] == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("lsb", [LSB, -LSB])
def test_rising_and_falling_steps_give_latency(tmp_path, lsb):
    found = measure(tmp_path, staircase(lsb=lsb), pulse(CARRY_EDGE + 2e-9, PULSE))
    assert found["latency_ns"] == pytest.approx(6.5, abs=1e-4)
    assert found["glitch_signed_pvs"] == pytest.approx(AREA_PVS, abs=5e-3)
    assert found["carry_step_lsb"] == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("lsb", [LSB, -LSB])
def test_first_order_step_and_carry(tmp_path, lsb):
    # Keep tau short, because the 1023 to 511 move starts only 3.5 ns before the carry window.
    tau = 0.15e-9
    found = figures(run(tmp_path, *first_order(tau, lsb)))
    assert found["latency_ns"] == pytest.approx((LATENCY + tau * math.log(2)) / 1e-9, abs=1e-3)
    # The carry is tau * (ln 2 - 1/2) above its ideal step, then tau / 2 below, each times the step.
    step = lsb / 1e-12
    assert found["glitch_signed_pvs"] == pytest.approx(step * tau * (math.log(2) - 1), rel=2e-2)
    lobes = sorted([found["lobe_positive_pvs"], found["lobe_negative_pvs"]])
    assert lobes == pytest.approx(sorted([abs(step) * tau * (math.log(2) - 0.5), abs(step) * tau / 2]), rel=2e-2)


# ----------------------------------------------------------------------------
# Carry steps of a die with mismatch
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lsb", [LSB, -LSB])
@pytest.mark.parametrize("carry_step", [0.1, 1.9])
def test_carry_step_within_two_lsb_is_taken(tmp_path, carry_step, lsb):
    found = measure(tmp_path, staircase(lsb=lsb, carry_step=carry_step), pulse(CARRY_EDGE + 2e-9, PULSE))
    assert found["carry_step_lsb"] == pytest.approx(carry_step, abs=1e-6)
    assert found["glitch_signed_pvs"] == pytest.approx(AREA_PVS, abs=5e-3)


@pytest.mark.parametrize("lsb", [LSB / 4, -LSB / 4])
@pytest.mark.parametrize("carry_step", [0.1, 1.9])
def test_carry_step_against_the_lsb_of_the_full_scale_step(tmp_path, carry_step, lsb):
    found = figures(run(tmp_path, *piecewise(staircase(lsb=lsb, carry_step=carry_step)), EVENTS,
                        "--lsb-from-step"))
    assert found["carry_step_lsb"] == pytest.approx(carry_step, abs=1e-6)


@pytest.mark.parametrize("carry_step", [-0.5, 0.0, 2.1])
def test_carry_step_of_wrong_sign_or_too_large_fails(tmp_path, carry_step):
    fails(run(tmp_path, *piecewise(staircase(carry_step=carry_step))), "missed the carry")


# ----------------------------------------------------------------------------
# Each output alone
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(PULSE, -PULSE / 4), (-PULSE / 4, PULSE)])
def test_each_output_alone_carries_half_and_its_sign(tmp_path, first, second):
    start = CARRY_EDGE + 2e-9
    t, vd = piecewise(staircase(), pulse(start, first), pulse(start + WIDTH, second))
    found = figures(run(tmp_path, t, vd, EVENTS, "--also", "outp", "--also", "outn", outputs=True))
    assert found["glitch_signed_pvs"] == pytest.approx(0.75 * AREA_PVS, abs=5e-3)
    assert found["outp_glitch_signed_pvs"] == pytest.approx(0.375 * AREA_PVS, abs=5e-3)
    assert found["outn_glitch_signed_pvs"] == pytest.approx(-0.375 * AREA_PVS, abs=5e-3)
    assert found["outp_lobe_positive_pvs"] == pytest.approx(0.5 * AREA_PVS, abs=5e-3)
    assert found["outp_lobe_negative_pvs"] == pytest.approx(0.125 * AREA_PVS, abs=5e-3)
    assert found["outn_lobe_positive_pvs"] == pytest.approx(0.125 * AREA_PVS, abs=5e-3)
    assert found["outn_lobe_negative_pvs"] == pytest.approx(0.5 * AREA_PVS, abs=5e-3)
    assert found["outp_carry_step_lsb"] == pytest.approx(1, abs=1e-6)
    assert found["outn_carry_step_lsb"] == pytest.approx(1, abs=1e-6)


def test_each_output_alone_with_the_lsb_from_the_step(tmp_path):
    t, vd = piecewise(staircase(lsb=LSB / 4), pulse(CARRY_EDGE + 2e-9, PULSE))
    found = figures(run(tmp_path, t, vd, EVENTS, "--lsb-from-step", "--also", "outn", outputs=True))
    assert found["outn_carry_step_lsb"] == pytest.approx(1, abs=1e-6)
    assert found["outn_glitch_signed_pvs"] == pytest.approx(-AREA_PVS / 2, abs=5e-3)


def test_missing_output_column_fails(tmp_path):
    fails(run(tmp_path, *piecewise(staircase()), EVENTS, "--also", "outp"), "no column 'outp'")


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_garbled_header_fails(tmp_path):
    record, names = write_inputs(tmp_path, *piecewise(staircase()))
    record.write_text(record.read_text().replace("time vd", "tiem vd", 1))
    fails(call(record, names), "header")


def test_header_without_names_fails(tmp_path):
    record, names = write_inputs(tmp_path, *piecewise(staircase()))
    record.write_text(record.read_text().split("\n", 1)[1])
    fails(call(record, names), "header")


def test_row_longer_than_header_fails(tmp_path):
    record, names = write_inputs(tmp_path, *piecewise(staircase()))
    record.write_text(record.read_text().replace("time vd", "time", 1))
    fails(call(record, names), "fields under a header")


def test_missing_column_fails(tmp_path):
    fails(run(tmp_path, *piecewise(staircase()), column="v(outp)"), "no column 'vd'")


def test_missing_event_fails(tmp_path):
    events = {name: value for name, value in EVENTS.items() if name != "carry_end"}
    fails(run(tmp_path, *piecewise(staircase()), events), "missing carry_end")


def test_event_outside_record_fails(tmp_path):
    fails(run(tmp_path, *piecewise(staircase()), {**EVENTS, "carry_end": STOP + 5e-9}), "outside the record")


def test_nan_in_record_fails(tmp_path):
    t, vd = piecewise(staircase())
    vd[100] = np.nan
    fails(run(tmp_path, t, vd), "NaN")


def test_unparsable_event_line_fails(tmp_path):
    record, names = write_inputs(tmp_path, *piecewise(staircase()))
    names.write_text(names.read_text() + "carry_edge 4e-08\n")
    fails(call(record, names), "cannot parse")


def test_unparsable_record_row_fails(tmp_path):
    record, names = write_inputs(tmp_path, *piecewise(staircase()))
    lines = record.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    record.write_text("\n".join(lines))
    fails(call(record, names), "unparsable row")


def test_short_record_fails(tmp_path):
    fails(run(tmp_path, np.array([0.0]), np.array([0.0])), "too short")


@pytest.mark.parametrize("lsb", [LSB / 4, -LSB / 4])
def test_low_range_lsb_from_the_full_scale_step(tmp_path, lsb):
    found = figures(run(tmp_path, *piecewise(staircase(lsb=lsb)), EVENTS, "--lsb-from-step"))
    assert found["carry_step_lsb"] == pytest.approx(1, abs=1e-6)


def test_high_range_against_the_low_range_lsb_fails(tmp_path):
    fails(run(tmp_path, *piecewise(staircase()), EVENTS, "--lsb-volts", "1e-4"), "missed the carry")


def test_window_that_misses_the_carry_fails(tmp_path):
    fails(run(tmp_path, *piecewise(staircase(carry_shift=4e-9))), "missed the carry")


def test_missing_record_file_fails(tmp_path):
    record, names = write_inputs(tmp_path, *piecewise(staircase()))
    record.unlink()
    fails(call(record, names), "cannot read")
