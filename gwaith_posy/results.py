# ----------------------------------------------------------------------
# results.py   Sign-off figures into a block's datasheet
# ----------------------------------------------------------------------

import argparse
import csv
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .ngspice import SpiceError, parse_figures

BEGIN      = "<!-- results begin: written by python -m gwaith_posy.results from the run named below; do not edit -->"
END        = "<!-- results end -->"
STEP_BEGIN = "<!-- step begin: written by python -m gwaith_posy.results from the run named below; do not edit -->"
STEP_END   = "<!-- step end -->"

STEP_FIGURES = ("settle_ns", "slew_vus")


class ResultsError(Exception):
    """The sign-off output cannot be read into a table."""


@dataclass
class Row:
    name:      str
    unit:      str
    about:     str
    low:       float | None
    high:      float | None
    statistic: str
    stretch:   bool
    at:        dict
    values:    list = field(default_factory=list)

    def meets(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def worst(self):
        """The value furthest on the wrong side of the limit, with its place."""
        if not self.values:
            raise ResultsError(f"row {self.name} has no value")
        if self.high is not None and self.low is None:
            return max(self.values, key=lambda pair: pair[0])
        if self.low is not None and self.high is None:
            return min(self.values, key=lambda pair: pair[0])
        return min(self.values, key=lambda pair: min(pair[0] - self.low, self.high - pair[0]))

    def limit_text(self):
        words = []
        if self.low is not None:
            words.append(f"at least {self.low:g}")
        if self.high is not None:
            words.append(f"at most {self.high:g}")
        return " and ".join(words)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_rows(limits_path):
    spec = tomllib.loads(Path(limits_path).read_text())
    rows = {}
    for entry in spec.get("spec", []):
        if "min" not in entry and "max" not in entry:
            raise ResultsError(f"row {entry.get('name')} has no limit")
        rows[entry["name"]] = Row(
            name      = entry["name"],
            unit      = entry.get("unit", ""),
            about     = entry.get("about", entry["name"]),
            low       = entry.get("min"),
            high      = entry.get("max"),
            statistic = entry.get("statistic", "worst"),
            stretch   = entry.get("stretch", False),
            at        = entry.get("at", {}),
        )
    if not rows:
        raise ResultsError(f"{limits_path} holds no spec row")
    return rows


def read_values(values_path, rows):
    path = Path(values_path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    with path.open(newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"{path} does not start with the header row,where,value,unit,netlist")
    for number, line in enumerate(table[1:], start=2):
        if len(line) != 5:
            raise ResultsError(f"{path}:{number} has {len(line)} fields, not 5")
        name, where, text, unit, netlist = line
        if name not in rows:
            raise ResultsError(f"{path}:{number} names row {name}, which the limits do not hold")
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{path}:{number} has no number: {text!r}") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}:{number} is not finite: {text}")
        if unit != rows[name].unit:
            raise ResultsError(f"{path}:{number} is in {unit!r}, and row {name} in {rows[name].unit!r}")
        if netlist != "layout":
            raise ResultsError(f"{path}:{number} was simulated on the {netlist} netlist, not the extracted layout")
        rows[name].values.append((value, where))
    return rows


def run_name(report_path, commit_path, block):
    """The run, named by the commit that make wrote down before it."""
    for path in (report_path, commit_path):
        if not Path(path).is_file():
            raise ResultsError(f"{path} is missing; run make {block} first")
    report = json.loads(Path(report_path).read_text())
    for key in ("version", "verdict"):
        if key not in report:
            raise ResultsError(f"{report_path} has no {key}")
    commit = Path(commit_path).read_text().strip()
    if not commit:
        raise ResultsError(f"{commit_path} is empty")
    if commit.endswith("-dirty"):
        commit = commit.removesuffix("-dirty") + " with uncommitted changes"
    return f"signoff {report['version']} run of signoff/{block}.toml on commit {commit}, verdict {report['verdict']}"


def read_runs(folder, places, figures):
    """FIGURES printed in the run log of each of PLACES, the run folders under FOLDER."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ResultsError(f"{folder} is missing")
    if not places:
        raise ResultsError(f"no run of {folder} is named")
    runs = {}
    for place in places:
        log = folder / place / "run.log"
        if not log.is_file():
            raise ResultsError(f"{log} is missing")
        try:
            printed = parse_figures(log.read_text())
        except SpiceError as error:
            raise ResultsError(f"{log}: {error}") from None
        missing = [name for name in figures if name not in printed]
        if missing:
            raise ResultsError(f"{log} prints no {', '.join(missing)}")
        runs[place] = printed
    return runs


def sim_run_name(run_path, bench):
    """A signoff sim run of BENCH, from the version and commit that make wrote down."""
    path = Path(run_path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing; run the make target of bench {bench} first")
    words = path.read_text().split()
    if len(words) != 3 or words[0] != "signoff":
        raise ResultsError(f"{path} must hold the signoff version and the commit")
    commit = words[2]
    if commit.endswith("-dirty"):
        commit = commit.removesuffix("-dirty") + " with uncommitted changes"
    return f"signoff {words[1]} sim of bench {bench} on commit {commit}"


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def number_text(value):
    """Four significant figures, written out in full above 9999."""
    text = f"{value:.4g}"
    return f"{value:.6g}" if "e+" in text else text


def corner_of(where):
    return where.split()[0]


def read_corners(limits_path):
    spec = tomllib.loads(Path(limits_path).read_text())
    return [entry["name"] for entry in spec.get("corner", [])]


def status(row):
    met = "met" if all(row.meets(number) for number, _ in row.values) else "not met"
    return f"{met} (stretch)" if row.stretch else met


def tables(rows, run, corners):
    binding   = [row for row in rows.values() if not row.stretch]
    stretch   = [row for row in rows.values() if row.stretch and row.values]
    per_place = [row for row in binding if row.statistic == "worst"]
    per_place += [row for row in stretch if row.statistic == "worst"
                  and all(corner_of(where) in corners for _, where in row.values)]
    sampled   = [row for row in binding if row.statistic != "worst"]
    for row in binding:
        row.worst()

    lines = [BEGIN, "", f"The figures below come from the {run}. They were simulated on the extracted layout.", ""]

    lines += ["Table 5.1 gives the worst figure of each binding row with its place, and of each stretch row that was measured, which gates nothing.", ""]
    lines += ["| row | limit | worst | unit | where | status |", "|---|---|---|---|---|---|"]
    for row in binding + stretch:
        value, where = row.worst()
        lines.append(f"| {row.name} | {row.limit_text()} | {number_text(value)} | {row.unit} | {where} | {status(row)} |")

    corners = list(dict.fromkeys(corner_of(where) for row in per_place for _, where in row.values))
    lines += ["", "Table 5.2 gives every figure of the rows judged at each corner, stretch rows included. A blank cell is a corner that the row does not name, and a starred figure misses its limit."]
    for row in per_place:
        if row.at:
            conditions = ", ".join(f"{key} = {value}" for key, value in row.at.items())
            lines[-1] += f" Row {row.name} is simulated at {conditions} at every corner that it names."
    lines.append("")
    lines.append("| corner | " + " | ".join(f"{row.name} ({row.unit})" for row in per_place) + " |")
    lines.append("|---" * (len(per_place) + 1) + "|")
    for corner in corners:
        cells = []
        for row in per_place:
            found = [number for number, where in row.values if corner_of(where) == corner]
            cell = " ".join(number_text(number) + ("" if row.meets(number) else "*") for number in found)
            cells.append(cell)
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    if sampled:
        lines += ["", "Table 5.3 gives the rows judged on a statistic of mismatch samples. For a 3sigma row the two values are the mean less and plus three sigma.", ""]
        lines += ["| row | where | values | limit | status |", "|---|---|---|---|---|"]
        for row in sampled:
            numbers = ", ".join(number_text(number) for number, _ in row.values)
            lines.append(f"| {row.name} | {row.values[0][1]} | {numbers} {row.unit} | {row.limit_text()} | {status(row)} |")

    lines += ["", END]
    return "\n".join(lines)


def step_table(runs, run):
    """Settling and slope of the step bench at each corner."""
    settle = max(runs, key=lambda corner: runs[corner]["settle_ns"])
    slope  = min(runs, key=lambda corner: runs[corner]["slew_vus"])
    lines = [STEP_BEGIN, "",
             f"Table 5.5 gives both figures of the step bench at each corner, from the {run}, simulated on the "
             f"extracted layout. The longest settling time is {runs[settle]['settle_ns']:.4g} ns at {settle}, "
             f"and the least slope {runs[slope]['slew_vus']:.4g} V/us at {slope}.", "",
             "| corner | settle_ns (ns) | slew_vus (V/us) |", "|---|---|---|"]
    for corner, figures in runs.items():
        lines.append(f"| {corner} | {number_text(figures['settle_ns'])} | {number_text(figures['slew_vus'])} |")
    lines += ["", STEP_END]
    return "\n".join(lines)


def replace_section(text, section, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"the datasheet needs exactly one marker pair {begin[:40]}...")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + section + tail


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gwaith_posy.results")
    parser.add_argument("block")
    parser.add_argument("--root", default=".")
    options = parser.parse_args(argv)
    root = Path(options.root)
    try:
        limits = root / "signoff" / f"{options.block}.limits.toml"
        rows = read_rows(limits)
        read_values(root / "build" / "signoff" / options.block / "spec" / "values.csv", rows)
        run = run_name(root / "build" / "signoff" / options.block / "report.json",
                       root / "build" / f"{options.block}.commit", options.block)
        corners = read_corners(limits)
        sheet = root / "doc" / f"{options.block}.md"
        text = replace_section(sheet.read_text(), tables(rows, run, corners))

        # step bench figures, for a datasheet that holds their markers
        if STEP_BEGIN in text:
            steps = read_runs(root / "build" / "signoff" / options.block / "spec" / "step", corners,
                              STEP_FIGURES)
            text = replace_section(text, step_table(steps, run), STEP_BEGIN, STEP_END)
        sheet.write_text(text)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
