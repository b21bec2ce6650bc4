# ============================================================================
# op_check.py   operating point of every whole-DAC deck
# ============================================================================
"""Operating point of each whole-DAC deck at the corner that signoff gives.

    python3 benches/op_check.py                        the bench, from signoff
    python3 benches/op_check.py watch OUT ... --while PID
    python3 benches/op_check.py table OUT ... --results FOLDER

The bench writes op-only decks in SIGNOFF_DIR: the corner's header, the
cells, the deck's parameters, the deck's lines with the project's includes
written out, and a control block that solves the operating point alone with
the transient fallback switched off. At tt each deck also runs in three
other orders of its element lines, and the glitch deck over the four
mismatch seeds of the glitch row. Each case prints one line, and the run
ends with op_cases and op_failures. It exits with 1 when a case fails.

Settings in the environment:
    CORES    runs at once, default OMP_NUM_THREADS as signoff gives it
    ORDERS   1 or 0, the three other line orders, default 1 at tt only
    SAMPLES  0 to 4, mismatch seeds of the glitch deck, default 4 at tt only
    DECKS    deck names with spaces or commas between them, default all

watch prints the case lines of signoff runs under each OUT as they come,
until PID has ended. table gathers every run under each OUT into a table
and the total counts, writes them to the results folder, and exits with 1
when a case failed or a run left no counts.
"""
import argparse
import dataclasses
import json
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.record import MeasureError, is_number
from model.decks import SEEDS, Bench, mismatch_header

# ----------------------------------------------------------------------------
# Decks and their parameter sets
# ----------------------------------------------------------------------------
# The sets that the rows of each deck use, in the sign-off configuration
# and the crossings. A test holds this table to those rows.
DECKS = {
    "glitch":       [{"range_hi": 1, "delay_on": 1}],
    "glitch_delay": [{"range_hi": 1}],
    "settling":     [{"range_hi": 1}, {"range_hi": 0}],
    "power":        [{"range_hi": 1}],
    "function":     [{"range_hi": 1}, {"range_hi": 0}],
    "ramp":         [{"range_hi": 1}],
}
SAMPLE_DECK = "glitch"
ORDERS      = ("natural", "reversed", "stimulus_last", "interleaved")
GROUPS      = ("sources", "stimulus", "loads", "dac")
RECORD      = "cases.jsonl"

# The transient fallback is switched off (a step of 0 deselects it), so
# that a failed operating point ends by count and never by a time-out.
CONTROL = """.control
optran 1 1 1 0 10u 0
op
let op_outp = v(outp)
echo "op_check_status = $sim_status"
echo "op_check_outp = $&op_outp"
.endc"""

STEPPINGS = (("Source stepping completed",       "source stepping"),
             ("True gmin stepping completed",    "true gmin"),
             ("Dynamic gmin stepping completed", "dynamic gmin"))
STARTED   = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping")
FAILURES  = re.compile(r"operating point could not be simulated|simulation\(s\) aborted|"
                       r"Transient op started|^\s*(Error|Fatal)\b|Timestep too small", re.M | re.I)
INCLUDE   = re.compile(r"""^\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Line:
    """One logical line of a deck, continuations included."""
    text:   str
    origin: str
    group:  str = ""

    @property
    def element(self):
        return bool(self.group)


def expand(path, pdk, root=ROOT, parents=()):
    """(text, origin) of each physical line, with the project's includes written in place.

    Kit files stay as includes with their path written out. A missing file
    raises MeasureError.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    origin = str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
    for raw in text.splitlines():
        line = raw.replace("$ROOT", str(root)).replace("$PDK_ROOT", pdk)
        match = INCLUDE.match(line)
        if not match:
            yield line, origin
            continue
        target = pathlib.Path(match[1])
        if not target.is_absolute():
            target = path.parent / target
        if target.is_relative_to(root) and not target.is_relative_to(pdk):
            if target in parents or target == path:
                raise MeasureError(f"{path}: {target} includes itself")
            yield from expand(target, pdk, root, (*parents, path))
        elif not target.exists():
            raise MeasureError(f"{path}: the include {target} does not exist")
        else:
            yield f".include {target}", origin


def group_of(text, origin):
    """sources, stimulus, loads or dac for an element line."""
    if "/stimulus/" in f"/{origin}":
        return "stimulus"
    if text[0] in "xX":
        return "dac"
    if origin.endswith("whole_dac.inc"):
        return "loads"
    return "sources"


def deck_lines(physical):
    """Logical lines without comments, control block or .end, each element with its group."""
    joined, control = [], False
    for text, origin in physical:
        stripped = text.strip()
        word = stripped.split()[0].lower() if stripped else ""
        if word == ".control":
            control = True
        if control or not stripped or stripped[0] == "*" or word == ".end":
            control = control and word != ".endc"
            continue
        if stripped[0] == "+":
            if not joined:
                raise MeasureError(f"{origin}: a continuation line with no line before it")
            joined[-1] = (joined[-1][0] + "\n" + text, joined[-1][1])
            continue
        joined.append((text, origin))
    if control:
        raise MeasureError("a .control block without its .endc")
    lines, depth = [], 0
    for text, origin in joined:
        word = text.split()[0].lower()
        depth += (word == ".subckt") - (word == ".ends")
        element = depth == 0 and word[0] not in ".+" and word != ".ends"
        lines.append(Line(text, origin, group_of(text.strip(), origin) if element else ""))
    if depth != 0:
        raise MeasureError("a .subckt without its .ends")
    return lines


def reorder(lines, order):
    """The lines with the elements in the named order, every other line in its place.

    reversed turns the element lines round. stimulus_last moves the
    stimulus behind every other element. interleaved takes a source and a
    load in turn, then the rest in their own order.
    """
    elements = [line for line in lines if line.element]
    if order == "natural":
        moved = elements
    elif order == "reversed":
        moved = elements[::-1]
    elif order == "stimulus_last":
        moved = ([line for line in elements if line.group != "stimulus"]
                 + [line for line in elements if line.group == "stimulus"])
    elif order == "interleaved":
        sources = [line for line in elements if line.group == "sources"]
        loads   = [line for line in elements if line.group == "loads"]
        paired  = [line for pair in zip(sources, loads) for line in pair]
        paired += sources[len(loads):] + loads[len(sources):]
        moved   = paired + [line for line in elements if line.group not in ("sources", "loads")]
    else:
        raise MeasureError(f"unknown line order {order}; use one of {', '.join(ORDERS)}")
    slots = iter(moved)
    return [next(slots) if line.element else line for line in lines]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Case:
    deck:       str
    parameters: dict
    order:      str = "natural"
    sample:     int = 0

    @property
    def name(self):
        words = [self.deck, *(f"{key}_{value}" for key, value in self.parameters.items())]
        words.append(f"sample_{self.sample}" if self.sample else self.order)
        return "_".join(words)

    @property
    def variant(self):
        return f"sample {self.sample}" if self.sample else f"order {self.order}"


def header_parameters(header):
    """{name: text} of the .param lines of a header."""
    return {name.lower(): value for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", header)}


def parameter_sets(deck, environ):
    """The deck's sets, each parameter that signoff sets taken as it is given."""
    sets = []
    for chosen in DECKS[deck]:
        given = dict(chosen)
        for name in given:
            value = environ.get(f"SIGNOFF_{name.upper()}", "")
            if value:
                if not is_number(value):
                    raise MeasureError(f"SIGNOFF_{name.upper()}={value} is not a number")
                given[name] = int(float(value)) if float(value).is_integer() else float(value)
        if given not in sets:
            sets.append(given)
    return sets


def switch(environ, name, default):
    value = environ.get(name, "")
    if value == "":
        return default
    if value not in ("0", "1"):
        raise MeasureError(f"{name}={value}; use 0 or 1")
    return value == "1"


def whole_number(environ, name, default, lowest, highest):
    value = environ.get(name, "")
    if value == "":
        return default
    if not value.isdigit() or not lowest <= int(value) <= highest:
        raise MeasureError(f"{name}={value} is not a whole number from {lowest} to {highest}")
    return int(value)


def chosen_decks(environ):
    names = [name for name in re.split(r"[\s,]+", environ.get("DECKS", "")) if name]
    unknown = [name for name in names if name not in DECKS]
    if unknown:
        raise MeasureError(f"DECKS holds {' '.join(unknown)}; use some of {' '.join(DECKS)}")
    return names or list(DECKS)


def cases_of(environ):
    """Every case of the corner, in the order they are started."""
    typical = environ.get("SIGNOFF_CORNER") == "tt"
    orders  = ORDERS if switch(environ, "ORDERS", typical) else ORDERS[:1]
    samples = whole_number(environ, "SAMPLES", len(SEEDS) if typical else 0, 0, len(SEEDS))
    found = []
    for deck in chosen_decks(environ):
        for parameters in parameter_sets(deck, environ):
            found += [Case(deck, parameters, order) for order in orders]
            if deck == SAMPLE_DECK:
                found += [Case(deck, parameters, sample=seed) for seed in SEEDS[:samples]]
    return found


def deck_text(bench, case, path=None):
    """The op-only deck of a case, from benches/DECK.sp or the path given."""
    lines = deck_lines(expand(path or ROOT / "benches" / f"{case.deck}.sp", bench.pdk))
    header = mismatch_header(bench.header, case.sample) if case.sample else bench.header
    fixed = header_parameters(header)
    parameters = [f".param {name}={value}" for name, value in case.parameters.items() if name not in fixed]
    body = "\n".join(line.text for line in reorder(lines, case.order))
    return (f"* op_check {case.name}\n{header}\n.include {bench.netlist}\n"
            + "\n".join(parameters) + f"\n{body}\n{CONTROL}\n.end\n")


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def verdict(text):
    """(converged, stepping) of an op-only run's log.

    A case converges only when its status and output level are printed,
    the status is 0, and no failure, error or transient op stands in the
    log. The stepping is the last method that completed, or direct.
    """
    status = re.findall(r"^op_check_status = (\S*)\s*$", text, re.M)
    level  = re.findall(r"^op_check_outp = (\S*)\s*$", text, re.M)
    if status != ["0"] or len(level) != 1 or not is_number(level[0]) or FAILURES.search(text):
        return False, "none"
    for marker, name in STEPPINGS:
        if marker in text:
            return True, name
    if STARTED.search(text):
        return False, "none"
    return True, "direct"


def case_line(case, converged, stepping, seconds):
    parameters = " ".join(f"{key}={value}" for key, value in case.parameters.items())
    return (f"{case.deck:<13} {parameters:<22} {case.variant:<20} "
            f"{'converged' if converged else 'failed':<10} {stepping:<16} {seconds:7.1f} s")


def counts_lines(results):
    """The closing count lines of a list of converged flags."""
    return [f"op_cases = {len(results)}", f"op_failures = {sum(not ok for ok in results)}"]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_case(bench, case, record):
    folder = bench.folder / case.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text(deck_text(bench, case))
    start = time.monotonic()
    with open(folder / "op.log", "w") as handle:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "op.sp"], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    converged, stepping = verdict((folder / "op.log").read_text(errors="replace"))
    converged = converged and done.returncode == 0
    stepping = stepping if converged else "none"
    line = case_line(case, converged, stepping, seconds)
    entry = {"deck": case.deck, "parameters": case.parameters, "variant": case.variant,
             "converged": converged, "stepping": stepping, "seconds": round(seconds, 1),
             "corner": bench.corner, "temp": os.environ.get("SIGNOFF_TEMP", ""),
             "vdd": bench.vdd, "log": str(folder / "op.log")}
    with record.lock:
        print(line, flush=True)
        with open(record.path, "a") as handle:
            handle.write(json.dumps(entry) + "\n")
    return converged


class Record:
    """The case file of a run, written one line a case by the workers."""

    def __init__(self, path):
        self.path = path
        self.lock = threading.Lock()
        path.write_text("")


def bench_main(environ=os.environ):
    bench = Bench(environ)
    cores = whole_number(environ, "CORES", whole_number(environ, "OMP_NUM_THREADS", 1, 1, 256), 1, 256)
    cases = cases_of(environ)
    record = Record(bench.folder / RECORD)
    for case in cases:
        deck_text(bench, case)
    print(f"{len(cases)} cases at {bench.corner}, {cores} at once", flush=True)
    with ThreadPoolExecutor(cores) as pool:
        results = list(pool.map(lambda case: run_case(bench, case, record), cases))
    for line in counts_lines(results):
        print(line, flush=True)
    return 0 if all(results) else 1


# ----------------------------------------------------------------------------
# Watch and table
# ----------------------------------------------------------------------------

def runs_under(out):
    """Run folders of op_check under a signoff output folder."""
    return sorted(path for path in pathlib.Path(out, "spec", "op_check").glob("*") if path.is_dir())


def read_cases(folder):
    path = folder / RECORD
    if not path.exists():
        return []
    entries = []
    for text in path.read_text().splitlines():
        try:
            entries.append(json.loads(text))
        except json.JSONDecodeError:
            raise MeasureError(f"{path}: unreadable line {text[:60]!r}") from None
    return entries


def run_counts(folder):
    """(cases, failures) that the run printed, or None when it printed none."""
    log = folder / "command.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    cases    = re.findall(r"^op_cases = (\d+)\s*$", text, re.M)
    failures = re.findall(r"^op_failures = (\d+)\s*$", text, re.M)
    if len(cases) != 1 or len(failures) != 1:
        return None
    return int(cases[0]), int(failures[0])


def watch(outs, pid, every=5.0):
    shown = {}
    while True:
        alive = pid_alive(pid)
        for out in outs:
            for folder in runs_under(out):
                try:
                    entries = read_cases(folder)
                except MeasureError:
                    continue
                for entry in entries[shown.get(folder, 0):]:
                    print(f"{folder.name:<46} {entry_line(entry)}", flush=True)
                shown[folder] = len(entries)
        if not alive:
            return 0
        time.sleep(every)


def pid_alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def entry_line(entry):
    parameters = " ".join(f"{key}={value}" for key, value in entry["parameters"].items())
    verdict_word = "converged" if entry["converged"] else "failed"
    return (f"{entry['deck']:<13} {parameters:<22} {entry['variant']:<20} "
            f"{verdict_word:<10} {entry['stepping']:<16} {entry['seconds']:7.1f} s")


def table(outs, results):
    """Summary of every run under the outputs, its cases and the totals. 1 when anything failed."""
    problems = [f"{out}: no run of op_check" for out in outs if not runs_under(out)]
    summary = ["| Run | Cases | Failures | Stepping | Longest (s) |", "|---|---|---|---|---|"]
    cases = ["| Run | Deck | Parameters | Order or sample | Verdict | Stepping | Seconds |",
             "|---|---|---|---|---|---|---|"]
    every, failed = [], []
    for folder in [folder for out in outs for folder in runs_under(out)]:
        entries = read_cases(folder)
        bad = [entry for entry in entries if not entry["converged"]]
        counted = run_counts(folder)
        if counted is None:
            problems.append(f"{folder}: the run printed no counts (crash, time-out or refusal)")
        elif counted != (len(entries), len(bad)):
            problems.append(f"{folder}: its counts {counted} differ from its {len(entries)} case lines")
        steppings = sorted({entry["stepping"] for entry in entries})
        longest = max((entry["seconds"] for entry in entries), default=0.0)
        summary.append(f"| {folder.name} | {len(entries)} | {len(bad)} | {', '.join(steppings)} | {longest:.1f} |")
        for entry in entries:
            parameters = " ".join(f"{key}={value}" for key, value in entry["parameters"].items())
            cases.append(f"| {folder.name} | {entry['deck']} | {parameters} | {entry['variant']} | "
                         f"{'converged' if entry['converged'] else 'failed'} | {entry['stepping']} | "
                         f"{entry['seconds']:.1f} |")
        every += [(folder.name, entry) for entry in entries]
        failed += [(folder.name, entry) for entry in bad]
    totals = [f"op_runs = {len(summary) - 2}",
              *counts_lines([entry["converged"] for _, entry in every]),
              f"op_run_problems = {len(problems)}"]
    results = pathlib.Path(results)
    results.mkdir(parents=True, exist_ok=True)
    (results / "table.md").write_text("\n".join(summary) + "\n\n" + "\n".join(cases) + "\n")
    (results / "counts.txt").write_text("\n".join(totals + problems) + "\n")
    (results / "cases.txt").write_text("".join(f"{name:<46} {entry_line(entry)}\n" for name, entry in every))
    print("\n".join(summary))
    for name, entry in failed:
        print(f"failed case: {name} {entry_line(entry)}")
    print("\n".join(problems + totals))
    return 0 if not failed and not problems and every else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="mode")
    watching = sub.add_parser("watch")
    watching.add_argument("outs", nargs="+")
    watching.add_argument("--while", dest="pid", type=int, required=True)
    tabling = sub.add_parser("table")
    tabling.add_argument("outs", nargs="+")
    tabling.add_argument("--results", required=True)
    args = parser.parse_args(argv)
    try:
        if args.mode == "watch":
            return watch(args.outs, args.pid)
        if args.mode == "table":
            return table(args.outs, args.results)
        return bench_main()
    except MeasureError as error:
        print(f"op_check: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
