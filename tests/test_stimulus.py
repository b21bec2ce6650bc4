# ============================================================================
# test_stimulus.py   known-answer tests of the bench stimulus
# ============================================================================
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
stimulus = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stimulus)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def seconds(text):
    return float(text[:-1]) * 1e-9


def points(line):
    """Time and level pairs of one PWL source line."""
    body = re.search(r"pwl\((.*)\)", line).group(1)
    fields = re.findall(r"(\S+n) \{vddd\*(\d)\}", body)
    return [(seconds(t), int(v)) for t, v in fields]


def level_at(pairs, when):
    level = pairs[0][1]
    for t, v in pairs:
        if t <= when:
            level = v
    return level


def codes_at_edges(folder, name, count):
    lines = (folder / f"{name}.inc").read_text().splitlines()
    bits = {int(m.group(1)): points(line) for line in lines
            if (m := re.match(r"Vdin(\d) ", line))}
    assert sorted(bits) == list(range(10))
    return [sum(level_at(bits[b], stimulus.edge(i)) << b for b in range(10))
            for i in range(count)]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("stimulus")
    assert stimulus.main(["stimulus.py", str(path)]) == 0
    return path


@pytest.mark.parametrize("name", ["glitch", "settling", "function", "ramp", "power", "typical_ramp3"])
def test_registered_codes_follow_the_sequence(folder, name):
    codes, _ = stimulus.BENCHES[name]
    assert codes_at_edges(folder, name, len(codes)) == codes


def test_glitch_sequence_has_the_major_carry_after_the_full_scale_step(folder):
    codes, _ = stimulus.BENCHES["glitch"]
    events = dict(line.split(" = ") for line in (folder / "glitch.events").read_text().splitlines())
    step = round((float(events["step_edge"]) - stimulus.PERIOD / 2) / stimulus.PERIOD)
    carry = round((float(events["carry_edge"]) - stimulus.PERIOD / 2) / stimulus.PERIOD)
    assert (codes[step - 1], codes[step]) == (0, 1023)
    assert (codes[carry - 1], codes[carry]) == (511, 512)


def test_glitch_sequence_steps_back_after_the_carry_window(folder):
    codes, _ = stimulus.BENCHES["glitch"]
    events = dict(line.split(" = ") for line in (folder / "glitch.events").read_text().splitlines())
    back = round((float(events["back_edge"]) - stimulus.PERIOD / 2) / stimulus.PERIOD)
    assert (codes[back - 1], codes[back]) == (512, 511)
    # The output moves half a period after the edge, so the carry window must close before that.
    assert float(events["carry_end"]) < float(events["back_edge"]) + stimulus.PERIOD / 2
    assert set(codes[back:]) == {511}


def test_every_figure_comes_after_reset_and_four_edges(folder):
    first = stimulus.edge(stimulus.WARM_UP)
    edges_after_reset = [i for i in range(stimulus.WARM_UP) if stimulus.edge(i) > stimulus.RESET]
    assert len(edges_after_reset) >= 4
    for name in ("glitch", "settling", "power"):
        events = stimulus.BENCHES[name][1]()
        assert min(v for v in events.values() if isinstance(v, float) and v > 1e-8) >= first


def test_edges_are_one_hundred_picoseconds(folder):
    pairs = points([line for line in (folder / "ramp.inc").read_text().splitlines()
                    if line.startswith("Vdin0 ")][0])
    rises = [b[0] - a[0] for a, b in zip(pairs, pairs[1:]) if a[1] != b[1]]
    assert rises and all(r == pytest.approx(100e-12) for r in rises)


def test_wrong_arguments_fail(tmp_path):
    assert stimulus.main(["stimulus.py"]) == 2


def events_of(folder, name):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in (folder / f"{name}.events").read_text().splitlines())
            if key != "codes"}


@pytest.mark.parametrize("name", ["glitch", "glitch_delay"])
def test_one_period_step_is_read_before_the_next_code_moves(folder, name):
    codes, _ = stimulus.BENCHES[name]
    events = events_of(folder, name)
    step = round((events["step_edge"] - stimulus.PERIOD / 2) / stimulus.PERIOD)
    assert (codes[step], codes[step + 1]) == (1023, 511)
    # Level window after settling and before the next code moves
    window = events["step_end"] - events["step_edge"]
    assert window - 1e-9 >= 14.5e-9 - 1e-15
    assert window <= 16.5e-9


def test_delay_falls_while_the_carry_code_is_held(folder):
    codes, _ = stimulus.BENCHES["glitch_delay"]
    events = events_of(folder, "glitch_delay")
    carry = round((events["carry_edge"] - stimulus.PERIOD / 2) / stimulus.PERIOD)
    fall = events["delay_off_time"]
    assert events["carry_edge"] < fall < events["carry_edge"] + stimulus.PERIOD
    assert codes[carry] == codes[carry + 1] == 512
    off = round((events["off_edge"] - stimulus.PERIOD / 2) / stimulus.PERIOD)
    assert (codes[off - 2], codes[off - 1], codes[off]) == (511, 511, 512)
    assert events["off_edge"] >= events["carry_end"]


@pytest.mark.parametrize("name, stop", [("glitch", 114e-9), ("glitch_delay", 134e-9),
                                        ("settling", 90e-9), ("power", 96e-9)])
def test_stop_time_is_one_nanosecond_after_the_last_window(folder, name, stop):
    text = (folder / f"{name}.inc").read_text()
    found = seconds(re.search(r"^\.param stop_time = (\S+)$", text, re.M).group(1))
    assert found == pytest.approx(stop, abs=1e-15)
    assert found == pytest.approx(max(events_of(folder, name).values()) + 1e-9, abs=1e-15)


def test_power_window_is_four_whole_periods_of_steady_toggling():
    codes, events = stimulus.BENCHES["power"][0], stimulus.BENCHES["power"][1]()
    first = stimulus.edge(stimulus.WARM_UP)
    assert events["power_start"] == pytest.approx(first + stimulus.PERIOD)
    assert events["power_stop"] - events["power_start"] == pytest.approx(4 * stimulus.PERIOD)
    # every code registered up to the window's end toggles
    last = round((events["power_stop"] - stimulus.PERIOD / 2) / stimulus.PERIOD)
    toggling = codes[stimulus.WARM_UP:last + 1]
    assert all(a ^ b == 1023 for a, b in zip(toggling, toggling[1:]))
