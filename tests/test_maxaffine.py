# ----------------------------------------------------------------------
# test_maxaffine.py   Constrained least-squares max-affine fitter
# ----------------------------------------------------------------------

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import minimize

from gwaith_posy import maxaffine
from gwaith_posy.device_check import pending_rows
from gwaith_posy.maxaffine import FitError, MaxAffine

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "maxaffine"
PENDING  = ROOT / "signoff" / "pending"
SETTINGS = maxaffine.load_settings(ROOT / "blocks" / "fit.toml")

# Trial, partition and iteration counts of thesis section 3.1 for Table 3.1
THESIS = replace(SETTINGS, trials=10, partitions=70, iterations=30)

# CLS column of thesis Table 3.1, as fractions
TABLE_CLS = {"function_2": 0.0434, "function_3": 0.0434}


# ----------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------

def judge(case, figure, bar, pending=PENDING):
    """Hold FIGURE to BAR, or to a miss while the case's row is pending."""
    row = f"gwaith:cases:maxaffine.{case}"
    print(f"{row}: RMRSE {100 * figure:.4g} % against {100 * bar:.4g} %")
    if row in pending_rows(pending):
        assert figure > bar, f"{row} is met at {figure:.4g}; its row must leave the pending list"
    else:
        assert figure <= bar, f"{row} misses at {figure:.4g} against {bar:.4g}"


def test_a_listed_case_must_still_miss():
    pending = CASES / "pending"

    judge("function_9", 0.0435, 0.0434, pending)
    with pytest.raises(AssertionError, match="must leave the pending list"):
        judge("function_9", 0.0434, 0.0434, pending)


def test_an_unlisted_case_must_meet_its_bar():
    pending = CASES / "pending"

    judge("function_8", 0.0434, 0.0434, pending)
    with pytest.raises(AssertionError, match="misses"):
        judge("function_8", 0.0434 * (1 + 1e-9), 0.0434, pending)


def test_a_missing_pending_list_fails():
    with pytest.raises(FileNotFoundError):
        judge("function_8", 0.01, 0.0434, CASES / "no_such_pending")


# ----------------------------------------------------------------------
# Constructed functions of thesis eq. 3.4
# ----------------------------------------------------------------------

# Thesis section 3.1 gives no ranges for these functions. This grid of 41
# by 41 log-spaced points over 1 to 100 in x1 and x2 holds every crossover
# of their terms, at x1 near 14 and 16 and at x2 near 14 and 29.
AXIS   = np.geomspace(1.0, 100.0, 41)
X1, X2 = (grid.ravel() for grid in np.meshgrid(AXIS, AXIS, indexing="ij"))
GRID   = maxaffine.to_log(np.column_stack((X1, X2)), "grid")

# As printed, the first two terms of function 2 share their exponents and
# add to one term. Its coefficients factor as a product only if the second
# term carries x2^6, which is probably what was meant. The printed form is
# fitted here.
FUNCTIONS = {
    "function_1": X1 ** 0.45 * X2 ** -2.2,
    "function_2": (1e-7 * X1 ** 0.82 * X2 + 5e-15 * X1 ** 0.82 * X2
                   + 5e-15 * X1 ** 7.23 * X2 + 25e-23 * X1 ** 7.23 * X2 ** 6),
    "function_3": (1e-6 * X1 * X2 ** 2.1 + 1e-2 * X1 * X2 ** -1.4
                   + 5e-14 * X1 ** 7 * X2 ** 2.1 + 5e-10 * X1 ** 7 * X2 ** -1.4),
}


def test_function_1_is_recovered_to_round_off():
    outputs = maxaffine.to_log(FUNCTIONS["function_1"], "function 1")
    result = maxaffine.fit(GRID, outputs, SETTINGS, seed=1)

    assert result.rmrse < 1e-13
    assert np.allclose(result.model.exponents, [0.45, -2.2], rtol=0, atol=1e-12)
    assert np.allclose(result.model.log_coefficients, 0.0, rtol=0, atol=1e-12)


@pytest.mark.parametrize("case", ["function_2", "function_3"])
def test_functions_2_and_3_reach_the_thesis_cls_column(case):
    """Settings THESIS: counts of thesis section 3.1, tolerance from fit.toml."""
    outputs = maxaffine.to_log(FUNCTIONS[case], case)
    result = maxaffine.fit(GRID, outputs, THESIS, seed=1)

    judge(case, maxaffine.rmrse(result.model, GRID, outputs), TABLE_CLS[case])


# ----------------------------------------------------------------------
# Concave region, as in thesis Figure 3.1
# ----------------------------------------------------------------------

def test_constrained_fit_beats_unconstrained_on_a_concave_bend():
    """Log data that rises convexly, bends concavely and then stays flat.

    A plane fitted to the bend without constraint lies above the data in
    both other regions and takes them over. With the settings of fit.toml
    and seed 0 the RMRSE was 16.7 % constrained and 267 % unconstrained.
    """
    inputs  = np.linspace(0.0, 3.0, 301)[:, None]
    outputs = np.logaddexp(0, 3 * (inputs[:, 0] - 1)) - np.logaddexp(0, 3 * (inputs[:, 0] - 2))

    constrained   = maxaffine.fit(inputs, outputs, SETTINGS, seed=0)
    unconstrained = maxaffine.fit(inputs, outputs, SETTINGS, seed=0, constrained=False)

    print(f"RMRSE {100 * constrained.rmrse:.3g} % constrained, "
          f"{100 * unconstrained.rmrse:.3g} % unconstrained")
    assert constrained.rmrse < 0.2 < 2.0 < unconstrained.rmrse


def test_constrained_planes_match_slsqp_and_stay_below_the_data():
    generator = np.random.default_rng(11)
    scores  = generator.uniform(-1.5, 1.5, size=(200, 2))
    outputs = np.log(np.exp(scores @ [1.0, -0.5]) + np.exp(scores @ [-0.7, 0.9] + 0.4)) \
        - 0.2 * scores[:, 0] ** 2
    labels = maxaffine.kmeans(scores, 4, np.random.default_rng(3))
    rows   = np.hstack((np.ones((200, 1)), scores))

    for tolerance in (0.0, 0.05):
        planes, kept = maxaffine._fit_partitions(scores, outputs, labels, tolerance, True)
        for plane, label in zip(planes, kept):
            inside = labels == label
            excess = rows[~inside] @ plane - outputs[~inside]
            assert excess.max() == pytest.approx(tolerance, abs=1e-9)

            def cost(theta):
                return np.sum((rows[inside] @ theta - outputs[inside]) ** 2)

            reference = minimize(
                cost, np.array([outputs.min() - 10, 0.0, 0.0]), method="SLSQP",
                jac=lambda theta: 2 * rows[inside].T @ (rows[inside] @ theta - outputs[inside]),
                constraints=[{"type": "ineq",
                              "fun": lambda theta: outputs[~inside] + tolerance - rows[~inside] @ theta,
                              "jac": lambda theta: -rows[~inside]}],
                options={"maxiter": 500, "ftol": 1e-14})
            assert reference.success
            assert cost(plane) <= reference.fun * (1 + 1e-7) + 1e-12


def test_a_lone_point_is_dropped_and_a_thin_partition_kept_flat():
    scores  = np.array([(row, column) for row in range(5) for column in range(5)], dtype=float)
    outputs = scores @ [0.3, -0.2]
    labels  = np.zeros(25, dtype=int)
    labels[[0, 1]] = 1
    labels[24] = 4

    for constrained in (True, False):
        planes, kept = maxaffine._fit_partitions(scores, outputs, labels, 0.0, constrained)
        assert kept.tolist() == [0, 1]
        assert np.allclose(planes[0], [0.0, 0.3, -0.2], rtol=0, atol=1e-9)
        # the two points of partition 1 differ in the second score only
        assert np.allclose(planes[1], [0.0, 0.0, -0.2], rtol=0, atol=1e-5)


# ----------------------------------------------------------------------
# Determinism and the model file
# ----------------------------------------------------------------------

def test_the_same_seed_gives_identical_coefficients():
    outputs = maxaffine.to_log(FUNCTIONS["function_3"], "function 3")
    first  = maxaffine.fit(GRID, outputs, SETTINGS, seed=3)
    second = maxaffine.fit(GRID, outputs, SETTINGS, seed=3)

    assert np.array_equal(first.model.exponents, second.model.exponents)
    assert np.array_equal(first.model.log_coefficients, second.model.log_coefficients)
    assert (first.rmrse, first.tolerance, first.trial) == (second.rmrse, second.tolerance, second.trial)


def test_the_training_cap_takes_a_fixed_subsample():
    outputs = maxaffine.to_log(FUNCTIONS["function_2"], "function 2")
    capped  = replace(SETTINGS, training_points=500)
    first  = maxaffine.fit(GRID, outputs, capped, seed=4)
    second = maxaffine.fit(GRID, outputs, capped, seed=4)

    assert first.points == 500
    assert np.array_equal(first.model.exponents, second.model.exponents)


def test_the_model_file_round_trips_exactly(tmp_path):
    outputs = maxaffine.to_log(FUNCTIONS["function_2"], "function 2")
    model = maxaffine.fit(GRID, outputs, SETTINGS, seed=2).model
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model.to_dict()))
    again = MaxAffine.from_dict(json.loads(path.read_text()))

    assert np.array_equal(again.exponents, model.exponents)
    assert np.array_equal(again.log_coefficients, model.log_coefficients)
    assert np.array_equal(again.predict(GRID), model.predict(GRID))


# ----------------------------------------------------------------------
# Picks of a largest or least value
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_the_active_piece_is_the_largest_in_either_order(order):
    exponents = np.array([[1.0, 0.0], [-1.0, 0.0]])[order]
    model  = MaxAffine(exponents, [0.0, 0.0])
    points = np.array([[0.5, 0.0], [-0.5, 0.0]])

    assert model.active(points).tolist() == order
    assert model.predict(points).tolist() == [0.5, 0.5]


def test_equal_pieces_go_to_the_lowest_index():
    model = MaxAffine([[1.0], [1.0]], [0.0, 0.0])

    assert model.active([[2.0]]).tolist() == [0]


def test_the_least_error_is_picked_in_either_order():
    assert maxaffine.least([0.20, 0.10]) == 1
    assert maxaffine.least([0.10, 0.20]) == 0
    assert maxaffine.least([0.10, 0.10]) == 0


@pytest.mark.parametrize("errors, tolerance", [
    ([0.50, 0.40, 0.45, 0.30], 0.02),
    ([0.50, 0.55, 0.30, 0.20], 0.00),
    ([0.50, 0.50, 0.30, 0.20], 0.00),
    ([0.50, 0.40, 0.30, 0.20], 0.06),
])
def test_tolerance_rises_only_while_the_error_falls(errors, tolerance):
    tried = []

    def derive(value):
        tried.append(value)
        return None, errors[len(tried) - 1]

    chosen, best = maxaffine.step_tolerance(derive, 0.02, 3)

    assert chosen == pytest.approx(tolerance)
    assert best[1] == errors[round(tolerance / 0.02)]
    assert len(tried) <= 4


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_kmeans_splits_two_clusters_in_either_order(order):
    generator = np.random.default_rng(5)
    points = np.vstack((generator.normal(-3, 0.3, (20, 2)), generator.normal(3, 0.3, (20, 2))))[order]
    labels = maxaffine.kmeans(points, 2, np.random.default_rng(6))
    left   = points[:, 0] < 0

    assert len(set(labels[left])) == 1 and len(set(labels[~left])) == 1
    assert labels[left][0] != labels[~left][0]


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

GOOD_INPUTS  = GRID[:50]
GOOD_OUTPUTS = np.log(FUNCTIONS["function_1"][:50])


@pytest.mark.parametrize("inputs, outputs, words", [
    (np.where(np.arange(100).reshape(50, 2) == 7, np.nan, GOOD_INPUTS), GOOD_OUTPUTS, "not finite"),
    (GOOD_INPUTS, np.where(np.arange(50) == 3, np.nan, GOOD_OUTPUTS), "not finite"),
    (GOOD_INPUTS, np.where(np.arange(50) == 3, -np.inf, GOOD_OUTPUTS), "not finite"),
    (GOOD_INPUTS[:, 0], GOOD_OUTPUTS, "must be a matrix"),
    (GOOD_INPUTS, GOOD_OUTPUTS[:, None], "must be a vector"),
    (GOOD_INPUTS, GOOD_OUTPUTS[:49], "50 input points but 49 outputs"),
    (np.zeros((0, 2)), np.zeros(0), "are empty"),
    (np.column_stack((GOOD_INPUTS[:, 0], np.ones(50))), GOOD_OUTPUTS, "do not span"),
    (np.column_stack((GOOD_INPUTS[:, 0], 2 * GOOD_INPUTS[:, 0] + 1)), GOOD_OUTPUTS, "depend on one another"),
    (GOOD_INPUTS[:2], GOOD_OUTPUTS[:2], "do not span"),
])
def test_garbled_data_fails(inputs, outputs, words):
    with pytest.raises(FitError, match=words):
        maxaffine.fit(inputs, outputs, SETTINGS, seed=1)


@pytest.mark.parametrize("values", [[1.0, 0.0], [1.0, -2.0], [1.0, np.nan], [1.0, np.inf]])
def test_logs_of_non_positive_or_non_finite_data_fail(values):
    with pytest.raises(FitError, match="not positive|not finite"):
        maxaffine.to_log(values)


@pytest.mark.parametrize("seed", [-1, 1.5, True])
def test_a_seed_that_is_not_a_count_fails(seed):
    with pytest.raises(FitError, match="seed must be a whole number"):
        maxaffine.fit(GOOD_INPUTS, GOOD_OUTPUTS, SETTINGS, seed=seed)


def test_prediction_needs_the_model_variables():
    model = MaxAffine([[1.0, 2.0]], [0.5])

    with pytest.raises(FitError, match="have 3 variables and the model 2"):
        model.predict(np.zeros((4, 3)))
    with pytest.raises(FitError, match="not finite"):
        model.predict([[np.nan, 0.0]])


@pytest.mark.parametrize("data, words", [
    ({"exponents": [[1.0]]}, "exactly the keys"),
    ({"exponents": [[1.0]], "log_coefficients": [0.0], "extra": 1}, "exactly the keys"),
    ({"exponents": [["1.0"]], "log_coefficients": [0.0]}, "lists of numbers"),
    ({"exponents": [[1.0], [2.0]], "log_coefficients": [0.0]}, "need as many log coefficients"),
    ({"exponents": [[1.0, 2.0], [3.0]], "log_coefficients": [0.0, 1.0]}, "not a regular array"),
    ({"exponents": [], "log_coefficients": []}, "matrix"),
    ({"exponents": [[float("nan")]], "log_coefficients": [0.0]}, "not finite"),
])
def test_a_garbled_model_file_fails(data, words):
    with pytest.raises(FitError, match=words):
        MaxAffine.from_dict(data)


@pytest.mark.parametrize("name, words", [
    ("fit_missing_key.toml",       "has no tolerance_steps"),
    ("fit_unknown_key.toml",       "unknown settings seconds"),
    ("fit_zero_partitions.toml",   "partitions must be a whole number of at least 1"),
    ("fit_fractional_trials.toml", "trials must be a whole number"),
    ("fit_negative_step.toml",     "tolerance_step must be a number of at least 0"),
    ("fit_garbled.toml",           "is not TOML"),
    ("no_such_fit.toml",           "is missing"),
])
def test_garbled_settings_fail(name, words):
    with pytest.raises(FitError, match=words):
        maxaffine.load_settings(CASES / name)


def test_every_tolerance_tried_is_recorded_and_the_best_kept():
    outputs = maxaffine.to_log(FUNCTIONS["function_3"], "function 3")
    result = maxaffine.fit(GRID, outputs, SETTINGS, seed=2)
    tolerances = [tolerance for tolerance, _, _ in result.steps]
    errors = [error for _, error, _ in result.steps]

    assert tolerances == pytest.approx([SETTINGS.tolerance_step * number for number in range(len(tolerances))])
    assert len(tolerances) <= SETTINGS.tolerance_steps + 1
    chosen = tolerances.index(result.tolerance)
    assert errors[chosen] == result.rmrse == min(errors)
    assert all(later < earlier for earlier, later in zip(errors[:chosen], errors[1:chosen + 1]))
    assert chosen == len(tolerances) - 1 or errors[chosen + 1] >= errors[chosen]
