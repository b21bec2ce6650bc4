# ============================================================================
# bench.py   model bench, SFDR of both ranges at one corner
# ============================================================================
"""Model bench: block runs at the corner, then the SFDR of a coherent sine.

    python3 -m model.bench

Runs, in SIGNOFF_DIR, the bit currents over fixed mismatch seeds, the
array's admittance and the output noise, and the transients of the slice
and of bits 6 to 9 in both ranges. Prints sfdr_hi_db and sfdr_lo_db, each
the worst seed's, and writes model.json for the spectrum plot.
"""
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure.record import MeasureError, read_record
from model import decks, moves
from model import ratiosteer_model as model

CYCLES     = 101
SAMPLES    = 1024
OVERSAMPLE = 64
LOAD_OHM   = 100.0
LOAD_FARAD = 2e-12
TEST_HZ    = 10e6


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

class Clock:
    """Seconds and processor seconds of each run, printed with the figures."""

    def __init__(self):
        self.times = {}

    def run(self, bench, name, body, header=None):
        start = time.monotonic()
        text = bench.simulate(name, body, header)
        self.times[name] = (time.monotonic() - start, bench.processor_seconds[name])
        return text


def small_signal(bench, clock):
    clock.run(bench, "small_signal", decks.small_signal_body(bench), decks.noise_header(bench.header))
    return decks.read_small_signal(bench.folder / "small_signal.txt", bench.folder / "small_signal.log")


def seed_currents(bench, clock, seed):
    name = f"currents_seed{seed}"
    clock.run(bench, name, decks.currents_body(bench), decks.mismatch_header(bench.header, seed))
    return decks.read_currents((bench.folder / "currents.txt").rename(bench.folder / f"{name}.txt"))


def nominal_currents(bench, clock):
    clock.run(bench, "currents", decks.currents_body(bench))
    return decks.read_currents(bench.folder / "currents.txt")


def range_moves(bench, clock, name):
    def transient(part):
        tag, move_list = f"{name}_{part}", decks.TRANSIENTS[part]
        clock.run(bench, f"transient_{tag}", decks.transient_body(bench, decks.RANGES[name], tag, move_list))
        found = []
        for side, bits in (("slice", range(decks.SMALL_BITS)), ("upper", decks.UPPER_BITS)):
            found += [moves.delays(bench.folder / f"{side}_delays_{tag}.txt", bits, move_list),
                      read_record(bench.folder / f"{side}_currents_{tag}.txt")]
        return (*found, move_list)

    return moves.bit_moves(side_by_side(*(lambda part=part: transient(part) for part in decks.TRANSIENTS)))


def side_by_side(*jobs):
    """Results of the jobs, run at once, since each transient takes minutes on one core."""
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
    return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Model of one range
# ----------------------------------------------------------------------------

def build_dac(currents, small, bit_moves):
    """The model's parameters from one range's block runs."""
    output_farad = small["y_zero"].imag / (2 * np.pi * TEST_HZ)
    return model.Dac(currents["currents"], bit_moves["rise"], bit_moves["fall"], bit_moves["fall_delay"],
                     bleed=currents["bleed"], load_ohm=LOAD_OHM,
                     load_tau=LOAD_OHM * (LOAD_FARAD + output_farad),
                     g_unit=abs(small["y_unit"]), noise_vrms=small["noise_vrms"])


def worst_seed(results):
    """The seed whose differential SFDR is lowest, and its figures."""
    if not results:
        raise MeasureError("no seed gave an SFDR")
    seed = min(results, key=lambda s: results[s]["sfdr_db"])
    return seed, results[seed]


def to_json(dac):
    moves_of = lambda m: {"delay": m.delay.tolist(), "width": m.width.tolist(),
                          "charge_p": m.charge_p.tolist(), "charge_n": m.charge_n.tolist()}
    return {"currents": dac.currents.tolist(), "rise": moves_of(dac.rise), "fall": moves_of(dac.fall),
            "fall_delay": moves_of(dac.fall_delay), "bleed": dac.bleed, "load_ohm": dac.load_ohm,
            "load_tau": dac.load_tau, "g_unit": dac.g_unit, "period": dac.period,
            "noise_vrms": dac.noise_vrms}


def from_json(data):
    moves_of = lambda m: model.Moves(m["delay"], m["width"], m["charge_p"], m["charge_n"])
    return model.Dac(data["currents"], moves_of(data["rise"]), moves_of(data["fall"]),
                     moves_of(data["fall_delay"]), bleed=data["bleed"], load_ohm=data["load_ohm"],
                     load_tau=data["load_tau"], g_unit=data["g_unit"], period=data["period"],
                     noise_vrms=data["noise_vrms"])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def model_bench(bench):
    clock = Clock()

    def direct_current():
        return small_signal(bench, clock), {seed: seed_currents(bench, clock, seed) for seed in decks.SEEDS}

    (small, seeds), *each = side_by_side(direct_current, *(
        lambda name=name: range_moves(bench, clock, name) for name in decks.RANGES))
    ranges = dict(zip(decks.RANGES, each))
    figures, saved = {}, {"corner": bench.corner, "cycles": CYCLES, "samples": SAMPLES}
    for name in decks.RANGES:
        bit_moves = ranges[name]
        results, dacs = {}, {}
        for seed, currents in seeds.items():
            dacs[seed] = build_dac(currents[name], small[name], bit_moves)
            results[seed] = model.sine_figures(dacs[seed], CYCLES, SAMPLES, OVERSAMPLE)[0]
        seed, worst = worst_seed(results)
        figures[f"sfdr_{name}_db"] = worst["sfdr_db"]
        figures[f"sfdr_single_{name}_db"] = worst["sfdr_single_db"]
        figures[f"worst_seed_{name}"] = seed
        for each, found in results.items():
            figures[f"sfdr_{name}_seed{each}_db"] = found["sfdr_db"]
        figures[f"unit_impedance_{name}_mohm"] = 1 / abs(small[name]["y_unit"]) / 1e6
        figures[f"noise_estimate_{name}_uvrms"] = small[name]["noise_vrms"] * 1e6
        figures[f"snr_estimate_{name}_db"] = worst["snr_estimate_db"]
        for kind in ("rise", "fall", "fall_delay"):
            delay = bit_moves[kind].delay
            for k in range(model.BITS - 1):
                figures[f"skew_{kind}_{name}_bit{k}_ps"] = (delay[k] - delay[-1]) * 1e12
        saved[name] = to_json(dacs[seed])
    (bench.folder / "model.json").write_text(json.dumps(saved, indent=1))
    return figures, clock.times


def print_figures(figures, times):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("note: noise_estimate and snr_estimate are estimates from .noise, "
          "since devices are silent in a transient")
    for name, (seconds, processor) in times.items():
        print(f"seconds_{name} = {seconds:.1f}")
        print(f"processor_seconds_{name} = {processor:.1f}")


def main(program, run):
    try:
        figures, times = run(decks.Bench())
    except (MeasureError, OSError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    if not all(np.isfinite(value) for value in figures.values()):
        print(f"{program}: a figure is not finite", file=sys.stderr)
        return 1
    print_figures(figures, times)
    return 0


if __name__ == "__main__":
    sys.exit(main("model.bench", model_bench))
