# ----------------------------------------------------------------------
# benchmark.py   Random programs timed on both solver paths
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import platform
import pstats
import statistics
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import cvxopt
import numpy as np
import scipy

from . import draw as drawing
from . import gp, interior
from .revision import commit
from .draw import DrawError, draw

ROOT    = Path(__file__).resolve().parents[1]
OUT     = ROOT / "doc" / "gp_benchmark.md"
PROFILE = ROOT / "doc" / "gp_profile.toml"
COMMAND = "python -m gwaith_posy.benchmark"

# Functions of the profile tables: (file, function, label)
PROFILED = (("size.py",      "main",          "`gwaith-posy size ota`, whole"),
            ("gp.py",        "solve",         "`gp.solve`"),
            ("cvxprog.py",   "cp",            "cvxopt `cp`, callbacks included"),
            ("interior.py",  "__call__",      "row callbacks of `cp`"),
            ("interior.py",  "_cvx",          "SciPy to cvxopt matrices"),
            ("interior.py",  "derivatives",   "row values and derivatives"),
            ("interior.py",  "factor",        "KKT factor by SciPy"),
            ("gp.py",        "_multipliers",  "least-squares multipliers"),
            ("gp.py",        "confirm",       "`gp.confirm`"),
            ("_minimize.py", "minimize",      "SciPy `minimize` (SLSQP)"))

SEED    = 271828
COUNT   = 100
SIZES   = (5, 10, 20, 40, 80)
SHARE   = 0.25
METHODS = (gp.SLSQP, gp.INTERIOR)
NAMES   = {gp.SLSQP: "SLSQP", gp.INTERIOR: "interior"}

SEQUENCE = "sequence"

SOLVED, CONFLICT, OTHER = "solved", "conflict", "other"
COLUMNS = (SOLVED, CONFLICT, OTHER)

TOLERANCE = f"{gp.CONFIRM_TOLERANCE:.0e}".replace("e-0", "e-")


@dataclass(frozen=True)
class Result:
    outcome:       str             # solved, conflict, or the kind of another failure
    seconds:       float
    log_objective: float | None = None
    excess:        float | None = None

    @property
    def column(self):
        return self.outcome if self.outcome in (SOLVED, CONFLICT) else OTHER


def processor():
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "not recorded"


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def timed(drawn, sequence=False):
    """The outcome of one solve, timed by the wall clock.

    With SEQUENCE the program is solved as blocks/ota.py solves it, an
    interior-point solve without polish and then gp.confirm.
    """
    start = time.perf_counter()
    try:
        if sequence:
            solution = gp.confirm(drawn.program, gp.solve(drawn.program, polish=False))
        else:
            solution = gp.solve(drawn.program)
    except gp.Infeasible as error:
        outcome = CONFLICT if error.kind == gp.CONFLICT else error.kind
        return Result(outcome, time.perf_counter() - start, excess=error.excess)
    except gp.ProgramError:
        return Result("refused", time.perf_counter() - start)
    return Result(SOLVED, time.perf_counter() - start, math.log(solution.objective))


def run(seed, count):
    """One record per drawn program, with the result of each path."""
    draws   = {method: draw(seed, count, SIZES, method, SHARE) for method in METHODS}
    records = []
    for index, drawn in enumerate(draws[gp.SLSQP]):
        record = {"name": drawn.name, "variables": drawn.variables,
                  "feasible": drawn.feasible, "excess": drawn.excess}
        for method in METHODS:
            record[method] = timed(draws[method][index])
        record[SEQUENCE] = timed(draws[gp.INTERIOR][index], sequence=True)
        records.append(record)
        print(f"benchmark: {drawn.name} with {drawn.variables} variables, "
              + ", ".join(f"{NAMES[method]} {record[method].outcome} in "
                          f"{record[method].seconds * 1e3:.1f} ms" for method in METHODS),
              flush=True)
    return records


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

def row(label, records):
    cells = [label, str(len(records))]
    for method in METHODS:
        times  = [record[method].seconds * 1e3 for record in records]
        counts = [sum(record[method].column == column for record in records) for column in COLUMNS]
        cells += [f"{statistics.median(times):.1f}" if times else "none",
                  f"{max(times):.1f}" if times else "none",
                  " / ".join(str(number) for number in counts)]
    return "| " + " | ".join(cells) + " |"


def expected(record, method):
    """Whether a path ended as the construction says, to within the engine's tolerance."""
    result = record[method]
    if record["feasible"]:
        return result.outcome == SOLVED
    return result.outcome == CONFLICT and abs(result.excess - record["excess"]) <= gp.CONFIRM_TOLERANCE


def figure(record, method):
    result = record[method]
    if result.excess is not None:
        known = "none" if record["excess"] is None else f"{record['excess']:.6g}"
        return f"excess {result.excess:.6g}, constructed {known}"
    if result.log_objective is not None:
        return f"log objective {result.log_objective:.9g}"
    return "none"


def document(records, seed, count, command, seconds):
    feasible   = [record for record in records if record["feasible"]]
    infeasible = [record for record in records if not record["feasible"]]
    both       = [record for record in feasible
                  if all(record[method].outcome == SOLVED for method in METHODS)]
    agreeing   = [record for record in both
                  if abs(record[gp.SLSQP].log_objective - record[gp.INTERIOR].log_objective)
                  <= gp.CONFIRM_TOLERANCE]
    certified  = [record for record in infeasible if all(expected(record, method) for method in METHODS)]
    misses     = [(record, method) for record in records for method in METHODS
                  if not expected(record, method)]
    revision   = commit()

    lines = [f"<!-- Generated by gwaith_posy/benchmark.py ({command}) on commit {revision}, "
             f"seed {seed}, {count} programs; do not edit. -->", "",
             "# Geometric-program benchmark", "",
             "The GP engine (`gwaith_posy/gp.py`) solves a program on one of two paths. The SLSQP "
             "path runs SciPy's SLSQP in the logs of the variables. The interior path runs the "
             "primal-dual GP solver of cvxopt and hands a stopped run to SLSQP for a polish or a "
             "least-excess search. This datasheet times both paths on the same random programs, "
             "drawn by `gwaith_posy/draw.py` around a known point, so that the outcome of every "
             "program is known before it is solved.", "",
             "## 1 Run", "",
             "The run is described in the table below. Each program was solved once on each path "
             "in one process, and its time is the wall-clock time of `gp.solve`, program "
             "construction excluded.", "",
             "| item | value |", "|---|---|",
             f"| command | `{command}` |",
             f"| commit | {revision} |",
             f"| seed | {seed} |",
             f"| programs | {count}, of which {len(infeasible)} infeasible by construction |",
             f"| variable counts | {', '.join(str(size) for size in SIZES)}, in turn |",
             f"| processes | 1, with {os.environ.get('OPENBLAS_NUM_THREADS', 'unset')} BLAS thread |",
             f"| processor | {processor()} |",
             f"| software | Python {platform.python_version()}, NumPy {np.__version__}, "
             f"SciPy {scipy.__version__}, cvxopt {cvxopt.__version__} |",
             f"| cvxopt run limit | {interior.CALLS:,} row evaluations |",
             f"| run time | {seconds:.1f} s for both paths |", "",
             f"A feasible program has {drawing.ROWS[0]:g} to {drawing.ROWS[1]:g} rows per variable, "
             "each a posynomial of 1 to 3 terms at most a monomial and held at the known point "
             f"with a log slack of {drawing.SLACK[0]:g} to {drawing.SLACK[1]:g}. Every variable "
             f"has a box of {2 * drawing.BOX_DECADES[0]:g} to {2 * drawing.BOX_DECADES[1]:g} "
             "decades around the known point, and about half of the programs carry one or two "
             "monomial equalities through it. An infeasible program adds either a pair of rows on "
             "one monomial that miss each other by a set gap, or a product of boxed variables held "
             "above the product of their upper edges. In both the least excess is known exactly.", "",
             "cvxopt can loop without end in its line search on a program without an inside "
             "point, so the engine gives up a cvxopt run past the run limit and goes on to the "
             "SLSQP least-excess search.", "",
             "## 2 Solve time and outcome", "",
             "The table below gives, by variable count, the median and the largest solve time of "
             "each path and how many of its solves ended solved, as a certified conflict, or "
             "otherwise (undecided, missed or refused). The last row holds every program.", "",
             "| variables | programs | SLSQP median (ms) | SLSQP largest (ms) "
             "| SLSQP solved / conflict / other | interior median (ms) | interior largest (ms) "
             "| interior solved / conflict / other |",
             "|---|---|---|---|---|---|---|---|"]
    for size in SIZES:
        chosen = [record for record in records if record["variables"] == size]
        if chosen:
            lines.append(row(str(size), chosen))
    lines += [row("all", records), ""]

    lines += ["## 3 Outcome against construction", "",
              f"Of the {len(feasible)} feasible programs, {len(both)} were solved on both paths, and "
              f"in {len(agreeing)} of them the two log objectives agree within {TOLERANCE}. Of the "
              f"{len(infeasible)} infeasible programs, {len(certified)} were certified as conflicts "
              f"on both paths with an excess within {TOLERANCE} of the least excess of the "
              "construction.", ""]
    if misses:
        lines += ["The solves that ended otherwise than their construction are listed below.", "",
                  "| program | variables | feasible | path | outcome | figure |",
                  "|---|---|---|---|---|---|"]
        for record, method in misses:
            lines.append(f"| {record['name']} | {record['variables']} | "
                         f"{'yes' if record['feasible'] else 'no'} | {NAMES[method]} | "
                         f"{record[method].outcome} | {figure(record, method)} |")
        lines.append("")
    else:
        lines += ["Every solve ended as its construction says.", ""]
    sequence = [record for record in records if record[SEQUENCE].outcome in (SOLVED, CONFLICT)]
    matched  = [record for record in sequence if expected(record, SEQUENCE)]
    lines += ["## 4 The tool's own sequence", "",
              "The OTA program solves each program on the interior path without a polish and "
              "confirms its last optimum by SLSQP (`gp.confirm`), which keeps a lower objective "
              f"and leaves undecided only an SLSQP optimum more than {TOLERANCE} above the "
              "interior one. The table below counts how that sequence ended on the same draw.", "",
              "| outcome | programs |", "|---|---|",
              *(f"| {column} | {sum(record[SEQUENCE].column == column for record in records)} |"
                for column in COLUMNS),
              f"| decided as the construction says | {len(matched)} |",
              f"| median time (ms) | {statistics.median(record[SEQUENCE].seconds * 1e3 for record in records):.1f} |",
              ""]
    lines += profile_section()
    lines += ["The times are those of one machine and one run, and no time limit is checked. The "
              "results of both paths are tested on a smaller draw by `tests/test_gp_draw.py`."]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Profiles of the OTA re-solve
# ----------------------------------------------------------------------

def profile_rows(path):
    """Calls and cumulative seconds of each PROFILED function in a cProfile file."""
    try:
        stats = pstats.Stats(str(path)).stats
    except (OSError, TypeError, ValueError, EOFError) as error:
        raise ValueError(f"the profile {path} cannot be read: {error}") from None
    rows = []
    for file_name, function, label in PROFILED:
        calls = seconds = 0
        for (where, _, name), (_, primitive, _, cumulative, _) in stats.items():
            if where.endswith(f"/{file_name}") and name == function:
                calls += primitive
                seconds += cumulative
        rows.append({"function": label, "calls": int(calls), "seconds": round(float(seconds), 1)})
    return rows


def record(label, entry):
    """Add ENTRY as LABEL to doc/gp_profile.toml, a profile with rows or a measured budget."""
    table = tomllib.loads(PROFILE.read_text()) if PROFILE.exists() else {}
    table[label] = entry
    lines = ["# Generated by python -m gwaith_posy.benchmark --profile and --budget from measured "
             "runs; do not edit.", ""]
    for name, entry in table.items():
        lines += [f"[{name}]"] + [f"{key:<8} = {json.dumps(value)}" for key, value in entry.items()
                                  if key != "rows"] + [""]
        for row in entry.get("rows", []):
            lines += [f"[[{name}.rows]]", f"function = {json.dumps(row['function'])}",
                      f"calls    = {row['calls']}", f"seconds  = {row['seconds']}", ""]
    write("\n".join(lines), PROFILE)


def record_profile(label, path, run):
    """Add the profile PATH as LABEL, with the description RUN, to doc/gp_profile.toml."""
    record(label, {"run": run, "rows": profile_rows(path)})


def profile_section():
    if not PROFILE.exists():
        return []
    table = tomllib.loads(PROFILE.read_text())
    lines = ["## 5 Profile of the OTA re-solve", "",
             "The re-solve of the committed combination (`gwaith-posy size ota`) was profiled "
             "with cProfile before and after the engine repair. Each table gives the calls and "
             "the cumulative seconds of the functions that the time went to, and is introduced "
             "by the run that made it.", ""]
    for name, entry in table.items():
        if "rows" not in entry:
            continue
        lines += [f"{entry['run']}", "", "| function | calls | seconds |", "|---|---|---|"]
        lines += [f"| {row['function']} | {row['calls']:,} | {row['seconds']:.1f} |" for row in entry["rows"]]
        lines.append("")
    budgets = [entry for entry in table.values() if "budget" in entry]
    if budgets:
        lines += ["## 6 Budgets", "",
                  "The budgets of the solve are held against the runs in the table below, each "
                  "on the cores it names.", "",
                  "| item | budget | measured | met | run |", "|---|---|---|---|---|"]
        lines += [f"| {entry['item']} | {entry['budget']} | {entry['measured']} | "
                  f"{'yes' if entry['met'] else 'no'} | {entry['run']} |" for entry in budgets]
        lines.append("")
    return lines


def write(text, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gwaith_posy.benchmark",
                                     description="time random geometric programs on both solver paths")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the draw ({SEED})")
    parser.add_argument("--count", type=int, default=COUNT, help=f"programs to draw ({COUNT})")
    parser.add_argument("--out", type=Path, default=OUT, help="document (doc/gp_benchmark.md)")
    parser.add_argument("--profile", nargs=2, metavar=("LABEL", "FILE"),
                        help="record a cProfile file of the re-solve in doc/gp_profile.toml and stop")
    parser.add_argument("--run", help="description of the profiled or measured run")
    parser.add_argument("--budget", nargs=5, metavar=("LABEL", "ITEM", "BUDGET", "MEASURED", "MET"),
                        help="record a measured budget in doc/gp_profile.toml and stop (MET is yes or no)")
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])

    if arguments.budget:
        label, item, budget, measured, met = arguments.budget
        if not arguments.run or met not in ("yes", "no"):
            print("benchmark: --budget needs --run and a MET of yes or no", file=sys.stderr)
            return 1
        record(label, {"item": item, "budget": budget, "measured": measured, "met": met == "yes",
                       "run": arguments.run})
        print(f"benchmark: recorded the budget {label} in {PROFILE}")
        return 0
    if arguments.profile:
        if not arguments.run:
            print("benchmark: --profile needs --run, the description of the run", file=sys.stderr)
            return 1
        try:
            record_profile(arguments.profile[0], arguments.profile[1], arguments.run)
        except ValueError as error:
            print(f"benchmark: {error}", file=sys.stderr)
            return 1
        print(f"benchmark: recorded {arguments.profile[1]} as {arguments.profile[0]} in {PROFILE}")
        return 0

    start = time.perf_counter()
    try:
        records = run(arguments.seed, arguments.count)
    except DrawError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    seconds = time.perf_counter() - start
    write(document(records, arguments.seed, arguments.count, command, seconds), arguments.out)
    print(f"benchmark: wrote {arguments.out} after {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
