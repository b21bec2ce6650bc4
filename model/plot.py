# ============================================================================
# plot.py   spectrum of the model's sine, one range and corner
# ============================================================================
"""Spectrum plot of the model bench's worst seed.

    python3 -m model.plot MODEL_JSON RANGE PNG

MODEL_JSON is the model.json that the model bench writes in its run folder.
Prints the range's figures and writes a small PNG of the differential
spectrum in dBc up to half the sample rate.
"""
import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import ratiosteer_model as model
from model.bench import OVERSAMPLE, from_json


def plot(data, name, png):
    dac = from_json(data[name])
    cycles, samples = data["cycles"], data["samples"]
    figures, magnitude = model.sine_figures(dac, cycles, samples, OVERSAMPLE)
    frequency = np.arange(len(magnitude)) / samples / dac.period / 1e6
    level = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[cycles])
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequency[1:], -140, level[1:], linewidth=0.6)
    axes.set_ylim(-120, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBc")
    words = {"hi": "high", "lo": "low"}[name]
    axes.set_title(f"Model, {words} range, {data['corner']}: SFDR {figures['sfdr_db']:.1f} dB, "
                   f"{cycles} cycles in {samples} samples", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    pathlib.Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.plot", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("model_json")
    parser.add_argument("range", choices=("hi", "lo"))
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        data = json.loads(pathlib.Path(args.model_json).read_text())
        figures = plot(data, args.range, args.png)
    except (OSError, KeyError, ValueError) as error:
        print(f"model.plot: {args.model_json}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"plot = {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
