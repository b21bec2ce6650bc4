# ============================================================================
# test_measure_levels.py   known-answer tests of measure.levels
# ============================================================================
import numpy as np
import pytest

from measure_helpers import fails, figures, run_measure, write_record

LSB        = 4e-4
PERIOD     = 10e-9
LATENCY    = 6.5e-9
FIRST_EDGE = 10e-9
TAU        = 0.3e-9
CODES      = [0, 1023, 511, 512, 0]


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def staircase(codes=CODES, lsb=LSB, offsets=None, latency=LATENCY):
    """Each code from its edge + latency, settling as 1 - exp(-t / tau)."""
    offsets = offsets or {}
    stop = FIRST_EDGE + len(codes) * PERIOD + latency + 2e-9
    moves = FIRST_EDGE + np.arange(len(codes)) * PERIOD + latency
    steps = 2e-12 + 18e-12 * np.random.default_rng(5).random(10000)
    t = np.union1d(np.cumsum(steps), moves)
    t = np.concatenate(([0.0], t[t < stop]))
    targets = [(code - 511.5) * lsb + offsets.get(i, 0.0) * lsb for i, code in enumerate(codes)]
    vd = np.full_like(t, targets[0])
    for move, before, after in zip(moves[1:], targets, targets[1:]):
        vd += (after - before) * (1 - np.exp(-np.clip(t - move, 0, None) / TAU))
    return t, vd


def with_kicks(t, vd, codes=CODES, lead=1.5e-9, size=300 * LSB):
    """A kick against each move, starting lead before its 50% point, as switch feedthrough makes."""
    moves = FIRST_EDGE + np.arange(len(codes)) * PERIOD + LATENCY
    for move, before, after in zip(moves[1:], codes, codes[1:]):
        sign = -np.sign(after - before)
        x = t - (move - lead)
        vd = vd + sign * size * np.where((x > 0) & (x < lead), np.sin(np.pi * x / lead), 0.0)
    return t, vd


def events(codes=CODES, latency=LATENCY):
    lines = [f"codes = {','.join(map(str, codes))}", f"first_edge = {FIRST_EDGE:.9g}", f"period = {PERIOD:.9g}"]
    if latency is not None:
        lines.append(f"latency = {latency:.9g}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def write_inputs(tmp_path, t, vd, text):
    record, names = tmp_path / "levels.txt", tmp_path / "events.txt"
    write_record(record, t, {"vd": vd}, digits=10)
    names.write_text(text)
    return record, names


def call(record, names, *options):
    return run_measure("levels", record, names, *options)


def run(tmp_path, t, vd, text=None):
    return call(*write_inputs(tmp_path, t, vd, text or events()))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_staircase_gives_zero(tmp_path):
    found = figures(run(tmp_path, *staircase()))
    assert found["max_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert found["lsb_volts"] == pytest.approx(LSB, rel=1e-5)
    assert found["levels_checked"] == 5


def test_kick_before_each_move_stays_out_of_the_levels(tmp_path):
    # The latency is measured here, so the 50% point sits after the kick.
    found = figures(run(tmp_path, *with_kicks(*staircase()), events(latency=None)))
    assert found["max_error_lsb"] == pytest.approx(0, abs=1e-2)


@pytest.mark.parametrize("offset", [0.7, -0.7])
def test_one_code_off_gives_its_error(tmp_path, offset):
    found = figures(run(tmp_path, *staircase(offsets={2: offset})))
    assert found["max_error_lsb"] == pytest.approx(0.7, abs=2e-3)


@pytest.mark.parametrize("offsets", [{2: 0.7, 3: -0.3}, {2: -0.3, 3: 0.7}])
def test_two_codes_off_give_the_larger_in_both_orders(tmp_path, offsets):
    found = figures(run(tmp_path, *staircase(offsets=offsets)))
    assert found["max_error_lsb"] == pytest.approx(0.7, abs=2e-3)


def test_swapped_outputs_keep_magnitudes_and_flip_lsb(tmp_path):
    found = figures(run(tmp_path, *staircase(lsb=-LSB, offsets={3: 0.7})))
    assert found["max_error_lsb"] == pytest.approx(0.7, abs=2e-3)
    assert found["lsb_volts"] == pytest.approx(-LSB, rel=1e-5)


def test_repeated_code_error_is_against_the_mean_end_point(tmp_path):
    # Code 0 at 0 and at 0.6 LSB puts the line's start at 0.3, so both read 0.3 away.
    found = figures(run(tmp_path, *staircase(offsets={4: 0.6})))
    assert found["max_error_lsb"] == pytest.approx(0.3, abs=2e-3)


def test_staircase_without_latency_gives_zero(tmp_path):
    found = figures(run(tmp_path, *staircase(), events(latency=None)))
    assert found["max_error_lsb"] == pytest.approx(0, abs=1e-2)


@pytest.mark.parametrize("latency", [3.0e-9, 9.5e-9, 12.0e-9])
def test_latency_near_a_period_is_found(tmp_path, latency):
    t, vd = staircase(latency=latency)
    found = figures(run(tmp_path, t, vd, events(latency=None)))
    assert found["max_error_lsb"] == pytest.approx(0, abs=1e-2)


def test_one_code_off_at_a_long_latency_gives_its_error(tmp_path):
    t, vd = staircase(offsets={3: 0.3}, latency=9.5e-9)
    found = figures(run(tmp_path, t, vd, events(latency=None)))
    assert found["max_error_lsb"] == pytest.approx(0.3, abs=2e-2)


def test_flat_record_without_latency_fails(tmp_path):
    t, vd = staircase()
    fails(run(tmp_path, t, np.zeros_like(vd), events(latency=None)), "does not move")


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("codes, missing", [([1, 1023, 511, 512, 1], "include 0"), ([0, 1022, 511, 512, 0], "include 1023")])
def test_missing_end_point_fails(tmp_path, codes, missing):
    fails(run(tmp_path, *staircase(codes), events(codes)), missing)


def test_garbled_events_file_fails(tmp_path):
    fails(run(tmp_path, *staircase(), events().replace("period = ", "period := ")), "cannot parse")


def test_garbled_code_list_fails(tmp_path):
    fails(run(tmp_path, *staircase(), events().replace("511,512", "511;512")), "bad value")


def test_code_out_of_range_fails(tmp_path):
    fails(run(tmp_path, *staircase(), events([0, 1023, 511, 1024, 0])), "integers from 0 to 1023")


def test_missing_event_fails(tmp_path):
    text = "".join(line for line in events().splitlines(True) if not line.startswith("first_edge"))
    fails(run(tmp_path, *staircase(), text), "missing first_edge")


def test_last_window_outside_record_fails(tmp_path):
    fails(run(tmp_path, *staircase(), events(CODES + [511])), "outside the record")


def test_no_latency_and_no_full_scale_step_fails(tmp_path):
    codes = [0, 511, 1023, 512, 0]
    fails(run(tmp_path, *staircase(codes), events(codes, latency=None)), "no full-scale step")


def test_nan_in_record_fails(tmp_path):
    t, vd = staircase()
    vd[10] = np.nan
    fails(run(tmp_path, t, vd), "NaN")
