# ============================================================================
# agreement.py   model against transistors, delay-off major carry
# ============================================================================
"""Agreement bench: the major-carry glitch with the buffers bypassed.

    python3 -m model.agreement

Simulates the whole DAC on the glitch bench's stimulus with dly_on low in
the high range, and the model's own block runs at the same corner, then
measures both outputs with measure.glitch. glitch_error_pct is
|model - transistors| / |transistors| x 100 on the signed net area.
"""
import dataclasses
import re
import sys

import numpy as np

from measure.glitch import EVENTS, glitch
from measure.record import MeasureError, read_events, read_record
from model import bench as model_bench
from model import decks
from model import ratiosteer_model as model

STIMULUS   = "benches/stimulus/glitch.inc"
TIMES      = "benches/stimulus/glitch.events"
FIRST_EDGE = 5e-9
STEP       = 5e-12


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def registered_codes(text, stop, period=decks.PERIOD, first_edge=FIRST_EDGE):
    """The word on din at each rising clock edge, from the PWL sources of din0 to din9."""
    levels = {}
    for k in range(model.BITS):
        match = re.search(rf"^Vdin{k}\s+\S+\s+\S+\s+pwl\((.*)\)\s*$", text, re.M)
        if not match:
            raise MeasureError(f"{STIMULUS}: no PWL source for din{k}")
        pairs = re.findall(r"([-\d.eE+]+)n\s+\{vddd\*([01])\}", match.group(1))
        if not pairs:
            raise MeasureError(f"{STIMULUS}: unreadable PWL of din{k}")
        levels[k] = [(float(t) * 1e-9, int(v)) for t, v in pairs]
    edges = first_edge + period * np.arange(int(round((stop - first_edge) / period)))
    codes = []
    for edge in edges:
        code = 0
        for k, points in levels.items():
            level = [v for t, v in points if t <= edge - 1e-9][-1]
            code |= level << k
        codes.append(code)
    return edges, codes


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def whole_dac_body(bench):
    half = [f"xdac.xslice.xsw{k}_xp xdac.xslice.xsw{k}_xn" for k in range(decks.SMALL_BITS)]
    half += [f"xdac.xsw{k}_0.xp xdac.xsw{k}_0.xn" for k in decks.UPPER_BITS]
    return "\n".join([
        ".param range_hi = 1", ".param delay_on = 0",
        bench.source("benches/operating_point.inc"),
        bench.source("benches/whole_dac.inc"),
        bench.source(STIMULUS),
        "Vdly dly_source vss {vddd*delay_on}", "Rdly dly_source dly_on {source_ohm}",
        "Vrange range_source vss {vddd*range_hi}", "Rrange range_source range {source_ohm}",
        ".control",
        "save outp outn xdac.vbp " + " ".join(half),
        "* Steps stay at 20 ps, as in the glitch bench.",
        "tran 20p $&stop_time",
        "meas tran vbp_start find v(xdac.vbp) at=$&window_start",
        "meas tran vbp_stop find v(xdac.vbp) at=$&drift_stop",
        "let drift_uv = abs(vbp_stop - vbp_start) * 1e6",
        "if drift_uv > 20",
        "  echo \"error: source gate line drifted $&drift_uv uV over the measured window\"",
        "  quit 1",
        "end",
        "echo \"bias_drift_uv = $&drift_uv\" > whole_dac.txt",
        *[f"meas tran split_{k} when v({pair.split()[0]})=v({pair.split()[1]}) td=$&carry_edge\n"
          f"let delay = split_{k} - $&carry_edge\n"
          f"echo \"delay_{k} = $&delay\" >> whole_dac.txt" for k, pair in enumerate(half)],
        "let vd = v(outp) - v(outn)",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata whole_dac_record.txt vd outp outn",
        ".endc"])


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def predict(dac, stimulus, events):
    """Glitch figures of the model on the bench's codes."""
    stop = events["back_end"] + 2 * decks.PERIOD
    edges, codes = registered_codes(stimulus, stop)
    oversample = int(round(decks.PERIOD / STEP))
    t, v_p, v_n = model.outputs(dac, np.array(codes), oversample)
    return glitch(edges[0] + t, v_p - v_n, events, None)


def agreement_bench(bench):
    clock = model_bench.Clock()

    def blocks():
        small = model_bench.small_signal(bench, clock)
        currents = model_bench.nominal_currents(bench, clock)
        bit_moves = model_bench.range_moves(bench, clock, "hi")
        return model_bench.build_dac(currents["hi"], small["hi"], bit_moves)

    dac, _ = model_bench.side_by_side(blocks, lambda: clock.run(bench, "whole_dac", whole_dac_body(bench)))
    events = read_events(decks.ROOT / TIMES, EVENTS + ("back_end",))
    stimulus = (decks.ROOT / STIMULUS).read_text()
    record = read_record(bench.folder / "whole_dac_record.txt")
    transistors = glitch(record.time, record.column("vd"), events, None)
    delay_off = predict(dataclasses.replace(dac, fall_delay=dac.fall), stimulus, events)
    delay_on = predict(dac, stimulus, events)
    measured = transistors["glitch_signed_pvs"]
    if measured == 0:
        raise MeasureError("the transistors' glitch area is exactly zero")
    skews = read_events(bench.folder / "whole_dac.txt", [f"delay_{k}" for k in range(model.BITS)])
    figures = {
        "glitch_error_pct":          abs(delay_off["glitch_signed_pvs"] - measured) / abs(measured) * 100,
        "transistors_glitch_pvs":    measured,
        "model_glitch_pvs":          delay_off["glitch_signed_pvs"],
        "transistors_lobe_positive_pvs": transistors["lobe_positive_pvs"],
        "transistors_lobe_negative_pvs": transistors["lobe_negative_pvs"],
        "model_lobe_positive_pvs":   delay_off["lobe_positive_pvs"],
        "model_lobe_negative_pvs":   delay_off["lobe_negative_pvs"],
        "model_delay_on_glitch_pvs": delay_on["glitch_signed_pvs"],
        "model_delay_on_lobe_positive_pvs": delay_on["lobe_positive_pvs"],
        "model_delay_on_lobe_negative_pvs": delay_on["lobe_negative_pvs"],
        "transistors_latency_ns":    transistors["latency_ns"],
        "model_latency_ns":          delay_off["latency_ns"],
    }
    for k in range(model.BITS - 1):
        figures[f"transistors_skew_bit{k}_ps"] = (skews[f"delay_{k}"] - skews["delay_9"]) * 1e12
        figures[f"model_skew_bit{k}_ps"] = (dac.fall.delay[k] - dac.rise.delay[9]) * 1e12
    return figures, clock.times


if __name__ == "__main__":
    sys.exit(model_bench.main("model.agreement", agreement_bench))
