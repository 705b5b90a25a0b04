# ----------------------------------------------------------------------
# calibrate.py   Check and calibration rounds of the committed sizing
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path

from . import calibration, check, gp, offset_mc, revision, search
from .blocks import ota

ROUNDS = 3                # re-solves after the first check, at most
FAULT  = 0.10             # a ratio beyond this plus two standard errors is a model fault
OFFSET = "offset_3sigma"


class Stopped(RuntimeError):
    """The rounds ended without a design that meets every row in ngspice."""


class SearchAgain(Stopped):
    """The committed combination has no design with the ratios measured, which the block file now holds."""


def keys_to_scale(document, result, guard):
    """Rows and conditions to scale: those binding in the program and those below GUARD in ngspice.

    A figure that ngspice did not give stops the rounds, since it gives
    no ratio (design review R32).
    """
    held = {(entry.row, entry.condition): entry for entry in result.entries}
    absent = [entry for entry in result.entries if entry.simulated is None]
    if absent:
        first = absent[0]
        raise Stopped(f"ngspice gave no {first.row} at {first.condition} ({first.reason}), "
                      "so the row is missed and has no ratio")
    keys = set()
    for name in document.get("binding", []):
        row, _, condition = name.partition("@")
        if row in ota.TIGHTENED_ROWS and (row, condition) in held:
            keys.add((row, condition))
    keys |= {key for key, entry in held.items() if entry.row in ota.TIGHTENED_ROWS and entry.margin < guard}
    return sorted(keys)


def figure_ratio(entry):
    value = check.linear(entry.simulated, entry.unit) / check.linear(entry.predicted, entry.unit)
    return calibration.measured(entry.row, entry.condition, value, 0.0, entry.simulated, entry.predicted)


def offset_ratio(document, facts, jobs):
    """The sigma ratio of the 500-sample run at the offset row's condition (design review R29)."""
    predicted, found, _ = offset_mc.sampled(document, facts, jobs=jobs, where="the sizing under calibration")
    sigma = predicted.sigma
    return calibration.measured(OFFSET, predicted.condition, found.sigma / sigma, found.sigma_error / sigma,
                                found.sigma, sigma)


def fault(ratio):
    return abs(ratio.ratio - 1) > FAULT + 2 * ratio.error


def run(block_path, models_folder, out, record, jobs, size_committed, write_json, log=print):
    """Solve, check and scale the committed combination until ngspice meets every row.

    Each round solves with the ratios so far, checks the design at every
    condition, and stops when every margin is at least the block's guard.
    Where the rounds end otherwise, after ROUNDS re-solves or on a scaled
    program without a design, the met design of least current is kept
    with the ratios that it was solved with, and with none the block
    file takes the ratios for a new search. Returns the committed
    document, its check and its ratios.
    """
    facts = ota.read_facts(block_path)
    limits = str(Path(facts.limits).resolve().relative_to(ota.ROOT))
    found = calibration.read(block_path)
    ratios = {(ratio.row, ratio.condition): ratio for ratio in (found.ratios if found else ())}
    spare = Path(str(record) + ".round")
    commit = revision.commit()
    met = []

    def keep(round_number, document, result, used, table, ending):
        run_words = f"gwaith-posy size ota --calibrate on commit {commit}, round {round_number}{ending}"
        table["sizing"] = json.loads(json.dumps(dict(document, ngspice=f"checked: {run_words}, every row met "
                                                                       "at every condition",
                                                     check=check.record(result))))
        section = calibration.Calibration(limits, run_words, tuple(used.values()))
        calibration.write(block_path, section, anchor=search.BEGIN)
        Path(record).write_text(json.dumps(table, indent=1) + "\n")
        spare.unlink(missing_ok=True)
        write_json(out, table["sizing"])
        return table["sizing"], result, list(used.values())

    def fallback(words):
        spare.unlink(missing_ok=True)
        if met:
            best = min(met, key=lambda entry: entry[1]["supply_current_a"])
            log(f"calibrate: {words}; the met design of round {best[0]} is kept")
            return keep(*best, f", kept after the later rounds ended: {words}")
        return None

    for round_number in range(ROUNDS + 1):
        try:
            document = size_committed(block_path, None, models_folder, out, spare,
                                      ratios={key: ratio.ratio for key, ratio in ratios.items()})
        except gp.Infeasible as error:
            rows = [name for name in error.constraints if name.partition("@")[0] in ota.ROWS]
            words = (f"round {round_number}: the scaled program of the committed combination has no design; "
                     f"{', '.join(rows) or 'no row'} ends the rounds: {getattr(error, 'reason', error)}")
            kept = fallback(words)
            if kept:
                return kept
            # The ratios are measurements of the limits file, kept for the next search
            if round_number > 0:
                run_words = (f"gwaith-posy size ota --calibrate on commit {commit}, measured by round "
                             f"{round_number - 1}; the committed combination has no design with them")
                calibration.write(block_path, calibration.Calibration(limits, run_words, tuple(ratios.values())),
                                  anchor=search.BEGIN)
            raise SearchAgain(f"{words}. The block file holds the ratios; search again (make size)") from None
        result = check.run_check("ota", document, None, jobs)
        low = [entry for entry in result.entries if entry.margin is None or entry.margin < facts.guard]
        least = min(result.entries, key=lambda entry: -math.inf if entry.margin is None else entry.margin)
        log(f"calibrate: round {round_number}, {document['supply_current_a'] * 1e6:.3f} uA, "
            f"{len(result.missed)} missed, {len(low)} below the guard, least margin "
            f"{check.percent(least.margin)} % ({least.row} at {least.condition}), check {result.seconds:.0f} s")
        if not result.missed:
            met.append((round_number, document, result, dict(ratios), json.loads(spare.read_text())))
        if not low:
            return keep(*met[-1], "")
        if round_number == ROUNDS:
            names = ", ".join(f"{entry.row} at {entry.condition}" for entry in result.missed)
            words = f"after {ROUNDS} re-solves the least margin is below the guard"
            if result.missed:
                words = f"after {ROUNDS} re-solves ngspice still misses {names}; {result.missed[0].row} ends the rounds"
            kept = fallback(words)
            if kept:
                return kept
            raise Stopped(f"{words}, and no round met every row, so no design is committed")
        # Every ratio held so far is measured again at this design, the
        # offset's only where it binds, since it takes 500 samples
        scaled = set(keys_to_scale(document, result, facts.guard))
        for key in sorted(scaled | {key for key in ratios if key[0] != OFFSET}):
            row, condition = key
            entry = next(entry for entry in result.entries if (entry.row, entry.condition) == key)
            ratio = offset_ratio(document, facts, jobs) if row == OFFSET else figure_ratio(entry)
            ratios[key] = ratio
            words = " (a model fault)" if fault(ratio) else ""
            log(f"calibrate: {row} at {condition}, ratio {ratio.ratio:.4f} "
                f"(standard error {ratio.error:.4f}){words}")
