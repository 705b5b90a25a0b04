# ----------------------------------------------------------------------
# test_gp_draw.py   Probe cases and drawn programs on both solver paths
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from gwaith_posy import gp
from gwaith_posy.draw import DrawError, case_program, draw

ROOT     = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
METHODS  = [gp.SLSQP, gp.INTERIOR]
MATCH    = 1e-6     # log objectives, absolute

# Probe files and the number of cases each must hold
PROBES = {"engine-false-infeasible.json":          2,
          "engine-interior-false-infeasible.json": 20,
          "engine-confirm-undecided.json":         9,
          "engine-excess-differs.json":            12}

# Listed misses (gwaith:cases:excess_precision in signoff/pending)
MISSES = {"random_gp_32_113": "the interior-point least-excess search stops at its iteration cap with "
                              "a gap of 1.9e-5, 1.8e-6 above the SLSQP search's excess"}

# Own draw, a quarter infeasible by construction
SEED  = 20261223
COUNT = 40
SIZES = (3, 5, 8, 12, 20, 30, 40)
SHARE = 0.25

DRAWN    = draw(SEED, COUNT, SIZES, gp.SLSQP, SHARE)
INTERIOR = draw(SEED, COUNT, SIZES, gp.INTERIOR, SHARE)


# ----------------------------------------------------------------------
# Probe cases
# ----------------------------------------------------------------------

def probe_cases(file_name):
    return {case["name"]: case for case in json.loads((FIXTURES / file_name).read_text())["cases"]}


def probe_parameters(feasible, methods=METHODS):
    # An unreadable file becomes one case that fails, so the file cannot pass by having none
    parameters = []
    for file_name in PROBES:
        try:
            names = [name for name, case in probe_cases(file_name).items()
                     if (case["best_objective"] is not None) == feasible]
        except (OSError, ValueError, KeyError, TypeError):
            names = [None]
        for name in names:
            marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[name])] \
                if name in MISSES and not feasible else []
            for method in methods:
                parameters.append(pytest.param(file_name, name, method, marks=marks,
                                               id=f"{Path(file_name).stem}-{name}-{method}"))
    return parameters


def test_the_probe_files_hold_every_case():
    counts = {file_name: len(probe_cases(file_name)) for file_name in PROBES}
    seeds  = {file_name: json.loads((FIXTURES / file_name).read_text()).get("seed") for file_name in PROBES}

    assert counts == PROBES
    assert seeds["engine-interior-false-infeasible.json"] == 918273
    assert seeds["engine-confirm-undecided.json"] == seeds["engine-excess-differs.json"] == 730517
    assert all(case["best_objective"] is None
               for case in probe_cases("engine-excess-differs.json").values())


@pytest.mark.parametrize("file_name, name, method", probe_parameters(True))
def test_a_probe_case_solves_to_its_best_objective(file_name, name, method):
    if name is None:
        pytest.fail(f"{FIXTURES / file_name} cannot be read")
    case     = probe_cases(file_name)[name]
    program  = case_program(case, method)
    solution = gp.solve(program)

    assert math.log(solution.objective) == pytest.approx(case["best_objective"], abs=MATCH)
    assert gp.check(program, solution.values)[0] == []


@pytest.mark.parametrize("file_name, name, method", probe_parameters(True, [gp.INTERIOR]))
def test_a_probe_case_reaches_its_best_objective_on_the_tools_sequence(file_name, name, method):
    # The sequence of blocks/ota.py: an interior solve without polish, then the confirmation
    if name is None:
        pytest.fail(f"{FIXTURES / file_name} cannot be read")
    case      = probe_cases(file_name)[name]
    program   = case_program(case, method)
    confirmed = gp.confirm(program, gp.solve(program, polish=False))

    assert math.log(confirmed.objective) == pytest.approx(case["best_objective"], abs=MATCH)
    assert gp.check(program, confirmed.values)[0] == []


@pytest.mark.parametrize("file_name, name, method", probe_parameters(False, [gp.INTERIOR]))
def test_both_paths_report_one_least_excess_on_a_probe_conflict(file_name, name, method):
    if name is None:
        pytest.fail(f"{FIXTURES / file_name} cannot be read")
    case, excess = probe_cases(file_name)[name], {}
    for path in METHODS:
        with pytest.raises(gp.Infeasible) as caught:
            gp.solve(case_program(case, path))
        assert caught.value.kind == gp.CONFLICT, path
        excess[path] = caught.value.excess

    assert excess[gp.INTERIOR] == pytest.approx(excess[gp.SLSQP], abs=MATCH)


# ----------------------------------------------------------------------
# Drawn programs
# ----------------------------------------------------------------------

FEASIBLE   = [index for index, drawn in enumerate(DRAWN) if drawn.feasible]
CONFLICTED = [index for index, drawn in enumerate(DRAWN) if not drawn.feasible]


@pytest.mark.parametrize("index", FEASIBLE, ids=[DRAWN[index].name for index in FEASIBLE])
def test_a_drawn_program_solves_alike_on_both_paths(index):
    drawn, program = DRAWN[index], INTERIOR[index].program
    known    = math.log(drawn.program.objective.evaluate(drawn.point))
    direct   = gp.solve(drawn.program)
    interior = gp.solve(program)

    assert math.log(interior.objective) == pytest.approx(math.log(direct.objective), abs=MATCH)
    assert math.log(direct.objective) <= known + MATCH
    assert gp.check(drawn.program, direct.values)[0] == []
    assert gp.check(program, interior.values)[0] == []

    confirmed = gp.confirm(program, interior)
    assert abs(confirmed.confirmed) <= MATCH


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("index", CONFLICTED, ids=[DRAWN[index].name for index in CONFLICTED])
def test_a_drawn_conflict_is_certified_with_its_least_excess(index, method):
    drawn = (DRAWN if method == gp.SLSQP else INTERIOR)[index]

    with pytest.raises(gp.Infeasible) as caught:
        gp.solve(drawn.program)
    assert caught.value.kind == gp.CONFLICT
    assert caught.value.excess > 0
    assert caught.value.excess == pytest.approx(drawn.excess, abs=MATCH)


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------

def fingerprint(drawn):
    logs = {name: math.log(value) for name, value in drawn.point.items()}
    return (drawn.name, drawn.variables, drawn.feasible, drawn.point, drawn.excess,
            drawn.program.objective.log_value(logs),
            [(name, constraint.excess(logs)) for name, constraint in drawn.program.constraints.items()])


def test_the_draw_holds_the_requested_mix():
    assert len(DRAWN) == COUNT
    assert len(CONFLICTED) == round(SHARE * COUNT)
    assert sorted({drawn.variables for drawn in DRAWN}) == sorted(SIZES)
    assert all(len(drawn.program.variables) == drawn.variables for drawn in DRAWN)
    assert any(drawn.program.constraints.get("e0") for drawn in DRAWN if drawn.feasible)


def test_the_known_point_meets_every_row_but_the_conflict():
    for drawn in DRAWN:
        violated, _ = gp.check(drawn.program, drawn.point)
        if drawn.feasible:
            assert violated == [], drawn.name
        else:
            assert violated and set(violated) <= {"conflict_high", "conflict_low", "corner"}, drawn.name
            assert drawn.excess > 0


def test_the_same_seed_draws_the_same_programs():
    again = draw(SEED, COUNT, SIZES, gp.SLSQP, SHARE)
    other = draw(SEED + 1, COUNT, SIZES, gp.SLSQP, SHARE)

    assert [fingerprint(drawn) for drawn in again] == [fingerprint(drawn) for drawn in DRAWN]
    assert [fingerprint(drawn) for drawn in INTERIOR] == [fingerprint(drawn) for drawn in DRAWN]
    assert all(drawn.program.method == gp.INTERIOR for drawn in INTERIOR)
    assert [drawn.point for drawn in other] != [drawn.point for drawn in DRAWN]


@pytest.mark.parametrize("change, message", [
    ({"count": 0},            "program count"),
    ({"sizes": (5, -3)},      "variable count"),
    ({"sizes": ()},           "at least one variable count"),
    ({"sizes": 5},            "list of variable counts"),
    ({"seed": -1},            "seed"),
    ({"share": 1.5},          "infeasible share"),
    ({"method": "newton"},    "method"),
])
def test_a_garbled_request_fails(change, message):
    request = {"seed": SEED, "count": 4, "sizes": SIZES, "method": gp.SLSQP, "share": SHARE} | change

    with pytest.raises(DrawError, match=message):
        draw(**request)
