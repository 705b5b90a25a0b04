# ----------------------------------------------------------------------
# maxaffine.py   Constrained least-squares max-affine fitter
# ----------------------------------------------------------------------
#
# The partition fit of section 3.1 of "Low Power Design Methodologies in
# Analog Blocks of CMOS Image Sensors", carried out on natural logarithms.
# A max-affine model of the logs is a max-monomial model of the values.

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

SETTING_KEYS = ("trials", "partitions", "iterations",
                "tolerance_step", "tolerance_steps", "training_points")

KMEANS_ROUNDS = 50      # Lloyd rounds at most
VIOLATION     = 1e-9    # log excess that counts as above the ceiling
DEGENERATE    = 1e-6    # least ratio of a partition's singular values


class FitError(ValueError):
    """The data, the settings or a model file cannot be used."""


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

class MaxAffine:
    """The max over k planes c_i + a_i . u, with u the log inputs."""

    def __init__(self, exponents, log_coefficients):
        exponents        = _array(exponents, "exponents")
        log_coefficients = _array(log_coefficients, "log coefficients")
        if exponents.ndim != 2 or exponents.shape[0] < 1 or exponents.shape[1] < 1:
            raise FitError(f"exponents must be a matrix of at least one piece and one variable, "
                           f"not of shape {exponents.shape}")
        if log_coefficients.shape != (exponents.shape[0],):
            raise FitError(f"{exponents.shape[0]} pieces need as many log coefficients, "
                           f"not shape {log_coefficients.shape}")
        if not (np.all(np.isfinite(exponents)) and np.all(np.isfinite(log_coefficients))):
            raise FitError("a model holds a value that is not finite")
        self.exponents        = exponents
        self.log_coefficients = log_coefficients

    @property
    def pieces(self):
        return self.exponents.shape[0]

    @property
    def variables(self):
        return self.exponents.shape[1]

    def planes(self, log_inputs):
        """Every piece at every point, points by pieces."""
        log_inputs = _matrix(log_inputs, "log inputs", self.variables)
        return log_inputs @ self.exponents.T + self.log_coefficients

    def predict(self, log_inputs):
        return self.planes(log_inputs).max(axis=1)

    def active(self, log_inputs):
        """Index of the largest piece at each point, the lowest on a tie."""
        return self.planes(log_inputs).argmax(axis=1)

    def to_dict(self):
        return {"exponents":        self.exponents.tolist(),
                "log_coefficients": self.log_coefficients.tolist()}

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict) or set(data) != {"exponents", "log_coefficients"}:
            raise FitError("a model needs exactly the keys exponents and log_coefficients")
        for key in ("exponents", "log_coefficients"):
            if not _plain_numbers(data[key]):
                raise FitError(f"model {key} must be lists of numbers")
        return cls(data["exponents"], data["log_coefficients"])


@dataclass(frozen=True)
class Fit:
    """A fitted model with its RMRSE on the training points."""

    model:     MaxAffine
    rmrse:     float
    tolerance: float
    trial:     int
    points:    int
    steps:     tuple = ()    # (tolerance, RMRSE, model) of every tolerance tried


@dataclass(frozen=True)
class Errors:
    rmrse:   float
    mean:    float
    maximum: float


# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Settings:
    trials:          int
    partitions:      int
    iterations:      int
    tolerance_step:  float
    tolerance_steps: int
    training_points: int

    def __post_init__(self):
        for key in ("trials", "partitions", "iterations", "training_points"):
            _count(key, getattr(self, key), least=1)
        _count("tolerance_steps", self.tolerance_steps, least=0)
        step = self.tolerance_step
        if isinstance(step, bool) or not isinstance(step, (int, float)) \
                or not math.isfinite(step) or step < 0:
            raise FitError(f"tolerance_step must be a number of at least 0, not {step!r}")


def load_settings(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path} is not TOML: {error}") from None
    missing = [key for key in SETTING_KEYS if key not in table]
    unknown = sorted(set(table) - set(SETTING_KEYS))
    if missing:
        raise FitError(f"{path} has no {', '.join(missing)}")
    if unknown:
        raise FitError(f"{path} has unknown settings {', '.join(unknown)}")
    return Settings(**{key: table[key] for key in SETTING_KEYS})


# ----------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------

def to_log(values, name="values"):
    """Natural logs of positive finite data."""
    values = _array(values, name)
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} hold a value that is not finite")
    if np.any(values <= 0):
        raise FitError(f"{name} hold a value that is not positive, so it has no log")
    return np.log(values)


def check_data(log_inputs, log_outputs):
    inputs  = _matrix(log_inputs, "log inputs")
    outputs = _array(log_outputs, "log outputs")
    if outputs.ndim != 1:
        raise FitError(f"log outputs must be a vector, not of shape {outputs.shape}")
    if outputs.shape[0] != inputs.shape[0]:
        raise FitError(f"{inputs.shape[0]} input points but {outputs.shape[0]} outputs")
    if not np.all(np.isfinite(outputs)):
        raise FitError("log outputs hold a value that is not finite "
                       "(a non-positive value before the log gives -inf or NaN)")
    return inputs, outputs


def _array(values, name):
    try:
        return np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} are not a regular array of numbers") from None


def _matrix(values, name, columns=None):
    matrix = _array(values, name)
    if matrix.ndim != 2:
        raise FitError(f"{name} must be a matrix of points by variables, not of shape {matrix.shape}")
    if matrix.shape[0] < 1 or matrix.shape[1] < 1:
        raise FitError(f"{name} are empty")
    if columns is not None and matrix.shape[1] != columns:
        raise FitError(f"{name} have {matrix.shape[1]} variables and the model {columns}")
    if not np.all(np.isfinite(matrix)):
        raise FitError(f"{name} hold a value that is not finite "
                       "(a non-positive value before the log gives -inf or NaN)")
    return matrix


def _plain_numbers(value):
    if isinstance(value, list):
        return all(_plain_numbers(item) for item in value)
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _count(key, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise FitError(f"{key} must be a whole number of at least {least}, not {value!r}")


# ----------------------------------------------------------------------
# Errors, relative in linear space
# ----------------------------------------------------------------------

def relative_errors(model, log_inputs, log_outputs):
    inputs, outputs = check_data(log_inputs, log_outputs)
    return np.expm1(model.predict(inputs) - outputs)


def rmrse(model, log_inputs, log_outputs):
    """Root mean relative squared error."""
    return float(np.sqrt(np.mean(relative_errors(model, log_inputs, log_outputs) ** 2)))


def errors(model, log_inputs, log_outputs):
    relative = np.abs(relative_errors(model, log_inputs, log_outputs))
    return Errors(rmrse   = float(np.sqrt(np.mean(relative ** 2))),
                  mean    = float(relative.mean()),
                  maximum = float(relative.max()))


def _score(values, outputs):
    return float(np.sqrt(np.mean(np.expm1(values - outputs) ** 2)))


# ----------------------------------------------------------------------
# Partition fit
# ----------------------------------------------------------------------

def fit(log_inputs, log_outputs, settings, seed, constrained=True):
    """Best max-affine model of the points over all trials, as a Fit.

    With constrained False this is the unconstrained partition fit (NCLS),
    kept for comparison.
    """
    inputs, outputs = check_data(log_inputs, log_outputs)
    _count("seed", seed, least=0)
    seed = int(seed)
    points, variables = inputs.shape

    # Fixed-seed subsample
    if points > settings.training_points:
        chosen  = np.sort(np.random.default_rng([seed, 0]).choice(
            points, settings.training_points, replace=False))
        inputs  = inputs[chosen]
        outputs = outputs[chosen]
        points  = settings.training_points

    # Standard scores
    centre = inputs.mean(axis=0)
    scale  = inputs.std(axis=0)
    if points < variables + 1 or np.any(scale == 0):
        raise FitError(f"{points} points in {variables} variables do not span the input space")
    scores = (inputs - centre) / scale
    if np.linalg.matrix_rank(scores) < variables:
        raise FitError(f"the {variables} log inputs depend on one another")

    # Seed partitions
    starts = [kmeans(scores, settings.partitions, np.random.default_rng([seed, 1, trial]))
              for trial in range(settings.trials)]

    # Back from standard scores
    def unscale(planes):
        exponents = planes[:, 1:] / scale
        return MaxAffine(exponents, planes[:, 0] - exponents @ centre)

    # Each tolerance starts every trial where the last one left it, which
    # saves most iterations of the higher tolerances.
    tried = []

    def derive(tolerance):
        trials = [_alternate(scores, outputs, labels, settings.iterations, tolerance, constrained)
                  for labels in starts]
        starts[:] = [labels for _, _, labels in trials]
        trial = least([score for _, score, _ in trials])
        tried.append((tolerance, trials[trial][1], unscale(trials[trial][0])))
        return trials[trial][0], trials[trial][1], trial

    if constrained:
        tolerance, (planes, score, trial) = step_tolerance(
            derive, settings.tolerance_step, settings.tolerance_steps)
    else:
        tolerance, (planes, score, trial) = 0.0, derive(0.0)

    return Fit(model=unscale(planes), rmrse=score, tolerance=tolerance, trial=trial,
               points=points, steps=tuple(tried))


def least(scores):
    """Index of the least RMRSE, the earliest on a tie."""
    return int(np.argmin(scores))


def step_tolerance(derive, step, steps):
    """Raise tol by STEP from 0 while the RMRSE falls, at most STEPS times.

    DERIVE maps a tolerance to a tuple whose second item is the RMRSE.
    """
    tolerance, best = 0.0, derive(0.0)
    for number in range(1, steps + 1):
        if step == 0:
            break
        candidate = derive(number * step)
        if not candidate[1] < best[1]:
            break
        tolerance, best = number * step, candidate
    return tolerance, best


def _alternate(scores, outputs, labels, iterations, tolerance, constrained):
    """Fit each partition, reassign points to their largest piece, repeat.

    Returns the planes and RMRSE of the best iteration, which is how the
    text of thesis section 3.1 scores the fit, and the last partition. Each
    partition fixes the next one, so the loop also stops at the first
    partition seen before. Past it the loop could only cycle through
    iterations already scored, as the unconstrained fit often does.
    """
    scored, seen, known = [], set(), None
    for _ in range(iterations):
        planes, kept = _fit_partitions(scores, outputs, labels, tolerance, constrained, known)
        values = planes[:, 0] + scores @ planes[:, 1:].T
        fresh  = values.argmax(axis=1)
        score  = _score(values.max(axis=1), outputs)

        # Drop pieces no point selects
        scored.append((planes[np.unique(fresh)], score))

        # Old labels in the numbering of the kept pieces
        number = np.full(labels.max() + 1, -1)
        number[kept] = np.arange(kept.size)
        old = number[labels]
        key = fresh.tobytes()
        if np.array_equal(old, fresh) or key in seen:
            break
        seen.add(key)

        # A partition that keeps its points keeps its plane
        moved = fresh != old
        stale = np.zeros(kept.size, dtype=bool)
        stale[fresh[moved]] = True
        stale[old[moved & (old >= 0)]] = True
        known  = np.where(stale[:, None], np.nan, planes)
        labels = fresh
    planes, score = scored[least([score for _, score in scored])]
    return planes, score, fresh


def _fit_partitions(scores, outputs, labels, tolerance, constrained, known=None):
    """One plane per partition that can carry one, in standard scores.

    Planes are rows of intercept then slopes. Partitions too small or too
    thin to fix a plane are dropped with the empty ones. A row of KNOWN that
    is not NaN is the plane of the partition of that label, already fitted.
    """
    points, variables = scores.shape
    present, labels = np.unique(labels, return_inverse=True)
    members = np.zeros((present.size, points))
    members[labels, np.arange(points)] = 1.0
    sizes = members.sum(axis=1)

    # Centred scatter and moments
    centres = (members @ scores) / sizes[:, None]
    means   = (members @ outputs) / sizes
    offsets = scores - centres[labels]
    spread  = outputs - means[labels]
    scatter = (members @ (offsets[:, :, None] * offsets[:, None, :]).reshape(points, -1))
    scatter = scatter.reshape(-1, variables, variables)
    moment  = members @ (offsets * spread[:, None])

    # Thin partitions
    # A partition can be flat along a variable, as one that holds a single
    # swept length is. A small ridge then fixes the plane, with no slope
    # along the flat direction, where dropping it would lose the region.
    eigen = np.linalg.eigvalsh(scatter)
    thin  = eigen[:, 0] <= DEGENERATE ** 2 * eigen[:, -1]
    scatter[thin] += (DEGENERATE * eigen[thin, -1])[:, None, None] * np.eye(variables)
    keep  = (sizes >= 2) & (eigen[:, -1] > 0)
    if not keep.any():
        raise FitError(f"no partition holds enough points to fit a plane in {variables} variables")
    slopes = np.linalg.solve(scatter[keep], moment[keep][:, :, None])[:, :, 0]
    planes = np.hstack(((means[keep] - (slopes * centres[keep]).sum(axis=1))[:, None], slopes))
    kept   = np.flatnonzero(keep)

    # Planes fitted before
    fitted = np.zeros(kept.size, dtype=bool)
    if known is not None:
        fitted = ~np.isnan(known[present[kept], 0])
        planes[fitted] = known[present[kept][fitted]]

    if constrained:
        ceiling = outputs + tolerance
        outside = labels[:, None] != kept[None, :]
        excess  = np.where(outside, planes[:, 0] + scores @ planes[:, 1:].T - ceiling[:, None], 0.0)
        above   = np.flatnonzero((excess > VIOLATION).any(axis=0) & ~fitted)
        if above.size:
            planes[above] = _hold_below(scores, ceiling, outside[:, above], planes[above],
                                        excess[:, above], centres[kept[above]],
                                        sizes[kept[above]], scatter[kept[above]])
    return planes, present[kept]


def _hold_below(scores, ceiling, outside, planes, excess, centres, sizes, scatter):
    """Closest planes, in their partitions' least-squares metric, at or below the ceiling outside.

    Each plane's least distance program (Lawson and Hanson) is solved by NNLS
    over a working set of its worst violated rows, and rows are added while
    the plane still violates one. Few rows are ever active, which keeps NNLS
    small. All planes are checked against the data together.
    """
    whiten  = np.linalg.inv(np.linalg.cholesky(scatter))
    roots   = np.sqrt(sizes)
    count   = planes.shape[1]
    fitted  = planes.copy()
    working = [_worst(column, count) for column in excess.T]
    pending = np.arange(planes.shape[0])

    while pending.size:
        for index in pending:
            fitted[index] = _closest(scores[working[index]], excess[working[index], index],
                                     planes[index], centres[index], roots[index], whiten[index])

        # Rows still above the ceiling
        above = np.where(outside[:, pending],
                         scores @ fitted[pending, 1:].T + fitted[pending, 0] - ceiling[:, None], 0.0)
        still = []
        for column, index in zip(above.T, pending):
            column[working[index]] = 0.0
            fresh = _worst(column, count)
            if fresh.size:
                working[index] = np.concatenate((working[index], fresh))
                still.append(index)
        pending = np.array(still, dtype=int)
    return fitted


def _closest(rows, excess, plane, centre, root, whiten):
    """Plane nearest PLANE in its least-squares metric, at or below the ceiling at ROWS.

    About the partition's centre the least-squares Hessian is R^T R, with
    R = diag(sqrt(size), L^T), L L^T the scatter and WHITEN the inverse of L.
    With w = R (new - PLANE) the program is min |w| subject to E w >= f, where
    E is minus the rows in R's coordinates and f their EXCESS over the
    ceiling. Its NNLS dual gives w from the residual r as -r[:-1] / r[-1].
    """
    system = np.empty((plane.size + 1, rows.shape[0]))
    system[0]    = -1.0 / root
    system[1:-1] = -whiten @ (rows - centre).T
    system[-1]   = excess
    target = np.zeros(plane.size + 1)
    target[-1] = 1.0
    try:
        weights, _ = nnls(system, target, maxiter=50 * rows.shape[0])
    except RuntimeError as error:
        raise FitError(f"NNLS of a constrained plane failed: {error}") from None
    residual = system @ weights - target
    if abs(residual[-1]) < 1e-12:
        raise FitError("the constrained fit found no plane below the data")
    step = -residual[:-1] / residual[-1]
    turn = whiten.T @ step[1:]
    return np.concatenate(([plane[0] + step[0] / root - turn @ centre], plane[1:] + turn))


def _worst(excess, count):
    """Up to COUNT rows of the largest excess over VIOLATION."""
    above = np.flatnonzero(excess > VIOLATION)
    if above.size > count:
        above = above[np.argpartition(excess[above], -count)[-count:]]
    return above


# ----------------------------------------------------------------------
# Seed partitions
# ----------------------------------------------------------------------

def kmeans(points, count, generator):
    """K-means labels of the points, seeded by k-means++ from GENERATOR."""
    total = points.shape[0]
    count = min(count, total)

    # K-means++ seeding
    centres  = [points[generator.integers(total)]]
    distance = ((points - centres[0]) ** 2).sum(axis=1)
    while len(centres) < count and distance.sum() > 0:
        centre = points[generator.choice(total, p=distance / distance.sum())]
        centres.append(centre)
        distance = np.minimum(distance, ((points - centre) ** 2).sum(axis=1))
    centres = np.array(centres)

    # Lloyd rounds
    labels = None
    for _ in range(KMEANS_ROUNDS):
        squared = (centres ** 2).sum(axis=1) - 2.0 * points @ centres.T
        fresh   = squared.argmin(axis=1)
        if labels is not None and np.array_equal(fresh, labels):
            break
        labels = fresh
        sizes  = np.bincount(labels, minlength=len(centres))
        sums   = np.column_stack([np.bincount(labels, weights=column, minlength=len(centres))
                                  for column in points.T])
        filled = sizes > 0
        centres[filled] = sums[filled] / sizes[filled, None]
    return labels
