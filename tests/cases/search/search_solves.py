# ----------------------------------------------------------------------
# search_solves.py   Toy solves for the sub-space search tests
# ----------------------------------------------------------------------

from dataclasses import dataclass

from gwaith_posy import gp
from gwaith_posy.search import Infeasible, describe
from gwaith_posy.subspaces import INVERSION_BANDS


class ToyInfeasible(Exception):
    """Stands in for the infeasibility exception of another engine."""


@dataclass(frozen=True)
class Result:
    objective: float
    gate_area: float


# Supply current in A and gate area in um2, by input-pair sub-space
UNEQUAL = {
    "l1.weak":      (12.0e-6, 30.0),
    "l2.weak":      (10.0e-6, 40.0),
    "l3.weak":      (11.0e-6, 20.0),
}

# Just inside and just past the 0.1 % window above l1.moderate1
TIED = {
    "l1.moderate1": (10.0e-6,            20.0),
    "l2.moderate1": (10.0e-6 * 1.000999, 10.0),
    "l3.moderate1": (10.0e-6 * 1.001001,  5.0),
}

# Load factor on the supply current
LOADS = {
    "l2.moderate1": 1.0,
    "l2.moderate2": 1.5,
}

# Optimum of the full solve, two or more boxes from the typical one
BOWL = {
    "input_pair": "l3.weak",
    "loads":      "l2.strong1",
}

INVERSIONS = [band for band, _, _ in INVERSION_BANDS]


def unequal(combination):
    objective, area = UNEQUAL[combination["input_pair"]]
    return Result(objective * LOADS[combination["loads"]], area)


def tied(combination):
    objective, area = TIED[combination["input_pair"]]
    return Result(objective * LOADS[combination["loads"]], area)


def partly_infeasible(combination):
    """The two cheapest input pairs fail, for two different reasons."""
    if combination["input_pair"] == "l2.weak":
        raise Infeasible("phase margin below 60 degrees")
    if combination["input_pair"] == "l3.weak":
        raise ToyInfeasible("M3 node below the common-mode bound")
    return unequal(combination)


def never_feasible(combination):
    if combination["loads"] == "l2.moderate1":
        raise Infeasible("gain below 40 dB")
    raise ToyInfeasible("swing below 1 V")


def crashes(combination):
    raise ValueError(f"singular matrix at {combination['input_pair']}")


def not_a_number(combination):
    return Result(float("nan"), 10.0)


def as_mapping(combination):
    result = unequal(combination)
    return {"objective": result.objective, "gate_area": result.gate_area}


def refuses_strong(combination):
    """Fails loudly if a pruned sub-space reaches it."""
    if any(name.endswith("strong2") for name in combination.values()):
        raise RuntimeError(f"pruned sub-space solved: {combination}")
    return unequal(combination)


def grid(combination):
    """A 3 by 3 grid with ties on both objective and area, and failures."""
    first = int(combination["input_pair"][1])
    second = int(combination["loads"][1])
    if first == second:
        raise Infeasible(f"diagonal {first}")
    return Result(10.0e-6 * (1 + 0.0005 * ((first + second) % 2)), float(abs(first - second)))


# ----------------------------------------------------------------------
# Staged search
# ----------------------------------------------------------------------

def logged(solve, log, combination):
    """SOLVE, with one line per call appended to LOG."""
    with open(log, "a") as stream:
        stream.write(describe(combination) + "\n")
    return solve(combination)


def position(name):
    length, inversion = name.split(".")
    return int(length[1:]), INVERSIONS.index(inversion) + 1


def slope(combination):
    """Cheapest in the shortest, weakest boxes."""
    steps = sum(sum(position(name)) for name in combination.values())
    return Result(10.0e-6 * steps, 10.0)


def bowl(combination):
    """Cheapest at BOWL, one step dearer per band away from it."""
    steps = 0
    for group, name in combination.items():
        here, there = position(name), position(BOWL[group])
        steps += abs(here[0] - there[0]) + abs(here[1] - there[1])
    return Result(10.0e-6 * (1 + steps), 10.0)


def corner_infeasible(combination):
    """The best input pair at typical fails at a corner."""
    if combination["input_pair"] == "l2.weak":
        raise Infeasible("phase margin below 60 degrees at ss")
    return unequal(combination)


def corner_worse(combination):
    """The best input pair at typical draws twice its current at a corner."""
    result = unequal(combination)
    if combination["input_pair"] == "l2.weak":
        return Result(2 * result.objective, result.gate_area)
    return result


# ----------------------------------------------------------------------
# Kinds of failure
# ----------------------------------------------------------------------

# Least excess in log space of the two conflicting input pairs
EXCESS = {
    "l1.weak": 0.25,
    "l2.weak": 0.05,
}

# Row and condition missed by l3.weak, by load
MISSED = {
    "l2.moderate1": "gbw@tt",
    "l2.moderate2": "offset_3sigma@tt@1.62",
}


def kinded(combination):
    """A failure of every kind as gp raises them, one without a kind, and a feasible l1.moderate1."""
    pair = combination["input_pair"]
    if pair in EXCESS:
        excess = EXCESS[pair]
        rows = ["gbw@tt", "ic_M1@tt", "fingers_nf1"] if pair == "l1.weak" else ["gbw@tt@1.62",
                                                                                "gm_M3@tt"]
        raise gp.Infeasible(f"the constraints conflict, the least excess is {excess:.4g} in log space",
                            rows, gp.CONFLICT, excess)
    if pair == "l3.weak":
        raise gp.Infeasible("condition NAME is in the program, yet the design misses ROW there by 0.02",
                            [MISSED[combination["loads"]]], gp.MISSED)
    if pair == "l4.weak":
        raise gp.Infeasible("SLSQP stopped after 100 iterations", ["dc_gain@tt", "current@tt"])
    if pair == "l5.weak":
        raise ToyInfeasible("the M3 node has no operating point")
    return Result(10.0e-6 * LOADS[combination["loads"]], 20.0)
