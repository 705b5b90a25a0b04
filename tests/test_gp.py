# ----------------------------------------------------------------------
# test_gp.py   Geometric programs in log space
# ----------------------------------------------------------------------

import copy
import json
import math
import pickle
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import Bounds, NonlinearConstraint, minimize

from gwaith_posy import gp, interior
from gwaith_posy.draw import case_program
from gwaith_posy.gp import (Infeasible, MaxMonomial, Monomial, Program,
                            ProgramError, check, pick_piece, solve, solve_corners,
                            variable, worst_corner)
from gwaith_posy.maxaffine import MaxAffine

ROOT    = Path(__file__).resolve().parents[1]
MODEL   = ROOT / "models" / "nfet_01v8_tt.json"
STOPPED = ROOT / "tests" / "fixtures" / "engine-false-infeasible.json"
METHODS = [gp.SLSQP, gp.INTERIOR]


# ----------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------

def test_monomials_multiply_divide_and_raise():
    x, y = variable("x"), variable("y")
    point = {"x": 2.0, "y": 5.0}

    assert (3 * x ** 2 * y).evaluate(point) == pytest.approx(60.0)
    assert (x / y).evaluate(point) == pytest.approx(0.4)
    assert (6 / x).evaluate(point) == pytest.approx(3.0)
    assert (x * y / 4).evaluate(point) == pytest.approx(2.5)
    assert ((x * y ** -0.5) ** 2).evaluate(point) == pytest.approx(0.8)
    assert (x / x).exponents == {}


def test_posynomials_add_scale_and_expand():
    x, y = variable("x"), variable("y")
    point = {"x": 2.0, "y": 5.0}
    peak  = MaxMonomial([x, 0.5 * y])

    assert (x + 2 * y + 1).evaluate(point) == pytest.approx(13.0)
    assert ((x + y) * (x + 1)).evaluate(point) == pytest.approx(21.0)
    assert ((x + y) / x).evaluate(point) == pytest.approx(3.5)
    assert (peak * y + x).evaluate(point) == pytest.approx(14.5)
    assert (peak ** 2 / y).evaluate(point) == pytest.approx(1.25)
    assert (peak * MaxMonomial([y, 3.0])).evaluate(point) == pytest.approx(12.5)


def test_a_max_monomial_from_a_stored_model_matches_the_fit():
    data  = json.loads(MODEL.read_text())
    space = next(iter(data["subspaces"].values()))
    model = space["quantities"]["id"]
    names = ["wf1", "l1", "vgs1", "vds1", "vsb_phi1"]
    assert model["variables"] == ["wf", "l", "vgs", "vds", "vsb_phi"]
    peak  = MaxMonomial.from_model(model, names)
    fit   = MaxAffine.from_dict({key: model[key] for key in ("exponents", "log_coefficients")})
    point = {"wf1": 2.0, "l1": 0.3, "vgs1": 0.45, "vds1": 0.9, "vsb_phi1": 1.0}
    logs  = np.log([[point[name] for name in names]])

    assert len(peak.pieces) == fit.pieces
    assert math.log(peak.evaluate(point)) == pytest.approx(fit.predict(logs)[0], abs=1e-12)
    assert peak.active(point) == fit.active(logs)[0]


@pytest.mark.parametrize("low, high, largest", [(1.0, 3.0, 1), (3.0, 1.0, 0)])
def test_a_max_monomial_picks_its_largest_piece_in_both_orders(low, high, largest):
    x    = variable("x")
    peak = MaxMonomial([low * x, high * x])

    assert peak.active({"x": 2.0}) == largest
    assert peak.evaluate({"x": 2.0}) == pytest.approx(6.0)


# ----------------------------------------------------------------------
# Box volume
# ----------------------------------------------------------------------

WALL  = 120.0
FLOOR = 50.0
RATIO = 2.0

# Maximise h w d under 2(h w + h d) <= WALL, w d <= FLOOR, 0.5 <= h/w <= 2
# and RATIO <= d/w <= 8. Free of the ratio bounds the optimum is the cube,
# so d/w >= RATIO binds with d = RATIO w. Both area bounds bind, since h
# can grow until the wall bound holds and w until the floor bound holds.
# Then w = sqrt(FLOOR/RATIO) = 5, d = 10, h = WALL/(2(w + d)) = 4 and the
# volume is 200, with h/w = 0.8 inside its bounds. In closed form the
# volume is WALL sqrt(FLOOR RATIO) / (2(1 + RATIO)), so log(1/volume)
# moves by -1 per log of WALL, by -1/2 per log of FLOOR, and by
# RATIO/(1 + RATIO) - 1/2 = 1/6 per log of RATIO.

def box(wall=WALL, floor=FLOOR, ratio=RATIO, method=gp.SLSQP):
    program = Program(method)
    h, w, d = (program.variable(name) for name in ("h", "w", "d"))
    program.minimise((h * w * d) ** -1)
    program.at_most("wall", 2 * h * w + 2 * h * d, wall)
    program.at_most("floor", w * d, floor)
    program.bound("aspect_hw", h / w, low=0.5, high=2.0)
    program.bound("aspect_dw", d / w, low=ratio, high=8.0)
    for name in ("h", "w", "d"):
        program.bound(f"{name}_range", name, low=0.01, high=100.0)
    return program


def test_the_box_volume_meets_its_closed_form():
    solution = solve(box())
    volume   = 1 / solution.objective

    print(f"box volume {volume:.10g} against 200, error {abs(volume - 200) / 200:.3g}")
    assert volume == pytest.approx(200.0, rel=1e-4)
    for name, value in (("h", 4.0), ("w", 5.0), ("d", 10.0)):
        assert solution.values[name] == pytest.approx(value, rel=1e-4)
    assert set(solution.binding) == {"wall", "floor", "aspect_dw"}


def test_the_box_sensitivities_meet_their_closed_form():
    sensitivities = solve(box()).sensitivities

    assert sensitivities["wall"] == pytest.approx(-1.0, abs=1e-5)
    assert sensitivities["floor"] == pytest.approx(-0.5, abs=1e-5)
    assert sensitivities["aspect_dw"] == pytest.approx(1 / 6, abs=1e-5)
    assert sensitivities["aspect_hw"] == pytest.approx(0.0, abs=1e-8)


def test_the_interior_method_meets_the_box_closed_form():
    solution      = solve(box(method=gp.INTERIOR))
    sensitivities = solution.sensitivities

    assert 1 / solution.objective == pytest.approx(200.0, rel=1e-4)
    for name, value in (("h", 4.0), ("w", 5.0), ("d", 10.0)):
        assert solution.values[name] == pytest.approx(value, rel=1e-4)
    assert set(solution.binding) == {"wall", "floor", "aspect_dw"}
    assert sensitivities["wall"] == pytest.approx(-1.0, abs=1e-5)
    assert sensitivities["floor"] == pytest.approx(-0.5, abs=1e-5)
    assert sensitivities["aspect_dw"] == pytest.approx(1 / 6, abs=1e-5)
    assert sensitivities["aspect_hw"] == pytest.approx(0.0, abs=1e-8)


# ----------------------------------------------------------------------
# Max-monomial program
# ----------------------------------------------------------------------

def peaked(perf=1.0):
    """Minimise x + 2y under a posynomial of max-monomials and a max-monomial bound."""
    program = Program()
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x + 2 * y)
    program.at_most("perf", MaxMonomial([2 * x ** -1, 3 * x ** -0.5 * y ** -1, 0.2 * x * y ** -2])
                    + 0.3 * y ** -1, perf)
    program.at_most("shape", MaxMonomial([y / x, 0.5 * x ** 0.5 / y]), 3.0)
    program.bound("x_range", x, low=0.1, high=100.0)
    program.bound("y_range", y, low=0.1, high=100.0)
    return program


def grid_optimum(x_span, y_span, points):
    xs, ys = np.meshgrid(np.geomspace(*x_span, points), np.geomspace(*y_span, points),
                         indexing="ij")
    perf   = np.maximum.reduce([2 / xs, 3 / np.sqrt(xs) / ys, 0.2 * xs / ys ** 2]) + 0.3 / ys
    shape  = np.maximum(ys / xs, 0.5 * np.sqrt(xs) / ys)
    cost   = np.where((perf <= 1.0) & (shape <= 3.0), xs + 2 * ys, np.inf)
    best   = np.unravel_index(np.argmin(cost), cost.shape)
    return cost[best], xs[best], ys[best]


def test_a_max_monomial_program_meets_a_grid_search():
    solution = solve(peaked())

    # Coarse grid, then a finer one around its best point
    step = 1000.0 ** (1 / 1000)
    _, x, y = grid_optimum((0.1, 100.0), (0.1, 100.0), 1001)
    cost, _, _ = grid_optimum((x / step ** 2, x * step ** 2), (y / step ** 2, y * step ** 2), 1001)

    print(f"GP {solution.objective:.8g}, grid {cost:.8g}, "
          f"difference {(cost - solution.objective) / solution.objective:.3g}")
    assert solution.objective <= cost
    assert cost == pytest.approx(solution.objective, rel=1e-4)


def test_a_max_monomial_program_ends_on_a_tie_of_two_pieces():
    solution = solve(peaked())
    x, y     = variable("x"), variable("y")

    assert (2 * x ** -1).evaluate(solution.values) == pytest.approx(
        (3 * x ** -0.5 * y ** -1).evaluate(solution.values), rel=1e-6)


def test_a_max_monomial_sensitivity_meets_a_resolve():
    step   = 1e-4
    figure = solve(peaked()).sensitivities["perf"]
    slope  = (math.log(solve(peaked(math.exp(step))).objective)
              - math.log(solve(peaked(math.exp(-step))).objective)) / (2 * step)

    assert figure == pytest.approx(slope, abs=1e-5)
    assert figure < 0


def test_trust_constr_finds_the_same_optimum():
    solution = solve(peaked())
    compiled = peaked().compile(solution.active)
    result   = minimize(compiled.objective, compiled.start, jac=compiled.gradient,
                        method="trust-constr", bounds=Bounds(compiled.lower, compiled.upper),
                        constraints=[NonlinearConstraint(compiled.inequalities, -np.inf, 0.0,
                                                         jac=compiled.inequality_jacobian)],
                        options={"gtol": 1e-12, "xtol": 1e-14, "barrier_tol": 1e-12,
                                 "maxiter": 3000})
    other = math.exp(result.fun)

    print(f"SLSQP {solution.objective:.10g}, trust-constr {other:.10g}, "
          f"difference {(other - solution.objective) / solution.objective:.3g}")
    assert result.status in (1, 2)
    assert other == pytest.approx(solution.objective, rel=1e-4)


# ----------------------------------------------------------------------
# Gradients
# ----------------------------------------------------------------------

def rich():
    """Posynomial, max-monomial, equality, bound and consistency rows in one program."""
    program = Program()
    v, i, w = (program.variable(name) for name in ("v", "i", "w"))
    program.minimise(i + MaxMonomial([w, 0.3 * v * w ** 2]) + 0.1 * v ** -1)
    program.at_most("perf", MaxMonomial([v ** -1 * w ** 0.5, 2 * i ** -1]) + 0.5 * w ** -1, 4.0)
    program.equal("ratio", w, 2 * v)
    program.bound("v_range", v, low=0.1, high=10.0)
    program.bound("i_range", i, low=0.01, high=100.0)
    program.bound("w_range", w, low=0.01, high=100.0)
    program.consistency("id", MaxMonomial([v ** 2 * w, 0.25 * v ** 4 * w]), i)
    return program


def finite_difference(function, point, step=1e-6):
    columns = []
    for index in range(point.size):
        shift = np.zeros(point.size)
        shift[index] = step
        columns.append((np.atleast_1d(function(point + shift))
                        - np.atleast_1d(function(point - shift))) / (2 * step))
    return np.stack(columns, axis=-1)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_the_analytic_gradients_meet_finite_differences(seed):
    compiled = rich().compile()
    point    = compiled.start + np.random.default_rng(seed).normal(0.0, 0.7, compiled.start.size)

    assert compiled.inequalities(point).size > 0 and compiled.equalities(point).size > 0
    np.testing.assert_allclose(compiled.gradient(point),
                               finite_difference(compiled.objective, point)[0], atol=1e-7)
    np.testing.assert_allclose(compiled.inequality_jacobian(point),
                               finite_difference(compiled.inequalities, point), atol=1e-7)
    np.testing.assert_allclose(compiled.equality_jacobian(point),
                               finite_difference(compiled.equalities, point), atol=1e-7)


# ----------------------------------------------------------------------
# Equalities
# ----------------------------------------------------------------------

def test_an_equality_holds_and_reports_its_sensitivity():
    program = Program()
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x + y)
    program.equal("product", x * y, 4.0)
    program.bound("x_range", x, low=0.01, high=100.0)
    program.bound("y_range", y, low=0.01, high=100.0)
    solution = solve(program)

    # The optimum is x = y = 2, and x + y = 2 sqrt(product)
    assert solution.values["x"] == pytest.approx(2.0, rel=1e-6)
    assert solution.objective == pytest.approx(4.0, rel=1e-8)
    assert solution.sensitivities["product"] == pytest.approx(0.5, abs=1e-6)


# ----------------------------------------------------------------------
# Consistency
# ----------------------------------------------------------------------

# Id_cal(v) = max(v^2, v^4 / 4), whose pieces cross at v = 2. From a
# start at v = 1 the first active piece is v^2.

def device(pieces_swapped=False, method=gp.SLSQP):
    program = Program(method)
    v, i    = program.variable("v", start=1.0), program.variable("i", start=1.0)
    pieces  = [v ** 2, 0.25 * v ** 4]
    if pieces_swapped:
        pieces.reverse()
    program.bound("v_range", v, low=0.1, high=10.0)
    program.bound("i_range", i, low=0.001, high=1000.0)
    program.consistency("id", MaxMonomial(pieces), i)
    return program, v, i


@pytest.mark.parametrize("swapped", [False, True])
def test_the_active_piece_moves_off_a_tie(swapped):
    # Maximise v with Id at most 16. Held to v^2 the optimum is the crossing
    # at v = 2, where the objective pushes into v^4 / 4. On that piece
    # v = 64^(1/4) = 2 sqrt 2, the true optimum of the equality.
    program, v, i = device(swapped)
    program.minimise(v ** -1)
    program.bound("i_max", i, high=16.0)
    first, last = (1, 0) if swapped else (0, 1)

    assert program.compile().active == {"id": first}
    solution = solve(program)
    assert solution.active == {"id": last}
    assert solution.rounds == 2 and solution.settled
    assert solution.values["v"] == pytest.approx(2 * math.sqrt(2), rel=1e-6)
    assert solution.values["i"] == pytest.approx(16.0, rel=1e-6)


def test_the_active_piece_moves_off_an_infeasible_round():
    # Minimise v with Id at least 16. Held to v^2, Id is at most 4, so the
    # first round has no feasible point. Its point of least excess lies at
    # v = 2 sqrt 2, where v^4 / 4 is the largest piece.
    program, v, i = device()
    program.minimise(v)
    program.bound("i_min", i, low=16.0)
    solution = solve(program)

    assert solution.active == {"id": 1}
    assert solution.rounds == 2 and solution.settled
    assert solution.values["v"] == pytest.approx(2 * math.sqrt(2), rel=1e-6)
    assert solution.sensitivities["i_min"] == pytest.approx(0.25, abs=1e-6)
    assert solution.sensitivities["id"] == pytest.approx(-0.25, abs=1e-6)


def test_an_active_piece_count_that_runs_out_on_an_infeasible_round_fails():
    program, v, i = device()
    program.minimise(v)
    program.bound("i_min", i, low=16.0)

    with pytest.raises(Infeasible, match="conflict") as caught:
        solve(program, rounds=1)
    assert {"id", "i_min"} <= set(caught.value.constraints)


def test_a_right_first_piece_settles_in_one_round():
    program, v, i = device()
    program.minimise(v)
    program.bound("i_min", i, low=3.0)
    solution = solve(program)

    assert solution.active == {"id": 0} and solution.rounds == 1
    assert solution.values["v"] == pytest.approx(math.sqrt(3), rel=1e-6)


@pytest.mark.parametrize("logs, largest", [([0.0, 1.0], 1), ([1.0, 0.0], 0),
                                           ([0.0, 2e-6], 1), ([2e-6, 0.0], 0)])
def test_the_largest_piece_is_picked_in_both_orders(logs, largest):
    assert pick_piece(logs) == largest
    assert pick_piece(logs, [1.0, 1.0], current=1 - largest) == largest


@pytest.mark.parametrize("pushes, chosen", [([0.0, 1.0, 2.0], 2), ([0.0, 2.0, 1.0], 1)])
def test_a_tie_goes_to_the_largest_push_in_both_orders(pushes, chosen):
    assert pick_piece([0.0, 0.0, -0.5e-6], pushes, current=0) == chosen


def test_a_tie_without_a_push_keeps_the_current_piece():
    assert pick_piece([0.0, 0.5e-6], [0.0, 0.5e-8], current=0) == 0
    assert pick_piece([0.5e-6, 0.0], None, current=1) == 1
    assert pick_piece([0.5e-6, 0.0]) == 0


def stored_device(method=gp.SLSQP):
    """Least current for 50 uS at Vds = 0.9 V of one finger in one stored nfet sub-space,
    and its Id model."""
    data    = json.loads(MODEL.read_text())
    space   = data["subspaces"]["l2.strong1"]
    models  = space["quantities"]
    program = Program(method)
    w, l, vgs, vds, current, body = (program.variable(name) for name in
                                     ("wf", "l", "vgs", "vds", "idf", "vsb_phi"))
    drain   = MaxMonomial.from_model(models["id"], models["id"]["variables"])
    program.minimise(current)
    program.at_most("gm_min", MaxMonomial.from_model(models["inv_gm"], models["inv_gm"]["variables"]), 1 / 50e-6)
    program.bound("vsb_grounded", body, low=data["body_potential_v"], high=data["body_potential_v"])
    program.consistency("consistency", drain, current)
    program.bound("w_range", w, low=0.42, high=4.0)
    program.bound("l_range", l, low=space["l_um"][0], high=space["l_um"][1])
    program.bound("ic", current * l / w / data["i0_a"], low=space["ic"][0], high=space["ic"][1])
    program.bound("vds_fixed", vds, low=0.9, high=0.9)
    program.bound("vgs_range", vgs, low=0.2, high=1.8)
    program.bound("id_range", current, low=1e-12, high=1e-2)
    return program, drain


def settled_on_largest_piece(program, drain, solution):
    assert solution.settled
    assert check(program, solution.values)[0] == []
    largest = math.log(drain.evaluate(solution.values))
    active  = drain.pieces[solution.active["consistency"]].evaluate(solution.values)
    assert math.log(active) >= largest - gp.TIE
    assert drain.evaluate(solution.values) == pytest.approx(solution.values["idf"], rel=1e-6)
    assert solution.values["vds"] == pytest.approx(0.9, rel=1e-9)


def test_a_device_on_a_stored_model_settles_on_its_largest_piece():
    program, drain = stored_device()
    settled_on_largest_piece(program, drain, solve(program))


def test_both_methods_meet_on_the_stored_device():
    program, drain = stored_device(gp.INTERIOR)
    solution       = solve(program)
    reference      = solve(stored_device()[0])

    print(f"interior {solution.objective:.10g} A, SLSQP {reference.objective:.10g} A")
    settled_on_largest_piece(program, drain, solution)
    assert solution.objective == pytest.approx(reference.objective, rel=1e-6)
    assert solution.active == reference.active


# ----------------------------------------------------------------------
# Starts
# ----------------------------------------------------------------------

def highest_v(method):
    """Maximise v with Id at most 16, whose optimum is v = 2 sqrt 2 on the piece v^4 / 4."""
    program, v, i = device(method=method)
    program.minimise(v ** -1)
    program.bound("i_max", i, high=16.0)
    return program


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("piece, rounds", [(0, 2), (1, 1)])
def test_a_given_first_piece_ends_on_the_default_optimum(method, piece, rounds):
    program = highest_v(method)
    default = solve(program)

    # A name the program lacks would stop compile, so solve must drop it
    with pytest.raises(ProgramError, match="no consistency constraint gone"):
        program.compile({"id": piece, "gone": 0})
    solution = solve(program, active={"id": piece, "gone": 0, "i_max": 1})
    assert solution.active == default.active == {"id": 1}
    assert solution.rounds == rounds and solution.settled
    assert solution.objective == pytest.approx(default.objective, rel=1e-9)
    assert solution.values["v"] == pytest.approx(2 * math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("method", METHODS)
def test_a_warm_start_ends_on_the_default_optimum(method):
    program  = highest_v(method)
    solution = solve(program, start={"v": 2.5, "i": 10.0, "gone": 1.0})

    assert solution.objective == pytest.approx(solve(program).objective, rel=1e-9)
    assert solution.active == {"id": 1}


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), "2"])
def test_a_warm_start_that_is_not_a_positive_number_fails(value):
    with pytest.raises(ProgramError, match="the start of v"):
        solve(highest_v(gp.SLSQP), start={"v": value})


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def conflicted(method=gp.SLSQP):
    """Both x and y at least 2 with x y at most 1."""
    program = Program(method)
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x + y)
    program.bound("x_min", x, low=2.0)
    program.bound("y_min", "y", low=2.0)
    program.at_most("area", x * y, 1.0)
    program.at_most("spare", x / y, 10.0)
    program.bound("x_range", x, low=0.01, high=100.0)
    program.bound("y_range", y, low=0.01, high=100.0)
    return program


@pytest.mark.parametrize("method", METHODS)
def test_conflicting_constraints_are_named(method):
    with pytest.raises(Infeasible, match="conflict") as caught:
        solve(conflicted(method))
    assert set(caught.value.constraints) == {"x_min", "y_min", "area"}
    assert "area" in str(caught.value)


def test_a_failure_and_a_design_survive_pickling():
    failure = pickle.loads(pickle.dumps(Infeasible("the constraints conflict", ["a", "b"])))
    design  = solve(box())

    assert failure.reason == "the constraints conflict"
    assert failure.constraints == ("a", "b")
    assert str(failure) == "the constraints conflict (constraints a, b)"
    assert pickle.loads(pickle.dumps(design)) == design


def test_conflicting_bounds_on_one_variable_are_named():
    program = Program()
    x = program.variable("x")
    program.minimise(x)
    program.bound("low", x, low=2.0)
    program.bound("high", x, high=1.0)

    with pytest.raises(Infeasible) as caught:
        solve(program)
    assert set(caught.value.constraints) == {"low", "high"}


def test_conflicting_equalities_are_named():
    program = Program()
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x + y)
    program.equal("one", x, 1.0)
    program.equal("two", x, 2.0)
    program.bound("y_min", y, low=1.0)
    program.bound("x_range", x, low=0.01, high=100.0)
    program.bound("y_range", y, low=0.01, high=100.0)

    with pytest.raises(Infeasible) as caught:
        solve(program)
    assert set(caught.value.constraints) == {"one", "two"}


@pytest.mark.parametrize("method, x_high", [
    (gp.SLSQP, 100.0), (gp.INTERIOR, 100.0),
    (gp.SLSQP, 1.1), (gp.INTERIOR, 1.1)])
@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_conflicting_product_equalities_are_named(method, x_high, first, second):
    # Rows on x y hold two variables, so they are no box pins
    program = Program(method)
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x + y)
    program.equal("first", x * y, first)
    program.equal("second", x * y, second)
    program.bound("x_range", x, low=1.0, high=x_high)
    program.bound("y_range", y, low=0.01, high=100.0)

    assert not program.compile().pinned.any()
    with pytest.raises(Infeasible, match="conflict") as caught:
        solve(program)
    assert set(caught.value.constraints) == {"first", "second"}


def test_a_solver_result_that_fails_the_check_raises(monkeypatch):
    solver = gp.minimize

    def drift(*arguments, **options):
        result = solver(*arguments, **options)
        result.x = result.x + 1e-3
        return result

    monkeypatch.setattr(gp, "minimize", drift)
    with pytest.raises(Infeasible, match="fails the check") as caught:
        solve(box())
    assert {"wall", "floor"} <= set(caught.value.constraints)


def test_the_check_limits_hold_just_past_each_edge():
    program = Program()
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x)
    program.equal("tie", x, y)
    program.at_most("cap", x, 1.0)

    assert check(program, {"x": 1.0, "y": math.exp(0.9e-6)}) == ([], ["cap"])
    assert check(program, {"x": 1.0, "y": math.exp(1.1e-6)}) == (["tie"], ["cap"])
    assert check(program, {"x": 1 + 0.9e-6, "y": 1 + 0.9e-6}) == ([], ["cap"])
    assert check(program, {"x": 1 + 1.1e-6, "y": 1 + 1.1e-6}) == (["cap"], [])
    assert check(program, {"x": 0.5, "y": 0.5}) == ([], [])
    with pytest.raises(ProgramError, match="no value for y"):
        check(program, {"x": 1.0})


# ----------------------------------------------------------------------
# KKT factor
# ----------------------------------------------------------------------

def kkt_case(seed):
    """Rows of two and three terms in five variables, three linear rows, two equalities."""
    generator = np.random.default_rng(seed)
    sizes = np.array([2, 3, 2])
    terms = generator.normal(size=(sizes.sum(), 5))
    rows = interior._Rows(sizes, terms, generator.normal(size=sizes.sum()), np.zeros(5))
    linear = interior.sparse.csr_matrix(generator.normal(size=(3, 5)))
    equal = generator.normal(size=(2, 5))
    x, z = generator.normal(size=5), generator.uniform(0.5, 2.0, size=3)
    W = {"dnli": interior.matrix(generator.uniform(0.5, 2.0, size=2)),
         "di":   interior.matrix(generator.uniform(0.5, 2.0, size=3))}
    return rows, linear, equal, x, z, W


def test_the_rows_derivatives_follow_finite_differences():
    generator = np.random.default_rng(5)
    sizes = np.array([1, 3, 2, 4])
    terms = generator.normal(size=(sizes.sum(), 6)) * (generator.uniform(size=(sizes.sum(), 6)) < 0.4)
    rows = interior._Rows(sizes, terms, generator.normal(size=sizes.sum()), np.zeros(6))
    x, z, step = generator.normal(size=6), generator.uniform(0.5, 2.0, size=4), 1e-6
    values, gradients, hessian = rows.derivatives(x, z)

    moved = [rows.derivatives(x + step * axis) for axis in np.eye(6)]
    slopes = np.array([(value - values) / step for value, _, _ in moved]).T
    bends = sum(weight * np.array([(gradient[row] - gradients[row]) / step for _, gradient, _ in moved])
                for row, weight in enumerate(z))
    assert gradients == pytest.approx(slopes, abs=1e-5)
    assert hessian == pytest.approx(bends, abs=1e-5)


@pytest.mark.parametrize("seed", [3, 17])
def test_the_kkt_factor_solves_the_full_system(seed):
    rows, linear, equal, x, z, W = kkt_case(seed)
    _, gradients, hessian = rows.derivatives(x, z)
    curved = np.vstack((gradients[1:], linear.toarray()))
    weights = np.concatenate((np.array(W["dnli"]).ravel(), np.array(W["di"]).ravel())) ** -2
    n, p, m = 5, 2, curved.shape[0]
    full = np.block([[hessian,           equal.T,           curved.T],
                     [equal,             np.zeros((p, p)),  np.zeros((p, m))],
                     [curved,            np.zeros((m, p)),  -np.diag(weights)]])
    right = np.random.default_rng(seed + 1).normal(size=n + p + m)
    expected = np.linalg.solve(full, right)

    bx, by, bz = (interior.matrix(part) for part in np.split(right, [n, n + p]))
    interior._kkt(rows, linear, equal)(interior.matrix(x), interior.matrix(z), W)(bx, by, bz)
    assert np.array(bx).ravel() == pytest.approx(expected[:n], rel=1e-9, abs=1e-12)
    assert np.array(by).ravel() == pytest.approx(expected[n:n + p], rel=1e-9, abs=1e-12)
    # W*uz comes back, W the square root of the weight
    assert np.array(bz).ravel() == pytest.approx(expected[n + p:] * np.sqrt(weights), rel=1e-9, abs=1e-12)


def test_a_singular_kkt_system_ends_the_run_as_cvxopt_does():
    rows, linear, equal, x, z, W = kkt_case(3)
    with pytest.raises(ArithmeticError):
        interior._kkt(rows, linear, np.vstack((equal, equal)))(interior.matrix(x), interior.matrix(z), W)


# ----------------------------------------------------------------------
# Interior-point stops and conflicts
# ----------------------------------------------------------------------

def interior_runs(monkeypatch, *changes):
    """Patch cvxopt's runs so that CHANGES[k] changes the answer of run k; returns the statuses."""
    runner, statuses = interior._run, []

    def run(*arguments):
        answer = runner(*arguments)
        if len(statuses) < len(changes):
            answer = changes[len(statuses)](dict(answer))
        statuses.append(answer["status"])
        return answer

    monkeypatch.setattr(interior, "_run", run)
    return statuses


def unknown(answer):
    answer["status"] = "unknown"
    return answer


def lost(answer):
    return {"status": "unknown", "x": None}


def off_point(answer):
    # A stop far enough from every row that the check refuses it
    answer["status"] = "unknown"
    answer["x"] = answer["x"] * 0 + 3.0
    return answer


def test_a_stopped_interior_solve_that_passes_the_check_is_kept(monkeypatch):
    statuses = interior_runs(monkeypatch, unknown)
    monkeypatch.setattr(interior, "least_excess", lambda compiled: pytest.fail("no search is due"))
    solution = solve(box(method=gp.INTERIOR))

    assert statuses[0] == "unknown"
    assert 1 / solution.objective == pytest.approx(200.0, rel=1e-6)


def test_a_stop_that_fails_the_check_goes_on_from_an_inside_point(monkeypatch):
    statuses = interior_runs(monkeypatch, off_point)
    judged   = []
    search   = interior.least_excess
    monkeypatch.setattr(interior, "least_excess",
                        lambda compiled: judged.append(search(compiled)) or judged[-1])
    solution = solve(box(method=gp.INTERIOR))

    assert statuses[0] == "unknown"
    assert isinstance(judged[0], interior.Inside) and judged[0].excess < 0
    assert 1 / solution.objective == pytest.approx(200.0, rel=1e-6)


def judged_answer(excess, gap, residual=1e-10):
    def change(answer):
        point = np.array(answer["x"]).ravel()
        point[-1] = excess
        answer.update(x=point.reshape(-1, 1), gap=gap, status="unknown")
        answer["primal infeasibility"] = residual
        answer["dual infeasibility"] = 1e-10
        return answer
    return change


@pytest.mark.parametrize("excess, gap, kind", [
    (0.0101,  0.01,  interior.Conflict),
    (0.0099,  0.01,  interior.Result),
    (-0.0101, 0.01,  interior.Inside),
    (-0.0099, 0.01,  interior.Result),
    (0.02,    -0.01, interior.Conflict),
])
def test_the_least_excess_is_judged_against_its_gap(monkeypatch, excess, gap, kind):
    interior_runs(monkeypatch, judged_answer(excess, gap))
    judged = interior.least_excess(conflicted(gp.INTERIOR).compile())

    assert type(judged) is kind
    if kind is interior.Result:
        assert not judged.success and "least-excess search ended unknown" in judged.message


@pytest.mark.parametrize("residual, kind", [(0.99e-6, interior.Conflict), (1.01e-6, interior.Result)])
def test_a_least_excess_point_off_its_rows_is_not_judged(monkeypatch, residual, kind):
    interior_runs(monkeypatch, judged_answer(0.5, 1e-3, residual))

    assert type(interior.least_excess(conflicted(gp.INTERIOR).compile())) is kind


def test_an_undecided_search_falls_back_to_slsqp_on_a_conflict(monkeypatch):
    statuses = interior_runs(monkeypatch, *[lost] * 20)

    with pytest.raises(Infeasible, match="conflict") as caught:
        solve(conflicted(gp.INTERIOR))

    # A run without a point skips cvxopt's own least-excess search
    assert statuses[0] == "unknown" and len(statuses) == 1
    assert caught.value.kind == gp.CONFLICT and caught.value.excess > 0
    assert set(caught.value.constraints) == {"x_min", "y_min", "area"}


def test_an_undecided_search_falls_back_to_slsqp_on_a_feasible_program(monkeypatch):
    interior_runs(monkeypatch, *[lost] * 20)
    solution = solve(box(method=gp.INTERIOR))

    assert 1 / solution.objective == pytest.approx(200.0, rel=1e-6)


def cornered(method):
    """x y held above the corner of its box by a log excess of 0.3."""
    program = Program(method)
    x, y = program.variable("x"), program.variable("y")
    program.bound("x_box", x, low=1.0, high=10.0)
    program.bound("y_box", y, low=1.0, high=10.0)
    program.bound("corner", x * y, low=100.0 * math.exp(0.3))
    program.minimise(x / y)
    return program


def test_a_cvxopt_run_without_end_is_given_up_by_count(monkeypatch):
    # On this program cvxopt makes no headway and stops at its iteration
    # cap; with cvxopt's own KKT solver its line search looped with a step
    # of 0. A count of 200 row evaluations gives it up before either.
    calls = 200
    monkeypatch.setattr(interior, "CALLS", calls)
    statuses = interior_runs(monkeypatch)

    with pytest.raises(Infeasible) as caught:
        solve(cornered(gp.INTERIOR))
    assert statuses[0] == f"failed (no end after {calls} row evaluations)"
    assert caught.value.kind == gp.CONFLICT
    assert caught.value.excess == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("method", METHODS)
def test_a_certified_conflict_carries_its_kind_and_excess(method):
    with pytest.raises(Infeasible) as caught:
        solve(conflicted(method))

    # x, y >= 2 against x y <= 1 share log 4 among three rows
    assert caught.value.kind == gp.CONFLICT
    assert caught.value.excess == pytest.approx(math.log(4) / 3, rel=1e-4)


def rounds_of(monkeypatch, failures):
    """Patch the rounds of solve to fail with FAILURES in turn, on fresh pieces each time."""
    left = list(failures)
    monkeypatch.setattr(gp, "_solve_round",
                        lambda compiled: gp._Round(np.zeros(len(compiled.names)),
                                                   np.zeros(compiled.rows.count), None, left.pop(0)))
    monkeypatch.setattr(gp, "_next_pieces", lambda compiled, outcome: {"id": 1 - compiled.active["id"]})


CERTIFIED = Infeasible("the constraints conflict", ["area"], gp.CONFLICT, 0.1)
LATER     = Infeasible("the constraints conflict", ["wall"], gp.CONFLICT, 0.2)
SHORT     = Infeasible("the interior-point solve stopped", ["floor"], gp.UNDECIDED)


@pytest.mark.parametrize("failures, kept", [
    ([CERTIFIED, SHORT],   CERTIFIED),
    ([SHORT, CERTIFIED],   CERTIFIED),
    ([CERTIFIED, LATER],   CERTIFIED),
    ([LATER, CERTIFIED],   LATER),
    ([SHORT, SHORT],       SHORT),
])
def test_the_first_certified_conflict_is_kept(monkeypatch, failures, kept):
    rounds_of(monkeypatch, failures)
    program, v, _ = device(method=gp.INTERIOR)
    program.minimise(v)

    with pytest.raises(Infeasible) as caught:
        solve(program, rounds=2)
    assert caught.value is kept


def test_a_failure_keeps_its_kind_through_pickling():
    failure = pickle.loads(pickle.dumps(CERTIFIED))

    assert (failure.kind, failure.excess, failure.certified) == (gp.CONFLICT, 0.1, True)
    assert not SHORT.certified


@pytest.mark.parametrize("kind", ["infeasible", None])
def test_an_unknown_kind_of_failure_is_refused(kind):
    with pytest.raises(ProgramError, match="kind"):
        Infeasible("no design", (), kind)


# ----------------------------------------------------------------------
# Confirmation by SLSQP
# ----------------------------------------------------------------------

def test_slsqp_confirms_the_interior_optimum():
    program  = box(method=gp.INTERIOR)
    solution = solve(program)
    confirmed = gp.confirm(program, solution)

    assert solution.method == gp.INTERIOR and confirmed.method == gp.SLSQP
    assert abs(confirmed.confirmed) <= gp.CONFIRM_TOLERANCE
    assert 1 / confirmed.objective == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("shift, agrees", [(0.9e-6, True), (1.1e-6, True),
                                           (-0.9e-6, True), (-1.1e-6, False)])
def test_a_confirmation_above_the_interior_optimum_fails(shift, agrees):
    # A stop reported SHIFT above the optimum: SLSQP lands SHIFT below it
    program  = box(method=gp.INTERIOR)
    solution = solve(program)
    moved    = replace(solution, objective=solution.objective * math.exp(shift))

    if agrees:
        confirmed = gp.confirm(program, moved)
        assert confirmed.confirmed == pytest.approx(-shift, abs=1e-7)
        assert 1 / confirmed.objective == pytest.approx(200.0, rel=1e-6)
    else:
        with pytest.raises(Infeasible, match="did not reach the interior optimum") as caught:
            gp.confirm(program, moved)
        assert caught.value.kind == gp.UNDECIDED


def test_a_confirmation_that_slsqp_cannot_reach_fails(monkeypatch):
    program  = box(method=gp.INTERIOR)
    solution = solve(program)
    runs(monkeypatch, drift, drift)

    with pytest.raises(Infeasible, match="SLSQP did not confirm"):
        gp.confirm(program, solution)


# ----------------------------------------------------------------------
# Stopped solves
# ----------------------------------------------------------------------

def stopped_case(name):
    return {case["name"]: case for case in json.loads(STOPPED.read_text())["cases"]}[name]


@pytest.mark.parametrize("name", ["random_gp_3_25", "random_gp_30_22"])
def test_a_stop_at_the_optimum_is_confirmed_by_a_restart(monkeypatch, name):
    # Both cases stopped SLSQP where they were found, but random_gp_30_22
    # runs through on some machines, so the first run is made to stop here
    case, stops = stopped_case(name), []
    runs(monkeypatch, stop)
    restart = gp._restart
    monkeypatch.setattr(gp, "_restart",
                        lambda compiled, result: stops.append(result.message)
                        or restart(compiled, result))
    program  = case_program(case)
    solution = solve(program)

    # The best objective is that of the log-sum-exp form, so a log. It was
    # found feasible to 1e-6 only, so the match is to 1e-7.
    assert "Positive directional derivative for linesearch" in stops
    assert math.log(solution.objective) == pytest.approx(case["best_objective"], abs=1e-7)
    assert check(program, solution.values)[0] == []


@pytest.mark.parametrize("garble, message", [
    (lambda case: case["box"].pop("x1"), "variable x1 has no box"),
    (lambda case: case["minimise"][0].update(log_coefficient=float("nan")), "finite number"),
    (lambda case: case["at_most"][0]["terms"][0]["exponents"].update(x0="0.5"), "exponent"),
    (lambda case: case["equal"][0].update(value=0.0), "must be positive"),
])
def test_a_garbled_stopped_case_fails(garble, message):
    case = copy.deepcopy(stopped_case("random_gp_3_25"))
    garble(case)

    with pytest.raises(ProgramError, match=message):
        solve(case_program(case))


def stop(compiled, result, start):
    result.success, result.status = False, 8
    result.message = "Positive directional derivative for linesearch"


def drift(compiled, result, start):
    stop(compiled, result, start)
    result.x   = result.x + 1e-3
    result.fun = compiled.objective(result.x)


def stay(compiled, result, start):
    stop(compiled, result, start)
    result.x   = np.array(start, dtype=float)
    result.fun = compiled.objective(result.x)


def elsewhere(compiled, result, start):
    # h = w = 1, d = 2 passes the check of the box program, far from its optimum
    stop(compiled, result, start)
    result.x   = np.log([1.0, 1.0, 2.0])
    result.fun = compiled.objective(result.x)


def higher(share):
    def change(compiled, result, start):
        stop(compiled, result, start)
        result.fun += share * gp.CHECK_TOLERANCE
    return change


def runs(monkeypatch, *changes):
    """Patch SLSQP so that CHANGES[k] changes its run k, and return the iteration counts."""
    solver, counts = gp._slsqp, []

    def run(compiled, start, ftol=gp.SOLVER_FTOL):
        result = solver(compiled, start, ftol)
        if ftol != gp.SOLVER_FTOL:
            return result
        if len(counts) < len(changes):
            changes[len(counts)](compiled, result, start)
        counts.append(int(result.nit))
        return result

    monkeypatch.setattr(gp, "_slsqp", run)
    return counts


def test_a_stop_whose_point_fails_the_check_stays_infeasible(monkeypatch):
    counts = runs(monkeypatch, drift)

    with pytest.raises(Infeasible, match="SLSQP stopped") as caught:
        solve(box())
    assert {"wall", "floor"} <= set(caught.value.constraints)
    assert len(counts) == 1


@pytest.mark.parametrize("again", [None, stop, stay])
def test_a_stop_confirmed_by_a_restart_is_the_optimum(monkeypatch, again):
    counts   = runs(monkeypatch, stop, *([again] if again else []))
    solution = solve(box())

    # The polish after the restart adds its own iterations
    assert len(counts) == 2
    assert 1 / solution.objective == pytest.approx(200.0, rel=1e-4)
    assert solution.iterations >= sum(counts)


@pytest.mark.parametrize("share, confirmed", [(0.9, True), (1.1, False)])
def test_a_restart_lower_by_more_than_the_check_tolerance_does_not_confirm(monkeypatch, share,
                                                                           confirmed):
    runs(monkeypatch, higher(share), stop)

    if confirmed:
        assert 1 / solve(box()).objective == pytest.approx(200.0, rel=1e-4)
    else:
        with pytest.raises(Infeasible, match="SLSQP stopped"):
            solve(box())


def test_a_restart_that_stops_at_a_point_failing_the_check_does_not_confirm(monkeypatch):
    runs(monkeypatch, stop, drift)

    with pytest.raises(Infeasible, match="SLSQP stopped"):
        solve(box())


def test_a_stop_at_a_feasible_point_away_from_the_optimum_is_not_confirmed(monkeypatch):
    assert check(box(), {"h": 1.0, "w": 1.0, "d": 2.0})[0] == []
    runs(monkeypatch, elsewhere, stay)

    with pytest.raises(Infeasible, match="SLSQP stopped"):
        solve(box())


@pytest.mark.parametrize("share, confirmed", [(0.9, True), (1.1, False)])
def test_a_stop_confirmed_by_a_restart_needs_its_kkt_residual(monkeypatch, share, confirmed):
    kkt = gp._kkt
    monkeypatch.setattr(gp, "_kkt",
                        lambda compiled, y, duals=None: kkt(compiled, y, duals)[:2] + (share * gp.STATIONARY,))
    runs(monkeypatch, stop, stop)

    if confirmed:
        assert 1 / solve(box()).objective == pytest.approx(200.0, rel=1e-4)
    else:
        with pytest.raises(Infeasible, match="SLSQP stopped"):
            solve(box())


# ----------------------------------------------------------------------
# Ties of a pin and a limit
# ----------------------------------------------------------------------

# A pin x = 3(1 + e), by an equality or a bound with equal limits, against
# x <= 3, or x = 3 / (1 + e) against x >= 3, with y free to settle at 2.

TIES = np.geomspace(3e-16, 1e-6, 21).tolist()


def pinned(value, pin, limit, pin_first, above, power=1.0, limit_power=1.0):
    program = Program()
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x * y)
    program.bound("x_range", x, low=1.0, high=10.0)
    program.bound("y_range", y, low=2.0, high=10.0)
    held, edge = x ** power, 3.0 ** limit_power
    if pin == "equal":
        declare_pin = lambda: program.equal("pin", held, value)
    else:
        declare_pin = lambda: program.bound("pin", held, low=value, high=value)
    if limit == "at_most" and above:
        declare_limit = lambda: program.at_most("limit", x ** limit_power, edge)
    elif limit == "at_most":
        declare_limit = lambda: program.at_most("limit", edge * x ** -limit_power, 1.0)
    else:
        side = {"high": edge} if above else {"low": edge}
        declare_limit = lambda: program.bound("limit", x ** limit_power, **side)
    for declare in ((declare_pin, declare_limit) if pin_first else (declare_limit, declare_pin)):
        declare()
    return program


FORMS = pytest.mark.parametrize("pin, limit, pin_first, above", [
    (pin, limit, pin_first, above) for pin in ("equal", "bound") for limit in ("at_most", "bound")
    for pin_first in (True, False) for above in (True, False)])


@FORMS
@pytest.mark.parametrize("tie", TIES, ids=lambda tie: f"{tie:.2e}")
def test_a_pin_in_a_tie_with_a_limit_solves(tie, pin, limit, pin_first, above):
    value    = 3.0 * (1 + tie) if above else 3.0 / (1 + tie)
    program  = pinned(value, pin, limit, pin_first, above)
    solution = solve(program)

    assert solution.values["x"] == pytest.approx(3.0, rel=1.1e-6)
    assert solution.values["y"] == pytest.approx(2.0, rel=1e-9)
    assert check(program, solution.values)[0] == []


@FORMS
def test_a_pin_in_conflict_with_a_limit_is_named(pin, limit, pin_first, above):
    value = 3.0 * (1 + 1e-3) if above else 3.0 / (1 + 1e-3)

    with pytest.raises(Infeasible, match="conflict") as caught:
        solve(pinned(value, pin, limit, pin_first, above))
    assert set(caught.value.constraints) == {"pin", "limit"}


# A pin on a product of two variables against the corner of their box.
# At a tie of 1e-6 points that pass the check exist just outside the
# corner, but SLSQP runs to its iteration limit without reaching one. The
# case is listed as gwaith:cases:engine_product_tie.

PRODUCT_MISS = pytest.mark.xfail(strict=True, raises=Infeasible,
                                 reason="listed as gwaith:cases:engine_product_tie")


@pytest.mark.parametrize("tie", [pytest.param(tie, marks=PRODUCT_MISS) if tie >= 1e-6 else tie
                                 for tie in TIES], ids=lambda tie: f"{tie:.2e}")
def test_a_product_pin_in_a_tie_with_a_box_corner(tie):
    program = Program()
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x + y)
    program.bound("x_range", x, low=1.0, high=3.0)
    program.bound("y_range", y, low=1.0, high=2.0)
    program.equal("pin", x * y, 6.0 * (1 + tie))

    solution = solve(program)
    assert check(program, solution.values)[0] == []


# Edges a and c of slopes p and q meet where p(a - y) = q(y - c), with an
# excess of p q (a - c) / (p + q) on both rows.

@pytest.mark.parametrize("share, solved", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("power, limit_power", [(1.0, 1.0), (2.0, 1.0), (1.0, 2.0)])
@pytest.mark.parametrize("pin", ["equal", "bound"])
def test_a_tie_solves_just_inside_the_check_tolerance(share, solved, power, limit_power, pin):
    gap     = share * gp.CHECK_TOLERANCE * (power + limit_power) / (power * limit_power)
    value   = 3.0 ** power * math.exp(power * gap)
    program = pinned(value, pin, "bound", True, True, power, limit_power)

    if solved:
        solution = solve(program)
        assert check(program, solution.values)[0] == []
    else:
        with pytest.raises(Infeasible, match="conflict") as caught:
            solve(program)
        assert set(caught.value.constraints) == {"pin", "limit"}


@pytest.mark.parametrize("shallow_first", [True, False])
def test_the_steeper_of_two_equal_edges_sets_a_tie(shallow_first):
    # With t the check tolerance, x <= 3 alone would meet a pin x = 3 exp(1.75 t)
    # within t, but x^2 <= 9 on the same edge would then exceed its limit by 1.75 t.
    program = Program()
    x = program.variable("x")
    program.minimise(x)
    program.bound("x_range", x, low=1.0, high=10.0)
    program.equal("pin", x, 3.0 * math.exp(1.75 * gp.CHECK_TOLERANCE))
    limits = [("shallow", x, 3.0), ("steep", x ** 2, 9.0)]
    for name, held, high in (limits if shallow_first else limits[::-1]):
        program.bound(name, held, high=high)

    with pytest.raises(Infeasible, match="conflict") as caught:
        solve(program)
    assert "pin" in caught.value.constraints


# ----------------------------------------------------------------------
# Boxes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("objective, limit", [
    (lambda x: x, lambda program, x: program.at_most("cap", x, 10.0)),
    (lambda x: 1 + 1 / x, lambda program, x: program.bound("x_min", x, low=1.0)),
    (lambda x: 1 / x, lambda program, x: program.bound("x_max", x, high=10.0)),
    (lambda x: x, lambda program, x: program.equal("x_pin", x, 3.0)),
    (lambda x: x, lambda program, x: None),
], ids=["at_most", "low", "high", "equality", "none"])
def test_a_variable_without_a_box_is_refused(objective, limit):
    # The first two are unbounded programs
    program = Program()
    x, y = program.variable("x"), program.variable("y")
    program.minimise(objective(x) + y)
    program.bound("y_range", y, low=1.0, high=10.0)
    limit(program, x)

    with pytest.raises(ProgramError, match="^variable x has no box"):
        solve(program)


@pytest.mark.parametrize("first, last", [("x", "z"), ("z", "x")])
def test_every_variable_without_a_box_is_named(first, last):
    program = Program()
    for name in (first, "y", last):
        program.variable(name)
    program.minimise(variable("x") + variable("y") + variable("z"))
    program.bound("y_range", "y", low=1.0, high=10.0)

    with pytest.raises(ProgramError, match=f"^variables {first}, {last} have no box"):
        solve(program)


def test_a_boxed_program_that_was_unbounded_solves_at_its_edge():
    program = Program()
    x = program.variable("x")
    program.minimise(1 + 1 / x)
    program.bound("x_range", x, low=1.0, high=1000.0)
    solution = solve(program)

    assert solution.values["x"] == pytest.approx(1000.0, rel=1e-9)
    assert solution.objective == pytest.approx(1.001, rel=1e-9)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("power, edge", [(1.0, 2.0), (-1.0, 5.0)])
def test_the_tightest_box_edges_count_in_both_orders(first, second, power, edge):
    program = Program()
    x = program.variable("x")
    program.minimise(x ** power)
    limits = {"a": (2.0, 10.0), "b": (1.0, 5.0)}
    for name in (first, second):
        program.bound(name, x, low=limits[name][0], high=limits[name][1])

    assert program.boxes()["x"] == pytest.approx([math.log(2.0), math.log(5.0)])
    assert program.start()["x"] == pytest.approx(0.5 * math.log(10.0))
    assert solve(program).values["x"] == pytest.approx(edge, rel=1e-9)


# ----------------------------------------------------------------------
# Float range
# ----------------------------------------------------------------------

LOG_MAX = math.log(sys.float_info.max)
LOG_MIN = math.log(sys.float_info.min)


def test_a_coefficient_just_inside_the_float_range_is_kept():
    assert Monomial(10 ** 308, {"x": 1.0}).log_coefficient == pytest.approx(308 * math.log(10))


@pytest.mark.parametrize("number", [10 ** 309, 10 ** 400, -10 ** 400])
def test_a_whole_number_past_the_float_range_is_refused(number):
    x = variable("x")

    with pytest.raises(ProgramError, match="coefficient must be a finite number, not an integer"):
        Monomial(number, {"x": 1.0})
    with pytest.raises(ProgramError, match="scale factor must be a finite number"):
        x * number
    with pytest.raises(ProgramError, match="power must be a finite number"):
        x ** number
    with pytest.raises(ProgramError, match="high limit of cap must be a finite number"):
        Program().bound("cap", "x", high=number)


@pytest.mark.parametrize("log_coefficient", [1000.0, -1000.0])
def test_an_expression_past_the_float_range_is_refused_on_evaluation(log_coefficient):
    monomial = Monomial.from_log(log_coefficient, {"x": 1.0})

    assert repr(monomial) == f"Monomial(exp({log_coefficient:g}) * x**1)"
    with pytest.raises(ProgramError, match=r"the coefficient is exp\("):
        monomial.coefficient
    for expression in (monomial, MaxMonomial([monomial]), monomial + monomial):
        with pytest.raises(ProgramError, match=r"the expression is exp\("):
            expression.evaluate({"x": 1.0})


def test_an_expression_just_inside_the_float_range_evaluates():
    monomial = Monomial.from_log(LOG_MAX - 1e-9, {"x": 1.0})
    assert monomial.evaluate({"x": 1.0}) == pytest.approx(sys.float_info.max, rel=1e-8)


def scaled(log_scale):
    """Minimise exp(LOG_SCALE) x on 1 <= x <= 10, whose optimum is exp(LOG_SCALE)."""
    program = Program()
    x = program.variable("x")
    program.minimise(Monomial.from_log(log_scale, {"x": 1.0}))
    program.bound("x_range", x, low=1.0, high=10.0)
    return program


@pytest.mark.parametrize("log_scale", [LOG_MAX - 1e-9, LOG_MIN + 1e-9])
def test_an_objective_just_inside_the_float_range_solves(log_scale):
    solution = solve(scaled(log_scale))

    assert math.log(solution.objective) == pytest.approx(log_scale, abs=1e-12)


@pytest.mark.parametrize("log_scale", [LOG_MAX + 1e-9, math.log(1e308) + math.log(10.0),
                                       LOG_MIN - 1e-9, math.log(1e-320), -1000.0])
def test_an_objective_past_the_float_range_is_refused(log_scale):
    with pytest.raises(ProgramError, match=r"the objective at the optimum is exp\(") as caught:
        solve(scaled(log_scale))
    assert f"exp({log_scale:.6g})" in str(caught.value)


@pytest.mark.parametrize("root, refused", [(1e154, False), (1.5e154, True),
                                           (2e-154, False), (1e-154, True)])
def test_a_variable_value_past_the_float_range_is_refused(root, refused):
    program = Program()
    x = program.variable("x")
    program.minimise(x ** 0.5)
    program.bound("root", x ** 0.5, low=root, high=root)

    if refused:
        with pytest.raises(ProgramError, match="the value of x at the optimum"):
            solve(program)
    else:
        assert solve(program).values["x"] == pytest.approx(root ** 2, rel=1e-9)


# ----------------------------------------------------------------------
# Corner iteration
# ----------------------------------------------------------------------

def corner_toy(needs):
    """Minimise x with x at least NEEDS[c] at each corner c of the program."""
    def build(corners):
        program = Program()
        x = program.variable("x")
        program.minimise(x)
        program.bound("x_range", x, low=0.01, high=100.0)
        for corner in corners:
            program.at_most(f"need_{corner}", needs[corner] / x, 1.0)
        return program

    def evaluate(solution):
        return {corner: need / solution.values["x"] - 1 for corner, need in needs.items()}

    return build, evaluate


def test_a_second_corner_that_binds_is_added():
    build, evaluate = corner_toy({"tt": 1.0, "ss": 2.0})
    result = solve_corners(build, evaluate)

    assert result.corners == ("tt", "ss")
    assert result.rounds == 2
    assert result.solution.values["x"] == pytest.approx(2.0, rel=1e-6)
    assert result.solution.binding == ("need_ss",)
    assert result.violations["ss"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("needs, added", [({"tt": 1.0, "ff": 2.0, "ss": 3.0}, "ss"),
                                          ({"tt": 1.0, "ff": 3.0, "ss": 2.0}, "ff")])
def test_the_worst_corner_is_added_in_both_orders(needs, added):
    build, evaluate = corner_toy(needs)
    result = solve_corners(build, evaluate)

    assert result.corners == ("tt", added)
    assert result.rounds == 2


@pytest.mark.parametrize("violations, worst", [({"a": 0.1, "b": 0.2}, "b"),
                                               ({"a": 0.2, "b": 0.1}, "a")])
def test_the_worst_corner_is_picked_in_both_orders(violations, worst):
    assert worst_corner(violations)[0] == worst


def test_a_given_corner_starts_in_the_set():
    build, evaluate = corner_toy({"tt": 1.0, "ss": 2.0})
    result = solve_corners(build, evaluate, corners=["ss"])

    assert result.corners == ("tt", "ss") and result.rounds == 1


def test_a_corner_count_that_runs_out_fails():
    build, evaluate = corner_toy({"tt": 1.0, "ss": 2.0})

    with pytest.raises(Infeasible, match="ran out") as caught:
        solve_corners(build, evaluate, rounds=1)
    assert caught.value.constraints == ("ss",)


def test_a_corner_just_past_the_slack_is_violated():
    build, evaluate = corner_toy({"tt": 1.0, "ss": 1.0})
    near = lambda figure: (lambda solution: {"tt": 0.0, "ss": figure})

    assert solve_corners(build, near(0.9e-6)).corners == ("tt",)
    with pytest.raises(Infeasible, match="ran out"):
        solve_corners(build, near(1.1e-6), rounds=1)


def test_a_program_corner_still_violated_fails():
    build, _ = corner_toy({"tt": 1.0})

    with pytest.raises(Infeasible, match="corner tt is in the program"):
        solve_corners(build, lambda solution: {"tt": 0.5})


@pytest.mark.parametrize("figures", [{"tt": float("nan")}, {"ss": 0.0}, {}, [0.0], None])
def test_a_garbled_corner_evaluation_fails(figures):
    build, _ = corner_toy({"tt": 1.0, "ss": 1.0})

    with pytest.raises(ProgramError):
        solve_corners(build, lambda solution: figures)


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("coefficient", [0.0, -1.0, float("nan"), float("inf"), True, "2"])
def test_a_non_positive_or_garbled_coefficient_fails(coefficient):
    with pytest.raises(ProgramError, match="coefficient|scale factor"):
        Monomial(coefficient, {"x": 1.0})
    with pytest.raises(ProgramError):
        variable("x") * coefficient


@pytest.mark.parametrize("method", ["newton", "", None, 1])
def test_an_unknown_method_fails(method):
    with pytest.raises(ProgramError, match="method must be slsqp or interior"):
        Program(method)


def test_an_unknown_variable_fails():
    program = Program()
    x = program.variable("x")

    with pytest.raises(ProgramError, match="x_range uses unknown variables z"):
        program.bound("x_range", "z", low=1.0)
    with pytest.raises(ProgramError, match="unknown variables y"):
        program.bound("x_range", x * variable("y"), high=1.0)
    with pytest.raises(ProgramError, match="objective uses unknown"):
        program.minimise(x + variable("y"))


def test_a_max_monomial_bounded_from_below_fails():
    program = Program()
    x, y = program.variable("x"), program.variable("y")
    peak = MaxMonomial([x, y])

    with pytest.raises(ProgramError, match="only be bounded from above"):
        program.bound("low", peak, low=1.0)
    with pytest.raises(ProgramError, match="only be bounded from above"):
        program.at_most("above", x, peak)
    with pytest.raises(ProgramError, match="only be bounded from above"):
        program.equal("same", peak, x)
    with pytest.raises(ProgramError, match="only be bounded from above"):
        x / peak
    with pytest.raises(ProgramError, match="only be bounded from above"):
        peak ** -1
    with pytest.raises(ProgramError, match="only be bounded from above"):
        program.consistency("id", MaxMonomial([x]), peak)
    program.bound("high", peak, high=2.0)
    assert "high" in program.constraints


@pytest.mark.parametrize("model, names", [
    ({"exponents": [[1.0, 2.0]]}, ["x", "y"]),
    ({"exponents": [[1.0, 2.0]], "log_coefficients": [0.0, 1.0]}, ["x", "y"]),
    ({"exponents": [[1.0, "a"]], "log_coefficients": [0.0]}, ["x", "y"]),
    ({"exponents": [[1.0, 2.0]], "log_coefficients": [0.0]}, ["x"]),
    ({"exponents": [[1.0, 2.0]], "log_coefficients": [0.0]}, ["x", "x"]),
    ({"exponents": [[1.0, 2.0]], "log_coefficients": [0.0]}, "xy"),
    ({"exponents": [[1.0, 2.0]], "log_coefficients": [0.0], "variables": ["w"]}, ["x", "y"]),
])
def test_a_garbled_model_fails(model, names):
    with pytest.raises(ProgramError):
        MaxMonomial.from_model(model, names)


@pytest.mark.parametrize("declare", [
    lambda program, x, y: program.equal("same", x, x),
    lambda program, x, y: program.equal("same", x, 2 * x),
    lambda program, x, y: program.at_most("same", x * y, y * x),
    lambda program, x, y: program.at_most("same", MaxMonomial([x, 2 * x]), 3 * x),
    lambda program, x, y: program.bound("same", x / x, low=0.5, high=2.0),
    lambda program, x, y: program.consistency("same", MaxMonomial([x]), x),
])
def test_a_constraint_without_a_variable_is_refused(declare):
    program = Program()
    x, y = program.variable("x"), program.variable("y")

    with pytest.raises(ProgramError, match="constraint same holds no variable"):
        declare(program, x, y)
    assert "same" not in program.constraints


def test_a_constraint_that_cancels_in_part_keeps_its_variable():
    program = Program()
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x + y)
    program.equal("ratio", x * y, 2 * y)
    program.bound("x_range", x, low=0.1, high=10.0)
    program.bound("y_range", y, low=0.1, high=10.0)

    assert solve(program).values["x"] == pytest.approx(2.0, rel=1e-9)


def test_garbled_programs_fail():
    program = Program()
    x = program.variable("x")
    program.bound("x_range", x, low=1.0, high=10.0)

    with pytest.raises(ProgramError, match="declared twice"):
        program.variable("x")
    with pytest.raises(ProgramError, match="defined twice"):
        program.at_most("x_range", x, 2.0)
    with pytest.raises(ProgramError, match="reserved"):
        program.at_most("objective", x, 2.0)
    with pytest.raises(ProgramError, match="low limit 3 above its high limit 2"):
        program.bound("span", x, low=3.0, high=2.0)
    with pytest.raises(ProgramError, match="low limit"):
        program.bound("span", x, low=-1.0)
    with pytest.raises(ProgramError, match="needs a MaxMonomial"):
        program.consistency("id", x ** 2, x)
    with pytest.raises(ProgramError, match="no objective"):
        solve(program)
    with pytest.raises(ProgramError, match="posynomial cannot be an upper bound"):
        program.at_most("sum", x, x + 1)

    program.consistency("id", MaxMonomial([x ** 2]), "x")
    program.minimise(x)
    with pytest.raises(ProgramError, match="no piece"):
        program.compile({"id": 3})
    with pytest.raises(ProgramError, match="no consistency constraint x_range"):
        program.compile({"x_range": 0})
