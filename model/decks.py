# ============================================================================
# decks.py   block decks of the model and their readers
# ============================================================================
"""Decks that the model and agreement benches write into SIGNOFF_DIR.

Each deck starts with the header and the netlist that signoff gives the
bench, so the models, corner, temperature, options and cells are signoff's.
"""
import os
import pathlib
import re
import subprocess

import numpy as np

from measure.record import MeasureError, read_events

ROOT         = pathlib.Path(__file__).resolve().parent.parent
BITS         = 10
SMALL_BITS   = 6
UPPER_BITS   = (6, 7, 8, 9)
SEEDS        = (1, 2, 3, 4)
PERIOD       = 10e-9
RANGES       = {"hi": 1, "lo": 0}
UPPER_COPIES = {6: 1, 7: 2, 8: 4, 9: 8}


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

class Bench:
    """Paths and corner that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT")
                   if not environ.get(name)]
        if missing:
            raise MeasureError(f"missing {', '.join(missing)} in the environment")
        self.folder  = pathlib.Path(environ["SIGNOFF_DIR"])
        self.header  = pathlib.Path(environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.corner  = environ["SIGNOFF_CORNER"]
        self.vdd     = float(environ["SIGNOFF_VDD"])
        self.pdk     = environ["PDK_ROOT"]
        self.processor_seconds = {}

    def source(self, path):
        """An include of the project, with $ROOT and $PDK_ROOT written out."""
        text = (ROOT / path).read_text()
        return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", self.pdk)

    def deck(self, name, body, header=None):
        path = self.folder / f"{name}.sp"
        path.write_text(f"* {name}\n{header or self.header}\n.include {self.netlist}\n{body}\n.end\n")
        return path

    def simulate(self, name, body, header=None):
        """Run one deck in the bench's folder and stop on any failure."""
        path = self.deck(name, body, header)
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder,
                                       stdout=handle, stderr=subprocess.STDOUT)
            # Wait through wait4, which gives the run's own processor time.
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.processor_seconds[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        if process.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|fatal error", text, re.M):
            raise MeasureError(f"{name}: ngspice failed, see {log}")
        return text


# ----------------------------------------------------------------------------
# Header variants
# ----------------------------------------------------------------------------

def mismatch_header(header, seed):
    """The corner's libraries with mismatch, and the seed in place of signoff's."""
    lines = []
    for line in header.splitlines():
        kit = re.match(r"^(\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", line, re.I)
        if kit:
            line = f"{kit.group(1)}{kit.group(2)}_mismatch"
        elif line.lower().startswith(".option"):
            line = re.sub(r"\bseed=\d+", "", line) + f" seed={seed}"
        lines.append(line)
    if not any(line.lower().startswith(".option") for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def noise_header(header):
    """KLU breaks .noise, so the default solver is used instead."""
    return "\n".join(re.sub(r"\bklu\b", "", line) if line.lower().startswith(".option") else line
                     for line in header.splitlines())


# ----------------------------------------------------------------------------
# Bit currents
# ----------------------------------------------------------------------------
# Each bit's pair drives its own outputs, which an ammeter ties to outp or
# outn, held at the middle of the range's swing. One operating point with
# every bit on outp then gives every bit current with its bleed, and one
# with every bit on outn the bleeds alone.

def steer(bit, to_outp):
    """Gate levels that steer bit to outp or back to outn."""
    high, low = ("0", "$&supply_vdda") if to_outp else ("$&supply_vdda", "0")
    return f"alter vgp{bit} = {high}\nalter vgn{bit} = {low}\n"


def split_outputs(core):
    """dc_core with a pair of outputs a bit and the loads replaced by held levels."""
    lines = []
    for line in core.splitlines():
        pair = re.match(r"^(xsw(\d)\S*(\s+\S+){3}\s+)outp\s+outn\b(.*)$", line)
        if pair:
            line = f"{pair.group(1)}outp{pair.group(2)} outn{pair.group(2)}{pair.group(4)}"
        elif re.match(r"^(Vamp|Rload)", line):
            continue
        lines.append(line)
    if not all(f"outp{k} outn{k}" in "\n".join(lines) for k in range(BITS)):
        raise MeasureError("benches/dc_core.inc: a bit has no switch pair on outp and outn")
    lines += [f"Vap{k} outp{k} outp 0\nVan{k} outn{k} outn 0" for k in range(BITS)]
    lines += ["Vout outp vss {middle_hi}", "Voutn outn vss {middle_hi}"]
    return "\n".join(lines)


def middle_volts(level):
    """Output level at mid-scale: 511.5 LSB into the 100 ohm load."""
    return 511.5 * (2e-6 if level else 0.5e-6) * 100


def currents_body(bench):
    lines = [bench.source("benches/operating_point.inc"), ".param range_level = 1",
             f".param middle_hi = {middle_volts(1)}",
             split_outputs(bench.source("benches/dc_core.inc")),
             ".csparam supply_vdda = {vdd}", ".control"]
    redirect = ">"
    for name, level in RANGES.items():
        if level == 0:
            lines.append(f"alter vrange = 0\nalter vout = {middle_volts(0)}\nalter voutn = {middle_volts(0)}")
        for state, to_outp in (("on", True), ("off", False)):
            lines.append("".join(steer(k, to_outp) for k in range(BITS)) + "op")
            for k in range(BITS):
                lines.append(f"let amps = i(vap{k})\n"
                             f"echo \"i_{state}{k}_{name} = $&amps\" {redirect} currents.txt")
                redirect = ">>"
    lines.append(".endc")
    return "\n".join(lines)


def read_currents(path):
    names = [f"i_{s}{k}_{r}" for r in RANGES for s in ("on", "off") for k in range(BITS)]
    events = read_events(path, names)
    found = {}
    for r in RANGES:
        on  = np.array([events[f"i_on{k}_{r}"] for k in range(BITS)])
        off = np.array([events[f"i_off{k}_{r}"] for k in range(BITS)])
        if not np.all(on - off > 0):
            raise MeasureError(f"{path}: a bit current of the {r} range is not positive")
        found[r] = {"bleed": float(off.sum()), "currents": on - off}
    return found


# ----------------------------------------------------------------------------
# Output admittance and noise
# ----------------------------------------------------------------------------
# Every bit goes to outn, then every bit to outp, with a 1 A test current
# into outp at 10 MHz. The array's admittance is 1/v(outp) less the load's.
# The noise runs at code 512 over the first Nyquist zone.

RESISTOR_NOISE = "onoise_total_n.xbias.xrin.nr1"


def small_signal_body(bench):
    lines = [bench.source("benches/operating_point.inc"), ".param range_level = 1",
             bench.source("benches/dc_core.inc"), ".csparam supply_vdda = {vdd}",
             "Iprobe vss outp dc 0 ac 1", ".control"]
    redirect = ">"
    for name, level in RANGES.items():
        if level == 0:
            lines.append("alter vrange = 0")
        for code, to_outp in (("zero", False), ("full", True)):
            lines.append("".join(steer(k, to_outp) for k in range(BITS)))
            lines.append("ac lin 1 10Meg 10Meg\n"
                         "let y = 1 / v(outp) - 1 / 100\n"
                         "let yr = real(y)\nlet yi = imag(y)\n"
                         f"echo \"y_{code}_real_{name} = $&yr\" {redirect} small_signal.txt\n"
                         f"echo \"y_{code}_imag_{name} = $&yi\" >> small_signal.txt")
            redirect = ">>"
        lines.append("".join(steer(k, False) for k in range(BITS)) + steer(9, True))
        lines.append("noise v(outp,outn) iprobe dec 10 1k 50Meg 1\n"
                     "let total = onoise_total\n"
                     f"echo \"noise_total_{name} = $&total\" >> small_signal.txt\n"
                     "print all")
    lines.append(".endc")
    return "\n".join(lines)


def read_small_signal(path, log):
    names = [f"y_{c}_{part}_{r}" for r in RANGES for c in ("zero", "full") for part in ("real", "imag")]
    names += [f"noise_total_{r}" for r in RANGES]
    events = read_events(path, names)
    resistors = resistor_noise(log)
    found = {}
    for r, resistor in zip(RANGES, resistors):
        zero = complex(events[f"y_zero_real_{r}"], events[f"y_zero_imag_{r}"])
        full = complex(events[f"y_full_real_{r}"], events[f"y_full_imag_{r}"])
        if not events[f"noise_total_{r}"] > 0:
            raise MeasureError(f"{path}: no output noise in the {r} range")
        # A poly resistor that makes no noise means its model lost its noise.
        if not resistor > 0:
            raise MeasureError(f"{path}: the bias generator's poly resistor makes no noise")
        found[r] = {"y_zero": zero, "y_unit": (full - zero) / (2 ** BITS - 1),
                    "noise_vrms": events[f"noise_total_{r}"], "resistor_vrms": resistor}
    return found


def resistor_noise(log):
    """The poly resistor's output noise of each range, from the run's log.

    Its vector's name ends in a space, which no expression can name, so the
    deck prints every noise total and the value is read from the log.
    """
    text = pathlib.Path(log).read_text(errors="replace")
    values = re.findall(rf"^{re.escape(RESISTOR_NOISE)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != len(RANGES):
        raise MeasureError(f"{log}: {len(values)} values of {RESISTOR_NOISE}, expected {len(RANGES)}")
    try:
        return [float(value) for value in values]
    except ValueError:
        raise MeasureError(f"{log}: unparsable value of {RESISTOR_NOISE}") from None


# ----------------------------------------------------------------------------
# Transient of the slice and bits 6 to 9
# ----------------------------------------------------------------------------
# The DAC without its control logic: the slice as the slice bench feeds it,
# and bits 6 to 9 from the top level, so that the clock lines carry every
# flip-flop and the slice's drawn wiring. Words reach the level shifters
# half a nanosecond after a rising clock edge, as the control logic's would,
# and that edge is the time origin of each move. Every output is held at
# mid-scale, so its ammeter carries the bits' current and feedthrough.
# Each move copies the major carry, bits 0 to 8 one way and bit 9 the other,
# so that the lines that all bits share carry the carry's balanced load. The
# start word 511 is registered at the first edge after reset and is not
# measured. The moves run in one deck, not in decks side by side, since CI
# runs the model bench at every corner and its cores are better spent so.

TRANSIENTS = {"moves": (("start", 5e-9), ("fall", 15e-9), ("rise", 25e-9), ("fall_delay", 35e-9))}
TOP_BIT    = 9
MOVE_START = 2.5e-9
MOVE_STOP  = 12e-9

# kinds of move after which each line is high
LOW_HIGH   = {"start", "rise"}
TOP_HIGH   = {"fall", "fall_delay"}
DELAY_HIGH = {"fall_delay"}


def stop_time(moves):
    return moves[-1][1] + MOVE_STOP


def measured(moves):
    """The moves whose delays and currents the model takes."""
    return [(kind, edge) for kind, edge in moves if kind != "start"]


def own_kind(kind, k):
    """The move in which bit k makes a move of this kind, since bit 9 moves against the rest."""
    if k == TOP_BIT and kind in ("rise", "fall"):
        return {"rise": "fall", "fall": "rise"}[kind]
    return kind


def word_source(name, moves, high):
    """PWL of a 1.2 V line, high after each move whose kind is in high."""
    points, level = ["0 0"], False
    for kind, edge in moves:
        new = kind in high
        if new != level:
            start = edge + 0.5e-9
            points += [f"{start:.4e} {{vddd*{int(level)}}}", f"{start + 100e-12:.4e} {{vddd*{int(new)}}}"]
            level = new
    return f"V{name} {name}_source vss pwl({' '.join(points)})\nR{name} {name}_source {name} {{source_ohm}}"


def crossing_lines(bits, probe, moves, record):
    """A .meas of each bit's half transfer after each move's edge, and its echo."""
    lines, redirect = [], ">"
    for kind, edge in measured(moves):
        for k in bits:
            xp, xn = probe(k)
            name = f"{kind}_{k}_{round(edge * 1e9)}"
            # A failed measure keeps an old value, so each has its own name.
            lines.append(f"meas tran split_{name} when v({xp})=v({xn}) td={edge:.4e}\n"
                         f"let delay = split_{name} - {edge:.4e}\n"
                         f"echo \"delay_{name} = $&delay\" {redirect} {record}")
            redirect = ">>"
    return "\n".join(lines)


def slice_probe(k):
    return f"xslice.xsw{k}_xp", f"xslice.xsw{k}_xn"


def upper_probe(k):
    return f"xsw{k}_0.xp", f"xsw{k}_0.xn"


def slice_part():
    """The slice bench's level shifters, clock, bias, sources and slice, loads left out."""
    text = (ROOT / "benches/slice.sp").read_text()
    middle = text[text.index("* Level shifters, clock buffers and bias"):text.index(".control")]
    return "\n".join(line for line in middle.splitlines() if not re.match(r"^(Rload|Cload)", line))


def upper_chain():
    """Bits 6 to 9 of the top level, each bit's switch pairs on its own outputs."""
    text = (ROOT / "spice/ratiosteer.spice").read_text()
    lines = []
    for line in text[text.index("* Bits 6 to 9"):text.index("* Estimated wire loads")].splitlines():
        pair = re.match(r"^(xsw(\d)_\d+(\s+\S+){3}\s+)outp\s+outn\b(.*)$", line)
        if pair:
            line = f"{pair.group(1)}outp{pair.group(2)} outn{pair.group(2)}{pair.group(4)}"
        lines.append(line)
    chain = "\n".join(lines)
    for k in UPPER_BITS:
        if chain.count(f" outp{k} outn{k} ") != UPPER_COPIES[k]:
            raise MeasureError(f"spice/ratiosteer.spice: bit {k} has not {UPPER_COPIES[k]} switch pairs")
    return chain


def transient_body(bench, level, tag, moves):
    # One kit instance of 2^k units a source and cascode, as the slice bench does.
    sources = [f"xsource{k} c{k} vbp vdda vdda sg13_hv_pmos w=2u l=4u m={2 ** k}\n"
               f"xcascode{k} s{k} vcas c{k} vdda sg13_hv_pmos w=1u l=0.5u m={2 ** k}" for k in UPPER_BITS]
    upper = " ".join(f"i(vop{k}) i(von{k})" for k in UPPER_BITS)
    probes = [slice_probe(k) for k in range(SMALL_BITS)] + [upper_probe(k) for k in UPPER_BITS]
    return "\n".join([
        bench.source("benches/operating_point.inc"),
        f".param middle = {middle_volts(level)}",
        "Vclk clk_source vss pulse(0 {vddd} 4.95n 0.1n 0.1n 4.9n 10n)",
        "Rclk clk_source clk {source_ohm}",
        "Vrst rst_source vss pwl(0 0 2n 0 2.1n {vddd})",
        "Rrst rst_source rst_n {source_ohm}",
        f"Vrange range_source vss {{vddd*{level}}}",
        "Rrange range_source range {source_ohm}",
        word_source("code", moves, LOW_HIGH), word_source("top", moves, TOP_HIGH),
        word_source("dly", moves, DELAY_HIGH),
        slice_part(),
        *[f"xls{k} {'top' if k == TOP_BIT else 'code'} d{k} db{k} vddd vdda vss level_shifter\ncw_d{k} d{k} vss 10f"
          for k in UPPER_BITS],
        *sources,
        upper_chain(),
        "Vop outp vss {middle}", "Von outn vss {middle}",
        *[f"Vop{k} outp{k} vss {{middle}}\nVon{k} outn{k} vss {{middle}}" for k in UPPER_BITS],
        ".control",
        "save i(vop) i(von) " + upper + " " + " ".join(" ".join(pair) for pair in probes),
        # A tenth of a nanosecond past the last window keeps its end inside the record.
        f"tran 10p {stop_time(moves) + 0.1e-9:.4e} 0 20p",
        crossing_lines(range(SMALL_BITS), slice_probe, moves, f"slice_delays_{tag}.txt"),
        crossing_lines(UPPER_BITS, upper_probe, moves, f"upper_delays_{tag}.txt"),
        "set wr_singlescale\nset wr_vecnames",
        f"wrdata slice_currents_{tag}.txt i(vop) i(von)",
        f"wrdata upper_currents_{tag}.txt {upper}",
        ".endc"])
