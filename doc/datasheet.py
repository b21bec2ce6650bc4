# ============================================================================
# datasheet.py   datasheet and plots from a whole sign-off run
# ============================================================================
"""Datasheet of ratiosteer from one whole run of its sign-off configuration.

    python3 doc/datasheet.py check RUN
    python3 doc/datasheet.py write RUN --spectrum-hi PNG --spectrum-lo PNG

check exits 0 when RUN holds a whole run whose inputs are unchanged. write
makes doc/datasheet.rst and its plots in doc/ from the template beside it.
"""
import argparse
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "doc")]

import numpy as np

from datasheet_run import (RunError, commit_text, corner_of, figure,
                           find_records, folder_name, item_texts, load_config,
                           read_report, read_values, run_folder, source_of,
                           stale_inputs, worst)
from measure import glitch as glitch_measure
from measure import linearity as linearity_measure
from measure.record import (MeasureError, level_before, number, read_events,
                            read_record)

CONFIG      = "signoff/ratiosteer.toml"
LIMITS      = "signoff/ratiosteer.limits.toml"
TEMPLATE    = ROOT / "doc" / "datasheet.template"
DOC         = ROOT / "doc"
GLITCH_AT   = "delay_on_1_range_hi_1"
SKEW_BITS   = range(9)
SEEDS       = 16
PLOT_SIZE   = (6.4, 3.0)
PLOT_DPI    = 100
NANOSECOND  = 1e-9
PICOSECOND  = 1e-12
FULL_SCALE  = 1023
SETTLING_VIEW = (5, 16)


# ----------------------------------------------------------------------------
# reStructuredText helpers
# ----------------------------------------------------------------------------

def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(str(w) for w in widths), ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def number_text(value):
    return f"{value:.4g}"


# ----------------------------------------------------------------------------
# Electrical characteristics
# ----------------------------------------------------------------------------

def row_entry(row, run, values, items, pending, benches, corners):
    """Cells of one row: limit, worst, where, source, status."""
    found = values.get(row.name, [])
    status, text = items.get(row.name, ("", ""))
    if not found:
        if row.bench not in benches:
            return [row.limit_text(), "not built yet", "", "", "bench not built yet"]
        if status == "pass":
            raise RunError(f"row {row.name} passed in the report but has no value in values.csv")
        reason = text.split("; see ")[0] or "the run gave no value"
        return [row.limit_text(), "no value", "", "", reason]
    value, where, _ = worst(row, found)
    corner_of(where, corners)
    source = source_of(row, run, folder_name(where))
    met = row.margin(value) >= 0
    state = "met" if met else "missed"
    if row.stretch:
        state = f"stretch, {state}"
    elif status not in ("pass", "fail", "error") or (status == "pass") != met:
        raise RunError(f"row {row.name}: the report says {status or 'nothing'}, "
                       f"and its worst value is {state}")
    elif row.name in pending:
        state += ", open in the pending list"
    unit = "" if row.unit in ("ratio", "count") else f" {row.unit}"
    return [row.limit_text(), f"{number_text(value)}{unit}", where, source, state]


def characteristics(rows, run, values, report, benches, corners, own):
    items, pending = item_texts(report), open_items(report)
    header = ["Row", "Limit", "Worst", "Where", "Source", "Status"]
    body = [[row.about, *row_entry(row, run, values, items, pending, benches, corners)]
            for row in rows if (row.origin != LIMITS) == own]
    return table(header, body, (30, 12, 10, 16, 10, 22))


def open_items(report):
    """Status 'open' where the pending list holds a row."""
    return {item["name"]: item.get("pending", "")
            for item in report["checks"]["spec"]["items"] if "pending" in item}


def glitch_corners(run, values, corners):
    """Glitch with its lobes at every corner, power where it was run."""
    body = []
    power = {corner_of(where, corners): value for value, where, _ in values.get("power", [])}
    for value, where, _ in values.get("glitch", []):
        corner = corner_of(where, corners)
        folder = run_folder(run, "glitch", folder_name(where))
        body.append([corner, number_text(value),
                     number_text(figure(folder, "lobe_positive_pvs")),
                     number_text(figure(folder, "lobe_negative_pvs")),
                     number_text(max(figure(folder, f"{side}_lobe_{sign}_pvs")
                                     for side in ("outp", "outn")
                                     for sign in ("positive", "negative"))),
                     number_text(power[corner]) if corner in power else "not run"])
    if not body:
        raise RunError("the run has no glitch value at any corner")
    header = ["Corner", "Net glitch (pV·s)", "Positive lobe (pV·s)", "Negative lobe (pV·s)",
              "Largest lobe of one output (pV·s)", "Power (mW)"]
    return table(header, body, (12, 14, 14, 14, 18, 10))


def timing(run, values, corners):
    """Latency and the skew of bits 0 to 8 against bit 9 at every corner."""
    places = [where for _, where, _ in values.get("glitch", [])]
    if not places:
        raise RunError("the run has no glitch run to take the timing from")
    folders = {corner_of(where, corners): run_folder(run, "glitch", folder_name(where))
               for where in places}
    names = list(folders)
    body = [["Latency (ns)", *(number_text(figure(folders[c], "latency_ns")) for c in names)]]
    body += [[f"Bit {k} (ps)", *(f"{figure(folders[c], f'skew_bit{k}_ps'):.1f}" for c in names)]
             for k in SKEW_BITS]
    return table(["Quantity", *names], body, (16, *([10] * len(names))))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def tt_record(run, bench, name):
    """The one record of that name in a tt run folder of the bench."""
    found = [path for path in find_records(run, bench, name)
             if path.parent.name.split("_")[0] == "tt"]
    if len(found) != 1:
        raise RunError(f"{run}/spec/{bench}: {len(found)} records {name} at tt, expected one")
    return found[0]


def carry_error(path, events):
    """Time from the carry edge and vd less the ideal step, in volts."""
    record = read_record(path)
    time, vd = record.time, record.column("vd")
    step_edge, step_end, carry_edge, carry_end = (
        number(events, name) for name in ("step_edge", "step_end", "carry_edge", "carry_end"))
    delay = glitch_measure.latency(time, vd, step_edge, step_end)
    t, error, _ = glitch_measure.carry_error(time, vd, carry_edge, carry_end, carry_edge + delay)
    return t - carry_edge, error


def plot_glitch(run, out):
    events = read_events(ROOT / "benches/stimulus/glitch.events", glitch_measure.EVENTS)
    plt = pyplot()
    figure_, axis = plt.subplots(figsize=PLOT_SIZE)
    for name, label in (("glitch_off.txt", "buffers bypassed"), ("glitch_on.txt", "buffers in")):
        t, error = carry_error(tt_record(run, "glitch_delay", name), events)
        area = glitch_measure.trapezoid(t, error) / PICOSECOND
        axis.plot(t / NANOSECOND, error * 1e3, label=f"{label}, net {area:+.2f} pV·s")
    axis.set_xlabel("time after the carry clock edge (ns)")
    axis.set_ylabel("vd less ideal step (mV)")
    axis.set_title("Major carry 511 to 512, high range, tt")
    axis.grid(alpha=0.3)
    axis.legend()
    figure_.tight_layout()
    figure_.savefig(out, dpi=PLOT_DPI)
    plt.close(figure_)


def plot_settling(run, out):
    events = read_events(ROOT / "benches/stimulus/settling.events", ("up_edge", "up_end"))
    edge, end = number(events, "up_edge"), number(events, "up_end")
    plt = pyplot()
    figure_, (whole, band) = plt.subplots(1, 2, figsize=PLOT_SIZE)
    for range_hi, label in ((1, "high range"), (0, "low range")):
        folder = run_folder(run, "settling", f"tt_range_hi_{range_hi}")
        record = read_record(folder / "settling.txt")
        time, vd = record.time, record.column("vd")
        start = level_before(time, vd, edge, "level before the up step")
        final = level_before(time, vd, end, "final level of the up step")
        if final == start:
            raise RunError(f"{folder}: the up step does not move the output")
        inside = (time >= edge) & (time <= end)
        t = (time[inside] - edge) / NANOSECOND
        codes = (vd[inside] - start) / (final - start) * FULL_SCALE
        whole.plot(t, codes / FULL_SCALE, label=label)
        band.plot(t, codes - FULL_SCALE, label=label)
    for axis in (whole, band):
        axis.set_xlabel("time after the clock edge (ns)")
        axis.set_xlim(*SETTLING_VIEW)
        axis.grid(alpha=0.3)
    whole.set_ylabel("share of full scale")
    whole.set_title("Step 0 to 1023, tt")
    band.set_ylabel("error (LSB)")
    band.set_ylim(-4, 4)
    band.axhspan(-0.5, 0.5, color="grey", alpha=0.2, label="0.5 LSB band")
    band.set_title("Near the final level")
    band.legend()
    figure_.tight_layout()
    figure_.savefig(out, dpi=PLOT_DPI)
    plt.close(figure_)


def plot_linearity(run, out):
    paths = find_records(run, "linearity", "currents.txt")
    if len(paths) != SEEDS:
        raise RunError(f"{run}/spec/linearity: {len(paths)} records currents.txt, expected {SEEDS}")
    plt = pyplot()
    figure_, (steps, bends) = plt.subplots(1, 2, figsize=PLOT_SIZE)
    bits = np.arange(linearity_measure.BITS)
    for path in paths:
        currents = linearity_measure.bit_currents(read_events(path, linearity_measure.NAMES))
        lsb = linearity_measure.end_point_lsb(currents)
        steps.plot(bits, linearity_measure.dnl(currents, lsb), "o", markersize=3, alpha=0.6)
        bends.plot(linearity_measure.inl(currents, lsb), linewidth=0.7, alpha=0.7)
    steps.set_xlabel("bit k, code 2^k - 1 to 2^k")
    steps.set_ylabel("DNL (LSB)")
    steps.set_title(f"DNL, {len(paths)} seeds, high range, tt")
    bends.set_xlabel("code")
    bends.set_ylabel("INL (LSB)")
    bends.set_title(f"INL, {len(paths)} seeds")
    for axis in (steps, bends):
        axis.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(out, dpi=PLOT_DPI)
    plt.close(figure_)


def copy_spectrum(source, out):
    source = pathlib.Path(source)
    if not source.is_file() or source.stat().st_size == 0:
        raise RunError(f"{source}: no spectrum of the model; make model-sfdr writes it")
    shutil.copyfile(source, out)


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

def corners_table(corners):
    body = [[c["name"], c.get("process", ""), f"{c['vdd']:g}", f"{c['params']['vddd']:g}",
             f"{c['temp']:g}", c.get("res", "typical")] for c in corners]
    return table(["Corner", "Process", "vdda (V)", "vddd (V)", "Temperature (°C)", "Passives"],
                 body, (12, 10, 10, 10, 14, 10))


def write(run, spectrum_hi, spectrum_lo, out=DOC):
    run = pathlib.Path(run)
    report = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv")
    plots = {
        "datasheet_glitch.png":      lambda path: plot_glitch(run, path),
        "datasheet_settling.png":    lambda path: plot_settling(run, path),
        "datasheet_linearity.png":   lambda path: plot_linearity(run, path),
        "datasheet_spectrum_hi.png": lambda path: copy_spectrum(spectrum_hi, path),
        "datasheet_spectrum_lo.png": lambda path: copy_spectrum(spectrum_lo, path),
    }
    made = {name: pathlib.Path(out) / f".{name}" for name in plots}
    try:
        for name, draw in plots.items():
            draw(made[name])
        text = datasheet(run, report, values)
        for name, temporary in made.items():
            temporary.replace(pathlib.Path(out) / name)
    finally:
        for temporary in made.values():
            temporary.unlink(missing_ok=True)
    (pathlib.Path(out) / "datasheet.rst").write_text(text)


def datasheet(run, report, values):
    rows, benches, corners = load_config(CONFIG, ROOT)
    names = [c["name"] for c in corners]
    if not (DOC / "timing_slice_layout.png").is_file():
        raise RunError("doc/timing_slice_layout.png is missing; make layout-plot draws it")

    fields = {
        "@RUN@":         f"``signoff run {CONFIG}`` at {commit_text(report, ROOT)}",
        "@VERDICT@":     report["verdict"],
        "@CORNERS@":     corners_table(corners),
        "@ROWS@":        characteristics(rows, run, values, report, benches, names, own=False),
        "@OWN_ROWS@":    characteristics(rows, run, values, report, benches, names, own=True),
        "@GLITCH@":      glitch_corners(run, values, names),
        "@TIMING@":      timing(run, values, names),
    }
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        if key not in text:
            raise RunError(f"{TEMPLATE}: no field {key}")
        text = text.replace(key, value)
    return text


def check(run):
    report = read_report(pathlib.Path(run) / "report.json")
    stale = stale_inputs(report, ROOT)
    if stale:
        raise RunError(f"{run}: {len(stale)} inputs changed since the run, "
                       f"{', '.join(stale[:5])}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("action", choices=("check", "write"))
    parser.add_argument("run")
    parser.add_argument("--spectrum-hi")
    parser.add_argument("--spectrum-lo")
    args = parser.parse_args(argv)
    try:
        if args.action == "check":
            check(args.run)
        else:
            if not args.spectrum_hi or not args.spectrum_lo:
                raise RunError("write needs --spectrum-hi and --spectrum-lo")
            write(args.run, args.spectrum_hi, args.spectrum_lo)
    except (RunError, MeasureError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
