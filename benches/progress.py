# ============================================================================
# progress.py   start and end lines of the runs of signoff
# ============================================================================
"""Prints a line as each run of a signoff run starts and as it ends.

    python3 benches/progress.py CONFIG OUT --while PID [--every 15]

A run starts when its folder under OUT/spec/BENCH gets run.log.cmd. It ends
when its figures are printed, in post.log for a bench with a post script and
in run.log otherwise. The end line gives the figures that the rows of CONFIG
take from the bench. Once PID has gone, runs that never ended are printed as
ended with no figure.
"""
import argparse
import os
import pathlib
import re
import sys
import time
import tomllib

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def benches_of(config, root="."):
    """{bench: (has a post script, [figure names of its rows])}."""
    found, figures = {}, {}

    def visit(name):
        with open(pathlib.Path(root) / name, "rb") as handle:
            data = tomllib.load(handle)
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            visit(other)
        for bench in data.get("bench", []):
            found[bench["name"]] = "post" in bench
        for row in data.get("spec", []):
            bench, _, quantity = row.get("figure", "").partition(".")
            if quantity and quantity not in figures.setdefault(bench, []):
                figures[bench].append(quantity)

    visit(config)
    return {name: (post, figures.get(name, [])) for name, post in found.items()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError:
        return ""


def figures_of(folder, post):
    """{name: value} once the run has printed its figures, else None."""
    if post and not (folder / "post.log.cmd").exists():
        return None
    text = read(folder / ("post.log" if post else "run.log"))
    found = dict(FIGURE_LINE.findall(text))
    if not found:
        return None
    if post:
        found = dict(FIGURE_LINE.findall(read(folder / "run.log"))) | found
    return found


def end_line(name, found, wanted):
    if found is None:
        return f"end   {name}: no figure"
    shown = [f"{key} = {found[key]}" for key in wanted if key in found]
    return f"end   {name}: " + (", ".join(shown) or "figures printed, none of a row")


class Watch:
    """Start and end lines of the run folders under out/spec."""

    def __init__(self, benches, out, since=0.0):
        self.benches = benches
        self.spec    = pathlib.Path(out) / "spec"
        self.since   = since
        self.started = set()
        self.ended   = set()

    def scan(self, last=False):
        lines = []
        for bench, (post, wanted) in self.benches.items():
            for command in sorted((self.spec / bench).glob("*/run.log.cmd")):
                # A folder of an earlier run may stand until signoff empties OUT.
                if command.stat().st_mtime < self.since:
                    continue
                folder = command.parent
                name = f"{bench} {folder.name}"
                if name not in self.started:
                    self.started.add(name)
                    lines.append(f"start {name}")
                if name in self.ended:
                    continue
                found = figures_of(folder, post)
                if found is not None or last:
                    self.ended.add(name)
                    lines.append(end_line(name, found, wanted))
        return lines


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="progress.py", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("--while", dest="pid", type=int, required=True)
    parser.add_argument("--every", type=float, default=15.0)
    args = parser.parse_args(argv)
    try:
        watch = Watch(benches_of(args.config), args.out, since=time.time() - 1)
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"progress.py: cannot read {args.config} ({error})", file=sys.stderr)
        return 1
    running = True
    while running:
        running = alive(args.pid)
        for line in watch.scan(last=not running):
            print(f"{time.strftime('%H:%M:%S')} {line}", flush=True)
        if running:
            time.sleep(args.every)
    return 0


if __name__ == "__main__":
    sys.exit(main())
