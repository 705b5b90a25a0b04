# ----------------------------------------------------------------------
# check.py   A sizing held against ngspice at every condition
# ----------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import characterise, kit, ngspice
from .blocks import ota
from .revision import commit

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "build" / "benches"
BLOCKS  = {"ota": ota}

SEED = 7100     # seed of the sampled rows' deck

# Statistics of a sampled row, about the mean as sign-off takes them
STATISTICS = {"3sigma": lambda mean, sigma: abs(mean) + 3 * sigma,
              "sigma":  lambda mean, sigma: sigma}

SOURCE_LINE = r"^({name})(\s+\S+\s+\S+\s+)(\S+)\s*$"


class CheckError(RuntimeError):
    """A check that cannot run: a missing or garbled input."""


# ----------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Spec:
    name:      str
    bench:     str
    figure:    str
    sense:     str       # "min" or "max"
    limit:     float     # in the row's unit
    unit:      str
    samples:   int
    statistic: str


def read_specs(path, names):
    """The rows NAMES of the limits file at PATH, each with its bench and figure."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"the limits file {path} cannot be read: {error}") from None
    specs = {}
    for entry in table.get("spec", []):
        name = entry.get("name")
        if name not in names:
            continue
        bench, dot, figure = str(entry.get("figure", "")).partition(".")
        sense = "min" if "min" in entry else "max" if "max" in entry else None
        if not dot or not bench or not figure or sense is None:
            raise CheckError(f"{path}: row {name} needs a figure BENCH.NAME and a min or max")
        samples = int(entry.get("samples", 0))
        statistic = entry.get("statistic", "worst")
        if samples and statistic not in STATISTICS:
            raise CheckError(f"{path}: row {name} takes statistic {statistic!r}, which the check does not")
        specs[name] = Spec(name, bench, figure, sense, float(entry[sense]), entry.get("unit", ""),
                           samples, statistic)
    missing = sorted(set(names) - set(specs))
    if missing:
        raise CheckError(f"{path} has no row {', '.join(missing)}")
    return specs


def linear(value, unit):
    """A figure in its row's unit as a linear quantity of the program."""
    return 10 ** (value / 20) if unit == "dB" else value


def in_unit(value, unit, block):
    """A program figure in the unit of its row."""
    factor = block.UNITS[unit]
    return 20 * math.log10(value) if factor is None else value / factor


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def bench_deck(text, cell, block, design):
    """A sign-off bench with the sized cell and the sources that follow the design."""
    deck = ngspice.replace_subckt(text, block.CELL, cell)
    for element, variable in block.BENCH_SOURCES.items():
        pattern = re.compile(SOURCE_LINE.format(name=re.escape(element)), re.MULTILINE | re.IGNORECASE)
        if len(pattern.findall(deck)) != 1:
            raise CheckError(f"the bench has no single source line {element}")
        deck = pattern.sub(lambda match: f"{match[1]}{match[2]}{design[variable]:.6g}", deck)
    return deck


@dataclass(frozen=True)
class Job:
    bench:     str
    condition: str
    deck:      str
    figures:   tuple
    corner:    str
    vdd:       float
    temp:      float
    seed:      int


def run_job(job):
    """(job, figures, None) or (job, None, the reason it gave none)."""
    try:
        run = ngspice.run(job.deck, figures=job.figures, corner=job.corner, vdd=job.vdd, temp=job.temp,
                          name=f"check_{job.bench}", seed=job.seed)
    except (ngspice.SpiceError, kit.KitError) as error:
        return job, None, str(error).splitlines()[0]
    return job, {name: run.figures[name] for name in job.figures}, None


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

@dataclass
class Entry:
    row:       str
    condition: str
    unit:      str
    sense:     str
    limit:     float
    predicted: float
    simulated: float = None
    reason:    str = ""

    @property
    def error(self):
        if self.simulated is None:
            return None
        return linear(self.simulated, self.unit) / linear(self.predicted, self.unit) - 1

    @property
    def margin(self):
        """Relative margin to the limit in linear units, negative when missed."""
        if self.simulated is None:
            return None
        value, limit = linear(self.simulated, self.unit), linear(self.limit, self.unit)
        return (value - limit) / limit if self.sense == "min" else (limit - value) / limit

    @property
    def met(self):
        return self.margin is not None and self.margin >= 0


def predictions(document, specs, block, conditions):
    """Predicted figure of each row at each condition that holds it, in the row's unit."""
    listed = document.get("conditions")
    if not isinstance(listed, dict):
        raise CheckError("the sizing file has no conditions")
    found = {}
    for name, condition in conditions.items():
        entry = listed.get(name)
        figures = entry.get("figures") if isinstance(entry, dict) else None
        if not isinstance(figures, dict):
            raise CheckError(f"the sizing file has no predicted figures at {name}")
        for row in condition.rows:
            if row not in specs:
                continue
            value = figures.get(block.FIGURE_KEYS[row])
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise CheckError(f"the sizing file has no predicted {row} at {name}")
            found[(row, name)] = in_unit(value, specs[row].unit, block)
    return found


def jobs_of(document, specs, block, facts, conditions, cell, benches):
    """The ngspice runs of the check: each bench once per condition, each sampled row in one deck."""
    design = document["design"]
    work = []
    for name, condition in conditions.items():
        process = condition.corner.partition("_")[0]
        plain = sorted({specs[row].bench for row in condition.rows if row in specs and not specs[row].samples})
        for bench in plain:
            figures = tuple(sorted({specs[row].figure for row in condition.rows
                                    if row in specs and specs[row].bench == bench}))
            text = benches.get(bench)
            if text is None:
                raise CheckError(f"the bench {bench} is missing; run make netlists")
            work.append(Job(bench, name, bench_deck(text, cell, block, design), figures, process,
                            condition.vdd, condition.temp, 1))
        for row in sorted(row for row in condition.rows if row in specs and specs[row].samples):
            deck, figures = block.sample_deck(cell, specs[row].samples, design, facts)
            work.append(Job(row, name, deck, tuple(figures), f"{process}_mm", condition.vdd, condition.temp, SEED))
    return work


def collect(specs, predicted, results):
    """Entries of every row and condition from the runs' RESULTS."""
    entries = {key: Entry(key[0], key[1], specs[key[0]].unit, specs[key[0]].sense, specs[key[0]].limit, value)
               for key, value in predicted.items()}
    for job, figures, reason in results:
        for (row, name), entry in entries.items():
            spec = specs[row]
            if name != job.condition:
                continue
            if spec.samples and job.bench == row:
                if figures is None:
                    entry.reason = reason
                    continue
                values = np.array([figures[figure] for figure in job.figures])
                entry.simulated = STATISTICS[spec.statistic](float(values.mean()), float(values.std(ddof=1)))
            elif not spec.samples and job.bench == spec.bench:
                if figures is None:
                    entry.reason = reason
                    continue
                entry.simulated = figures[spec.figure]
    for entry in entries.values():
        if entry.simulated is None and not entry.reason:
            entry.reason = "no run gave the figure"
    return list(entries.values())


@dataclass
class Result:
    entries: list
    seconds: float
    runs:    int

    @property
    def missed(self):
        return [entry for entry in self.entries if not entry.met]


def read_document(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"the sizing file {path} is missing")
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"the sizing file {path} is not JSON: {error}") from None
    if not isinstance(document, dict):
        raise CheckError(f"the sizing file {path} holds no table")
    document = document.get("sizing", document)
    for key in ("design", "instances", "conditions"):
        if not isinstance(document.get(key), dict):
            raise CheckError(f"the sizing file {path} has no {key} table")
    return document


def read_benches(names):
    benches = {}
    for name in names:
        path = BENCHES / f"{name}.spice"
        if path.is_file():
            benches[name] = path.read_text()
    return benches


def run_check(block_name, document, limits_path=None, jobs=2, benches=None):
    """Every row of the block at every condition that holds it, in ngspice, on the sized cell."""
    block = BLOCKS[block_name]
    facts, rows, conditions, _ = block.load(None, limits_path)
    specs = read_specs(limits_path or facts.limits, tuple(rows))
    predicted = predictions(document, specs, block, conditions)
    try:
        cell = block.cell_text(document["instances"], "sized cell under check")
    except block.BlockError as error:
        raise CheckError(str(error)) from None
    benches = read_benches({spec.bench for spec in specs.values()}) if benches is None else benches
    work = jobs_of(document, specs, block, facts, conditions, cell, benches)
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run_job, work))
    return Result(collect(specs, predicted, results), time.monotonic() - start, len(work))


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def number(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def percent(value):
    return "none" if value is None else f"{100 * value:+.2f}"


def table(entries):
    lines = ["| row | condition | limit | predicted | ngspice | error (%) | margin (%) | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in sorted(entries, key=lambda entry: (entry.row, entry.condition)):
        limit = f"{entry.sense} {entry.limit:g} {entry.unit}"
        verdict = "met" if entry.met else f"missed{': ' + entry.reason if entry.reason else ''}"
        lines.append(f"| {entry.row} | {entry.condition} | {limit} | {number(entry.predicted)} | "
                     f"{number(entry.simulated)} | {percent(entry.error)} | {percent(entry.margin)} | {verdict} |")
    return lines


def least_margins(entries):
    """The entry of least margin of each row, a missing figure first."""
    worst = {}
    for entry in entries:
        key = -math.inf if entry.margin is None else entry.margin
        if entry.row not in worst or key < worst[entry.row][0]:
            worst[entry.row] = (key, entry)
    return {row: entry for row, (_, entry) in sorted(worst.items())}


def report(block_name, sizing_path, result, run):
    missed = result.missed
    lines = [f"# {block_name} sizing checked in ngspice", "",
             f"Sizing `{sizing_path}`, {run}. {result.runs} ngspice runs took {result.seconds:.0f} s. "
             "Each row is simulated with its sign-off bench on the sized cell drawn finger by finger, "
             "at every condition of the limits file that holds it; the error is ngspice over the "
             "prediction less one, in linear units.", ""]
    lines += table(result.entries)
    lines += ["", "The least margin of each row is given below.", "",
              "| row | condition | margin (%) |", "|---|---|---|"]
    for row, entry in least_margins(result.entries).items():
        lines.append(f"| {row} | {entry.condition} | {percent(entry.margin)} |")
    lines.append("")
    if missed:
        lines.append(f"{len(missed)} of {len(result.entries)} figures are missed: "
                     + ", ".join(f"{entry.row} at {entry.condition}" for entry in missed) + ".")
    else:
        lines.append(f"Every one of the {len(result.entries)} figures is met.")
    return "\n".join(lines) + "\n"


def record(result):
    return [dict(asdict(entry), error=entry.error, margin=entry.margin, met=entry.met)
            for entry in result.entries]


def mark_checked(path, words):
    """Mark the sizing file at PATH checked in ngspice (design review R31)."""
    path = Path(path)
    table = json.loads(path.read_text())
    document = table["sizing"] if "sizing" in table else table
    document["ngspice"] = words
    spare = path.with_name(path.name + ".partial")
    spare.write_text(json.dumps(table, indent=1) + "\n")
    spare.replace(path)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="gwaith-posy check",
                                     description="Hold a sizing against ngspice at every condition of its limits file.")
    parser.add_argument("block", choices=sorted(BLOCKS))
    parser.add_argument("--sizing", type=Path, help="sizing file (default: build/BLOCK/sizing.json)")
    parser.add_argument("--limits", type=Path, help="limits file the sizing was made for (default: the block's own)")
    parser.add_argument("--out", type=Path, help="report (default: build/BLOCK/check.md)")
    parser.add_argument("--jobs", type=characterise.jobs_argument, default=2,
                        help="ngspice runs at a time (default: 2)")
    args = parser.parse_args(argv)

    sizing = args.sizing or ROOT / "build" / args.block / "sizing.json"
    out = args.out or ROOT / "build" / args.block / "check.md"
    block = BLOCKS[args.block]
    try:
        document = read_document(sizing)
        result = run_check(args.block, document, args.limits, args.jobs)
        shown = sizing.resolve().relative_to(ROOT) if sizing.resolve().is_relative_to(ROOT) else sizing
        text = report(args.block, shown, result, f"checked on commit {commit()}")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        out.with_suffix(".json").write_text(json.dumps(record(result), indent=1) + "\n")
    except (CheckError, block.BlockError, OSError) as error:
        print(f"gwaith-posy check: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if not result.missed:
        try:
            mark_checked(sizing, f"checked: gwaith-posy check on commit {commit()} against "
                                 f"{args.limits or 'the block limits'}, every row met at every condition")
        except (OSError, ValueError) as error:
            print(f"gwaith-posy check: the sizing file cannot be marked checked: {error}", file=sys.stderr)
            return 1
    for entry in result.missed:
        print(f"gwaith-posy check: {entry.row} missed at {entry.condition}"
              f"{': ' + entry.reason if entry.reason else ''}", file=sys.stderr)
    return 1 if result.missed else 0


if __name__ == "__main__":
    sys.exit(main())
