# ----------------------------------------------------------------------
# gp.py   Geometric programs in log space
# ----------------------------------------------------------------------

import math
import sys
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, replace
from numbers import Real

import numpy as np
from scipy.optimize import Bounds, lsq_linear, minimize

from gwaith_posy import interior
from gwaith_posy.maxaffine import FitError, MaxAffine

TYPICAL = "tt"

SOLVER_ITERATIONS = 500     # SLSQP iterations per solve
SOLVER_FTOL       = 1e-10   # SLSQP precision goal on the log objective
POLISH_FTOL       = 1e-14   # the same for a polish from a solved point
ACTIVE_ROUNDS     = 8       # active-piece solves per program at most
CORNER_ROUNDS     = 11      # corner solves at most, enough to add all ten extremes
EQUALITY_RESIDUAL = 1e-6    # largest equality residual, log units
INEQUALITY_SLACK  = 1e-6    # largest relative excess over an upper bound
CORNER_SLACK      = 1e-6    # largest relative violation that leaves a corner met
BINDING           = 1e-6    # log distance from a limit that counts as binding
TIE               = 1e-6    # log distance within which two pieces tie
MULTIPLIER_FLOOR  = 1e-8    # least multiplier that counts as a push
PHASE_FLOOR       = -1.0    # least log excess the feasibility search may reach
CONFIRM_TOLERANCE = 1e-6    # log objectives of an optimum and its SLSQP confirmation
DUAL_RESIDUAL     = 1e-6    # largest KKT residual of an interior run's own duals
FEASIBLE_EQUALITIES = 1e-9  # largest residual of linear equalities that can all hold
RANK              = 1e-10   # relative singular value below which an equality row is dependent

# Columns above which a stalled interior-point round is left undecided.
# SLSQP builds a dense quadratic program over every row in each of about
# as many iterations as there are columns, so its searches run for many
# minutes on a block program of several hundred columns.
FALLBACK_COLUMNS  = 400

# Least excess the check allows on any row, log units
CHECK_TOLERANCE   = min(EQUALITY_RESIDUAL, math.log1p(INEQUALITY_SLACK))

# Largest KKT residual of a stopped solve taken as optimal. A residual r
# leaves about r**2 / 2 of the log objective at unit curvature, so this
# asks of a stop what SOLVER_FTOL asks of a solve.
STATIONARY        = math.sqrt(SOLVER_FTOL)

OBJECTIVE = "objective"     # reserved for the objective's epigraph rows

# Solvers of one round. SLSQP builds its Hessian from about as many
# iterations as there are variables, each a dense QP over every row, so
# a program of several hundred variables solves far faster by the
# primal-dual interior-point GP solver of cvxopt.
SLSQP    = "slsqp"
INTERIOR = "interior"


class ProgramError(ValueError):
    """An expression or program that is garbled or outside the GP forms."""


# Kinds of a failed solve
CONFLICT  = "conflict"    # certified, with its least excess
MISSED    = "missed"      # a row missed at a condition of the program
UNDECIDED = "undecided"   # the solvers stopped short
KINDS     = (CONFLICT, MISSED, UNDECIDED)


class Infeasible(RuntimeError):
    """No design: the constraints conflict, a row is missed, or the solvers stopped short.

    KIND is one of KINDS, and EXCESS the least excess in log space of a
    certified conflict.
    """

    def __init__(self, reason, constraints=(), kind=UNDECIDED, excess=None):
        if kind not in KINDS:
            raise ProgramError(f"the kind of a failed solve must be one of {', '.join(KINDS)}, not {kind!r}")
        self.reason      = reason
        self.constraints = tuple(constraints)
        self.kind        = kind
        self.excess      = excess
        text = reason
        if self.constraints:
            text += f" (constraints {', '.join(self.constraints)})"
        super().__init__(text)

    @property
    def certified(self):
        return self.kind == CONFLICT

    def __reduce__(self):
        # Keep the reason and names through a worker process's pickle
        return type(self), (self.reason, self.constraints, self.kind, self.excess)


UPPER_ONLY = "a max-monomial may only be bounded from above"


# ----------------------------------------------------------------------
# Numbers and names
# ----------------------------------------------------------------------

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ProgramError(f"{what} must be a finite number, not {value!r}")

    # A whole number past the float range raises OverflowError
    try:
        number = float(value)
    except OverflowError:
        raise ProgramError(f"{what} must be a finite number, not an integer of "
                           f"{len(str(abs(value)))} digits") from None
    if not math.isfinite(number):
        raise ProgramError(f"{what} must be a finite number, not {value!r}")
    return number


def _positive(value, what):
    value = _number(value, what)
    if value <= 0:
        raise ProgramError(f"{what} must be positive, not {value!r}")
    return value


def _name(name, what):
    if not isinstance(name, str) or not name.strip():
        raise ProgramError(f"{what} must be a non-empty string, not {name!r}")
    return name


def _exponents(exponents):
    if exponents is None:
        return {}
    if not isinstance(exponents, Mapping):
        raise ProgramError(f"exponents must map variable names to numbers, not {exponents!r}")
    table = {}
    for name, power in exponents.items():
        power = _number(power, f"the exponent of {name!r}")
        if power != 0.0:
            table[_name(name, "a variable name")] = power
    return table


def _logs(point, names):
    """Natural logs of the named values of POINT."""
    if not isinstance(point, Mapping):
        raise ProgramError(f"a point must map variable names to values, not {point!r}")
    missing = sorted(set(names) - set(point))
    if missing:
        raise ProgramError(f"the point has no value for {', '.join(missing)}")
    return {name: math.log(_positive(point[name], f"the value of {name}")) for name in names}


# ----------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------

def _divide(expression, other):
    """EXPRESSION over a monomial or a positive number."""
    if isinstance(other, Monomial):
        return expression * other ** -1
    _no_divisor(other)
    return expression * (1.0 / _positive(other, "a divisor"))


class Monomial:
    """c times a product of powers of named positive variables."""

    __slots__ = ("log_coefficient", "exponents")

    def __init__(self, coefficient=1.0, exponents=None):
        self.log_coefficient = math.log(_positive(coefficient, "a monomial coefficient"))
        self.exponents       = _exponents(exponents)

    @classmethod
    def from_log(cls, log_coefficient, exponents=None):
        monomial = cls.__new__(cls)
        monomial.log_coefficient = _number(log_coefficient, "a log coefficient")
        monomial.exponents       = _exponents(exponents)
        return monomial

    @property
    def coefficient(self):
        return _value(self.log_coefficient, "the coefficient")

    @property
    def variables(self):
        return frozenset(self.exponents)

    def log_value(self, logs):
        return self.log_coefficient + sum(power * logs[name]
                                          for name, power in self.exponents.items())

    def evaluate(self, point):
        return _value(self.log_value(_logs(point, self.variables)), "the expression")

    def __mul__(self, other):
        if isinstance(other, Monomial):
            exponents = dict(self.exponents)
            for name, power in other.exponents.items():
                exponents[name] = exponents.get(name, 0.0) + power
            return Monomial.from_log(self.log_coefficient + other.log_coefficient, exponents)
        if isinstance(other, (MaxMonomial, Posynomial)):
            return other * self
        factor = _positive(other, "a scale factor")
        return Monomial.from_log(self.log_coefficient + math.log(factor), self.exponents)

    __rmul__ = __mul__

    __truediv__ = _divide

    def __rtruediv__(self, other):
        return self ** -1 * _positive(other, "a dividend")

    def __pow__(self, power):
        power = _number(power, "a power")
        return Monomial.from_log(power * self.log_coefficient,
                                 {name: power * value for name, value in self.exponents.items()})

    def __add__(self, other):
        return Posynomial([self]) + other

    __radd__ = __add__

    def __repr__(self):
        factors = "".join(f" * {name}**{power:g}" for name, power in self.exponents.items())
        return f"Monomial(exp({self.log_coefficient:.6g}){factors})"


class MaxMonomial:
    """The largest of a set of monomials, the form of a fitted quantity."""

    __slots__ = ("pieces",)

    def __init__(self, pieces):
        if not isinstance(pieces, (list, tuple)) or not pieces:
            raise ProgramError("a max-monomial needs a list of at least one piece")
        self.pieces = tuple(piece if isinstance(piece, Monomial)
                            else Monomial(_positive(piece, "a constant piece"))
                            for piece in pieces)

    @classmethod
    def from_model(cls, model, variable_names):
        """Pieces of a MaxAffine dict whose inputs are the logs of VARIABLE_NAMES, in order."""
        if not isinstance(model, Mapping) or not {"exponents", "log_coefficients"} <= set(model):
            raise ProgramError("a model needs the keys exponents and log_coefficients")
        try:
            fitted = MaxAffine.from_dict({key: model[key]
                                          for key in ("exponents", "log_coefficients")})
        except FitError as error:
            raise ProgramError(f"the model is garbled: {error}") from None
        if isinstance(variable_names, str) or not isinstance(variable_names, Sequence):
            raise ProgramError("variable names must be a list, in the model's input order")
        names = [_name(name, "a variable name") for name in variable_names]
        if len(set(names)) != len(names):
            raise ProgramError(f"variable names repeat: {names}")
        if len(names) != fitted.variables:
            raise ProgramError(f"the model has {fitted.variables} inputs, "
                               f"not the {len(names)} named")
        if "variables" in model and len(model["variables"]) != len(names):
            raise ProgramError(f"the model lists {len(model['variables'])} variables, "
                               f"not the {len(names)} named")
        return cls([Monomial.from_log(offset, dict(zip(names, row)))
                    for row, offset in zip(fitted.exponents.tolist(),
                                           fitted.log_coefficients.tolist())])

    @property
    def variables(self):
        return frozenset().union(*(piece.variables for piece in self.pieces))

    def log_value(self, logs):
        return max(piece.log_value(logs) for piece in self.pieces)

    def evaluate(self, point):
        return _value(self.log_value(_logs(point, self.variables)), "the expression")

    def active(self, point):
        """Index of the largest piece at POINT, the lowest on a tie."""
        logs   = _logs(point, self.variables)
        values = [piece.log_value(logs) for piece in self.pieces]
        return values.index(max(values))

    def __mul__(self, other):
        if isinstance(other, MaxMonomial):
            return MaxMonomial([mine * theirs for mine in self.pieces for theirs in other.pieces])
        if isinstance(other, Posynomial):
            return other * self
        if not isinstance(other, Monomial):
            other = Monomial(_positive(other, "a scale factor"))
        return MaxMonomial([piece * other for piece in self.pieces])

    __rmul__ = __mul__

    __truediv__ = _divide

    def __rtruediv__(self, other):
        raise ProgramError(f"{UPPER_ONLY}, so it cannot divide")

    def __pow__(self, power):
        power = _number(power, "a power")
        if power <= 0:
            raise ProgramError(f"{UPPER_ONLY}, so its power must be positive, not {power:g}")
        return MaxMonomial([piece ** power for piece in self.pieces])

    def __add__(self, other):
        return Posynomial([self]) + other

    __radd__ = __add__

    def __repr__(self):
        return f"MaxMonomial({len(self.pieces)} pieces)"


class Posynomial:
    """A sum of monomials and max-monomials."""

    __slots__ = ("terms",)

    def __init__(self, terms):
        terms = list(terms) if isinstance(terms, (list, tuple)) else None
        if not terms:
            raise ProgramError("a posynomial needs a list of at least one term")
        self.terms = tuple(_term(term) for term in terms)

    @property
    def variables(self):
        return frozenset().union(*(term.variables for term in self.terms))

    def log_value(self, logs):
        values = [term.log_value(logs) for term in self.terms]
        peak   = max(values)
        return peak + math.log(sum(math.exp(value - peak) for value in values))

    def evaluate(self, point):
        return _value(self.log_value(_logs(point, self.variables)), "the expression")

    def __add__(self, other):
        return Posynomial(list(self.terms) + list(_posynomial(other).terms))

    __radd__ = __add__

    def __mul__(self, other):
        if isinstance(other, Posynomial):
            return Posynomial([mine * theirs for mine in self.terms for theirs in other.terms])
        return Posynomial([term * other for term in self.terms])

    __rmul__ = __mul__

    __truediv__ = _divide

    def __rtruediv__(self, other):
        raise ProgramError("a posynomial cannot divide")

    def __repr__(self):
        return f"Posynomial({len(self.terms)} terms)"


def variable(name):
    """The monomial of one variable to the first power."""
    return Monomial(1.0, {_name(name, "a variable name"): 1.0})


def _term(term):
    if isinstance(term, (Monomial, MaxMonomial)):
        return term
    if isinstance(term, Posynomial):
        raise ProgramError("a posynomial term must be a monomial or a max-monomial")
    return Monomial(_positive(term, "a constant term"))


def _posynomial(expression):
    if isinstance(expression, Posynomial):
        return expression
    return Posynomial([expression])


def _no_divisor(other):
    if isinstance(other, MaxMonomial):
        raise ProgramError(f"{UPPER_ONLY}, so it cannot divide")
    if isinstance(other, Posynomial):
        raise ProgramError("a posynomial cannot divide")


def _monomial(expression, role):
    """EXPRESSION as a monomial, or an error saying why it cannot be one in ROLE."""
    if isinstance(expression, Posynomial) and len(expression.terms) == 1:
        expression = expression.terms[0]
    if isinstance(expression, Monomial):
        return expression
    if isinstance(expression, MaxMonomial):
        raise ProgramError(f"{UPPER_ONLY}, so it cannot be {role}")
    if isinstance(expression, Posynomial):
        raise ProgramError(f"a posynomial cannot be {role}")
    return Monomial(_positive(expression, role))


# ----------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------

# Every constraint becomes rows g(y) <= 0 or h(y) = 0 in the logs y. A row
# is the log-sum-exp of affine terms, and a linear row has one term. A row's
# shift tells how it moves when the constraint's bound grows by a factor
# exp(d): the row becomes g(y) - shift * d <= 0. A constraint's monomials
# are those of its rows, up to a constant factor.

class _AtMost:
    equality = False

    def __init__(self, lhs, rhs):
        self.lhs = lhs
        self.rhs = rhs

    def rows(self, builder, name):
        terms = self.lhs.terms
        if len(terms) == 1 and isinstance(terms[0], MaxMonomial):
            for piece in terms[0].pieces:
                builder.inequality([builder.affine(piece / self.rhs)], name, 1.0)
            return
        row = []
        for term in terms:
            if isinstance(term, MaxMonomial) and len(term.pieces) > 1:
                row.append(builder.affine(self.rhs ** -1, builder.epigraph(term, name)))
            else:
                single = term.pieces[0] if isinstance(term, MaxMonomial) else term
                row.append(builder.affine(single / self.rhs))
        builder.inequality(row, name, 1.0)

    def excess(self, logs):
        return self.lhs.log_value(logs) - self.rhs.log_value(logs)

    def monomials(self):
        return [piece / self.rhs for term in self.lhs.terms
                for piece in (term.pieces if isinstance(term, MaxMonomial) else [term])]


class _Equal:
    equality = True

    def __init__(self, lhs, rhs):
        self.lhs = lhs
        self.rhs = rhs

    def rows(self, builder, name):
        builder.equality(builder.affine(self.lhs / self.rhs), name, 1.0)

    def excess(self, logs):
        return abs(self.lhs.log_value(logs) - self.rhs.log_value(logs))

    def monomials(self):
        return [self.lhs / self.rhs]


class _Bound:
    equality = False

    def __init__(self, expression, low, high):
        self.expression = expression
        self.low        = low
        self.high       = high

    def rows(self, builder, name):
        if self.high is not None:
            builder.inequality([builder.affine(self.expression / self.high)], name, 1.0)
        if self.low is not None:
            builder.inequality([builder.affine(self.low / self.expression)], name, -1.0)

    def excess(self, logs):
        value  = self.expression.log_value(logs)
        excess = -math.inf
        if self.high is not None:
            excess = max(excess, value - math.log(self.high))
        if self.low is not None:
            excess = max(excess, math.log(self.low) - value)
        return excess

    def monomials(self):
        return [self.expression]

    def box(self):
        """Log interval of the one variable bounded, or None."""
        if len(self.expression.exponents) != 1:
            return None
        (name, power), = self.expression.exponents.items()
        edges = [(math.log(limit) - self.expression.log_coefficient) / power
                 if limit is not None else None for limit in (self.low, self.high)]
        return name, edges if power > 0 else edges[::-1]


class _Consistency:
    equality = True

    def __init__(self, model, current):
        self.model   = model
        self.current = current

    def rows(self, builder, name):
        for index, piece in enumerate(self.model.pieces):
            builder.inequality([builder.affine(piece / self.current)], name, -1.0, ("model", index))
        piece = builder.active[name]
        builder.inequality([builder.affine(self.current / self.model.pieces[piece])],
                           name, 1.0, ("active", piece))

    def excess(self, logs):
        return abs(self.model.log_value(logs) - self.current.log_value(logs))

    def piece_logs(self, logs):
        return np.array([piece.log_value(logs) - self.current.log_value(logs)
                         for piece in self.model.pieces])

    def monomials(self):
        return [piece / self.current for piece in self.model.pieces]


# ----------------------------------------------------------------------
# Program
# ----------------------------------------------------------------------

class Program:
    """A posynomial objective to minimise under named GP constraints."""

    def __init__(self, method=SLSQP):
        if method not in (SLSQP, INTERIOR):
            raise ProgramError(f"method must be {SLSQP} or {INTERIOR}, not {method!r}")
        self.variables   = {}
        self.objective   = None
        self.constraints = {}
        self.method      = method

    def variable(self, name, start=None):
        """Declare a positive variable and return it as a monomial."""
        name = _name(name, "a variable name")
        if name in self.variables:
            raise ProgramError(f"variable {name} is declared twice")
        self.variables[name] = None if start is None else _positive(start, f"the start of {name}")
        return variable(name)

    def minimise(self, objective):
        objective = _posynomial(objective)
        self._known(objective, OBJECTIVE)
        self.objective = objective

    def at_most(self, name, lhs, rhs):
        """LHS, a posynomial of monomials and max-monomials, at most the monomial RHS."""
        lhs = _posynomial(lhs)
        rhs = _monomial(rhs, "an upper bound")
        self._add(name, _AtMost(lhs, rhs), lhs, rhs)

    def equal(self, name, lhs, rhs):
        """Two monomials equal, a linear equality in the logs."""
        lhs = _monomial(lhs, "one side of an equality")
        rhs = _monomial(rhs, "one side of an equality")
        self._add(name, _Equal(lhs, rhs), lhs, rhs)

    def bound(self, name, expression, low=None, high=None):
        """LOW <= EXPRESSION <= HIGH, for a variable name or a monomial, linear in the logs."""
        if isinstance(expression, str):
            expression = variable(expression)
        if low is None and high is None:
            raise ProgramError(f"bound {name} needs a low or a high limit")
        if isinstance(expression, MaxMonomial):
            if low is not None:
                raise ProgramError(f"bound {name}: {UPPER_ONLY}, so it takes no low limit")
            return self.at_most(name, expression, high)
        expression = _monomial(expression, "bounded from below")
        low  = None if low is None else _positive(low, f"the low limit of {name}")
        high = None if high is None else _positive(high, f"the high limit of {name}")
        if low is not None and high is not None and low > high:
            raise ProgramError(f"bound {name} has its low limit {low:g} above its high limit {high:g}")
        self._add(name, _Bound(expression, low, high), expression)

    def consistency(self, name, model, current):
        """MODEL equal to CURRENT, by active-piece iteration.

        This is the device consistency Id_cal = Id of section 5.1.1 of "Low
        Power Design Methodologies in Analog Blocks of CMOS Image Sensors".
        MODEL, the fitted Id_cal, is held at most CURRENT over every piece,
        and CURRENT at most the active piece.
        """
        if not isinstance(model, MaxMonomial):
            raise ProgramError(f"consistency {name} needs a MaxMonomial model, not {model!r}")
        if isinstance(current, str):
            current = variable(current)
        current = _monomial(current, "the current of a consistency constraint")
        self._add(name, _Consistency(model, current), model, current)

    def _add(self, name, constraint, *expressions):
        name = _name(name, "a constraint name")
        if name == OBJECTIVE:
            raise ProgramError(f"{OBJECTIVE} is reserved and names no constraint")
        if name in self.constraints:
            raise ProgramError(f"constraint {name} is defined twice")
        for expression in expressions:
            self._known(expression, name)

        # A row without a variable is a constant that SLSQP cannot hold
        # (an equality such as x = x leaves its matrix singular), and it
        # usually comes from a mistyped expression, so it is refused.
        if not any(monomial.exponents for monomial in constraint.monomials()):
            raise ProgramError(f"constraint {name} holds no variable once its sides cancel, "
                               "so it is always true or always false")
        self.constraints[name] = constraint

    def _known(self, expression, where):
        unknown = sorted(expression.variables - set(self.variables))
        if unknown:
            raise ProgramError(f"{where} uses unknown variables {', '.join(unknown)}, "
                               "which Program.variable must declare first")

    def boxes(self):
        """Log interval of each variable from its bound constraints.

        Every variable must have a low and a high limit, because a circuit
        variable always has a finite range and SLSQP has no safe stop on
        an unbounded program. The highest low and the lowest high count.
        """
        boxes = {name: [-math.inf, math.inf] for name in self.variables}
        for constraint in self.constraints.values():
            box = constraint.box() if isinstance(constraint, _Bound) else None
            if box is not None:
                name, (low, high) = box
                if low is not None:
                    boxes[name][0] = max(boxes[name][0], low)
                if high is not None:
                    boxes[name][1] = min(boxes[name][1], high)
        unboxed = [name for name, edges in boxes.items() if not all(map(math.isfinite, edges))]
        if unboxed:
            subject = "variable {} has" if len(unboxed) == 1 else "variables {} have"
            raise ProgramError(subject.format(", ".join(unboxed)) + " no box, which bound "
                               "constraints with a low and a high limit must give")
        return boxes

    def start(self):
        """Log start of each variable, by default the geometric mean of its box."""
        boxes = self.boxes()
        return {name: 0.5 * sum(boxes[name]) if start is None else math.log(start)
                for name, start in self.variables.items()}

    def compile(self, active=None, logs=None):
        """Rows in log space with ACTIVE pieces, by default the largest at the start.

        LOGS, a map of variable names to natural logs, overrides the start
        of the variables it names.
        """
        if self.objective is None:
            raise ProgramError("the program has no objective, which Program.minimise sets")
        start  = self.start()
        if logs is not None:
            start.update({name: float(value) for name, value in logs.items() if name in start})
        chosen = {}
        if active is not None:
            unknown = sorted(set(active) - {name for name, constraint in self.constraints.items()
                                            if isinstance(constraint, _Consistency)})
            if unknown:
                raise ProgramError(f"active pieces name no consistency constraint {', '.join(unknown)}")
        for name, constraint in self.constraints.items():
            if not isinstance(constraint, _Consistency):
                continue
            if active is not None and name in active:
                piece = active[name]
                if isinstance(piece, bool) or not isinstance(piece, (int, np.integer)) \
                        or not 0 <= piece < len(constraint.model.pieces):
                    raise ProgramError(f"consistency {name} has no piece {piece!r}")
                chosen[name] = int(piece)
            else:
                chosen[name] = pick_piece(constraint.piece_logs(start))
        return Compiled(self, start, chosen)


# ----------------------------------------------------------------------
# Rows in log space
# ----------------------------------------------------------------------

class _Rows:
    """Stacked log-sum-exp rows of affine terms, with their Jacobian."""

    def __init__(self, matrix, offsets, sizes):
        self.matrix  = matrix
        self.offsets = offsets
        self.sizes   = np.asarray(sizes, dtype=int)
        self.count   = self.sizes.size
        self.columns = matrix.shape[1]
        self.starts  = np.concatenate(([0], np.cumsum(self.sizes)[:-1])).astype(int)

    @classmethod
    def stack(cls, rows, columns):
        """Rows given as lists of (column coefficients, offset) terms."""
        terms   = [term for row in rows for term in row]
        matrix  = np.zeros((len(terms), columns))
        offsets = np.zeros(len(terms))
        for index, (coefficients, offset) in enumerate(terms):
            for column, value in coefficients.items():
                matrix[index, column] = value
            offsets[index] = offset
        return cls(matrix, offsets, [len(row) for row in rows])

    def _weights(self, y):
        terms = self.matrix @ y + self.offsets
        peaks = np.maximum.reduceat(terms, self.starts)
        exps  = np.exp(terms - np.repeat(peaks, self.sizes))
        sums  = np.add.reduceat(exps, self.starts)
        return peaks, exps, sums

    def values(self, y):
        if self.count == 0:
            return np.zeros(0)
        peaks, _, sums = self._weights(y)
        return peaks + np.log(sums)

    def jacobian(self, y):
        if self.count == 0:
            return np.zeros((0, self.columns))
        _, exps, sums = self._weights(y)
        weights = exps / np.repeat(sums, self.sizes)
        return np.add.reduceat(weights[:, None] * self.matrix, self.starts, axis=0)


class _Builder:
    def __init__(self, names, active):
        self.columns     = {name: index for index, name in enumerate(names)}
        self.names       = list(names)
        self.active      = active
        self.epigraphs   = []
        self.inequalities, self.inequality_names, self.inequality_shifts = [], [], []
        self.tags        = []
        self.equalities, self.equality_names, self.equality_shifts = [], [], []

    def affine(self, monomial, epigraph=None):
        """Log of MONOMIAL as (column coefficients, offset), times the EPIGRAPH column."""
        coefficients = {self.columns[name]: power for name, power in monomial.exponents.items()}
        if epigraph is not None:
            coefficients[epigraph] = 1.0
        return coefficients, monomial.log_coefficient

    def epigraph(self, term, name):
        """A fresh column bounding every piece of TERM from above."""
        column = len(self.names)
        self.names.append(f"{name}#{len(self.epigraphs)}")
        self.columns[self.names[-1]] = column
        self.epigraphs.append((column, term))
        for piece in term.pieces:
            coefficients, offset = self.affine(piece)
            coefficients[column] = -1.0
            self.inequality([(coefficients, offset)], name, 0.0)
        return column

    def inequality(self, terms, name, shift, tag=None):
        self.inequalities.append(terms)
        self.inequality_names.append(name)
        self.inequality_shifts.append(shift)
        self.tags.append(tag)

    def equality(self, term, name, shift):
        self.equalities.append([term])
        self.equality_names.append(name)
        self.equality_shifts.append(shift)


class Compiled:
    """A program in the logs y of its variables and epigraph variables.

    The objective is the log of the posynomial objective. The inequality
    rows are g(y) <= 0 and the equality rows h(y) = 0. Rows of one term in
    a single variable are kept out of both and handed to the solver as the
    box lower <= y <= upper, an equality row as both edges.
    """

    def __init__(self, program, start, active):
        self.program  = program
        self.active   = active
        self.user     = list(program.variables)
        builder       = _Builder(self.user, active)

        # Objective, with epigraph columns for max-monomial terms
        row = []
        for term in program.objective.terms:
            if isinstance(term, MaxMonomial) and len(term.pieces) > 1:
                row.append(builder.affine(Monomial(), builder.epigraph(term, OBJECTIVE)))
            else:
                row.append(builder.affine(term.pieces[0] if isinstance(term, MaxMonomial) else term))
        for name, constraint in program.constraints.items():
            constraint.rows(builder, name)

        columns = len(builder.names)
        self.names             = builder.names
        self.objective_rows    = _Rows.stack([row], columns)
        self.rows              = _Rows.stack(builder.inequalities, columns)
        self.row_names         = builder.inequality_names
        self.row_shifts        = np.array(builder.inequality_shifts)
        self.row_tags          = builder.tags
        self.equality_rows     = _Rows.stack(builder.equalities, columns)
        self.equality_names    = builder.equality_names
        self.equality_shifts   = np.array(builder.equality_shifts)

        # Box from single-variable rows
        self.lower  = np.full(columns, -np.inf)
        self.upper  = np.full(columns, np.inf)
        self.boxed  = np.array([_single(terms) for terms in builder.inequalities], dtype=bool)
        self.pinned = np.array([_single(terms) for terms in builder.equalities], dtype=bool)
        lower_slope = np.ones(columns)
        upper_slope = np.ones(columns)
        edges  = [(terms, False) for terms, box in zip(builder.inequalities, self.boxed) if box]
        edges += [(terms, True) for terms, pin in zip(builder.equalities, self.pinned) if pin]
        for terms, pin in edges:
            (column, power), = terms[0][0].items()
            edge = -terms[0][1] / power
            if pin or power > 0:
                _tighten(self.upper, upper_slope, column, edge, abs(power), -1.0)
            if pin or power < 0:
                _tighten(self.lower, lower_slope, column, edge, abs(power), 1.0)

        # Edges in a tie
        # SLSQP holds a box edge exactly, so edges that cross by less than
        # the check allows (a pin x = 3 against x <= 3 in rounding) leave it
        # no point. They are met where both rows exceed their limits alike,
        # when that excess is within the check's tolerance.
        gap    = self.lower - self.upper
        excess = gap * lower_slope * upper_slope / (lower_slope + upper_slope)
        tied   = (gap > 0) & (excess <= CHECK_TOLERANCE)
        steep_low, steep_high = lower_slope[tied], upper_slope[tied]
        self.lower[tied] = self.upper[tied] = (steep_low * self.lower[tied]
                                               + steep_high * self.upper[tied]) \
                                              / (steep_low + steep_high)

        # Start inside the box, epigraphs at their largest piece
        self.start = np.zeros(columns)
        self.start[:len(self.user)] = [start[name] for name in self.user]
        self.start = np.clip(self.start, self.lower, np.maximum(self.lower, self.upper))
        logs = self.logs(self.start)
        for column, term in builder.epigraphs:
            self.start[column] = term.log_value(logs)

    def logs(self, y):
        return dict(zip(self.user, np.asarray(y[:len(self.user)], dtype=float).tolist()))

    def objective(self, y):
        return float(self.objective_rows.values(y)[0])

    def gradient(self, y):
        return self.objective_rows.jacobian(y)[0]

    def inequalities(self, y):
        return self.rows.values(y)[~self.boxed]

    def inequality_jacobian(self, y):
        return self.rows.jacobian(y)[~self.boxed]

    def equalities(self, y):
        return self.equality_rows.values(y)[~self.pinned]

    def equality_jacobian(self, y):
        return self.equality_rows.jacobian(y)[~self.pinned]

    @property
    def bounds(self):
        return Bounds(self.lower, self.upper)

    @property
    def box_conflict(self):
        return bool(np.any(self.lower > self.upper))


def _single(terms):
    """Whether a row is one term in one column, a box edge."""
    return len(terms) == 1 and len(terms[0][0]) == 1


def _tighten(edges, slopes, column, edge, slope, sign):
    """Move the edge of COLUMN to EDGE if tighter, SIGN 1 for a low edge and -1 for a high one.

    Of two equal edges the steeper row is kept, being the one that leaves
    the least room in a tie.
    """
    if sign * edge > sign * edges[column] or (edge == edges[column] and slope > slopes[column]):
        edges[column], slopes[column] = edge, slope


# ----------------------------------------------------------------------
# Multipliers
# ----------------------------------------------------------------------

def _multipliers(gradient, jacobian, values, equality_jacobian):
    """KKT multipliers at a point, by bounded least squares.

    The rows within BINDING of their limit take multipliers of at least 0,
    the equality rows free ones, so that the objective gradient plus the
    weighted row gradients is least. Returns both sets and the residual.
    """
    binding = np.flatnonzero(values >= -BINDING)
    system  = np.vstack((jacobian[binding], equality_jacobian)).T
    weights = np.zeros(jacobian.shape[0])
    free    = np.zeros(equality_jacobian.shape[0])
    if system.shape[1] == 0:
        return weights, free, float(np.abs(gradient).max(initial=0.0))

    # Plain least squares first, which at a regular optimum already has no
    # negative weight; the bounded fit costs seconds on a block program
    found = np.linalg.lstsq(system, -gradient, rcond=None)[0]
    if np.any(found[:binding.size] < -MULTIPLIER_FLOOR):
        low = np.concatenate((np.zeros(binding.size), np.full(free.size, -np.inf)))
        found = lsq_linear(system, -gradient, bounds=(low, np.inf), method="bvls").x
    found[:binding.size] = np.maximum(found[:binding.size], 0.0)
    weights[binding] = found[:binding.size]
    free[:]          = found[binding.size:]
    return weights, free, float(np.abs(system @ found + gradient).max(initial=0.0))


# ----------------------------------------------------------------------
# Solving
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Solution:
    """A checked optimum of a program.

    Sensitivities are d log(objective) / d log(bound) per constraint, from
    the KKT multipliers at the optimum. They are the trade-offs of the
    perturbed GP of section 2.3 of "Low Power Design Methodologies in
    Analog Blocks of CMOS Image Sensors". The bound of a two-sided bound is
    the limit that binds, and that of a consistency constraint is the scale
    of its model.
    """

    values:        dict
    objective:     float
    sensitivities: dict
    binding:       tuple
    active:        dict
    rounds:        int
    settled:       bool
    iterations:    int
    kkt_residual:  float
    method:        str = SLSQP
    confirmed:     float | None = None   # SLSQP's log objective less the interior one
    gap:           float | None = None   # duality gap of an interior-point round
    weights:       tuple = ()            # multiplier of each compiled inequality row
    free:          tuple = ()            # multiplier of each compiled equality row

    def evaluate(self, expression):
        return _posynomial(expression).evaluate(self.values)


@dataclass(frozen=True)
class _Round:
    y:           np.ndarray
    multipliers: np.ndarray
    solution:    Solution | None
    failure:     Infeasible | None


def solve(program, rounds=ACTIVE_ROUNDS, active=None, start=None, polish=True):
    """Checked optimum of PROGRAM, by active-piece iteration over its consistency constraints.

    Each round solves with fixed active pieces and then takes, for every
    consistency constraint, the piece of its model that is largest at the
    round's point, or at the point of least excess when the round has no
    feasible point. The loop ends when the pieces repeat a solved round or
    after ROUNDS solves. The feasible round of least objective is returned.
    ACTIVE gives starting pieces by constraint name, as a recorded solve
    left them; names that the program lacks are skipped. START maps
    variable names to positive starting values, as a warm start.

    An interior-point round may end on a stop whose duality gap is above
    CONFIRM_TOLERANCE. With POLISH the returned optimum is then solved
    again by SLSQP. Without it that is left to confirm(), which a caller
    that solves many programs on the way to one design runs once at the
    end, because SLSQP takes minutes on a program of several hundred
    variables.

    The solve runs in log space, so it finds the optimum of an objective
    of any size, but the Solution holds plain floats. An optimum whose
    objective or variable value lies outside the normal float range (from
    about 2.2e-308 to 1.8e308) raises ProgramError with its log, because
    a value rounded to 0 or to infinity would be wrong. Scaling the
    objective by a constant leaves the design unchanged.
    """
    if not isinstance(program, Program):
        raise ProgramError(f"solve needs a Program, not {program!r}")
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 1:
        raise ProgramError(f"rounds must be a whole number of at least 1, not {rounds!r}")

    if active is not None:
        active = {name: piece for name, piece in active.items()
                  if isinstance(program.constraints.get(name), _Consistency)}
    logs = None
    if start is not None:
        logs = {name: math.log(_positive(value, f"the start of {name}"))
                for name, value in start.items() if name in program.variables}
    compiled = program.compile(active, logs)
    tried    = set()
    best     = failure = None
    settled  = False
    for number in range(1, rounds + 1):
        outcome = _solve_round(compiled)
        tried.add(tuple(sorted(compiled.active.items())))
        if outcome.solution is None:
            if failure is None or not failure.certified:
                failure = outcome.failure
        elif best is None or outcome.solution.objective < best.objective:
            best = outcome.solution

        # Active-piece update
        update = _next_pieces(compiled, outcome)
        if tuple(sorted(update.items())) in tried:
            settled = True
            break

        # The next round starts where this one ended
        compiled = program.compile(update, compiled.logs(outcome.y))

    if best is None:
        raise failure
    best = replace(best, rounds=number, settled=settled)
    if polish and _loose(best):
        best = _resolve(program, best, True)
    return best


def _loose(solution):
    """Whether an interior-point optimum is short of its gap, so that SLSQP must polish it."""
    return solution.method == INTERIOR and (solution.gap is None
                                            or abs(solution.gap) > CONFIRM_TOLERANCE)


def _resolve(program, solution, polish):
    """SOLUTION's round solved again by SLSQP from its point, or Infeasible as undecided."""
    logs = {name: math.log(_positive(value, f"the value of {name}"))
            for name, value in solution.values.items() if name in program.variables}
    compiled = program.compile(dict(solution.active), logs)
    outcome = _solve_round(compiled, SLSQP, polish)
    if outcome.solution is None:
        raise Infeasible(f"SLSQP did not confirm the {solution.method} optimum: "
                         f"{outcome.failure.reason}", outcome.failure.constraints)
    return replace(outcome.solution, rounds=solution.rounds, settled=solution.settled)


def confirm(program, solution):
    """SOLUTION solved again by SLSQP in log space, warm-started at its point.

    The round keeps the solution's active pieces. SLSQP polishes to
    POLISH_FTOL only where the solution is an interior-point stop short of
    its gap. The SLSQP optimum is returned with the difference of its log
    objective from SOLUTION's. A lower optimum is the better answer and
    replaces SOLUTION's point (design review R26). A stop, or an optimum
    more than CONFIRM_TOLERANCE above SOLUTION's, raises Infeasible as
    undecided.
    """
    if not isinstance(program, Program):
        raise ProgramError(f"confirm needs a Program, not {program!r}")
    confirmed = _resolve(program, solution, _loose(solution))
    difference = math.log(confirmed.objective) - math.log(solution.objective)
    if difference > CONFIRM_TOLERANCE:
        raise Infeasible(f"SLSQP did not reach the {solution.method} optimum, it ended "
                         f"{difference:.3g} above it in the log objective")
    return replace(confirmed, confirmed=difference)


def _next_pieces(compiled, outcome):
    logs, update = compiled.logs(outcome.y), {}
    for name, piece in compiled.active.items():
        constraint = compiled.program.constraints[name]
        pushes     = np.zeros(len(constraint.model.pieces))
        for row, tag in enumerate(compiled.row_tags):
            if compiled.row_names[row] == name and tag[0] == "model":
                pushes[tag[1]] = outcome.multipliers[row]
        update[name] = pick_piece(constraint.piece_logs(logs), pushes, piece)
    return update


def pick_piece(logs, pushes=None, current=None):
    """Index of the largest of LOGS, the piece values at a point.

    Pieces within TIE of the largest tie. Solved with its active piece, a
    consistency constraint always leaves that piece among the largest, so
    the active piece only changes at a tie. A tie goes to the tied piece,
    other than CURRENT, whose row Id_cal <= Id carries the largest
    multiplier in PUSHES, since the objective pushes into that piece's
    region. Without such a push it stays with CURRENT when CURRENT is tied,
    and otherwise goes to the lowest index.
    """
    logs = np.asarray(logs, dtype=float)
    if logs.ndim != 1 or logs.size == 0 or not np.all(np.isfinite(logs)):
        raise ProgramError(f"piece values must be a non-empty list of finite numbers, not {logs!r}")
    tied = [int(index) for index in np.flatnonzero(logs >= logs.max() - TIE)]
    if len(tied) == 1:
        return tied[0]
    if pushes is not None:
        pushed = [index for index in tied if index != current and pushes[index] > MULTIPLIER_FLOOR]
        if pushed:
            return max(pushed, key=lambda index: (pushes[index], -index))
    if current in tied:
        return current
    return tied[0]


def _solve_round(compiled, method=None, polish=True):
    """One solve with fixed active pieces, checked in the original terms.

    POLISH carries an SLSQP result on to POLISH_FTOL.
    """
    method = method or compiled.program.method
    if compiled.box_conflict:
        return _conflict(compiled, None)

    if method == INTERIOR:
        result = _interior(compiled)
        if isinstance(result, _Round):
            return result
    else:
        result = _slsqp(compiled, compiled.start)
    if not result.success:
        restart = _restart(compiled, result)
        if restart is None:
            return _conflict(compiled, result)
        result = restart
    if method == SLSQP and polish:
        result = _polish(compiled, result)

    # Multipliers over all rows, box rows included
    y = result.x
    weights, free, residual = _kkt(compiled, y, getattr(result, "duals", None))

    # Check in the original terms
    logs = compiled.logs(y)
    violated, binding = _check(compiled.program, logs)
    if violated:
        return _Round(y, weights, None, Infeasible(
            f"the {compiled.program.method} optimum fails the check after {result.nit} iterations",
            violated + binding))

    # Sensitivities by constraint
    sensitivities = {name: 0.0 for name in compiled.program.constraints}
    for name, shift, weight in zip(compiled.row_names, compiled.row_shifts, weights):
        if name != OBJECTIVE:
            sensitivities[name] -= float(shift * weight)
    for name, shift, weight in zip(compiled.equality_names, compiled.equality_shifts, free):
        sensitivities[name] -= float(shift * weight)
    values = {name: _value(value, f"the value of {name} at the optimum") for name, value in logs.items()}
    solution = Solution(values        = values,
                        objective     = _value(compiled.program.objective.log_value(logs),
                                               "the objective at the optimum"),
                        sensitivities = sensitivities,
                        binding       = tuple(binding),
                        active        = dict(compiled.active),
                        rounds        = 1,
                        settled       = True,
                        iterations    = int(result.nit),
                        kkt_residual  = residual,
                        method        = method,
                        gap           = getattr(result, "gap", None) if method == INTERIOR else None,
                        weights       = tuple(weights.tolist()),
                        free          = tuple(free.tolist()))
    return _Round(y, weights, solution, None)


def _interior(compiled):
    """The interior-point result of one round, kept, certified or handed to SLSQP.

    A stopped run whose point passes the check is kept with its gap, for
    solve() or confirm() to polish. Otherwise its
    least-excess search decides, by the sign of the excess against the
    gap. A certified conflict ends the round, an inside point starts
    SLSQP, and an undecided search falls back to the SLSQP least-excess
    search of _conflict.
    """
    result = interior.minimise(compiled)
    if isinstance(result, interior.Conflict):
        return _conflict(compiled, None)
    if result.success:
        return result
    if result.x is not None and _passes(compiled, result.x):
        result.success = True
        return result

    # A run that failed outright goes straight to the SLSQP search
    judged = interior.least_excess(compiled) if result.x is not None else result
    if isinstance(judged, interior.Conflict) and judged.linear:
        return _conflict(compiled, None)
    if isinstance(judged, interior.Conflict):
        violated, _ = _check(compiled.program, compiled.logs(judged.x))
        names = [name for name, weight in zip(compiled.row_names, judged.multipliers)
                 if weight > MULTIPLIER_FLOOR and name != OBJECTIVE]
        names += [name for name, weight in zip(compiled.equality_names, judged.free)
                  if abs(weight) > MULTIPLIER_FLOOR]
        return _Round(judged.x, judged.multipliers, None, Infeasible(
            f"the constraints conflict, the least excess is {judged.excess:.4g} in log space",
            list(dict.fromkeys(names)) or violated, CONFLICT, judged.excess))
    if isinstance(judged, interior.Inside):
        again = interior.minimise(compiled, judged.x)
        if isinstance(again, interior.Result) and again.x is not None \
                and (again.success or _passes(compiled, again.x)):
            again.success = True
            return again
        if len(compiled.names) > FALLBACK_COLUMNS:
            return _Round(judged.x, np.zeros(compiled.rows.count), None, Infeasible(
                f"the interior-point solve stopped ({result.message}), and again from a point "
                f"inside every row", [], UNDECIDED))
        return _slsqp(compiled, judged.x)
    stopped = result.message if judged is result else f"{result.message}, {judged.message}"
    if len(compiled.names) > FALLBACK_COLUMNS:
        violated, binding = _check(compiled.program, compiled.logs(result.x if result.x is not None
                                                                   else compiled.start))
        return _Round(compiled.start, np.zeros(compiled.rows.count), None, Infeasible(
            f"the interior-point solve stopped ({stopped})", violated + binding, UNDECIDED))
    searched = _conflict(compiled, None, stopped)
    if searched.failure is not None:
        return searched
    return _slsqp(compiled, searched.y)


def _polish(compiled, result):
    """RESULT carried on by SLSQP to POLISH_FTOL, or RESULT itself if that does not help.

    SLSQP at SOLVER_FTOL can end 1e-5 above the optimum of a badly
    scaled program, on its step in the objective alone. From a solved
    point a second run to the tighter goal closes that, and it often
    ends on a stop at the rounding limit, which is kept when its point
    passes the check no higher than RESULT.
    """
    polished = _slsqp(compiled, result.x, POLISH_FTOL)
    if not _passes(compiled, polished.x) or not polished.fun <= compiled.objective(result.x):
        result.success = True
        return result
    polished.success = True
    polished.nit += result.nit
    return polished


def _slsqp(compiled, start, ftol=SOLVER_FTOL):
    constraints = []
    if not compiled.boxed.all():
        constraints.append({"type": "ineq",
                            "fun":  lambda y: -compiled.inequalities(y),
                            "jac":  lambda y: -compiled.inequality_jacobian(y)})
    if not compiled.pinned.all():
        constraints.append({"type": "eq",
                            "fun":  compiled.equalities,
                            "jac":  compiled.equality_jacobian})
    result = minimize(compiled.objective, start, jac=compiled.gradient, method="SLSQP",
                      bounds=compiled.bounds, constraints=constraints,
                      options={"maxiter": SOLVER_ITERATIONS, "ftol": ftol})

    # SciPy gives no iteration count when the box fixes every variable
    result.setdefault("nit", 0)
    return result


def _kkt(compiled, y, duals=None):
    """Multipliers at Y and their KKT residual, from DUALS where they hold to DUAL_RESIDUAL.

    An interior-point run gives its duals with its point, so the bounded
    least-squares fit is only needed after SLSQP or where they are off.
    """
    gradient, jacobian = compiled.gradient(y), compiled.rows.jacobian(y)
    equality_jacobian = compiled.equality_rows.jacobian(y)
    if duals is not None:
        weights, free = duals
        residual = float(np.abs(gradient + jacobian.T @ weights + equality_jacobian.T @ free)
                         .max(initial=0.0))
        if residual <= DUAL_RESIDUAL:
            return weights, free, residual
    return _multipliers(gradient, jacobian, compiled.rows.values(y), equality_jacobian)


def _restart(compiled, stopped):
    """A second SLSQP run from where STOPPED ended, or None if it does not confirm that point.

    SLSQP stops at the optimum when rounding keeps it from its precision
    goal, but it also stops at feasible points far from the optimum, on an
    incompatible linearisation. So the stop must pass the check, and the
    run restarted there with a fresh Hessian must succeed or stop at a
    point that passes the check, falls no more than CHECK_TOLERANCE in the
    log objective (points that pass the check differ that much in a tie)
    and meets the KKT conditions within STATIONARY. The compiled program
    is convex, so that point is its optimum. The check here includes the
    round's own rows, because the original terms accept a consistency
    constraint held on another piece.
    """
    if not _passes(compiled, stopped.x):
        return None
    result = _slsqp(compiled, stopped.x)
    result.nit += stopped.nit
    if result.success:
        return result
    if not _passes(compiled, result.x) or result.fun < stopped.fun - CHECK_TOLERANCE \
            or _kkt(compiled, result.x)[2] > STATIONARY:
        return None
    return result


def _passes(compiled, y):
    """Whether Y passes the check and holds every row of the round within the same limits."""
    return not _check(compiled.program, compiled.logs(y))[0] \
        and bool(np.all(compiled.rows.values(y) <= math.log1p(INEQUALITY_SLACK))) \
        and bool(np.all(np.abs(compiled.equality_rows.values(y)) < EQUALITY_RESIDUAL))


def _value(log_value, what):
    """exp(LOG_VALUE), or ProgramError naming WHAT if that is no normal float."""
    try:
        value = math.exp(log_value)
    except OverflowError:
        value = math.inf
    if not sys.float_info.min <= value <= sys.float_info.max:
        raise ProgramError(f"{what} is exp({log_value:.6g}), outside the range "
                           "of a normal float, so the program must be scaled")
    return value


def optimality(program, values, active, weights=None, free=None):
    """Violated constraints of VALUES, and their KKT residual as an optimum of PROGRAM.

    The program is compiled with the ACTIVE pieces at VALUES. WEIGHTS and
    FREE, the multipliers of a solve in the order of the compiled rows,
    are a certificate: a weight must not be negative, and one on a row
    that does not bind counts as missing. Without them the multipliers
    are fitted there as after an SLSQP solve. A point that passes the
    check with a residual below 1e-6 is the program's optimum, because
    the compiled program is convex.
    """
    if not isinstance(program, Program):
        raise ProgramError(f"optimality needs a Program, not {program!r}")
    logs = _logs(values, program.variables)
    violated, _ = _check(program, logs)

    # The compiled start is the point held inside the box, with its epigraphs
    compiled = program.compile(dict(active), logs)
    y = compiled.start
    if weights is None or free is None:
        _, _, residual = _kkt(compiled, y)
        return violated, residual
    weights, free = np.asarray(weights, dtype=float), np.asarray(free, dtype=float)
    if weights.shape != (compiled.rows.count,) or free.shape != (compiled.equality_rows.count,) \
            or not np.all(np.isfinite(weights)) or not np.all(np.isfinite(free)):
        raise ProgramError(f"the multipliers hold {weights.size} and {free.size} values for "
                           f"{compiled.rows.count} rows and {compiled.equality_rows.count} equalities")
    held = np.where(compiled.rows.values(y) >= -BINDING, np.maximum(weights, 0.0), 0.0)
    stationary = compiled.gradient(y) + compiled.rows.jacobian(y).T @ held \
        + compiled.equality_rows.jacobian(y).T @ free
    residual = max(float(np.abs(stationary).max(initial=0.0)),
                   float(np.abs(weights - held).max(initial=0.0)))
    return violated, residual


def check(program, values):
    """Names of the constraints that VALUES violate, and of the inequalities that bind.

    An equality holds with a log residual below EQUALITY_RESIDUAL, an
    inequality with a relative excess of at most INEQUALITY_SLACK, and an
    inequality within BINDING of its limit binds.
    """
    if not isinstance(program, Program):
        raise ProgramError(f"check needs a Program, not {program!r}")
    return _check(program, _logs(values, program.variables))


def _check(program, logs):
    violated, binding = [], []
    for name, constraint in program.constraints.items():
        excess = constraint.excess(logs)
        if constraint.equality:
            if not excess < EQUALITY_RESIDUAL:
                violated.append(name)
        elif not excess <= math.log1p(INEQUALITY_SLACK):
            violated.append(name)
        elif excess >= -BINDING:
            binding.append(name)
    return violated, binding


def _conflict(compiled, result, stopped=None):
    """Why a round found no design, from the point of least excess.

    The feasibility search minimises s with every inequality row, box row
    and row of an active piece at most s, and the equality rows held, as
    the interior-point search does, so that both paths report the same
    least excess. Only where the equality rows conflict among themselves
    is each held within plus or minus s instead, and the reason says so.
    Where the least s is above the equality residual the constraints
    conflict, and the rows with nonzero multipliers there are the
    conflicting set (a Farkas certificate). Otherwise the solver stopped
    on a feasible program. STOPPED names an interior-point stop that
    handed the round over, and then a point strictly inside every row
    comes back as a round without a failure, for SLSQP to start from. A
    least excess within the check tolerance of zero leaves the round
    undecided, because SLSQP runs to its iteration limit on such a
    program.
    """
    columns = len(compiled.names)
    rows    = compiled.rows
    equal   = compiled.equality_rows

    # Equality rows held, all linear
    held_rows    = [equal.starts[row] for row in range(equal.count)]
    held_terms   = equal.matrix[held_rows]
    held_offsets = equal.offsets[held_rows]
    held_names   = compiled.equality_names
    linear = bool(held_terms.shape[0]) and float(np.abs(
        held_terms @ np.linalg.lstsq(held_terms, -held_offsets, rcond=None)[0] + held_offsets
    ).max()) > FEASIBLE_EQUALITIES

    # Rows of (y, s)
    slack   = lambda count: -np.ones((count, 1))
    blocks  = [np.hstack((rows.matrix, slack(rows.matrix.shape[0])))]
    offsets = [rows.offsets]
    sizes   = [rows.sizes]
    names   = list(compiled.row_names)
    if linear:
        blocks  += [np.hstack((equal.matrix, slack(equal.count))), np.hstack((-equal.matrix, slack(equal.count)))]
        offsets += [equal.offsets, -equal.offsets]
        sizes   += [np.ones(2 * equal.count, dtype=int)]
        names   += compiled.equality_names * 2
    phase = _Rows(np.vstack(blocks), np.concatenate(offsets), np.concatenate(sizes))

    # Held equalities at full row rank, since SLSQP stops on a repeated one
    basis = np.zeros((held_terms.shape[0], 0))
    reduced, reduced_offsets = np.zeros((0, columns)), np.zeros(0)
    if held_terms.shape[0] and not linear:
        left, singular, right = np.linalg.svd(held_terms, full_matrices=False)
        rank = int(np.sum(singular > RANK * max(1.0, singular[0])))
        basis = left[:, :rank]
        reduced, reduced_offsets = singular[:rank, None] * right[:rank], basis.T @ held_offsets
    lifted = np.hstack((reduced, np.zeros((reduced.shape[0], 1))))

    start = np.append(np.clip(compiled.start, compiled.lower, compiled.upper), 0.0)
    start[-1] = max(PHASE_FLOOR, float(phase.values(start).max(initial=0.0))) + 1.0
    lower = np.append(np.full(columns, -np.inf), PHASE_FLOOR)
    unit  = np.zeros(columns + 1)
    unit[-1] = 1.0
    constraints = [{"type": "ineq", "fun": lambda z: -phase.values(z), "jac": lambda z: -phase.jacobian(z)}]
    if lifted.shape[0]:
        constraints.append({"type": "eq", "fun": lambda z: lifted @ z + reduced_offsets,
                            "jac": lambda z: lifted})
    search = minimize(lambda z: z[-1], start, jac=lambda z: unit, method="SLSQP",
                      bounds=Bounds(lower, np.inf), constraints=constraints,
                      options={"maxiter": SOLVER_ITERATIONS, "ftol": SOLVER_FTOL})
    z = search.x
    weights, free, _ = _multipliers(unit, phase.jacobian(z), phase.values(z), lifted)
    free = basis @ free
    row_weights = weights[:rows.count]
    excess      = float(z[-1])
    if linear:
        named = [name for name, weight in zip(names, weights) if weight > MULTIPLIER_FLOOR]
        measure = ", with the equalities, which conflict among themselves, relaxed by the same excess"
    else:
        named = [name for name, weight in zip(names, weights) if weight > MULTIPLIER_FLOOR] \
            + [name for name, weight in zip(held_names, free) if abs(weight) > MULTIPLIER_FLOOR]
        measure = ""

    if search.success and (excess >= EQUALITY_RESIDUAL or (result is None and stopped is None)):
        conflicting = list(dict.fromkeys(name for name in named if name != OBJECTIVE))
        return _Round(z[:-1], row_weights, None, Infeasible(
            f"the constraints conflict, the least excess is {excess:.4g} in log space{measure}",
            conflicting, CONFLICT, excess))
    if search.success and stopped is not None and excess < -CHECK_TOLERANCE and not linear:
        return _Round(z[:-1], row_weights, None, None)

    # Rows that meet only on their boundary, as at a tie of two pieces
    if search.success and stopped is not None:
        violated, binding = _check(compiled.program, compiled.logs(z[:-1]))
        return _Round(z[:-1], row_weights, None, Infeasible(
            f"the interior-point solve stopped ({stopped}), and the rows meet only on their "
            f"boundary, the least excess is {excess:.3g} in log space", violated + binding, UNDECIDED))

    # Solver stopped
    if stopped is not None:
        reason = f"the interior-point solve stopped ({stopped})"
        y      = z[:-1]
    elif result is None:
        reason = f"the feasibility search stopped ({search.message})"
        y      = z[:-1]
    else:
        reason = f"SLSQP stopped after {result.nit} iterations ({result.message})"
        y      = result.x
    if not search.success and (stopped is not None or result is not None):
        reason += f", and the feasibility search stopped too ({search.message})"
    violated, binding = _check(compiled.program, compiled.logs(y))
    return _Round(y, row_weights, None, Infeasible(reason, violated + binding, UNDECIDED))


# ----------------------------------------------------------------------
# Corner iteration
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class CornerSolution:
    """The design of the last corner round, its corner set and its evaluation."""

    solution:   Solution
    corners:    tuple
    violations: dict
    rounds:     int


def solve_corners(build, evaluate, corners=(), typical=TYPICAL,
                  rounds=CORNER_ROUNDS, active_rounds=ACTIVE_ROUNDS):
    """Solve BUILD(corners) and add the worst violated corner until none is.

    BUILD takes a list of corner names and returns a Program. EVALUATE
    takes a Solution and returns, per specification corner, the worst
    violation there as a relative figure, positive when violated. A corner
    counts as violated above CORNER_SLACK. The set starts with TYPICAL and
    CORNERS, and the loop runs at most ROUNDS solves.
    """
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 1:
        raise ProgramError(f"rounds must be a whole number of at least 1, not {rounds!r}")
    if isinstance(corners, str) or not isinstance(corners, Sequence):
        raise ProgramError(f"corners must be a list of names, not {corners!r}")
    chosen = []
    for corner in [typical, *corners]:
        if _name(corner, "a corner name") not in chosen:
            chosen.append(corner)

    for number in range(1, rounds + 1):
        program = build(list(chosen))
        if not isinstance(program, Program):
            raise ProgramError(f"the program builder returned {program!r}, not a Program")
        solution   = solve(program, active_rounds)
        violations = _violations(evaluate(solution), chosen)
        corner, worst = worst_corner(violations)
        if worst <= CORNER_SLACK:
            return CornerSolution(solution, tuple(chosen), violations, number)
        if corner in chosen:
            raise Infeasible(f"corner {corner} is in the program, yet its evaluation "
                             f"is violated by {worst:.4g}", [corner], MISSED)
        chosen.append(corner)

    raise Infeasible(f"corner iteration ran out after {rounds} rounds",
                     [name for name, figure in violations.items() if figure > CORNER_SLACK])


def worst_corner(violations):
    """Name and figure of the largest violation, the first listed on a tie."""
    if not violations:
        raise ProgramError("there are no corner violations to compare")
    name = max(violations, key=violations.get)
    return name, violations[name]


def _violations(figures, chosen):
    if not isinstance(figures, Mapping) or not figures:
        raise ProgramError(f"the corner evaluation must map corner names to figures, not {figures!r}")
    table = {_name(name, "a corner name"): _number(figure, f"the violation at corner {name}")
             for name, figure in figures.items()}
    missing = [name for name in chosen if name not in table]
    if missing:
        raise ProgramError(f"the corner evaluation has no figure for {', '.join(missing)}")
    return table
