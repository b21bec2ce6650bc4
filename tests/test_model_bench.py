# ============================================================================
# test_model_bench.py   readers, decks and choices of the model benches
# ============================================================================
import pathlib
import shutil

import numpy as np
import pytest

from measure.record import MeasureError, read_record
from model import agreement, bench, decks, moves
from model import ratiosteer_model as model

ROOT = pathlib.Path(__file__).resolve().parent.parent

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 itl1=1000 klu rshunt=1e12
.temp 27"""


def write_currents(path, drop=None, garble=None):
    lines = []
    for r in decks.RANGES:
        for state in ("on", "off"):
            for k in range(model.BITS):
                name = f"i_{state}{k}_{r}"
                value = (2.0 ** k * 2e-6 if state == "on" else 0.0) + 1e-7
                if name == drop:
                    continue
                lines.append(f"{name} = {'1.0e-6x' if name == garble else value}")
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Worst seed
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_seed_is_the_lowest_sfdr_in_either_order(order):
    values = {1: 61.0, 2: 55.0}
    results = {seed: {"sfdr_db": values[seed]} for seed in order}
    assert bench.worst_seed(results) == (2, {"sfdr_db": 55.0})


def test_no_seed_fails():
    with pytest.raises(MeasureError):
        bench.worst_seed({})


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_currents_are_on_less_off(tmp_path):
    found = decks.read_currents(write_currents(tmp_path / "currents.txt"))
    assert found["hi"]["currents"] == pytest.approx(2e-6 * model.WEIGHTS)
    assert found["lo"]["bleed"] == pytest.approx(1e-6)


@pytest.mark.parametrize("fault", [{"drop": "i_on9_lo"}, {"garble": "i_off3_hi"}])
def test_missing_or_garbled_current_fails(tmp_path, fault):
    with pytest.raises(MeasureError):
        decks.read_currents(write_currents(tmp_path / "currents.txt", **fault))


def test_missing_current_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        decks.read_currents(tmp_path / "none.txt")


def test_delays_outside_the_move_window_or_missing_fail(tmp_path):
    path = tmp_path / "delays.txt"
    moves_list = (("rise", 15e-9), ("fall", 25e-9))
    good = [f"delay_{kind}_{k}_{round(edge * 1e9)} = 7.4e-9" for kind, edge in moves_list for k in (6, 9)]
    path.write_text("\n".join(good) + "\n")
    assert moves.delays(path, (6, 9), moves_list)["fall"] == pytest.approx([7.4e-9, 7.4e-9])
    path.write_text("\n".join(good[:-1] + ["delay_fall_9_25 = 1.74e-8"]) + "\n")
    with pytest.raises(MeasureError):
        moves.delays(path, (6, 9), moves_list)
    path.write_text("\n".join(good[:-1]) + "\n")
    with pytest.raises(MeasureError):
        moves.delays(path, (6, 9), moves_list)


def test_resistor_noise_is_read_from_the_log_or_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(f"{decks.RESISTOR_NOISE} = 2.5e-10\nother = 1\n{decks.RESISTOR_NOISE} = 1.3e-10\n")
    assert decks.resistor_noise(log) == [2.5e-10, 1.3e-10]
    log.write_text(f"{decks.RESISTOR_NOISE} = 2.5e-10\n")
    with pytest.raises(MeasureError):
        decks.resistor_noise(log)


# ----------------------------------------------------------------------------
# Moves from a record
# ----------------------------------------------------------------------------

def test_transfer_time_and_charge_of_a_ramp(tmp_path):
    edge, switch, ramp = 15e-9, 22.5e-9, 400e-12
    t = np.arange(0, 30e-9, 5e-12)
    current = np.interp(t, [switch - ramp / 2, switch + ramp / 2], [1e-6, 129e-6])
    pulse = (t > 23e-9) & (t < 23.5e-9)
    current_with = current + np.where(pulse, 2e-6, 0)
    assert moves.transfer_time(t, current, edge) == pytest.approx(0.8 * ramp, rel=0.02)
    assert moves.charge(t, current, edge, switch) == pytest.approx(0, abs=1e-18)
    assert moves.charge(t, current_with, edge, switch) == pytest.approx(1e-15, rel=0.03)
    assert moves.charge(t, current, edge, switch - 100e-12) == pytest.approx(128e-6 * 100e-12, rel=0.03)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_mismatch_header_sets_mismatch_libraries_and_seed():
    found = decks.mismatch_header(HEADER, 3)
    assert "mos_tt_mismatch" in found and "res_typ_mismatch" in found and "hbt_typ_mismatch" in found
    assert "dio_tt\n" in found + "\n" and "dio_tt_mismatch" not in found
    assert "seed=3" in found and "seed=1" not in found


def test_noise_header_drops_klu_only():
    found = decks.noise_header(HEADER)
    assert "klu" not in found and "rshunt=1e12" in found


def test_split_outputs_gives_every_bit_its_own_pair():
    core = decks.split_outputs((ROOT / "benches/dc_core.inc").read_text())
    assert "outp outn" not in core.replace("outp outn vss", "")
    for k in range(model.BITS):
        assert f"Vap{k} outp{k} outp 0" in core


def test_upper_chain_keeps_each_bits_switch_pairs():
    chain = decks.upper_chain()
    assert " outp outn " not in chain
    for k, copies in decks.UPPER_COPIES.items():
        assert chain.count(f" outp{k} outn{k} ") == copies


def test_registered_codes_of_the_glitch_stimulus():
    stimulus = (ROOT / agreement.STIMULUS).read_text()
    edges, codes = agreement.registered_codes(stimulus, 114e-9)
    at = dict(zip(np.round(edges * 1e9), codes))
    assert (at[35], at[45], at[55], at[65], at[75], at[95]) == (0, 1023, 511, 511, 512, 511)


def test_missing_environment_fails():
    with pytest.raises(MeasureError):
        decks.Bench({"SIGNOFF_DIR": "/tmp"})


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nothing\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "PDK_ROOT": "/none"}
    with pytest.raises(MeasureError):
        decks.Bench(environ).simulate("broken", "xmissing a b no_such_cell\n.op")


def test_a_move_that_no_transient_makes_fails():
    plain = (None, None, None, None, (("rise", 5e-9), ("fall", 15e-9)))
    with pytest.raises(MeasureError, match="fall_delay"):
        moves.bit_moves([plain])


def test_moves_copy_the_carry_with_bit_9_against_the_rest():
    plain = decks.TRANSIENTS["moves"]
    code = decks.word_source("code", plain, decks.LOW_HIGH)
    top = decks.word_source("top", plain, decks.TOP_HIGH)
    # 511 after the start, 512 after the fall, 511 after the rise
    assert "5.6000e-09 {vddd*1}" in code and "1.5600e-08 {vddd*0}" in code and "2.5600e-08 {vddd*1}" in code
    assert "5.6000e-09" not in top and "1.5600e-08 {vddd*1}" in top and "2.5600e-08 {vddd*0}" in top
    assert decks.own_kind("rise", 9) == "fall" and decks.own_kind("fall", 9) == "rise"
    assert decks.own_kind("rise", 8) == "rise" and decks.own_kind("fall_delay", 9) == "fall_delay"
    assert [kind for kind, _ in decks.measured(plain)] == ["fall", "rise", "fall_delay"]
