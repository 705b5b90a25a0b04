# ----------------------------------------------------------------------
# size.py   The size stage: solve, search and write a block's sizing
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from . import gp, search
from .blocks import ota

ROOT = Path(__file__).resolve().parents[1]

BLOCKS = ("ota",)


class SizeError(RuntimeError):
    """The sizing cannot be read or written."""


def commit():
    """The source commit, marked dirty when the tree has changes."""
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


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


def size_committed(block_path, limits_path, models_folder, out):
    facts, rows, conditions, models = ota.load(block_path, limits_path, models_folder)
    choice, corners, active = committed(facts)
    block = ota.Block(facts, rows, conditions, models, choice.outcome.combination)

    # The re-solve starts on the recorded corner set with the recorded
    # active pieces, which saves the corner walk of the search
    start = time.perf_counter()
    sizing = ota.size(block, start=corners, active=active)
    seconds = time.perf_counter() - start
    document = ota.record(block, sizing)
    document.update(generated=f"written by gwaith-posy size ota on commit {commit()}; do not edit",
                    seconds=seconds, limits=str(block.facts.limits), models=str(models.folder),
                    searched_corners=list(corners), searched_objective_a=choice.outcome.objective)
    write_json(out, document)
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
    if kind == "staged":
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
    arguments = parser.parse_args(argv)

    block_file = arguments.block_file or ROOT / "blocks" / f"{arguments.block}.toml"
    try:
        if arguments.search:
            out = arguments.out or ROOT / "build" / arguments.block / f"{arguments.search}.json"
            outcome, extra = run_search(arguments.search, block_file, arguments.limits,
                                        arguments.models, arguments.jobs, out)
            print(f"size: {arguments.search} search chose {search.describe(outcome.combination)}, "
                  f"{outcome.objective * 1e6:.3f} uA, {extra['programs']} programs "
                  f"in {extra['seconds']:.0f} s")
            return 0
        out = arguments.out or ROOT / "build" / arguments.block / "sizing.json"
        document = size_committed(block_file, arguments.limits, arguments.models, out)
    except (ota.BlockError, SizeError, search.SearchError, search.ChoiceError, gp.ProgramError) as error:
        print(f"gwaith-posy size: {error}", file=sys.stderr)
        return 1
    except gp.Infeasible as error:
        print(f"gwaith-posy size: infeasible: {error}", file=sys.stderr)
        return 1
    print(f"size: {search.describe(document['combination'])}, "
          f"{document['supply_current_a'] * 1e6:.3f} uA at the worst condition, "
          f"{document['programs']} programs in {document['seconds']:.1f} s, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
