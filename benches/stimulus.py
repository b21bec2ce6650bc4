# ============================================================================
# stimulus.py   code sequences, source lines and event times
# ============================================================================
"""Writes the clock, reset and data sources of each whole-DAC bench.

    python3 benches/stimulus.py OUTPUT_FOLDER

Each bench gets NAME.inc (sources through the bench source impedance) and
NAME.events (the edges and windows that its measure reads). Code i is
applied at i * PERIOD and registered by the rising clock edge at
i * PERIOD + PERIOD / 2.
"""
import os
import sys

PERIOD   = 10e-9
EDGE     = 100e-12
RESET    = 2e-9
WARM_UP  = 4
SETTLED  = 24e-9
HELD_ONE = 15.5e-9
LAST     = 18e-9
BITS     = 10
FULL     = 2 ** BITS - 1

# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------
# Reset ends before the first rising clock edge, and four cycles of code 0
# follow, so every figure is taken after reset and four clock edges.

# A code held two periods is read over the 1 ns before SETTLED. The
# full-scale step of the glitch benches is held one period and read over
# the 1 ns before HELD_ONE, after it has settled (latency 7.2 to 9.3 ns at
# the corners) and before the next code moves the output. The last event of
# a bench is followed by nothing, so its window closes at LAST. The settling
# bench keeps SETTLED for its last step, since the source gate line needs the
# longer wait to come back within the bias-drift check.

# The carry is followed by the step back to 511, where the source-node row
# looks as well.
CARRY    = [FULL, 511, 511, 512, 512, 511]
# The delay-on carry, the step back and the delay-off carry in one run,
# dly_on falling while 512 is held so that no carry decision sees it move.
CARRY_ON_OFF = CARRY + [511, 512]
STEPS    = [FULL, FULL, 0]
FUNCTION = [0, FULL, 511, 512, 85, 938, 0]
RAMP     = list(range(0, FULL + 1, 33)) + [0]
# Power is averaged over four whole periods from the second toggling edge,
# since the first toggling period holds only part of the switching and read
# 4 mW low at tt.
TOGGLE   = [341, 682] * 3


def edge(index):
    return index * PERIOD + PERIOD / 2


def glitch_events():
    return {"step_edge":  edge(WARM_UP),
            "step_end":   edge(WARM_UP) + HELD_ONE,
            "carry_edge": edge(WARM_UP + 3),
            "carry_end":  edge(WARM_UP + 3) + SETTLED,
            "back_edge":  edge(WARM_UP + 5),
            "back_end":   edge(WARM_UP + 5) + LAST,
            "period":     PERIOD}


def glitch_delay_events():
    return {"step_edge":      edge(WARM_UP),
            "step_end":       edge(WARM_UP) + HELD_ONE,
            "carry_edge":     edge(WARM_UP + 3),
            "carry_end":      edge(WARM_UP + 3) + SETTLED,
            "off_edge":       edge(WARM_UP + 7),
            "off_end":        edge(WARM_UP + 7) + LAST,
            "delay_off_time": (WARM_UP + 4) * PERIOD,
            "period":         PERIOD}


def settling_events():
    return {"up_edge":   edge(WARM_UP),
            "up_end":    edge(WARM_UP) + SETTLED,
            "down_edge": edge(WARM_UP + 2),
            "down_end":  edge(WARM_UP + 2) + SETTLED}


def levels_events(codes):
    return {"codes":      ",".join(str(c) for c in codes),
            "first_edge": edge(WARM_UP - 1),
            "period":     PERIOD}


def power_events():
    return {"power_start":      edge(WARM_UP) + PERIOD,
            "power_first_end":  edge(WARM_UP) + 2 * PERIOD,
            "power_last_start": edge(WARM_UP) + 4 * PERIOD,
            "power_stop":       edge(WARM_UP) + 5 * PERIOD}


SEGMENT  = 128


def typical_segment(segment):
    """Codes 0 and 1023 first, for the end points and the latency."""
    return [0, FULL] + list(range(segment * SEGMENT, (segment + 1) * SEGMENT)) + [0]


BENCHES = {
    "glitch":   ([0] * WARM_UP + CARRY,         glitch_events),
    "glitch_delay": ([0] * WARM_UP + CARRY_ON_OFF, glitch_delay_events),
    "settling": ([0] * WARM_UP + STEPS,         settling_events),
    "function": ([0] * (WARM_UP - 1) + FUNCTION, lambda: levels_events(FUNCTION)),
    "ramp":     ([0] * (WARM_UP - 1) + RAMP,     lambda: levels_events(RAMP)),
    "power":    ([0] * WARM_UP + TOGGLE,        power_events),
}
for _segment in range(8):
    _codes = typical_segment(_segment)
    BENCHES[f"typical_ramp{_segment}"] = ([0] * (WARM_UP - 1) + _codes,
                                          lambda codes=_codes: levels_events(codes))


# ----------------------------------------------------------------------------
# Source lines
# ----------------------------------------------------------------------------

def seconds(value):
    return f"{value * 1e9:.4f}n"


def bit_points(codes, bit):
    """PWL points of one data bit, each change ramping over EDGE."""
    level = codes[0] >> bit & 1
    points = [(0.0, level)]
    for i, code in enumerate(codes[1:], start=1):
        new = code >> bit & 1
        if new != level:
            points += [(i * PERIOD, level), (i * PERIOD + EDGE, new)]
            level = new
    return points


def pwl(points):
    return " ".join(f"{seconds(t)} {{vddd*{v}}}" for t, v in points)


def deck_lines(name, codes, events):
    stop = max(float(v) for v in events.values() if not isinstance(v, str))
    if "ramp" in name or name == "function":
        stop = edge(len(codes)) + PERIOD
    lines = [
        "* " + "=" * 76,
        f"* {name}.inc   clock, reset and data of the {name} bench",
        "* " + "=" * 76,
        "* Generated by benches/stimulus.py from its sequence table.",
        f".param stop_time = {seconds(stop + 1e-9)}",
        f".csparam stop_time = {seconds(stop + 1e-9)}",
        f".csparam window_start = {seconds(edge(WARM_UP))}",
        f".param window_start = {seconds(edge(WARM_UP))}",
        f".csparam drift_stop = {seconds(stop + 0.5e-9)}",
    ]
    for key, value in events.items():
        if not isinstance(value, str) and key != "period":
            lines += [f".param {key} = {seconds(value)}", f".csparam {key} = {seconds(value)}"]
    lines += [
        "",
        f"Vclk clk_source vss pulse(0 {{vddd}} {seconds(PERIOD / 2 - EDGE / 2)} "
        f"{seconds(EDGE)} {seconds(EDGE)} {seconds(PERIOD / 2 - EDGE)} {seconds(PERIOD)})",
        "Rclk clk_source clk {source_ohm}",
        f"Vrst rst_source vss pwl(0 0 {seconds(RESET)} 0 {seconds(RESET + EDGE)} {{vddd}})",
        "Rrst rst_source rst_n {source_ohm}",
    ]
    if "delay_off_time" in events:
        fall = events["delay_off_time"]
        lines += [f"Vdly dly_source vss pwl(0 {{vddd}} {seconds(fall)} {{vddd}} "
                  f"{seconds(fall + EDGE)} 0)",
                  "Rdly dly_source dly_on {source_ohm}"]
    for bit in range(BITS):
        lines.append(f"Vdin{bit} din{bit}_source vss pwl({pwl(bit_points(codes, bit))})")
        lines.append(f"Rdin{bit} din{bit}_source din{bit} {{source_ohm}}")
    return lines


def event_lines(events):
    return [f"{name} = {value if isinstance(value, str) else f'{value:.6e}'}"
            for name, value in events.items()]


TYPICAL_DECK = """\
* typical_ramp{segment}.sp   full ramp, codes {first} to {last}
* ============================================================================
* typical_ramp{segment}.sp   full ramp, codes {first} to {last}
* ============================================================================
* Generated by benches/stimulus.py, one deck for each eighth of the codes.
.include $ROOT/benches/operating_point.inc
.include $ROOT/benches/whole_dac.inc
.include $ROOT/benches/stimulus/typical_ramp{segment}.inc

Vdly   dly_source   vss {{vddd}}
Rdly   dly_source   dly_on {{source_ohm}}
Vrange range_source vss {{vddd*range_hi}}
Rrange range_source range  {{source_ohm}}

.control
save outp outn xdac.vbp
tran 20p $&stop_time 0 100p
meas tran vbp_start find v(xdac.vbp) at=$&window_start
meas tran vbp_stop find v(xdac.vbp) at=$&drift_stop

* bias drift
let drift_uv = abs(vbp_stop - vbp_start) * 1e6
if drift_uv > 20
  echo "error: source gate line drifted $&drift_uv uV over the measured window"
  quit 1
end
echo "bias_drift_uv = $&drift_uv"

let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata typical_ramp{segment}.txt vd
.endc
.end
"""


def main(argv):
    if len(argv) != 2:
        print("usage: stimulus.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder = argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, (codes, make_events) in BENCHES.items():
        events = make_events()
        with open(os.path.join(folder, name + ".inc"), "w") as handle:
            handle.write("\n".join(deck_lines(name, codes, events)) + "\n")
        with open(os.path.join(folder, name + ".events"), "w") as handle:
            handle.write("\n".join(event_lines(events)) + "\n")
    for segment in range(8):
        text = TYPICAL_DECK.format(segment=segment, first=segment * SEGMENT,
                                   last=(segment + 1) * SEGMENT - 1)
        with open(os.path.join(folder, f"typical_ramp{segment}.sp"), "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
