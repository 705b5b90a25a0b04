# ----------------------------------------------------------------------
# interior.py   Interior-point solve of a compiled program
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
from cvxopt import matrix, solvers, spmatrix
from scipy import linalg, sparse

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
    duals:   tuple | None = None   # the run's duals, by compiled row and equality row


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
    free:        np.ndarray = field(default_factory=lambda: np.zeros(0))   # of the equality rows


@dataclass
class _Form:
    """A compiled program in the form of cvxopt.solvers.cp.

    A row of several terms stays a nonlinear row. A row of one term is
    affine in the logs, so it goes to G y <= h with the box rows, which
    keeps cvxopt's callbacks and Hessians to the few rows that need them.
    """

    sizes:     np.ndarray          # terms of each nonlinear row, the objective first
    terms:     sparse.csr_matrix   # exponent rows of every term
    offsets:   np.ndarray
    curved:    np.ndarray          # compiled row of each nonlinear row after the objective
    linear:    sparse.csr_matrix   # one-term rows, G y <= h
    limits:    np.ndarray
    edges:     list                # compiled row, or (column, side) of a box edge, of each G row
    equal:     np.ndarray          # A y = b, full row rank
    targets:   np.ndarray
    basis:     np.ndarray          # multipliers of the stacked equalities from those of A
    stacked:   list                # ("equality", row), ("active", row) or ("pin", column)
    barred:    np.ndarray          # compiled rows held as rows, nonlinear or in G, box rows aside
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


def _form(compiled, relaxed=False):
    """The program's rows sorted into nonlinear rows, linear rows and equalities.

    Equality rows, the rows that hold a consistency constraint on its
    active piece, and pinned box edges are linear equalities. The model
    row of an active piece is that equality read the other way, so it is
    dropped. For a least-excess search (RELAXED) the active piece stays a
    pair of rows, which the search relaxes like any other, and every box
    row keeps its own power, so that the search measures the excess as
    the SLSQP search does.
    """
    rows    = compiled.rows
    tags    = compiled.row_tags
    active  = np.array([tag is not None and tag[0] == "active" for tag in tags], dtype=bool)
    implied = np.array([tag is not None and tag[0] == "model" and compiled.active.get(name) == tag[1]
                        for name, tag in zip(compiled.row_names, tags)], dtype=bool)
    barred  = ~compiled.boxed & ~active & ~implied
    if relaxed:
        barred |= active | implied
        active = np.zeros_like(active)
    lower, upper = compiled.lower, compiled.upper
    pinned  = np.isfinite(lower) & (lower == upper)
    columns = lower.size

    # Equalities, reduced to full row rank
    blocks, offsets, stacked = [], [], []
    every = np.ones(compiled.equality_rows.count, dtype=bool)
    for part, offset, kind, chosen in ((*_subset(compiled.equality_rows, every)[:2], "equality", every),
                                       (*_subset(rows, active)[:2], "active", active)):
        blocks.append(part)
        offsets.append(offset)
        stacked += [(kind, int(row)) for row in np.flatnonzero(chosen)]
    for column in np.flatnonzero(pinned):
        row = np.zeros((1, columns))
        row[0, column] = 1.0
        blocks.append(row)
        offsets.append(np.array([-lower[column]]))
        stacked.append(("pin", int(column)))
    equal = np.vstack(blocks) if blocks else np.zeros((0, columns))
    constant = np.concatenate(offsets) if offsets else np.zeros(0)
    start = np.where(np.isfinite(compiled.start), compiled.start, 0.0)
    if equal.shape[0]:
        left, singular, right = np.linalg.svd(equal, full_matrices=False)
        rank = int(np.sum(singular > RANK * max(1.0, singular[0])))
        reduced, targets = singular[:rank, None] * right[:rank], -(left[:, :rank].T @ constant)
        basis = left[:, :rank]
        start = start + np.linalg.lstsq(equal, -constant - equal @ start, rcond=None)[0]
        residual = float(np.abs(equal @ start + constant).max())
        if residual > FEASIBLE:
            return None, Conflict(start, residual, np.zeros(rows.count), 0, linear=True)
    else:
        reduced, targets, basis = np.zeros((0, columns)), np.zeros(0), np.zeros((0, 0))

    # One-term rows, then the box edges or, relaxed, every box row
    single = barred & (rows.sizes == 1)
    if relaxed:
        for row in np.flatnonzero(compiled.boxed):
            single[row] = not pinned[np.flatnonzero(rows.matrix[rows.starts[row]])[0]]
    entries, cells, values, limits, edges = [], [], [], [], []
    for row in np.flatnonzero(single):
        term = rows.starts[row]
        found = np.flatnonzero(rows.matrix[term])
        entries += [len(edges)] * found.size
        cells += found.tolist()
        values += rows.matrix[term, found].tolist()
        limits.append(-rows.offsets[term])
        edges.append(int(row))
    for column in np.flatnonzero(~pinned) if not relaxed else ():
        for sign, edge, side in ((1.0, upper[column], "upper"), (-1.0, lower[column], "lower")):
            if np.isfinite(edge):
                entries.append(len(edges))
                cells.append(int(column))
                values.append(sign)
                limits.append(sign * edge)
                edges.append((int(column), side))
    linear = sparse.csr_matrix((values, (entries, cells)), shape=(len(edges), columns))

    curved = barred & (rows.sizes > 1)
    terms, term_offsets, sizes = _subset(rows, curved)
    objective = compiled.objective_rows
    return _Form(sizes   = np.concatenate((objective.sizes, sizes)),
                 terms   = sparse.csr_matrix(np.vstack((objective.matrix, terms))),
                 offsets = np.concatenate((objective.offsets, term_offsets)),
                 curved  = np.flatnonzero(curved),
                 linear  = linear,
                 limits  = np.array(limits, dtype=float),
                 edges   = edges,
                 equal   = reduced,
                 targets = targets,
                 basis   = basis,
                 stacked = stacked,
                 barred  = barred,
                 start   = start), None


class _Rows:
    """Log-sum-exp rows f(y) in the callback form of cvxopt.solvers.cp, the objective first.

    Each term holds a handful of variables, and cvxopt's line search asks
    for values and gradients many times a step, so the sums run over the
    nonzero entries by bincount rather than through sparse matrices.
    """

    def __init__(self, sizes, terms, offsets, start):
        self.sizes   = np.asarray(sizes, dtype=int)
        self.terms   = sparse.csr_matrix(terms, dtype=float)
        self.offsets = np.asarray(offsets, dtype=float)
        self.starts  = np.concatenate(([0], np.cumsum(self.sizes)[:-1])).astype(int)
        self.owner   = np.repeat(np.arange(self.sizes.size), self.sizes)
        self.start   = np.asarray(start, dtype=float)
        self.steps   = 0
        self.calls   = 0

        # Nonzero entries, and the pairs of them within one term
        entries = self.terms.tocoo()
        self.term, self.column, self.entry = entries.row, entries.col, entries.data
        self.cell = self.owner[self.term] * self.terms.shape[1] + self.column
        counts = np.diff(self.terms.indptr)[self.term]
        first = np.repeat(np.arange(self.term.size), counts)
        second = self.terms.indptr[self.term[first]] + np.arange(first.size) \
            - np.repeat(np.cumsum(counts) - counts, counts)
        self.pair_term = self.term[first]
        self.pair_cell = self.column[first] * self.terms.shape[1] + self.column[second]
        self.pair_entry = self.entry[first] * self.entry[second]

    def values(self, y):
        exponents = np.bincount(self.term, self.entry * y[self.column],
                                minlength=self.owner.size) + self.offsets
        peaks = np.maximum.reduceat(exponents, self.starts)
        exps = np.exp(exponents - peaks[self.owner])
        totals = np.add.reduceat(exps, self.starts)
        return peaks + np.log(totals), exps / totals[self.owner]

    def derivatives(self, x, z=None):
        """Row values, dense gradients and with Z the weighted dense Hessian."""
        self.calls += 1
        if self.calls > CALLS:
            raise _Runaway(f"no end after {CALLS} row evaluations")
        values, weights = self.values(x)
        rows, columns = self.sizes.size, self.terms.shape[1]
        gradients = np.bincount(self.cell, self.entry * weights[self.term],
                                minlength=rows * columns).reshape(rows, columns)
        if z is None:
            return values, gradients, None
        self.steps += 1
        scale = weights * z[self.owner]
        hessian = np.bincount(self.pair_cell, self.pair_entry * scale[self.pair_term],
                              minlength=columns * columns).reshape(columns, columns)
        hessian -= gradients.T @ (gradients * z[:, None])
        return values, gradients, hessian

    def __call__(self, x=None, z=None):
        if x is None:
            return self.sizes.size - 1, matrix(self.start)
        values, gradients, hessian = self.derivatives(_array(x), None if z is None else _array(z))
        if z is None:
            return matrix(values), matrix(gradients)
        return matrix(values), matrix(gradients), matrix(hessian)


def _array(vector):
    return np.array(vector).ravel()


def _cvx(block):
    """A SciPy sparse matrix as a cvxopt one, by whole arrays."""
    block = sparse.coo_matrix(block)
    return spmatrix(matrix(block.data.astype(float)), matrix(block.row.astype(np.int64)),
                    matrix(block.col.astype(np.int64)), block.shape)


def _kkt(rows, linear, equal):
    """cvxopt's chol2 reduction of the KKT system, factored dense by SciPy.

    In a profile of the locked solve from a guess, cvxopt's own chol2 spent
    43 of 105 s of its runs in sparse gemm and syrk. The programs hold a
    few hundred columns, where a dense factor of the reduced system is
    cheaper. The solve returns ux, uy and W*uz in place.
    """
    equal = np.asarray(equal, dtype=float).reshape(-1, linear.shape[1])

    def factor(x, z, W):
        _, gradients, hessian = rows.derivatives(_array(x), _array(z))
        curved = gradients[1:] * _array(W["dnli"])[:, None]
        inverse = _array(W["di"])
        flat = (sparse.diags(inverse) @ linear).tocsr()
        system = hessian + curved.T @ curved + (flat.T @ flat).toarray()
        singular = False
        try:
            try:
                lower = linalg.cho_factor(system, lower=True)
            except linalg.LinAlgError:
                singular = True
                lower = linalg.cho_factor(system + equal.T @ equal, lower=True)
            if equal.shape[0]:
                across = linalg.cho_solve(lower, equal.T, check_finite=False)
                reduced = linalg.cho_factor(equal @ across, lower=True, check_finite=False)
        except linalg.LinAlgError as error:
            # cvxopt ends a run on a singular system as it does with its own
            raise ArithmeticError(str(error)) from None
        bent = curved.shape[0]

        def solve(bx, by, bz):
            inner = _array(bz)
            inner[:bent] *= _array(W["dnli"])
            inner[bent:] *= inverse
            right = _array(bx) + curved.T @ inner[:bent] + flat.T @ inner[bent:]
            if singular:
                right += equal.T @ _array(by)
            ux = linalg.cho_solve(lower, right, check_finite=False)
            if equal.shape[0]:
                uy = linalg.cho_solve(reduced, equal @ ux - _array(by), check_finite=False)
                ux -= across @ uy
                by[:] = matrix(uy)
            bz[:] = matrix(np.concatenate((curved @ ux, flat @ ux)) - inner)
            bx[:] = matrix(ux)

        return solve

    return factor


def _run(sizes, terms, offsets, linear, limits, equal, targets, start):
    solvers.options.update({"show_progress": False, "maxiters": ITERATIONS,
                            "abstol": TOLERANCE, "reltol": TOLERANCE, "feastol": FEASIBLE})
    rows = _Rows(sizes, terms, offsets, start)
    arguments = {}
    if linear.shape[0]:
        arguments.update(G=_cvx(linear), h=matrix(np.asarray(limits, dtype=float)))
    if equal.shape[0]:
        arguments.update(A=matrix(equal), b=matrix(targets))
    try:
        answer = solvers.cp(rows, kktsolver=_kkt(rows, linear, equal), **arguments)
    except (ValueError, ArithmeticError, _Runaway) as error:
        return {"status": f"failed ({error})", "x": None, "iterations": rows.steps}

    # cvxopt keeps no count. Each iteration asks for the Hessian twice,
    # for the residuals of its refinement and for the KKT factor.
    answer["iterations"] = rows.steps // 2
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

def minimise(compiled, start=None):
    """Optimum of COMPILED by cvxopt's primal-dual GP solver, a stop, or a linear Conflict.

    A run that stops short comes back unsuccessful with its last point,
    which the program's own check then judges. The run's duals come back
    as multipliers of the compiled rows. START replaces the compiled start.
    """
    form, conflict = _form(compiled)
    if conflict is not None:
        return conflict
    answer = _run(form.sizes, form.terms, form.offsets, form.linear, form.limits,
                  form.equal, form.targets, form.start if start is None else np.asarray(start, dtype=float))
    if answer.get("x") is None:
        return Result(None, False, 0, float("nan"), _stop(answer))
    point = np.array(answer["x"]).ravel()
    value = float(_values(form.terms[:form.sizes[0]], form.offsets[:form.sizes[0]], point))
    result = Result(point, answer["status"] == "optimal", int(answer.get("iterations") or 0),
                    value, _stop(answer), answer.get("gap"))
    result.duals = _multipliers(compiled, form, answer)
    return result


def _values(terms, offsets, point):
    exponents = terms @ point + offsets
    peak = exponents.max()
    return peak + np.log(np.sum(np.exp(exponents - peak)))


def _values_all(form, point):
    """The largest row value and box excess at POINT."""
    values = _Rows(form.sizes, form.terms, form.offsets, point).values(point)[0][1:]
    boxes = form.linear @ point - form.limits if form.linear.shape[0] else np.zeros(0)
    return max(values.max(initial=-1.0), boxes.max(initial=-1.0))


def least_excess(compiled):
    """The least excess s that every row and box edge can share, judged against its gap.

    The search minimises s with every row at most s, the two rows of an
    active piece among them, and every equality row held. Its excess
    less the absolute duality gap bounds the least
    excess from below, so an excess above the gap is a certified
    Conflict, whose rows with positive multipliers are the conflicting
    set, and one below minus the gap leaves a point strictly Inside.
    Anything else, or a point that misses its rows by more than JUDGED,
    is an undecided Result.
    """
    form, conflict = _form(compiled, relaxed=True)
    if conflict is not None:
        return conflict
    columns = compiled.lower.size
    lift = lambda block: sparse.hstack((sparse.csr_matrix(block), -np.ones((block.shape[0], 1)))).tocsr()
    objective = sparse.csr_matrix(([1.0], ([0], [columns])), shape=(1, columns + 1))
    terms = sparse.vstack((objective, lift(form.terms[form.sizes[0]:]))).tocsr()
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
    weights, free = _multipliers(compiled, form, answer)
    return Conflict(point[:-1], excess, weights, iterations, free=free)


# ----------------------------------------------------------------------
# Multipliers
# ----------------------------------------------------------------------

def _box_rows(compiled):
    """The compiled box row that sets each (column, side) edge, with its power."""
    rows, found = compiled.rows, {}
    for row in np.flatnonzero(compiled.boxed):
        term   = rows.starts[row]
        column = int(np.flatnonzero(rows.matrix[term])[0])
        power  = rows.matrix[term, column]
        edge   = -rows.offsets[term] / power
        side   = "upper" if power > 0 else "lower"
        limit  = compiled.upper[column] if side == "upper" else compiled.lower[column]
        distance = abs(edge - limit)
        if (column, side) not in found or distance < found[column, side][2]:
            found[column, side] = (int(row), power, distance)
    return {key: (row, power) for key, (row, power, _) in found.items()}


def _multipliers(compiled, form, answer):
    """The run's duals as multipliers of the compiled rows and equality rows.

    Each G row and each stacked equality goes back to the compiled row
    it came from. An active row is an equality here, and its multiplier
    goes to the active row when positive and to the implied model row
    when negative. A pinned column's multiplier goes to the equality row
    that pins it, or else to the box row that sets its edge, divided by
    the power of that row so that the KKT sum of the compiled rows holds.
    """
    weights = np.zeros(compiled.rows.count)
    free    = np.zeros(compiled.equality_rows.count)
    take    = lambda key: np.array(answer[key]).ravel() if answer.get(key) is not None else np.zeros(0)
    curved, linear, equal = take("znl"), take("zl"), take("y")
    weights[form.curved[:curved.size]] = curved[:form.curved.size]
    boxes = _box_rows(compiled)

    def box(column, side, value):
        if (column, side) in boxes:
            row, power = boxes[column, side]
            weights[row] += value / abs(power)

    for edge, value in zip(form.edges, linear):
        if isinstance(edge, tuple):
            box(*edge, value)
        else:
            weights[edge] += value

    if equal.size and form.basis.size:
        pins = {}
        for row in np.flatnonzero(compiled.pinned):
            term = compiled.equality_rows.starts[row]
            column = int(np.flatnonzero(compiled.equality_rows.matrix[term])[0])
            pins.setdefault(column, (int(row), compiled.equality_rows.matrix[term, column]))
        implied = {(name, tag[1]): row for row, (name, tag) in enumerate(zip(compiled.row_names,
                                                                              compiled.row_tags))
                   if tag is not None and tag[0] == "model"}
        for (kind, index), value in zip(form.stacked, form.basis @ equal):
            if kind == "equality":
                free[index] += value
            elif kind == "active":
                name, piece = compiled.row_names[index], compiled.row_tags[index][1]
                if value >= 0:
                    weights[index] += value
                else:
                    weights[implied[name, piece]] -= value
            elif index in pins:
                row, power = pins[index]
                free[row] += value / power
            else:
                box(index, "upper" if value > 0 else "lower", abs(value))
    return weights, free
