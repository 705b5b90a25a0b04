# ----------------------------------------------------------------------
# interior.py   Interior-point solve of a compiled program
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from cvxopt import matrix, solvers, spmatrix
from scipy import sparse

ITERATIONS = 200      # primal-dual iterations per solve at most
TOLERANCE  = 1e-8     # absolute and relative gap, log units of the objective
FEASIBLE   = 1e-9     # largest row residual of a solution
JUDGED     = 1e-6     # largest residual of a least-excess point that is judged
RANK       = 1e-10    # relative singular value below which an equality row is dependent
CALLS      = 10_000   # row evaluations of one run at most

# cvxopt's line search can loop without end on some programs without an
# inside point, its step at 0 and its gap NaN, so each run counts its
# row evaluations and is given up past CALLS.


class _Runaway(RuntimeError):
    """A cvxopt run past its count of row evaluations."""


@dataclass
class Result:
    """The fields of a SciPy result that the program solve reads."""

    x:       np.ndarray
    success: bool
    nit:     int
    fun:     float
    message: str
    gap:     float | None = None   # absolute duality gap of the run


@dataclass
class Inside:
    """A point strictly inside every row, found by a least-excess search."""

    x:      np.ndarray
    excess: float
    nit:    int


@dataclass
class Conflict:
    """No point meets every row: the least common excess and the rows' multipliers."""

    x:           np.ndarray
    excess:      float
    multipliers: np.ndarray
    nit:         int
    linear:      bool = False   # the linear equalities alone conflict


@dataclass
class _Form:
    """A compiled program in the form of cvxopt.solvers.gp."""

    sizes:     np.ndarray   # terms of each log-sum-exp row, the objective first
    terms:     np.ndarray   # exponent rows of every term
    offsets:   np.ndarray
    linear:    np.ndarray   # box edges G y <= h
    limits:    np.ndarray
    edges:     list         # (column, "upper" or "lower") of each box edge
    equal:     np.ndarray   # A y = b, full row rank
    targets:   np.ndarray
    barred:    np.ndarray   # compiled rows held as log-sum-exp rows
    start:     np.ndarray


# ----------------------------------------------------------------------
# Form
# ----------------------------------------------------------------------

def _subset(rows, keep):
    """Terms, offsets and term counts of the stacked rows that KEEP marks."""
    keep  = np.asarray(keep, dtype=bool)
    index = [np.arange(start, start + size) for start, size, chosen
             in zip(rows.starts, rows.sizes, keep) if chosen]
    terms = np.concatenate(index) if index else np.zeros(0, dtype=int)
    return rows.matrix[terms], rows.offsets[terms], rows.sizes[keep]


def _form(compiled):
    """The program's rows sorted into log-sum-exp rows, box edges and equalities.

    Equality rows, the rows that hold a consistency constraint on its
    active piece, and pinned box edges are linear equalities. The model
    row of an active piece is that equality read the other way, so it is
    dropped.
    """
    rows    = compiled.rows
    tags    = compiled.row_tags
    active  = np.array([tag is not None and tag[0] == "active" for tag in tags], dtype=bool)
    implied = np.array([tag is not None and tag[0] == "model" and compiled.active.get(name) == tag[1]
                        for name, tag in zip(compiled.row_names, tags)], dtype=bool)
    barred  = ~compiled.boxed & ~active & ~implied
    lower, upper = compiled.lower, compiled.upper
    pinned  = np.isfinite(lower) & (lower == upper)
    columns = lower.size

    # Equalities, reduced to full row rank
    blocks, offsets = [], []
    for part, offset, _ in (_subset(compiled.equality_rows, np.ones(compiled.equality_rows.count)),
                            _subset(rows, active)):
        blocks.append(part)
        offsets.append(offset)
    for column in np.flatnonzero(pinned):
        row = np.zeros((1, columns))
        row[0, column] = 1.0
        blocks.append(row)
        offsets.append(np.array([-lower[column]]))
    equal = np.vstack(blocks) if blocks else np.zeros((0, columns))
    constant = np.concatenate(offsets) if offsets else np.zeros(0)
    start = np.where(np.isfinite(compiled.start), compiled.start, 0.0)
    if equal.shape[0]:
        left, singular, right = np.linalg.svd(equal, full_matrices=False)
        rank = int(np.sum(singular > RANK * max(1.0, singular[0])))
        reduced, targets = singular[:rank, None] * right[:rank], -(left[:, :rank].T @ constant)
        start = start + np.linalg.lstsq(equal, -constant - equal @ start, rcond=None)[0]
        residual = float(np.abs(equal @ start + constant).max())
        if residual > FEASIBLE:
            return None, Conflict(start, residual, np.zeros(rows.count), 0, linear=True)
    else:
        reduced, targets = np.zeros((0, columns)), np.zeros(0)

    # Box edges
    linear, limits, edges = [], [], []
    for column in np.flatnonzero(~pinned):
        for sign, edge, side in ((1.0, upper[column], "upper"), (-1.0, lower[column], "lower")):
            if np.isfinite(edge):
                row = np.zeros(columns)
                row[column] = sign
                linear.append(row)
                limits.append(sign * edge)
                edges.append((column, side))

    terms, term_offsets, sizes = _subset(rows, barred)
    objective = compiled.objective_rows
    return _Form(sizes   = np.concatenate((objective.sizes, sizes)),
                 terms   = np.vstack((objective.matrix, terms)),
                 offsets = np.concatenate((objective.offsets, term_offsets)),
                 linear  = np.array(linear).reshape(-1, columns),
                 limits  = np.array(limits),
                 edges   = edges,
                 equal   = reduced,
                 targets = targets,
                 barred  = barred,
                 start   = start), None


class _Rows:
    """Log-sum-exp rows f(y) in the callback form of cvxopt.solvers.cp, the objective first.

    Each term holds a handful of variables, so the terms and the sums over
    rows are kept as sparse matrices.
    """

    def __init__(self, sizes, terms, offsets, start):
        self.sizes   = np.asarray(sizes, dtype=int)
        self.terms   = sparse.csr_matrix(np.asarray(terms, dtype=float))
        self.offsets = np.asarray(offsets, dtype=float)
        self.starts  = np.concatenate(([0], np.cumsum(self.sizes)[:-1])).astype(int)
        self.owner   = np.repeat(np.arange(self.sizes.size), self.sizes)
        self.sums    = sparse.csr_matrix((np.ones(self.owner.size), (self.owner, np.arange(self.owner.size))),
                                         shape=(self.sizes.size, self.owner.size))
        self.start   = np.asarray(start, dtype=float)
        self.steps   = 0
        self.calls   = 0

    def __call__(self, x=None, z=None):
        self.calls += 1
        if self.calls > CALLS:
            raise _Runaway(f"no end after {CALLS} row evaluations")
        if x is None:
            return self.sizes.size - 1, matrix(self.start)
        y = np.array(x).ravel()
        exponents = self.terms @ y + self.offsets
        peaks = np.maximum.reduceat(exponents, self.starts)
        exps = np.exp(exponents - peaks[self.owner])
        totals = np.add.reduceat(exps, self.starts)
        weights = exps / totals[self.owner]
        values = peaks + np.log(totals)
        gradients = self.sums @ self.terms.multiply(weights[:, None]).tocsr()
        if z is None:
            return matrix(values), _cvx(gradients)
        self.steps += 1
        duals = np.array(z).ravel()
        scaled = self.terms.multiply((weights * duals[self.owner])[:, None]).tocsr()
        hessian = self.terms.T @ scaled - gradients.T @ sparse.diags(duals) @ gradients
        return matrix(values), _cvx(gradients), _cvx(hessian)


def _cvx(block):
    """A SciPy sparse matrix as a cvxopt one."""
    block = block.tocoo()
    return spmatrix(block.data, block.row.astype("i"), block.col.astype("i"), block.shape)


def _run(sizes, terms, offsets, linear, limits, equal, targets, start):
    solvers.options.update({"show_progress": False, "maxiters": ITERATIONS,
                            "abstol": TOLERANCE, "reltol": TOLERANCE, "feastol": FEASIBLE})
    rows = _Rows(sizes, terms, offsets, start)
    arguments = {}
    if linear.shape[0]:
        arguments.update(G=matrix(linear), h=matrix(limits))
    if equal.shape[0]:
        arguments.update(A=matrix(equal), b=matrix(targets))
    try:
        answer = solvers.cp(rows, **arguments)
    except (ValueError, ArithmeticError, _Runaway) as error:
        return {"status": f"failed ({error})", "x": None, "iterations": rows.steps}

    # cvxopt keeps no count; each iteration asks for the Hessian once
    answer["iterations"] = rows.steps
    return answer


def _stop(answer):
    """How a cvxopt run ended, with its residual and gap, for a reason."""
    residual = answer.get("primal infeasibility")
    gap = answer.get("gap")
    words = f"{answer['status']} after {answer.get('iterations') or 0} iterations"
    if residual is not None and gap is not None:
        words += f", residual {residual:.2g}, gap {gap:.2g}"
    return words


# ----------------------------------------------------------------------
# Solve
# ----------------------------------------------------------------------

def minimise(compiled):
    """Optimum of COMPILED by cvxopt's primal-dual GP solver, a stop, or a linear Conflict.

    A run that stops short comes back unsuccessful with its last point,
    which the program's own check then judges.
    """
    form, conflict = _form(compiled)
    if conflict is not None:
        return conflict
    answer = _run(form.sizes, form.terms, form.offsets, form.linear, form.limits,
                  form.equal, form.targets, form.start)
    if answer.get("x") is None:
        return Result(None, False, 0, float("nan"), _stop(answer))
    point = np.array(answer["x"]).ravel()
    value = float(_values(form.terms[:form.sizes[0]], form.offsets[:form.sizes[0]], point))
    return Result(point, answer["status"] == "optimal", int(answer.get("iterations") or 0),
                  value, _stop(answer), answer.get("gap"))


def _values(terms, offsets, point):
    exponents = terms @ point + offsets
    peak = exponents.max()
    return peak + np.log(np.sum(np.exp(exponents - peak)))


def _values_all(form, point):
    """The largest row value and box excess at POINT."""
    rows = _Rows(form.sizes, form.terms, form.offsets, point)
    values = np.array(rows(matrix(point))[0]).ravel()[1:]
    boxes = form.linear @ point - form.limits if form.linear.shape[0] else np.zeros(0)
    return max(values.max(initial=-1.0), boxes.max(initial=-1.0))


def least_excess(compiled):
    """The least excess s that every row and box edge can share, judged against its gap.

    The search minimises s with every row at most s. Its excess less the
    absolute duality gap bounds the least excess from below, so an
    excess above the gap is a certified Conflict, whose rows with
    positive multipliers are the conflicting set, and one below minus the
    gap leaves a point strictly Inside. Anything else, or a point that
    misses its rows by more than JUDGED, is an undecided Result.
    """
    form, conflict = _form(compiled)
    if conflict is not None:
        return conflict
    columns = compiled.lower.size
    lift = lambda block: np.hstack((block, -np.ones((block.shape[0], 1))))
    objective = np.zeros((1, columns + 1))
    objective[0, -1] = 1.0
    body = form.terms[form.sizes[0]:]
    terms = np.vstack((objective, lift(body)))
    offsets = np.concatenate(([0.0], form.offsets[form.sizes[0]:]))
    equal = np.hstack((form.equal, np.zeros((form.equal.shape[0], 1))))
    excess = float(_values_all(form, form.start))
    answer = _run(np.concatenate(([1], form.sizes[1:])), terms, offsets, lift(form.linear),
                  form.limits, equal, form.targets, np.append(form.start, excess + 1.0))
    undecided = Result(form.start, False, int(answer.get("iterations") or 0), float("nan"),
                       f"its least-excess search ended {_stop(answer)}")
    if answer.get("x") is None:
        return undecided
    point = np.array(answer["x"]).ravel()
    residual = answer.get("primal infeasibility")
    gap = answer.get("gap")
    if residual is None or gap is None or not residual <= JUDGED \
            or not (answer.get("dual infeasibility") or 0.0) <= JUDGED:
        return undecided
    excess, iterations = float(point[-1]), int(answer.get("iterations") or 0)
    if excess < -abs(gap):
        return Inside(point[:-1], excess, iterations)
    if excess <= abs(gap):
        return undecided
    duals = np.array(answer["znl"]).ravel() if answer.get("znl") is not None else np.zeros(0)
    box_duals = np.array(answer["zl"]).ravel() if answer.get("zl") is not None else np.zeros(0)
    weights = _row_weights(compiled, form, duals, box_duals)
    return Conflict(point[:-1], excess, weights, iterations)


def _row_weights(compiled, form, row_weights, box_weights):
    """Multipliers mapped back onto the compiled inequality rows."""
    weights = np.zeros(compiled.rows.count)
    weights[np.flatnonzero(form.barred)] = row_weights[:int(np.sum(form.barred))]
    sides = {edge: weight for edge, weight in zip(form.edges, box_weights)}
    rows = compiled.rows
    for row in np.flatnonzero(compiled.boxed):
        start  = rows.starts[row]
        column = int(np.flatnonzero(rows.matrix[start])[0])
        power  = rows.matrix[start, column]
        edge   = -rows.offsets[start] / power
        side   = "upper" if power > 0 else "lower"
        limit  = compiled.upper[column] if side == "upper" else compiled.lower[column]
        if abs(edge - limit) <= 1e-12 * max(1.0, abs(limit)):
            weights[row] = sides.get((column, side), 0.0)
    return weights
