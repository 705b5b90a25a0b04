# ----------------------------------------------------------------------
# size.py   The size stage: solve, search and write a block's sizing
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

from . import calibrate, calibration, check, gp, offset_mc, search
from .revision import commit
from .blocks import ota

ROOT = Path(__file__).resolve().parents[1]

BLOCKS = ("ota",)


# A sizing is held against ngspice by no stage yet
UNCHECKED = "unchecked: the design has not been simulated in ngspice"


SEARCH_AGAIN = 3         # exit status of a calibration whose ratios need a new search

FIGURE_MATCH = 1e-6     # relative match of a figure to its committed value
FIGURE_FLOOR = 1e-12    # absolute match of a figure near zero


class SizeError(RuntimeError):
    """The sizing cannot be read or written."""


def plain(value):
    """VALUE with every float rounded to 7 significant digits, for JSON."""
    if isinstance(value, float):
        return float(f"{value:.7g}") if math.isfinite(value) else None
    if isinstance(value, dict):
        return {key: plain(entry) for key, entry in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(entry) for entry in value]
    return value


def write_json(path, document):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".partial")
    spare.write_text(json.dumps(plain(document), indent=1) + "\n")
    os.replace(spare, path)


# ----------------------------------------------------------------------
# Committed combination
# ----------------------------------------------------------------------

def committed(facts):
    """Combination, corner set and active pieces of the generated section."""
    try:
        choice = search.read_choice(facts.path)
    except search.ChoiceError as error:
        raise SizeError(str(error)) from None
    if choice.block != "ota":
        raise SizeError(f"{facts.path} holds the choice of block {choice.block}, not ota")
    corners = choice.extra.get("corners", [])
    active = choice.extra.get("active", {})
    if not isinstance(corners, list) or not isinstance(active, dict):
        raise SizeError(f"{facts.path}: the generated corners or active pieces are garbled")
    return choice, corners, active


def own_limits(facts, limits_path):
    """Whether LIMITS_PATH is a specification other than the block file's own."""
    return limits_path is not None and Path(limits_path).resolve() != Path(facts.limits).resolve()


def committed_path(facts):
    """The committed optimum of the block's own specification, beside its block file."""
    return Path(facts.path).with_suffix(".sizing.json")


def write_committed(path, document, points):
    """The re-solve's record and its two optima, the points at full precision."""
    path = Path(path)
    spare = path.with_name(path.name + ".partial")
    spare.write_text(json.dumps({"generated": document["generated"], "sizing": plain(document),
                                 "points": points}, indent=1) + "\n")
    os.replace(spare, path)


def check_committed(block_path, models_folder, out):
    """The committed optimum checked on the models in the tree, without a solve (design review R30).

    Both programs of the committed sizing are built again and their
    recorded points must be their optima. The drawn design is then
    evaluated at every condition, and each figure must match its
    committed value within FIGURE_MATCH. The record goes to OUT for the
    stages after sizing.
    """
    facts, rows, conditions, models = ota.load(block_path, None, models_folder)
    choice, _, _ = committed(facts)
    path = committed_path(facts)
    try:
        table = json.loads(path.read_text())
        document, points = dict(table["sizing"]), table["points"]
        combination, design = document["combination"], dict(document["design"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizeError(f"the committed sizing {path} cannot be read: {error!r}") from None
    if combination != choice.outcome.combination:
        raise SizeError(f"{path} holds {search.describe(combination)}, not the committed choice "
                        f"{search.describe(choice.outcome.combination)}")
    block = ota.Block(facts, rows, conditions, models, combination)

    start = time.perf_counter()
    residuals = ota.verify_points(block, points)
    evaluations = ota.evaluate_all(block, design, list(conditions))
    fresh = ota.conditions_record(block, evaluations, document["corners"])
    for name, entry in fresh.items():
        recorded = document["conditions"].get(name, {}).get("figures")
        figures = entry.get("figures")
        if figures is None or recorded is None:
            raise SizeError(f"the committed design has no operating point at {name}")
        for key, value in figures.items():
            if key not in recorded or not math.isclose(value, recorded[key], rel_tol=FIGURE_MATCH,
                                                        abs_tol=FIGURE_FLOOR):
                raise SizeError(f"the models give {key} = {value:.7g} at {name}, where the committed "
                                f"sizing holds {recorded.get(key)}")
    document.update(conditions=fresh, checked_seconds=time.perf_counter() - start,
                    kkt_residuals=residuals,
                    checked=f"committed optimum checked by gwaith-posy size ota --committed "
                            f"on commit {commit()}")
    write_json(out, document)
    return document


def ngspice_state(document):
    """Whether the sizing has been held against ngspice, in a few words."""
    return "checked in ngspice" if str(document.get("ngspice", "")).startswith("checked") else "unchecked in ngspice"


def calibration_record(facts):
    if not facts.ratios:
        return "none"
    return {f"{row}@{name}": ratio for (row, name), ratio in sorted(facts.ratios.items())}


def size_committed(block_path, limits_path, models_folder, out, record=None, ratios=None):
    """The committed combination solved again, with RATIOS in place of the block file's own."""
    facts, rows, conditions, models = ota.load(block_path, limits_path, models_folder)
    if ratios is not None:
        facts = replace(facts, ratios=dict(ratios))
    choice, corners, active = committed(facts)
    block = ota.Block(facts, rows, conditions, models, choice.outcome.combination)

    # The re-solve of the block's own specification starts on the recorded
    # corner set with the recorded active pieces, which saves the corner
    # walk of the search. Another limits file holds other conditions, so
    # its solve starts from a guess at its typical conditions.
    own = own_limits(facts, limits_path)
    start = time.perf_counter()
    if own:
        sizing = ota.size(block)
    else:
        sizing = ota.size(block, start=corners, active=active)
    seconds = time.perf_counter() - start
    document = ota.record(block, sizing)
    document.update(generated=f"written by gwaith-posy size ota on commit {commit()}; do not edit",
                    seconds=seconds, limits=str(block.facts.limits if not own else limits_path),
                    models=str(models.folder), own_limits=own, ngspice=UNCHECKED,
                    calibration=calibration_record(facts),
                    searched_corners=[] if own else list(corners),
                    searched_objective_a=choice.outcome.objective)
    write_json(out, document)
    if record is not None:
        write_committed(record, document, ota.points_record(sizing))
    return document


# ----------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------

def run_search(kind, block_path, limits_path, models_folder, jobs, out):
    facts, rows, conditions, models = ota.load(block_path, limits_path, models_folder)
    lists = ota.admissible(facts, models)
    ota.set_context(facts, rows, conditions, models)
    start = time.perf_counter()
    if kind == "staged":
        staged = search.staged(lists, ota.solve_typical, ota.solve_full, facts.carried, jobs=jobs,
                               infeasible=ota.INFEASIBLE)
        outcome, extra = staged.outcome, dict(staged.record)
    else:
        outcome = search.search(lists, ota.solve_full, jobs=jobs, infeasible=ota.INFEASIBLE)
        extra = {"programs": outcome.combinations, "feasible": outcome.feasible,
                 **search.kind_counts(outcome.reasons)}
    seconds = time.perf_counter() - start
    sizing = outcome.result
    extra.update(search=kind, seconds=round(seconds, 1), cores=search.usable_cores(),
                 workers=jobs, commit=commit(),
                 command=f"gwaith-posy size ota --search {kind} --jobs {jobs}",
                 corners=list(sizing.corners),
                 active={name: int(piece) for name, piece in sizing.solution.active.items()})
    own = own_limits(facts, limits_path)
    if own:
        # A designer's own specification never replaces the block's choice
        extra.update(combination=outcome.combination, objective_a=outcome.objective,
                     limits=str(limits_path), own_limits=True, ngspice=UNCHECKED)
        write_json(out, extra)
    elif kind == "staged":
        search.write_choice(facts.path, "ota", outcome, extra)
    else:
        choice, _, _ = committed(facts)
        extra["agrees"] = choice.outcome.combination == outcome.combination
        extra["staged_objective_a"] = choice.outcome.objective
        extra["difference"] = outcome.objective / choice.outcome.objective - 1
        extra["combination"] = outcome.combination
        extra["objective_a"] = outcome.objective
        write_json(out, extra)
    return outcome, extra


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gwaith-posy size",
                                     description="size a block by its geometric program")
    parser.add_argument("block", choices=BLOCKS)
    parser.add_argument("--block-file", type=Path, help="block facts (blocks/BLOCK.toml)")
    parser.add_argument("--limits", type=Path, help="limits file of the same form as the block's own")
    parser.add_argument("--models", type=Path, help="folder of model files (models/)")
    parser.add_argument("--search", choices=("staged", "exhaustive"),
                        help="search the sub-spaces instead of solving the committed combination")
    parser.add_argument("--jobs", type=int, default=1, help="worker processes of a search")
    parser.add_argument("--out", type=Path, help="output file")
    parser.add_argument("--committed", action="store_true",
                        help="check the committed optimum instead of solving (CI)")
    parser.add_argument("--record", type=Path,
                        help="also write the re-solve and its optima as the committed sizing")
    parser.add_argument("--calibrate", action="store_true",
                        help="check the re-solve in ngspice and scale its binding rows until every "
                             "row is met, into --record and the block file (make size)")
    arguments = parser.parse_args(argv)

    block_file = arguments.block_file or ROOT / "blocks" / f"{arguments.block}.toml"
    try:
        if arguments.search:
            out = arguments.out or ROOT / "build" / arguments.block / f"{arguments.search}.json"
            outcome, extra = run_search(arguments.search, block_file, arguments.limits,
                                        arguments.models, arguments.jobs, out)
            print(f"size: {arguments.search} search chose {search.describe(outcome.combination)}, "
                  f"{outcome.objective * 1e6:.3f} uA, {extra['programs']} programs "
                  f"in {extra['seconds']:.0f} s, unchecked in ngspice")
            return 0
        out = arguments.out or ROOT / "build" / arguments.block / "sizing.json"
        if arguments.calibrate:
            if arguments.limits is not None or arguments.record is None:
                raise SizeError("--calibrate scales the block's own limits and needs --record")
            document, result, ratios = calibrate.run(block_file, arguments.models, out, arguments.record,
                                                     arguments.jobs, size_committed, write_json)
            print(f"size: {search.describe(document['combination'])}, "
                  f"{document['supply_current_a'] * 1e6:.3f} uA, every row met in ngspice at every "
                  f"condition with {len(ratios)} ratios, written to {arguments.record}")
            return 0
        if arguments.committed:
            if arguments.limits is not None:
                raise SizeError("--committed checks the optimum of the block's own limits; "
                                "another limits file is solved without it")
            document = check_committed(block_file, arguments.models, out)
            print(f"size: the committed optimum of {search.describe(document['combination'])} holds, "
                  f"KKT residuals {', '.join(f'{name} {value:.2g}' for name, value in document['kkt_residuals'].items())}, "
                  f"{document['supply_current_a'] * 1e6:.3f} uA, checked in {document['checked_seconds']:.1f} s, "
                  f"written to {out}, {ngspice_state(document)}")
            return 0
        document = size_committed(block_file, arguments.limits, arguments.models, out, arguments.record)
    except calibrate.SearchAgain as error:
        print(f"gwaith-posy size: {error}", file=sys.stderr)
        return SEARCH_AGAIN
    except (ota.BlockError, SizeError, search.SearchError, search.ChoiceError, gp.ProgramError,
            calibrate.Stopped, calibration.CalibrationError, check.CheckError, offset_mc.OffsetError) as error:
        print(f"gwaith-posy size: {error}", file=sys.stderr)
        return 1
    except gp.Infeasible as error:
        rows = [name for name in error.constraints if name.partition("@")[0] in ota.ROWS]
        named = f" at {', '.join(rows)}" if rows else ""
        print(f"gwaith-posy size: infeasible{named}: {error}", file=sys.stderr)
        return 1
    print(f"size: {search.describe(document['combination'])}, "
          f"{document['supply_current_a'] * 1e6:.3f} uA at the worst condition, "
          f"{document['programs']} programs in {document['seconds']:.1f} s, written to {out}, "
          f"unchecked in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
