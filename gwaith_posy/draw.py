# ----------------------------------------------------------------------
# draw.py   Random geometric programs around known points
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from . import gp
from .gp import Monomial, Posynomial, Program

EXPONENTS   = (-2.0, -1.0, -0.5, 0.5, 1.0, 2.0)
FRACTIONS   = 0.3           # share of exponents drawn as a random fraction
KNOWN_LOGS  = (-15.0, 5.0)  # range of the known point, natural logs
BOX_DECADES = (0.5, 2.0)    # box edges from the known point, decades each side
SLACK       = (0.01, 1.0)   # log slack of a row at the known point
ROWS        = (1.0, 2.0)    # rows per variable
CONFLICT    = (0.01, 1.0)   # log gap that a conflict opens
EQUALITIES  = 0.5           # share of programs with monomial equalities

DECADE = math.log(10.0)


class DrawError(ValueError):
    """A draw request that is garbled."""


@dataclass(frozen=True)
class Drawn:
    """One drawn program with the point it was built around.

    POINT maps each variable to its value at the known point. EXCESS is
    the least excess in log space that the conflict of an infeasible
    program opens, and None for a feasible one.
    """

    name:      str
    program:   Program
    variables: int
    feasible:  bool
    point:     dict
    excess:    float | None = None


def draw(seed, count, sizes, method=gp.SLSQP, share=0.25):
    """COUNT programs for METHOD, the variable counts taken from SIZES in turn.

    A SHARE of them, rounded, is infeasible by construction. Program k
    depends only on SEED, k, its variable count and whether it is
    infeasible, so the same request always gives the same programs.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise DrawError(f"the seed must be a whole number of at least 0, not {seed!r}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise DrawError(f"the program count must be a whole number of at least 1, not {count!r}")
    if isinstance(sizes, (str, bytes)) or not hasattr(sizes, "__iter__"):
        raise DrawError(f"the sizes must be a list of variable counts, not {sizes!r}")
    sizes = list(sizes)
    if not sizes:
        raise DrawError("the sizes must name at least one variable count")
    for size in sizes:
        if isinstance(size, bool) or not isinstance(size, (int, np.integer)) or size < 1:
            raise DrawError(f"a variable count must be a whole number of at least 1, not {size!r}")
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0.0 <= share <= 1.0:
        raise DrawError(f"the infeasible share must lie from 0 to 1, not {share!r}")
    if method not in (gp.SLSQP, gp.INTERIOR):
        raise DrawError(f"the method must be {gp.SLSQP} or {gp.INTERIOR}, not {method!r}")

    order   = np.random.default_rng(seed).permutation(count)
    blocked = set(order[:round(share * count)].tolist())
    return [_program(np.random.default_rng([seed, index]), f"draw_{seed}_{index:03d}",
                     int(sizes[index % len(sizes)]), index not in blocked, method)
            for index in range(count)]


# ----------------------------------------------------------------------
# One program
# ----------------------------------------------------------------------

def _program(rng, name, size, feasible, method):
    names = [f"x{index}" for index in range(size)]
    known = dict(zip(names, rng.uniform(*KNOWN_LOGS, size).tolist()))
    program = Program(method)
    for variable in names:
        program.variable(variable)

    # Boxes around the known point
    for variable in names:
        low, high = rng.uniform(*BOX_DECADES, 2) * DECADE
        program.bound(f"{variable}_box", variable, low=math.exp(known[variable] - low),
                      high=math.exp(known[variable] + high))

    # Variables of a corner conflict stay out of every other row
    kind   = None if feasible else ("pair", "corner")[int(rng.integers(2))]
    corner = []
    if kind == "corner":
        corner = sorted(rng.choice(names, min(size, int(rng.integers(1, 4))), replace=False).tolist())
    free = [variable for variable in names if variable not in corner]

    # Rows that hold with slack
    if free:
        for number in range(max(1, round(rng.uniform(*ROWS) * size))):
            lhs, rhs = _row(rng, free, known)
            program.at_most(f"c{number}", lhs, rhs)

    # Monomial equalities
    if free and rng.random() < EQUALITIES:
        for number in range(int(rng.integers(1, 3))):
            chosen = rng.choice(free, min(len(free), int(rng.integers(2, 4))), replace=False)
            lhs    = _monomial(rng, chosen.tolist(), rng.normal(0.0, 2.0), known)
            program.equal(f"e{number}", lhs, math.exp(lhs.log_value(known)))

    # Objective
    terms = [_monomial(rng, rng.choice(names, min(size, int(rng.integers(1, 4))), replace=False).tolist(),
                       rng.normal(0.0, 2.0), known)
             for _ in range(int(rng.integers(1, 5)))]
    program.minimise(Posynomial(terms))

    # Conflict
    excess = None
    gap    = float(rng.uniform(*CONFLICT)) if kind else None
    if kind == "pair":
        # The two log excesses add up to the gap everywhere, and both are
        # half of it at the known point, where every other row holds. So
        # the least excess is half the gap.
        chosen = rng.choice(names, min(size, int(rng.integers(1, 3))), replace=False).tolist()
        middle = _monomial(rng, chosen, 0.0, known)
        value  = middle.log_value(known)
        program.at_most("conflict_high", middle, math.exp(value - gap / 2))
        program.bound("conflict_low", middle, low=math.exp(value + gap / 2))
        excess = gap / 2
    elif kind == "corner":
        # The product must exceed that of the upper box edges by GAP. The
        # box rows and this one share the gap evenly, and no other row
        # holds these variables, so the least excess is exact.
        boxes   = program.boxes()
        product = Monomial(1.0, {variable: 1.0 for variable in corner})
        program.bound("corner", product, low=math.exp(sum(boxes[variable][1] for variable in corner) + gap))
        excess = gap / (len(corner) + 1)

    point = {variable: math.exp(value) for variable, value in known.items()}
    return Drawn(name, program, size, feasible, point, excess)


def _row(rng, free, known):
    """A posynomial of 1 to 3 terms at most a monomial, held with slack at the known point."""
    chosen = rng.permutation(free).tolist()
    split  = min(len(chosen), int(rng.integers(1, 4)))
    left, right = chosen[:split], chosen[split:]

    # Right side on variables of its own, so the sides never cancel
    rhs_names = right[:int(rng.integers(0, 3))]
    rhs = _monomial(rng, rhs_names, rng.uniform(-5.0, 5.0), known)
    top = rhs.log_value(known) - rng.uniform(*SLACK)

    terms  = int(rng.integers(1, 4))
    shares = np.log(rng.dirichlet(np.ones(terms)))
    lhs = [_monomial(rng, rng.choice(left, min(len(left), int(rng.integers(1, 4))), replace=False).tolist(),
                     top + float(portion), known)
           for portion in shares]
    return Posynomial(lhs), rhs


def _monomial(rng, names, log_value, known):
    """A monomial in NAMES with random exponents, worth exp(LOG_VALUE) at the known point."""
    exponents = {variable: _exponent(rng) for variable in names}
    offset    = sum(power * known[variable] for variable, power in exponents.items())
    return Monomial.from_log(float(log_value) - offset, exponents)


def _exponent(rng):
    if rng.random() < FRACTIONS:
        return float(rng.choice((-1.0, 1.0)) * round(rng.uniform(0.1, 2.0), 3))
    return float(rng.choice(EXPONENTS))


# ----------------------------------------------------------------------
# Stored cases
# ----------------------------------------------------------------------

def case_program(case, method=gp.SLSQP):
    """The Program of one case in the form of the probe files in tests/fixtures."""
    term = lambda record: Monomial.from_log(record["log_coefficient"], record["exponents"])
    program = Program(method)
    for name in case["variables"]:
        program.variable(name)
    for name, (low, high) in case["box"].items():
        program.bound(f"{name}_box", name, low=low, high=high)
    program.minimise(Posynomial([term(record) for record in case["minimise"]]))
    for row in case["at_most"]:
        program.at_most(row["name"], Posynomial([term(record) for record in row["terms"]]),
                        term(row["rhs"]))
    for row in case["equal"]:
        program.equal(row["name"], term(row["lhs"]), row["value"])
    return program
