# ============================================================================
# datasheet_run.py   rows, figures and records of a sign-off run
# ============================================================================
"""Strict readers of one whole ``signoff run`` for the datasheet.

The rows and corners come from the sign-off configuration and the files it
includes. The figures come from the run's report.json, spec/values.csv and
the logs and records in spec/BENCH/RUN.
"""
import csv
import hashlib
import json
import math
import pathlib
import re
import subprocess
import tomllib

EXTRACTED_MARK = "* timing_slice, extracted by Magic"
MODEL_BENCHES  = ("model", "agreement")
FIGURE_LINE    = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
VALUES_HEADER  = ["row", "where", "value", "unit", "netlist"]
COMPLETE       = ("PASS", "OPEN", "FAIL")


class RunError(Exception):
    """A run, record or file that cannot give the datasheet its figure."""


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

class Row:
    """One [[spec]] row with its limits."""

    def __init__(self, entry, origin):
        self.name    = entry["name"]
        self.about   = entry.get("about", self.name)
        self.figure  = entry.get("figure", "")
        self.least   = entry.get("min")
        self.most    = entry.get("max")
        self.unit    = entry.get("unit", "")
        self.stretch = bool(entry.get("stretch", False))
        self.samples = int(entry.get("samples", 0))
        self.corners = entry.get("corners")
        self.origin  = origin
        if self.least is None and self.most is None:
            raise RunError(f"row {self.name} has no limit")

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    def margin(self, value):
        """Distance to the nearer limit, negative outside."""
        found = math.inf
        if self.most is not None:
            found = min(found, self.most - value)
        if self.least is not None:
            found = min(found, value - self.least)
        return found

    @property
    def unit_text(self):
        """The unit as printed after a number, with none for a ratio or a count."""
        if self.unit in ("", "ratio", "count"):
            return ""
        return self.unit.replace("*", "·") if self.unit == "%" else " " + self.unit.replace("*", "·")

    def limit_text(self):
        unit = self.unit_text
        if self.least is not None and self.most is not None:
            return f"{self.least:g} to {self.most:g}{unit}"
        if self.most is not None:
            return f"at most {self.most:g}{unit}"
        return f"at least {self.least:g}{unit}"


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: cannot read ({error})") from None


def load_config(path, root="."):
    """(rows, benches, corners) of a configuration and its includes."""
    root = pathlib.Path(root)
    rows, benches, corners = [], [], []

    def visit(name):
        data = read_toml(root / name)
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            visit(other)
        rows.extend(Row(entry, name) for entry in data.get("spec", []))
        benches.extend(entry["name"] for entry in data.get("bench", []))
        corners.extend(data.get("corner", []))

    visit(path)
    if not rows or not corners:
        raise RunError(f"{path}: no [[spec]] row or no [[corner]]")
    return rows, benches, corners


# ----------------------------------------------------------------------------
# Report and values
# ----------------------------------------------------------------------------

def read_report(path):
    """report.json of a whole run, with its spec check."""
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: cannot read ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise RunError(f"{path}: no checks in the report")
    verdict = report.get("verdict")
    if verdict not in COMPLETE or report.get("not_run"):
        raise RunError(f"{path}: verdict {verdict}, not run "
                       f"{report.get('not_run')}, so the run is not whole")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise RunError(f"{path}: the report has no spec check with items")
    return report


def item_texts(report):
    """{row name: (status, text)} of the spec check."""
    return {item["name"]: (item["status"], item.get("text", ""))
            for item in report["checks"]["spec"]["items"]}


def read_values(path):
    """{row: [(value, where, netlist)]} from spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error})") from None
    if not table or table[0] != VALUES_HEADER:
        raise RunError(f"{path}:1: header must be {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: {len(line)} fields, expected 5")
        name, where, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: value {text!r} is no number") from None
        if not math.isfinite(value) or not where:
            raise RunError(f"{path}:{number}: value or place missing")
        values.setdefault(name, []).append((value, where, netlist))
    return values


def worst(row, values):
    """(value, where, netlist) with the least margin; the first of equals."""
    if not values:
        raise RunError(f"row {row.name} has no value")
    return min(values, key=lambda entry: row.margin(entry[0]))


def corner_of(where, corners):
    word = where.split()[0]
    if word not in corners:
        raise RunError(f"place {where!r} names no corner of {', '.join(corners)}")
    return word


# ----------------------------------------------------------------------------
# Run folders and logs
# ----------------------------------------------------------------------------

def run_folder(run, bench, name):
    folder = pathlib.Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise RunError(f"{folder}: no such run folder")
    return folder


def find_records(run, bench, name):
    """Every file called name under the bench's run folders, sorted."""
    found = sorted((pathlib.Path(run) / "spec" / bench).rglob(name))
    if not found:
        raise RunError(f"{pathlib.Path(run) / 'spec' / bench}: no record {name}")
    return found


def read_figures(path):
    """{name: text} of the 'name = value' lines of a log."""
    try:
        lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error})") from None
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def figure(folder, name):
    """One figure of a run folder, from its post.log or run.log."""
    found = {}
    for log in ("run.log", "post.log"):
        if (pathlib.Path(folder) / log).exists():
            found.update(read_figures(pathlib.Path(folder) / log))
    if name not in found:
        raise RunError(f"{folder}: no figure {name} in run.log or post.log")
    try:
        value = float(found[name])
    except ValueError:
        raise RunError(f"{folder}: figure {name} = {found[name]!r} is no number") from None
    if not math.isfinite(value):
        raise RunError(f"{folder}: figure {name} is not finite")
    return value


def source_of(row, run, folder_name):
    """model, extracted slice or schematic, from the cells the run simulated."""
    if row.bench in MODEL_BENCHES:
        return "model"
    cells = run_folder(run, row.bench, folder_name) / "cells.spice"
    try:
        text = cells.read_text(errors="replace")
    except OSError as error:
        raise RunError(f"{cells}: cannot read ({error})") from None
    return "extracted slice" if EXTRACTED_MARK in text else "schematic"


def folder_name(where):
    """tt range_hi=1 sample 3 -> tt_range_hi_1_sample_3."""
    return re.sub(r"[= ]", "_", where)


# ----------------------------------------------------------------------------
# Commit of the run
# ----------------------------------------------------------------------------

def stale_inputs(report, root="."):
    """Inputs whose content differs from what the run read."""
    stale = []
    for name, digest in report.get("inputs", {}).items():
        path = pathlib.Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    return stale


def commit_text(report, root="."):
    """The commit whose tracked files the run read, with a note of changes."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise RunError(f"git gives no commit ({head.stderr.strip()})")
    inputs = list(report.get("inputs", {}))
    tracked = git("ls-files", "--", *inputs).stdout.split() if inputs else []
    changed = git("diff", "--name-only", "HEAD", "--", *tracked).stdout.split() if tracked else []
    text = f"commit {head.stdout.strip()}"
    if changed:
        text += f" with {len(changed)} changed files"
    return text
