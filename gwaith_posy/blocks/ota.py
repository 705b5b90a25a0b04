# ----------------------------------------------------------------------
# ota.py   Geometric program of the symmetrical CDS amplifier
# ----------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import calibration, fit, gp, kit, netlist, subspaces
from .. import mismatch as pelgrom
from ..gp import MaxMonomial, Monomial, Program, variable

ROOT = Path(__file__).resolve().parents[2]

TYPICAL = "tt"
NFET    = "nfet_01v8"
PFET    = "pfet_01v8"

# Binding rows of the limits file that the program holds
ROWS = ("dc_gain", "gbw", "phase_margin", "supply_current", "offset_3sigma", "output_swing")

# Rows held at each condition, which can be tightened there
TIGHTENED_ROWS = ("dc_gain", "gbw", "phase_margin", "offset_3sigma", "output_swing")

# device: (type, width, length, fingers), as size variable names.
# M2 and M4 are the mirror images of M1 and M3 and share their sizes.
DEVICES = {
    "M1":  (NFET, "w1",  "l1", "nf1"),
    "M3":  (PFET, "w3",  "l3", "nf3"),
    "M5":  (PFET, "w5",  "l3", "nf5"),
    "M6":  (PFET, "w5",  "l3", "nf5"),
    "M7":  (NFET, "w7",  "l7", "nf7"),
    "M8":  (NFET, "w7",  "l7", "nf7"),
    "M9":  (NFET, "w9",  "l9", "nf9"),
    "M10": (NFET, "w10", "l9", "nf10"),
}

# M2 and M4 carry their own bias, because one current runs through M6
# and M7, so the two halves differ by the systematic imbalance
SIZED = {**DEVICES, "M2": DEVICES["M1"], "M4": DEVICES["M3"]}

# Diffusion capacitances, modelled for inner and outer fingers
DIFFUSION = ("cdb", "csb")
TWINS = {"M2": "M1", "M4": "M3"}

# Instances of each sized device in the schematic
INSTANCES = {"M1": ("M1", "M2"), "M3": ("M3", "M4"), "M5": ("M5", "M6"),
             "M7": ("M7", "M8"), "M9": ("M9",), "M10": ("M10",)}

# Matched pairs of the offset, each by its first device
PAIRS = ("M1", "M3", "M5", "M7")

# Ports and nets of the schematic, device: (type, drain, gate, source, bulk)
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
NETS = {
    "M1":  (NFET, "n1",    "INN",   "tail", "VSS"),
    "M2":  (NFET, "n2",    "INP",   "tail", "VSS"),
    "M3":  (PFET, "n1",    "n1",    "VDD",  "VDD"),
    "M4":  (PFET, "n2",    "n2",    "VDD",  "VDD"),
    "M5":  (PFET, "n3",    "n1",    "VDD",  "VDD"),
    "M6":  (PFET, "OUT",   "n2",    "VDD",  "VDD"),
    "M7":  (NFET, "OUT",   "n3",    "VSS",  "VSS"),
    "M8":  (NFET, "n3",    "n3",    "VSS",  "VSS"),
    "M9":  (NFET, "tail",  "IBIAS", "VSS",  "VSS"),
    "M10": (NFET, "IBIAS", "IBIAS", "VSS",  "VSS"),
}

# Node values of one condition. The bench holds OUT at the input common
# mode in unity feedback, and OUT is M1's gate (INN), so M2's gate (INP)
# is a result and vgs2 - vgs1 is the systematic offset. The sources of
# M1 and M2 sit at the tail, so their body term vsb1 is Vtail plus the
# fit's surface potential. M6 and M7 carry the one current i6.
STATE = ("vgs10", "vtail", "i9", "i1", "i2", "vgs1", "vgs2", "vds1", "vds2", "vsb1",
         "vsg3", "vsg4", "i5", "vsd5", "vgs8", "i6")
EDGES = ("v7lo", "i7lo", "v6hi", "i6hi")

# Gate voltages held to the swept span of their device's fits
GATES = {"vgs10": "nfet_gate_v", "vgs1": "nfet_gate_v", "vgs2": "nfet_gate_v",
         "vgs8": "nfet_gate_v", "vsg3": "pfet_gate_v", "vsg4": "pfet_gate_v"}

# Devices held in saturation with margin
SATURATED = ("M1", "M2", "M5", "M6", "M7", "M9")

SCAN         = 40        # steps of the first scan of a root with an unsafe far end
INNER_SCAN   = 8         # steps of a root searched inside the current split
SPLIT_SPAN   = 1e-3      # least i1 of the split search, over the tail's current
SLACK        = 1e-3      # relative violation of an evaluated row that leaves it met
ROUNDINGS    = 6         # finger-count sets tried after the free solve, nearest first
RATIO_SETS   = 2         # of them, sets that keep a mirror's free ratio
TIGHTEN_ROUNDS = 4       # rows tightened at a condition of the program at most
TIGHTEN_LIMIT  = 0.05    # largest relative margin added to one row at one condition
PIN_SLACK    = 1e-5      # relative error of a bound or equality that pinned sizes meet
ROOT_SPAN    = 1e-6      # V, narrowest bracket of a root search
ANGLE        = 180.0 / math.pi

# Span of an epigraph variable about its start, each way. Nothing pushes
# an epigraph that does not bind towards its bound, so an interior-point
# run leaves it near the middle of its box, and a box of 1e-30 to 1e30
# kept cvxopt from converging on corner programs.
EPIGRAPH_SPAN = 1e6


class BlockError(RuntimeError):
    """The block's facts, limits or models cannot be used."""


class Unreached(BlockError):
    """A root search found no crossing; SIDE is the sign of its function throughout."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


# ----------------------------------------------------------------------
# Facts and limits
# ----------------------------------------------------------------------

def _toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"the {what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"the {what} {path} is garbled: {error}") from None


def _positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise BlockError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def _span(table, key, where):
    value = table.get(key)
    if not isinstance(value, list) or len(value) != 2:
        raise BlockError(f"{where}: {key} must be a pair [low, high], not {value!r}")
    low, high = (_positive({"edge": edge}, "edge", f"{where} {key}") for edge in value)
    if low >= high:
        raise BlockError(f"{where}: {key} has its low edge {low:g} above its high edge {high:g}")
    return low, high


def _count(table, key, where, least=1):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise BlockError(f"{where}: {key} must be a whole number of at least {least}, not {value!r}")
    return value


@dataclass(frozen=True)
class Facts:
    path:        Path
    limits:      Path
    kit:         str
    input_cm:    float
    load:        float
    groups:      dict
    margin:      float
    guard:       float
    start:       tuple
    corner_rounds: int
    offset_rounds: int
    offset_settle: float
    closing_rounds: int
    closing_settle: float
    bounds:      dict
    grid:        float
    ibias_grid:  float
    carried:     int
    search:      dict
    ratios:      dict = field(default_factory=dict)   # (row, condition): ngspice over model


def read_facts(path):
    path  = Path(path)
    table = _toml(path, "block file")
    where = str(path)
    try:
        conditions, program, bounds = table["conditions"], table["program"], table["bounds"]
        groups, grid, search = table["groups"], table["grid"], table["search"]
    except KeyError as error:
        raise BlockError(f"{where} has no [{error.args[0]}] table") from None

    # Groups cover every sized device once
    members = [device for names in groups.values() for device in names]
    if sorted(members) != sorted(DEVICES) or len(set(members)) != len(members):
        raise BlockError(f"{where}: the groups must hold {', '.join(DEVICES)} once each, "
                         f"not {members}")
    guard = _positive(program, "rounding_guard", where)
    if guard >= 0.5:
        raise BlockError(f"{where}: rounding_guard is a relative margin below 0.5, not {guard:g}")
    start = program.get("start_corners", [])
    if not isinstance(start, list) or not all(isinstance(name, str) for name in start):
        raise BlockError(f"{where}: start_corners must be a list of corner names")

    return Facts(path          = path,
                 limits        = ROOT / table.get("limits", "signoff/ota.limits.toml"),
                 kit           = str(table.get("kit", "")),
                 input_cm      = _positive(conditions, "input_cm_v", where),
                 load          = _positive(conditions, "load_f", where),
                 groups        = {name: tuple(names) for name, names in groups.items()},
                 margin        = _positive(program, "saturation_margin_v", where),
                 guard         = guard,
                 start         = tuple(start),
                 corner_rounds = _count(program, "corner_rounds", where),
                 offset_rounds = _count(program, "offset_rounds", where),
                 offset_settle = _positive(program, "offset_settle", where),
                 closing_rounds = _count(program, "closing_rounds", where),
                 closing_settle = _positive(program, "closing_settle", where),
                 bounds        = {key: _span(bounds, key, where)
                                  for key in ("w_um", "fingers", "ratio", "ibias_a",
                                              "current_a", "voltage_v", "nfet_gate_v",
                                              "pfet_gate_v")},
                 grid          = _positive(grid, "size_um", where),
                 ibias_grid    = _positive(grid, "ibias_a", where),
                 carried       = _count(search, "carried", where),
                 search        = _searched(search, groups, where))


def _searched(search, groups, where):
    boxes = search.get("boxes")
    if not isinstance(boxes, dict) or set(boxes) != set(groups):
        raise BlockError(f"{where}: [search.boxes] must list the searched boxes of every group")
    known = set(boxes_by_name())
    for group, names in boxes.items():
        if not isinstance(names, list) or not names or any(name not in known for name in names):
            raise BlockError(f"{where}: the searched boxes of {group} are garbled: {names!r}")
    return {group: list(names) for group, names in boxes.items()}


@dataclass(frozen=True)
class Row:
    name:    str
    sense:   str          # "min" or "max"
    limit:   float        # in the unit of the program, V/V, Hz, deg, A, V
    unit:    str
    corners: tuple        # None for every corner
    vdd:     float        # supply of the row's own condition, or None
    samples: int


@dataclass(frozen=True)
class Condition:
    name:   str
    corner: str           # model corner, tt or process_cold or process_hot
    vdd:    float
    temp:   float
    rows:   tuple


# Sign-off bench sources that follow the design, element: design variable
BENCH_SOURCES = {"Ibias": "ibias"}

# Predicted figure of each row
FIGURE_KEYS = {"dc_gain": "gain", "gbw": "gbw", "phase_margin": "phase_margin",
               "supply_current": "current", "output_swing": "swing", "offset_3sigma": "offset"}

# Units of the limits file and the factor to program units
UNITS = {"dB": None, "MHz": 1e6, "deg": 1.0, "uA": 1e-6, "mV": 1e-3, "V": 1.0}


def model_corner(process, temp, where):
    if process not in kit.PROCESS_CORNERS:
        raise BlockError(f"{where}: unknown process {process!r}")
    if temp == 27:
        if process != TYPICAL:
            raise BlockError(f"{where}: no models of {process} at 27 C")
        return TYPICAL
    if temp == -20:
        return f"{process}_cold"
    if temp == 85:
        return f"{process}_hot"
    raise BlockError(f"{where}: no models at {temp} C")


def read_limits(path):
    """Binding rows and the conditions that hold them, from a limits file."""
    path  = Path(path)
    table = _toml(path, "limits file")
    where = str(path)
    if table.get("kit") != "sky130":
        raise BlockError(f"{where}: the limits are for kit {table.get('kit')!r}, "
                         "and gwaith-posy sizes for sky130 alone")

    corners = {}
    for entry in table.get("corner", []):
        try:
            name, process = entry["name"], entry["process"]
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError):
            raise BlockError(f"{where}: corner entry {entry!r} is garbled") from None
        corners[name] = (model_corner(process, temp, where), vdd, temp)
    if TYPICAL not in corners:
        raise BlockError(f"{where} has no typical corner {TYPICAL}")

    rows = {}
    for entry in table.get("spec", []):
        name = entry.get("name")
        if name not in ROWS:
            continue
        sense = "min" if "min" in entry else "max" if "max" in entry else None
        unit  = entry.get("unit")
        if sense is None or unit not in UNITS:
            raise BlockError(f"{where}: row {name} needs a min or max and a known unit")
        value = entry[sense]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BlockError(f"{where}: row {name} has a limit {value!r}")
        limit = 10 ** (value / 20) if unit == "dB" else value * UNITS[unit]
        listed = entry.get("corners")
        if listed is not None and (not isinstance(listed, list)
                                   or any(corner not in corners for corner in listed)):
            raise BlockError(f"{where}: row {name} lists unknown corners {listed!r}")
        at = entry.get("at", {})
        rows[name] = Row(name, sense, float(limit), unit, None if listed is None else tuple(listed),
                         float(at["vdd"]) if "vdd" in at else None, int(entry.get("samples", 0)))
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise BlockError(f"{where} has no row {', '.join(missing)}")
    if rows["offset_3sigma"].samples < 2:
        raise BlockError(f"{where}: row offset_3sigma needs a sample count")

    # Conditions, one per corner and supply of some row
    conditions = {}
    for row in rows.values():
        for corner in row.corners or tuple(corners):
            model, vdd, temp = corners[corner]
            if row.vdd is not None and row.vdd != vdd:
                name, vdd = f"{corner}@{row.vdd:g}", row.vdd
            else:
                name = corner
            held = conditions.get(name, Condition(name, model, vdd, temp, ()))
            conditions[name] = Condition(name, model, vdd, temp, held.rows + (row.name,))
    return rows, conditions


def three_sigma_target(limit, samples):
    """Three-sigma target that a sigma from SAMPLES draws meets at two standard errors."""
    return limit / (1 + 2 / math.sqrt(2 * (samples - 1)))


def offset_target(row):
    return three_sigma_target(row.limit, row.samples)


# ----------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------

class Models:
    """Fitted models of both devices at the corners in use, as arrays."""

    def __init__(self, folder, corners):
        self.folder = Path(folder)
        self.documents = {}
        for device in (NFET, PFET):
            for corner in corners:
                path = fit.model_path(device, corner, self.folder)
                try:
                    document = fit.load_model(path)
                except fit.ModelError as error:
                    raise BlockError(f"model file: {error}") from None
                if document.get("device") != device or document.get("corner") != corner:
                    raise BlockError(f"{path} holds {document.get('device')} at "
                                     f"{document.get('corner')}, not {device} at {corner}")
                self.documents[device, corner] = document
        try:
            self.currents, _, self.fingers = subspaces.read_map(self.folder / "subspaces.toml")
        except subspaces.SubspaceError as error:
            raise BlockError(str(error)) from None
        self.arrays = {}

    def entry(self, device, corner, box, quantity):
        key = (device, corner, box, quantity)
        if key not in self.arrays:
            try:
                model = self.documents[device, corner]["subspaces"][box]["quantities"][quantity]
                exponents = np.array(model["exponents"], dtype=float)
                offsets   = np.array(model["log_coefficients"], dtype=float)
                names     = list(model["variables"])
            except KeyError:
                raise BlockError(f"no model of {quantity} of {device} at {corner} in {box}") from None
            except (TypeError, ValueError) as error:
                raise BlockError(f"the model of {quantity} of {device} at {corner} in {box} "
                                 f"is garbled: {error}") from None
            if exponents.ndim != 2 or exponents.shape != (offsets.size, len(names)) \
                    or not np.all(np.isfinite(exponents)) or not np.all(np.isfinite(offsets)):
                raise BlockError(f"the model of {quantity} of {device} at {corner} in {box} "
                                 "is garbled")
            power = self.documents[device, corner]["finger_power"].get(quantity)
            if not isinstance(power, (int, float)) or isinstance(power, bool):
                raise BlockError(f"the model file of {device} at {corner} gives {quantity} "
                                 f"no finger power")
            self.arrays[key] = (names, exponents, offsets, power)
        return self.arrays[key]

    def has(self, device, corner, box, quantity):
        return quantity in self.documents[device, corner]["subspaces"].get(box, {}).get("quantities", {})

    # The models of one finger take the finger width and the current per
    # finger, and the device's value is theirs times nf to the finger power.

    def value(self, device, corner, box, quantity, inputs):
        names, exponents, offsets, power = self.entry(device, corner, box, quantity)
        inputs = fit.per_finger(inputs)
        logs = np.log([inputs[name] for name in names])
        return math.exp((exponents @ logs + offsets).max()) * inputs["nf"] ** power

    def expression(self, device, corner, box, quantity, inputs):
        """The model as a max-monomial of program monomials and constants."""
        names, exponents, offsets, power = self.entry(device, corner, box, quantity)
        inputs = fit.per_finger(inputs)
        pieces = []
        for row, offset in zip(exponents, offsets):
            piece = Monomial.from_log(float(offset))
            for name, exponent in zip(names, row):
                value = inputs[name]
                if isinstance(value, Monomial):
                    piece = piece * value ** float(exponent)
                else:
                    piece = Monomial.from_log(piece.log_coefficient + float(exponent) * math.log(value),
                                              piece.exponents)
            pieces.append(piece)
        return MaxMonomial(pieces) * inputs["nf"] ** power if power else MaxMonomial(pieces)

    def body(self, device):
        return self.documents[device, TYPICAL].get("body_potential_v", fit.BODY_POTENTIAL)

    def body_span(self, device):
        """Vsb + 2phiF of the swept planes, the span a program may use."""
        span = self.documents[device, TYPICAL].get("vsb_span_v")
        if not isinstance(span, list) or len(span) != 2:
            raise BlockError(f"the typical model of {device} gives no swept Vsb span")
        return tuple(self.body(device) + float(value) for value in span)

    def mismatch(self, device, finger_width):
        """A_VT in V um and A_beta in um of single fingers of FINGER_WIDTH."""
        table = self.documents[device, TYPICAL].get("mismatch")
        if not isinstance(table, dict):
            raise BlockError(f"the typical model of {device} has no Pelgrom coefficients")
        try:
            return pelgrom.coefficients(table, finger_width)
        except pelgrom.MismatchError as error:
            raise BlockError(f"the typical model of {device}: {error}") from None


# ----------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------

def terminals(state, vdd, vout, body):
    """Vgs, Vds, Id and Vsb + 2phiF of every device from one condition's node values.

    STATE maps the names of STATE to monomials in a program or to numbers
    in an evaluation. Each series branch carries one current: M1 and M3
    carry i1, M2 and M4 i2, M5 and M8 i5, and M6 and M7 i6.
    """
    grounded = body
    return {
        "M10": {"vgs": state["vgs10"], "vds": state["vgs10"], "id": state["ibias"], "vsb_phi": grounded},
        "M9":  {"vgs": state["vgs10"], "vds": state["vtail"], "id": state["i9"],    "vsb_phi": grounded},
        "M1":  {"vgs": state["vgs1"],  "vds": state["vds1"],  "id": state["i1"],    "vsb_phi": state["vsb1"]},
        "M2":  {"vgs": state["vgs2"],  "vds": state["vds2"],  "id": state["i2"],    "vsb_phi": state["vsb1"]},
        "M3":  {"vgs": state["vsg3"],  "vds": state["vsg3"],  "id": state["i1"]},
        "M4":  {"vgs": state["vsg4"],  "vds": state["vsg4"],  "id": state["i2"]},
        "M5":  {"vgs": state["vsg3"],  "vds": state["vsd5"],  "id": state["i5"]},
        "M6":  {"vgs": state["vsg4"],  "vds": vdd - vout,     "id": state["i6"]},
        "M8":  {"vgs": state["vgs8"],  "vds": state["vgs8"],  "id": state["i5"],    "vsb_phi": grounded},
        "M7":  {"vgs": state["vgs8"],  "vds": vout,           "id": state["i6"],    "vsb_phi": grounded},
    }


def inputs_of(device, sizes, point):
    """Model inputs of DEVICE from the size values and its terminal values."""
    _, width, length, fingers = SIZED[device]
    values = {"w": sizes[width], "l": sizes[length], "nf": sizes[fingers]}
    values.update(point)
    return values


def condensed(terms):
    """The monomial that touches a sum of terms at the point given with them.

    TERMS pairs each monomial or constant with its value at the point. The
    result meets the sum and its log-log slope there, as in the
    condensation of a signomial equality.
    """
    total = sum(value for _, value in terms)
    result = Monomial(total)
    for term, value in terms:
        if isinstance(term, Monomial):
            result = result * (term / value) ** (value / total)
    return result


def condition_current(design, point):
    return design["ibias"] + point["i9"] + point["i5"] + point["i6"]


def box_of(facts, combination, device):
    for group, members in facts.groups.items():
        if device in members:
            return combination[group]
    raise BlockError(f"device {device} is in no group")


def boxes_by_name():
    return {box.name: box for box in subspaces.all_subspaces()}


# ----------------------------------------------------------------------
# Program
# ----------------------------------------------------------------------

class Block:
    """One sub-space combination of the OTA, its program and its evaluation."""

    def __init__(self, facts, rows, conditions, models, combination):
        self.facts       = facts
        self.rows        = rows
        self.conditions  = conditions
        self.models      = models
        self.combination = dict(combination)
        unknown = sorted(set(facts.groups) ^ set(combination))
        if unknown:
            raise BlockError(f"the combination must name a box for every group, not {unknown}")
        known = boxes_by_name()
        for group, box in combination.items():
            if box not in known:
                raise BlockError(f"group {group} names an unknown sub-space {box}")
        self.boxes  = {device: known[box_of(facts, combination, TWINS.get(device, device))]
                       for device in SIZED}
        self.vout   = facts.input_cm

    def model(self, device, corner, quantity, sizes, point, program=True):
        kind = SIZED[device][0]
        values = inputs_of(device, sizes, point)
        box = self.boxes[device].name
        find = self.models.expression if program else self.models.value
        if quantity not in DIFFUSION:
            return find(kind, corner, box, quantity, values)

        fingers = values["nf"]
        single = dict(values, w=values["w"] / fingers, nf=1)
        if "id" in values:
            single["id"] = values["id"] / fingers
        outer = find(kind, corner, box, f"{quantity}_outer", single)

        # A whole count takes the row of its own, whose ends are whole
        # columns: one drain end for an odd count and none for an even
        # one, two source ends for an even count and one for an odd one.
        count = fingers if not isinstance(fingers, Monomial) else \
            (fingers.coefficient if not fingers.exponents else None)
        if count is not None and abs(count - round(count)) < PIN_SLACK:
            count = round(count)
            ends = count % 2 if quantity == "cdb" else 2 - count % 2
            ends = min(ends, count)
            if ends == 0:
                return find(kind, corner, box, quantity, single) * count
            if ends == count:
                return outer * ends
            return find(kind, corner, box, quantity, single) * (count - ends) + outer * ends

        # A free count takes every finger as inner and adds one outer
        # finger, because a posynomial cannot swap one for the other
        return find(kind, corner, box, quantity, values) + outer

    # ------------------------------------------------------------------
    # Program build
    # ------------------------------------------------------------------

    def program(self, names, points, design, vsys=0.0, pinned=None, guard=0.0, tightened=None):
        """The program over the conditions NAMES, with the systematic offset VSYS in V.

        POINTS holds the node values of each condition at the last design,
        where the supply sums are condensed, and DESIGN the sizes there,
        which with POINTS give every variable its start. PINNED maps size
        variables to fixed values, which enter the program as constants.
        GUARD is a relative margin held on every row, sub-space bound and
        saturation margin, room for the rounding that follows. TIGHTENED
        adds a relative margin to one row at one condition, keyed by
        (row, condition).
        """
        facts, bounds = self.facts, self.facts.bounds
        program = Program(gp.INTERIOR)
        pinned = pinned or {}
        unknown = sorted(name for name in pinned if name not in SIZES or name == "ibias")
        if unknown:
            raise BlockError(f"only sizes can be pinned, not {', '.join(unknown)}")

        # Sizes, each a variable or a pinned constant
        sizes = {name: float(pinned[name]) if name in pinned else program.variable(name, design[name])
                 for name in SIZES}

        def number(expression):
            if isinstance(expression, Monomial):
                return None if expression.exponents else expression.coefficient
            return float(expression)

        # A bound or equality of pinned sizes alone is checked here
        def bound(label, name, expression, low, high):
            value = number(expression)
            if value is None:
                program.bound(label, name or expression, low=low, high=high)
            elif not low * (1 - PIN_SLACK) <= value <= high * (1 + PIN_SLACK):
                raise BlockError(f"the pinned sizes give {label} = {value:g}, outside {low:g} to {high:g}")

        def equal(label, lhs, rhs):
            values = number(lhs), number(rhs)
            if None in values:
                program.equal(label, lhs, rhs)
            elif abs(values[0] / values[1] - 1) > PIN_SLACK:
                raise BlockError(f"the pinned sizes break {label}: {values[0]:g} against {values[1]:g}")

        bounded = set()
        least, most = self.models.fingers
        for device, (kind, width, length, fingers) in DEVICES.items():
            box = self.boxes[device]
            if width not in bounded:
                bounded.add(width)
                bound(f"width_{width}", width, sizes[width], *bounds["w_um"])
                bound(f"fingers_{fingers}", fingers, sizes[fingers], *bounds["fingers"])
                bound(f"finger_width_{width}", None, sizes[width] / sizes[fingers], least, most)
            if length not in bounded:
                bounded.add(length)
                bound(f"length_{length}", length, sizes[length], box.l_low, box.l_high)

        # Mirrors share finger width, so each ratio is one of finger counts
        bound("ratio", "s", sizes["s"], *bounds["ratio"])
        equal("mirror_ratio", sizes["w5"], sizes["s"] * sizes["w3"])
        equal("mirror_finger_M5", sizes["w5"] * sizes["nf3"], sizes["w3"] * sizes["nf5"])
        equal("mirror_finger_M9", sizes["w9"] * sizes["nf10"], sizes["w10"] * sizes["nf9"])
        program.bound("ibias", "ibias", *bounds["ibias_a"])

        # Supply current at the worst condition
        worst = program.variable("itot", max(condition_current(design, points[name]) for name in names))
        program.bound("itot", "itot", *bounds["current_a"])
        for name in names:
            condition = self.conditions[name]
            known = dict(design)
            state = self._state(program, condition, points[name], known)
            self._condition(program, condition, sizes, state, points[name], known, vsys, guard,
                            tightened or {})
            program.at_most(f"current@{name}",
                            sizes["ibias"] + state["i9"] + state["i5"] + state["i6"], worst)
        program.minimise(worst)
        row = self.rows["supply_current"]
        program.bound(row.name, "itot", high=self.goal(row.name, guard))
        return program

    def _state(self, program, condition, point, known):
        low, high = self.facts.bounds["voltage_v"]
        ilow, ihigh = self.facts.bounds["current_a"]
        state = {"ibias": variable("ibias")}
        for name in STATE:
            key = f"{name}@{condition.name}"
            state[name] = program.variable(key, point[name])
            known[key] = point[name]
            if name.startswith("i"):
                program.bound(key, key, low=ilow, high=ihigh)
            elif name == "vsb1":
                least, most = self.models.body_span(NFET)
                program.bound(key, key, low=max(low, least), high=min(high, most))
            else:
                span = self.facts.bounds[GATES.get(name, "voltage_v")]
                program.bound(key, key, low=max(low, span[0]), high=min(high, span[1], condition.vdd))
        return state

    def _condition(self, program, condition, sizes, state, point, known, vsys, guard, tightened):
        facts, corner, at = self.facts, condition.corner, f"@{condition.name}"

        # A calibrated row keeps at least the block's guard over its scaled limit
        def goal(row):
            key = (row, condition.name)
            calibrated = max(facts.guard - guard, 0.0) if key in facts.ratios else 0.0
            value = self.goal(row, guard + tightened.get(key, 0.0) + calibrated)
            return value if row == "offset_3sigma" else value / self.ratio(row, condition.name)
        vdd, vout, margin = condition.vdd, self.vout, facts.margin
        body = self.models.body(NFET)
        points = terminals(state, vdd, vout, body)

        def quantity(device, name, point=None):
            return self.model(device, corner, name, sizes, point or points[device])

        def bounded(label, expression, program_name):
            """A variable at least EXPRESSION, starting at its value there."""
            key = f"{program_name}{at}"
            known[key] = gp._posynomial(expression).evaluate(known)
            handle = program.variable(key, known[key])
            program.bound(key, key, low=known[key] / EPIGRAPH_SPAN, high=known[key] * EPIGRAPH_SPAN)
            program.at_most(f"{label}{at}", expression, handle)
            return handle

        # Consistency and sub-space of every device
        i0 = self.models.currents
        for device, terminal in points.items():
            kind, width, length, _ = SIZED[device]
            program.consistency(f"id_{device}{at}", quantity(device, "id"), terminal["id"])
            box = self.boxes[device]
            program.bound(f"ic_{device}{at}", terminal["id"] * sizes[length] / sizes[width] / i0[kind],
                          low=box.ic_low * (1 + guard), high=box.ic_high * (1 - guard))

        # Saturation with margin
        for device in SATURATED:
            program.at_most(f"saturation_{device}{at}", quantity(device, "vdsat") + margin,
                            (1 - guard) * points[device]["vds"])

        # Supply sums, common mode and the tail split, thesis equations
        # 5.2, 5.8 and 5.9, held as equalities condensed at the last point
        for label, names, total in self.sums(vdd):
            program.equal(f"{label}{at}", condensed([(state[name], point[name]) for name in names]),
                          total if isinstance(total, float) else state[total])
        program.equal(f"body_M1{at}", condensed([(state["vtail"], point["vtail"]), (body, body)]),
                      state["vsb1"])

        # Small-signal bounds. Gain and bandwidth follow the direct half
        # (M2, M4, M6); the mirrored half differs by the imbalance, which
        # the evaluation reports as path_ratio.
        gm2 = bounded("gm_M2", quantity("M2", "gm"), "gm2")
        r1  = bounded("inv_gm_M1", quantity("M1", "inv_gm"), "r1")
        r2  = bounded("inv_gm_M2", quantity("M2", "inv_gm"), "r2")
        gm3 = bounded("gm_M3", quantity("M3", "gm"), "gm3")
        gm4 = bounded("gm_M4", quantity("M4", "gm"), "gm4")
        r4  = bounded("inv_gm_M4", quantity("M4", "inv_gm"), "r4")
        gm6 = bounded("gm_M6", quantity("M6", "gm"), "gm6")
        r6  = bounded("inv_gm_M6", quantity("M6", "inv_gm"), "r6")
        r8  = bounded("inv_gm_M8", quantity("M8", "inv_gm"), "r8")
        gds6 = bounded("gds_M6", quantity("M6", "gds"), "gds6")
        gds7 = bounded("gds_M7", quantity("M7", "gds"), "gds7")
        rows = set(condition.rows)
        transfer = gm4 * r2 * r6

        # DC gain, design review R2
        if "dc_gain" in rows:
            program.at_most(f"dc_gain{at}", goal("dc_gain") * transfer * (gds6 + gds7), 1.0)

        # Unity-gain frequency and phase margin, design review R3 and R10
        if "gbw" in rows or "phase_margin" in rows:
            load = facts.load
            node_a = (quantity("M4", "cgg") + quantity("M6", "cgg") + quantity("M4", "cdb")
                      + quantity("M2", "cdb") + quantity("M2", "cgd"))
            node_c = (quantity("M8", "cgg") + quantity("M7", "cgg") + quantity("M7", "cgd")
                      + quantity("M8", "cdb") + quantity("M5", "cdb") + quantity("M5", "cgd"))
            product = bounded("product", gm2 * gm6 * r4 / (2 * math.pi * load), "u")
            x2 = bounded("pole_a", 2 * math.pi * node_a * product * r4, "x2")
            x3 = bounded("pole_c", 2 * math.pi * node_c * product * r8, "x3")
            output = (load + quantity("M6", "cdb") + quantity("M7", "cdb")
                      + quantity("M6", "cgd") + quantity("M7", "cgd"))
            factor = (1 + 0.5 * x2 ** 2) * (1 + 0.5 * x3 ** 2)
            if "gbw" in rows:
                program.at_most(f"gbw{at}", goal("gbw") * 2 * math.pi * transfer
                                * output * factor, 1.0)
            if "phase_margin" in rows:
                budget = (90.0 - goal("phase_margin")) / ANGLE
                program.at_most(f"phase_margin{at}", x2 + 0.5 * x3, budget)

        # Output swing at the dc_gain limit
        if "output_swing" in rows:
            edges = {}
            low, high = facts.bounds["voltage_v"]
            starts = {"v7lo": 0.5 * vout, "v6hi": 0.5 * (vdd - vout),
                      "i7lo": point["i6"], "i6hi": point["i6"]}
            for name in EDGES:
                key = f"{name}{at}"
                edges[name] = program.variable(key, starts[name])
                known[key] = starts[name]
                if name.startswith("i"):
                    program.bound(key, key, *facts.bounds["current_a"])
            program.bound(f"v7lo{at}", f"v7lo{at}", low=low, high=vout)
            program.bound(f"v6hi{at}", f"v6hi{at}", low=low, high=vdd - vout)
            low_point  = dict(points["M7"], vds=edges["v7lo"], id=edges["i7lo"])
            high_point = dict(points["M6"], vds=edges["v6hi"], id=edges["i6hi"])
            program.consistency(f"id_M7_low{at}", quantity("M7", "id", low_point), edges["i7lo"])
            program.consistency(f"id_M6_high{at}", quantity("M6", "id", high_point), edges["i6hi"])
            gain = self.rows["dc_gain"].limit
            program.at_most(f"output_swing_low{at}",
                            gain * transfer * (gds6 + quantity("M7", "gds", low_point)), 1.0)
            r6hi = bounded("inv_gm_M6_high", quantity("M6", "inv_gm", high_point), "r6hi")
            program.at_most(f"output_swing_high{at}",
                            gain * gm4 * r2 * r6hi * (quantity("M6", "gds", high_point) + gds7), 1.0)
            program.at_most(f"output_swing{at}", edges["v7lo"] + edges["v6hi"],
                            vdd - goal("output_swing"))

        # Offset over the four pairs plus the systematic term, design review R4
        if "offset_3sigma" in rows:
            target = goal("offset_3sigma") - abs(vsys)
            if target <= 0:
                raise gp.Infeasible(f"the systematic offset {vsys * 1e3:.3g} mV leaves "
                                    "no room for mismatch", [f"offset_3sigma{at}"], gp.MISSED)
            gm7 = bounded("gm_M7", quantity("M7", "gm"), "gm7")
            output = gm3 * r1 * r6
            terms = []
            for device, gain, current in (("M1", 1.0, state["i1"] * r1),
                                          ("M3", gm3 * r1, state["i1"] * r1),
                                          ("M5", gm3 * r1, state["i6"] * output),
                                          ("M7", gm7 * output, state["i6"] * output)):
                # Coefficients at the start's finger width, inside the span
                kind, width, length, fingers = DEVICES[device]
                least, most = subspaces.FINGER_SPAN
                finger = min(max(known[width] / known[fingers], least), most)
                a_vt, a_beta = self.models.mismatch(kind, finger)
                area = sizes[width] * sizes[length]
                terms += [a_vt ** 2 * gain ** 2 / area, a_beta ** 2 * current ** 2 / area]
            sigma = target / self.ratio("offset_3sigma", condition.name)
            program.at_most(f"offset_3sigma{at}", 9 * gp.Posynomial(terms), sigma ** 2)

    def sums(self, vdd):
        """Label, summed state names and total (a number or a state name) of each sum."""
        return (("common_mode",   ("vgs1", "vtail"),         self.facts.input_cm),
                ("supply_input",  ("vsg3", "vds1", "vtail"), vdd),
                ("supply_direct", ("vsg4", "vds2", "vtail"), vdd),
                ("supply_mirror", ("vsd5", "vgs8"),          vdd),
                ("tail_split",    ("i1", "i2"),              "i9"))

    def sum_residuals(self, points, names):
        """Relative residual of every sum and body term at POINTS."""
        residuals = {}
        body = self.models.body(NFET)
        for name in names:
            point, vdd = points[name], self.conditions[name].vdd
            for label, summed, total in self.sums(vdd):
                total = total if isinstance(total, float) else point[total]
                residuals[f"{label}@{name}"] = abs(sum(point[key] for key in summed) - total) / total
            residuals[f"body_M1@{name}"] = abs(point["vtail"] + body - point["vsb1"]) / point["vsb1"]
        return residuals

    # ------------------------------------------------------------------
    # Starting points
    # ------------------------------------------------------------------

    def guess(self):
        """A design in the middle of every box, with round starting currents."""
        least, most = self.models.fingers
        currents = {"M1": 2e-6, "M3": 2e-6, "M5": 4e-6, "M6": 4e-6, "M7": 4e-6, "M8": 4e-6,
                    "M9": 4e-6, "M10": 2e-6}
        design = {"ibias": 2e-6}
        for device, (kind, width, length, fingers) in DEVICES.items():
            box = self.boxes[device]
            size = math.sqrt(box.l_low * box.l_high)
            ic = math.sqrt(box.ic_low * box.ic_high)
            wide = currents[device] * size / (self.models.currents[kind] * ic)
            wide = min(max(wide, self.facts.bounds["w_um"][0] * 1.01), self.facts.bounds["w_um"][1] * 0.99)
            design[width], design[length] = wide, size
            design[fingers] = min(max(math.ceil(wide / (0.9 * most)), 1), 16)
            design[width] = max(wide, 1.01 * least * design[fingers])
        design["s"] = design["w5"] / design["w3"]
        if not self.facts.bounds["ratio"][0] <= design["s"] <= self.facts.bounds["ratio"][1]:
            design["s"] = math.sqrt(self.facts.bounds["ratio"][0] * self.facts.bounds["ratio"][1])
            design["w5"] = design["s"] * design["w3"]

        # Mirror outputs at their diode's finger width
        design["nf5"] = design["nf3"] * design["s"]
        design["nf10"] = design["nf9"] * design["w10"] / design["w9"]
        return design

    def start_point(self, design, condition):
        """Node values of DESIGN at CONDITION, or round values where it has none."""
        try:
            return self.operating_point(design, condition)
        except BlockError:
            vdd, ibias = condition.vdd, design["ibias"]
            return {"ibias": ibias, "vgs10": 0.6, "vtail": 0.25, "i9": 2 * ibias, "i1": ibias,
                    "i2": ibias, "vgs1": self.vout - 0.25, "vgs2": self.vout - 0.25,
                    "vds1": 0.4 * (vdd - 0.25), "vds2": 0.4 * (vdd - 0.25),
                    "vsb1": 0.25 + fit.BODY_POTENTIAL, "vsg3": 0.6 * (vdd - 0.25),
                    "vsg4": 0.6 * (vdd - 0.25), "i5": 2 * ibias, "vsd5": vdd - 0.6, "vgs8": 0.6,
                    "i6": 2 * ibias}

    # ------------------------------------------------------------------
    # Evaluation
    # ------------------------------------------------------------------

    def operating_point(self, design, condition):
        """Node values of DESIGN at CONDITION from the models, by nested root searches.

        OUT and M1's gate sit at the input common mode. The current i1 of
        M1 and M3 is found where M6 and M7 carry one current; the tail,
        M2's share and the mirror node follow from it, and M2's gate last.
        """
        corner, vdd, vout = condition.corner, condition.vdd, self.vout
        body = self.models.body(NFET)
        sizes = design

        def current(device, vgs, vds, vsb_phi=body):
            point = {"vgs": vgs, "vds": vds, "vsb_phi": vsb_phi}
            return self.model(device, corner, "id", sizes, point, program=False)

        def root(function, low, high, what, scan=0):
            """The lowest crossing, found by SCAN steps first where the far end is unsafe.

            The fits hold saturated points only, so a device pushed into
            triode at the far end of a bracket can read a current that
            crosses back; the first crossing from the low end is the circuit's.
            """
            edges = np.linspace(low, high, scan + 2)
            signs = [function(edge) for edge in edges]
            for left, right, first, second in zip(edges, edges[1:], signs, signs[1:]):
                if first == 0:
                    return left
                if first * second < 0:
                    return brentq(function, left, right, xtol=ROOT_SPAN)
            raise Unreached(f"no operating point of {what} at {condition.name} "
                            f"between {low:.3g} and {high:.3g}", 1 if signs[0] > 0 else -1)

        top = min(vdd, 1.8)
        ibias = design["ibias"]
        nfet, pfet = self.facts.bounds["nfet_gate_v"], self.facts.bounds["pfet_gate_v"]
        vgs10 = root(lambda v: math.log(current("M10", v, v) / ibias), nfet[0], min(top, nfet[1]), "M10")

        def diode(device, flow):
            return root(lambda v: math.log(current(device, v, v) / flow), pfet[0], min(top, pfet[1]), device)

        def tail(i1, vsg3):
            def mismatch(vtail):
                vds1 = vdd - vsg3 - vtail
                if vds1 <= ROOT_SPAN:
                    return -50.0
                return math.log(current("M1", vout - vtail, vds1, vtail + body) / i1)
            return root(mismatch, 1e-3, vout - 0.2, "the tail node", INNER_SCAN)

        def mirror(vsg3):
            def mismatch(vgs8):
                return math.log(current("M8", vgs8, vgs8) / current("M5", vsg3, vdd - vgs8))
            return root(mismatch, nfet[0], min(top, nfet[1], vdd - 0.01), "M8", INNER_SCAN)

        def branch(i1):
            """Node values with i1 in M1 and M3, and the log of I(M6) over I(M7)."""
            vsg3 = diode("M3", i1)
            vtail = tail(i1, vsg3)
            i9 = current("M9", vgs10, vtail)
            if i9 <= i1:
                raise Unreached(f"M1 takes the whole tail at {condition.name}", -1)
            try:
                vsg4 = diode("M4", i9 - i1)
            except Unreached as error:
                raise Unreached(str(error), -error.side) from None
            vgs8 = mirror(vsg3)
            state = {"ibias": ibias, "vgs10": vgs10, "vtail": vtail, "i9": i9, "i1": i1,
                     "i2": i9 - i1, "vgs1": vout - vtail, "vds1": vdd - vsg3 - vtail,
                     "vds2": vdd - vsg4 - vtail, "vsb1": vtail + body, "vsg3": vsg3, "vsg4": vsg4,
                     "i5": current("M5", vsg3, vdd - vgs8), "vsd5": vdd - vgs8, "vgs8": vgs8,
                     "i6": current("M6", vsg4, vdd - vout)}
            return state, math.log(state["i6"] / current("M7", vgs8, vout))

        def balance(log_i1):
            """Positive while M6 outruns M7, so i1 is still too small."""
            try:
                return branch(math.exp(log_i1))[1]
            except Unreached as error:
                return 50.0 * error.side

        most = current("M9", vgs10, vout - 0.2)
        log_i1 = root(balance, math.log(most * SPLIT_SPAN), math.log(most), "the current split", SCAN)
        state, _ = branch(math.exp(log_i1))

        # M2's gate, the input that holds OUT at the common mode
        if state["vds2"] <= ROOT_SPAN:
            raise BlockError(f"M2 has no drain voltage at {condition.name}")
        state["vgs2"] = root(lambda v: math.log(current("M2", v, state["vds2"], state["vsb1"]) / state["i2"]),
                             nfet[0], min(top, nfet[1]), "M2")
        return state

    def evaluate(self, design, condition):
        """Figures, margins and the operating point of DESIGN at CONDITION."""
        state = self.operating_point(design, condition)
        corner, vdd, vout = condition.corner, condition.vdd, self.vout
        points = terminals(state, vdd, vout, self.models.body(NFET))

        def value(device, name, point=None):
            return self.model(device, corner, name, design, point or points[device], program=False)

        gm1, gm3 = 1 / value("M1", "inv_gm"), value("M3", "gm")
        gm2, gm4, gm6 = 1 / value("M2", "inv_gm"), value("M4", "gm"), 1 / value("M6", "inv_gm")
        gds6, gds7 = value("M6", "gds"), value("M7", "gds")
        load = self.facts.load
        node_a = (value("M4", "cgg") + value("M6", "cgg") + value("M4", "cdb")
                  + value("M2", "cdb") + value("M2", "cgd"))
        node_c = (value("M8", "cgg") + value("M7", "cgg") + value("M7", "cgd")
                  + value("M8", "cdb") + value("M5", "cdb") + value("M5", "cgd"))
        output = load + value("M6", "cdb") + value("M7", "cdb") + value("M6", "cgd") + value("M7", "cgd")

        # Direct half M2, M4, M6, as in the program
        gain = gm2 * gm6 / (gm4 * (gds6 + gds7))
        product = gm2 * gm6 / (gm4 * 2 * math.pi * output)
        poles = {"p1": (gds6 + gds7) / (2 * math.pi * output),
                 "p2": 1 / (value("M4", "inv_gm") * 2 * math.pi * node_a),
                 "p3": 1 / (value("M8", "inv_gm") * 2 * math.pi * node_c)}
        unity = unity_frequency(gain, poles)
        mirrored = value("M1", "gm") * value("M5", "gm") * value("M7", "gm") / (gm3 * value("M8", "gm"))

        # The pole ratios of the phase bound, at the product's upper bound
        upper = value("M2", "gm") * value("M6", "gm") * value("M4", "inv_gm") / (2 * math.pi * load)
        figures = {"gain": gain, "product": product, "gbw": unity,
                   "phase_margin": phase_margin(unity, poles),
                   "current": design["ibias"] + state["i9"] + state["i5"] + state["i6"],
                   "ratio_x2": upper / poles["p2"],
                   "ratio_x3": upper / poles["p3"],
                   "path_ratio": mirrored / (value("M2", "gm") * value("M6", "gm") / gm4)}
        figures.update(poles)

        rows = set(condition.rows)
        if "output_swing" in rows:
            figures["swing"], edges = self._swing(design, condition, points, gm2, gm4, gm6, gds6, gds7)
            figures.update(edges)
        if "offset_3sigma" in rows:
            figures.update(self._offset(design, condition, state, points, gm1, gm3, gm6))

        # Margins of the rows and of the program's own bounds
        margins = {}
        for name in condition.rows:
            margins[name] = self.margin(name, figures, condition.name)
        for device in SATURATED:
            point = points[device]
            margins[f"saturation_{device}"] = (point["vds"] - value(device, "vdsat")
                                               - self.facts.margin) / point["vds"]
        for device, point in points.items():
            kind, width, length, _ = SIZED[device]
            ic = point["id"] * design[length] / design[width] / self.models.currents[kind]
            box = self.boxes[device]
            margins[f"ic_{device}"] = min(ic / box.ic_low - 1, 1 - ic / box.ic_high)
        return Evaluation(condition.name, state, figures, margins)

    def goal(self, name, guard=0.0):
        """The limit of row NAME, tightened by the relative margin GUARD."""
        row = self.rows[name]
        limit = offset_target(row) if name == "offset_3sigma" else row.limit
        return limit * (1 + guard) if row.sense == "min" else limit * (1 - guard)

    def ratio(self, name, condition):
        """The calibration ratio of row NAME at CONDITION, ngspice over the models."""
        return self.facts.ratios.get((name, condition), 1.0)

    def margin(self, name, figures, condition=None):
        """Relative margin of a row, negative when the row is missed.

        The figure is scaled by the row's calibration ratio at CONDITION,
        the offset's mismatch part alone.
        """
        row = self.rows[name]
        limit = self.goal(name)
        ratio = self.ratio(name, condition)
        if name == "offset_3sigma":
            figure = 3 * figures["sigma"] * ratio + abs(figures["systematic"])
        else:
            figure = figures[FIGURE_KEYS[name]] * ratio
        return (figure - limit) / limit if row.sense == "min" else (limit - figure) / limit

    def _swing(self, design, condition, points, gm2, gm4, gm6, gds6, gds7):
        corner, vdd, vout = condition.corner, condition.vdd, self.vout
        least = self.rows["dc_gain"].limit

        def low_gain(vds):
            point = dict(points["M7"], vds=vds)
            point["id"] = self.model("M7", corner, "id", design, point, program=False)
            gds = self.model("M7", corner, "gds", design, point, program=False)
            return math.log(gm2 * gm6 / (gm4 * (gds6 + gds)) / least)

        def high_gain(vds):
            point = dict(points["M6"], vds=vds)
            point["id"] = self.model("M6", corner, "id", design, point, program=False)
            gm = 1 / self.model("M6", corner, "inv_gm", design, point, program=False)
            gds = self.model("M6", corner, "gds", design, point, program=False)
            return math.log(gm2 * gm / (gm4 * (gds + gds7)) / least)

        edges = {}
        for name, function, top in (("v7lo", low_gain, vout), ("v6hi", high_gain, vdd - vout)):
            if function(top) < 0:
                edges[name] = top
            elif function(1e-3) >= 0:
                edges[name] = 1e-3
            else:
                edges[name] = brentq(function, 1e-3, top, xtol=ROOT_SPAN)
        return max(0.0, vdd - edges["v7lo"] - edges["v6hi"]), edges

    def _offset(self, design, condition, state, points, gm1, gm3, gm6):
        corner = condition.corner

        def value(device, name):
            return self.model(device, corner, name, design, points[device], program=False)

        transfer = gm1 * gm6 / gm3
        gm7 = value("M7", "gm")
        pairs = {}
        for device, gain, current in (("M1", 1.0, state["i1"] / gm1),
                                      ("M3", gm3 / gm1, state["i1"] / gm1),
                                      ("M5", gm3 / gm1, state["i6"] / transfer),
                                      ("M7", gm7 / transfer, state["i6"] / transfer)):
            kind, width, length, fingers = DEVICES[device]
            a_vt, a_beta = self.models.mismatch(kind, design[width] / design[fingers])
            area = design[width] * design[length]
            pairs[device] = math.sqrt((a_vt * gain) ** 2 / area + (a_beta * current) ** 2 / area)
        sigma = math.sqrt(sum(value ** 2 for value in pairs.values()))

        # Systematic term, INP - INN with OUT at the common mode
        systematic = state["vgs2"] - state["vgs1"]
        figures = {"sigma": sigma, "systematic": systematic, "offset": 3 * sigma + abs(systematic)}
        figures.update({f"sigma_{device}": value for device, value in pairs.items()})
        return figures


@dataclass(frozen=True)
class Evaluation:
    condition: str
    state:     dict
    figures:   dict
    margins:   dict

    @property
    def worst(self):
        name = min(self.margins, key=self.margins.get)
        return name, self.margins[name]


# ----------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------

def magnitude(frequency, gain, poles):
    p1, p2, p3 = poles["p1"], poles["p2"], poles["p3"]
    return gain * math.sqrt((1 + (frequency / (2 * p3)) ** 2)
                            / ((1 + (frequency / p1) ** 2) * (1 + (frequency / p2) ** 2)
                               * (1 + (frequency / p3) ** 2)))


def unity_frequency(gain, poles):
    """Frequency where the open-loop gain with the mirror zero falls to 1."""
    if gain <= 1:
        return 0.0
    low, high = poles["p1"], poles["p1"] * gain * 10
    return brentq(lambda f: math.log(magnitude(f, gain, poles)), low, high, xtol=1e-3)


def phase_margin(frequency, poles):
    """180 degrees less the full arctangent phase at FREQUENCY."""
    p1, p2, p3 = poles["p1"], poles["p2"], poles["p3"]
    shift = (math.atan(frequency / p1) + math.atan(frequency / p2) + math.atan(frequency / p3)
             - math.atan(frequency / (2 * p3)))
    return 180.0 - shift * ANGLE


# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------

SIZES    = ("w1", "l1", "nf1", "w3", "l3", "nf3", "w5", "nf5", "w7", "l7", "nf7",
            "w9", "nf9", "w10", "nf10", "l9", "s", "ibias")
FINGERS  = ("nf1", "nf3", "nf5", "nf7", "nf9", "nf10")
WIDTHS   = {"nf1": "w1", "nf3": "w3", "nf5": "w5", "nf7": "w7", "nf9": "w9", "nf10": "w10"}
LENGTHS  = ("l1", "l3", "l7", "l9")
DIODES   = {"nf5": "nf3", "nf9": "nf10"}     # mirror output: the diode whose fingers it copies


@dataclass(frozen=True)
class Built:
    """The arguments of one program build, enough to build it again."""

    names:      list
    points:     dict
    design:     dict
    systematic: float
    pinned:     dict
    guard:      float
    tightened:  dict

    def program(self, block):
        return block.program(self.names, self.points, self.design, self.systematic, self.pinned,
                             self.guard, self.tightened)

    def record(self):
        return {"names": self.names, "points": self.points, "design": self.design,
                "systematic": self.systematic, "pinned": self.pinned, "guard": self.guard,
                "tightened": [[row, name, margin] for (row, name), margin in self.tightened.items()]}

    @classmethod
    def read(cls, table):
        try:
            return cls(list(table["names"]), {name: dict(point) for name, point in table["points"].items()},
                       dict(table["design"]), float(table["systematic"]), dict(table["pinned"]),
                       float(table["guard"]),
                       {(row, name): float(margin) for row, name, margin in table["tightened"]})
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise BlockError(f"a recorded program build is garbled: {error!r}") from None


@dataclass(frozen=True)
class Sizing:
    """A solved combination: its design, corner set, evaluations and the program's trade-offs."""

    combination: dict
    corners:     tuple
    design:      dict
    evaluations: dict
    solution:    object
    systematic:  float
    programs:    int
    rounded:     bool = False
    explained:   object = None    # solution whose binding rows explain the sizes
    tightened:   dict = None      # relative margin added to a row at a condition
    built:       object = None    # how the last program was built
    explained_built: object = None

    @property
    def objective(self):
        return max(evaluation.figures["current"] for evaluation in self.evaluations.values())

    @property
    def gate_area(self):
        return gate_area(self.design)


def gate_area(design):
    pairs = (design["w1"] * design["l1"] + design["w3"] * design["l3"]
             + design["w5"] * design["l3"] + design["w7"] * design["l7"])
    return 2 * pairs + (design["w9"] + design["w10"]) * design["l9"]


def design_of(solution, pinned=None):
    pinned = pinned or {}
    return {name: pinned[name] if name in pinned else solution.values[name] for name in SIZES}


def typical_names(block):
    return [name for name, condition in block.conditions.items() if condition.corner == TYPICAL]


def solve(block, checked=None, start=(), pinned=None, active=None, design=None, confirm=True, guard=0.0,
          tightened=None):
    """Least-current design of BLOCK by corner iteration over the conditions CHECKED.

    The program starts with the typical conditions and START, from DESIGN
    or a guess. Each round condenses the supply sums at the last point
    and solves. Once the sums have settled, the design is evaluated at
    every checked condition, the one with the worst missed row is added
    and the systematic offset is updated, until no row is missed. The
    last program's optimum is then solved again by SLSQP (gp.confirm)
    unless CONFIRM is false, and that design is returned. PINNED maps
    sizes to fixed values, and GUARD is the program's margin on every row.

    A row that the program holds at a condition can still read below its
    limit in the evaluation, because the program bounds gm by one fit and
    1/gm by another and the two disagree by a few percent. Such a row is
    tightened at that condition by its miss, at most TIGHTEN_ROUNDS times
    and never by more than TIGHTEN_LIMIT in all, and the loop goes on.
    TIGHTENED carries the margins of an earlier solve.
    """
    counter = [0]
    try:
        return _iterate(block, checked, start, pinned, active, design, confirm, guard,
                        dict(tightened or {}), counter)
    except gp.Infeasible as error:
        error.programs = counter[0]
        raise


def _iterate(block, checked, start, pinned, active, design, confirm, guard, tightened, counter):
    facts = block.facts
    checked = list(block.conditions) if checked is None else list(checked)
    chosen = []
    for name in typical_names(block) + list(start):
        if name not in block.conditions:
            raise BlockError(f"unknown corner {name} in the program's corner set")
        if name not in chosen:
            chosen.append(name)
    design = dict(design or block.guess())
    if pinned:
        design.update(pinned)
    points = {name: block.start_point(design, block.conditions[name]) for name in chosen}

    systematic, programs, values, tightenings = 0.0, 0, None, 0
    budget = facts.corner_rounds + facts.offset_rounds + facts.closing_rounds + TIGHTEN_ROUNDS
    for _ in range(budget):
        built = Built(list(chosen), {name: dict(point) for name, point in points.items()}, dict(design),
                      systematic, dict(pinned or {}), guard, dict(tightened))
        program = built.program(block)
        programs += 1
        counter[0] = programs
        solution = gp.solve(program, active=active, start=values, polish=False)
        active, values = solution.active, solution.values
        design = design_of(solution, pinned)

        # Sums condensed again at the new point
        points.update({name: dict({key: values[f"{key}@{name}"] for key in STATE}, ibias=design["ibias"])
                       for name in chosen})
        closed = max(block.sum_residuals(points, chosen).values()) <= facts.closing_settle

        evaluations, worst = {}, (None, None, math.inf)
        for name in checked:
            try:
                evaluation = block.evaluate(design, block.conditions[name])
            except BlockError as error:
                if name in chosen and closed:
                    raise gp.Infeasible(f"the design has no operating point at {name}: {error}",
                                        [f"operating_point@{name}"], gp.MISSED) from None
                evaluation, row, margin = None, "operating_point", -math.inf
            else:
                row, margin = evaluation.worst
            evaluations[name] = evaluation
            if margin < worst[2]:
                worst = (name, row, margin)

        # Systematic offset of this design for the next program. The room
        # held for it only grows, because a design sized with more room
        # can have less offset of its own, and taking that back swings the
        # two designs in turn without end.
        offset = [evaluation.figures["systematic"] for evaluation in evaluations.values()
                  if evaluation is not None and "systematic" in evaluation.figures]
        update = offset[0] if offset else 0.0
        settled = abs(update) <= abs(systematic) + facts.offset_settle * max(abs(update), 1e-4)
        if abs(update) > abs(systematic):
            systematic = update
        if not closed:
            continue

        name, row, margin = worst
        if margin >= -SLACK and settled:
            if confirm:
                solution = gp.confirm(program, solution)
            design = design_of(solution, pinned)
            return Sizing(block.combination, tuple(chosen), design, evaluate_all(block, design, checked),
                          solution, systematic, programs, tightened=dict(tightened), built=built)
        key = (row, name)
        if margin < -SLACK and name in chosen and settled and row in TIGHTENED_ROWS \
                and tightenings < TIGHTEN_ROUNDS \
                and tightened.get(key, 0.0) - margin + SLACK <= TIGHTEN_LIMIT:
            tightened[key] = tightened.get(key, 0.0) - margin + SLACK
            tightenings += 1
            continue
        if margin < -SLACK and name in chosen and settled:
            raise gp.Infeasible(f"condition {name} is in the program, yet the design "
                                f"misses {row} there by {-margin:.3g}", [f"{row}@{name}"], gp.MISSED)
        if margin < -SLACK and name not in chosen:
            chosen.append(name)
            points[name] = block.start_point(design, block.conditions[name])
    raise gp.Infeasible(f"corner iteration ran out after {programs} programs", chosen, gp.UNDECIDED)


def whole_counts(block, design):
    """Each finger count rounded to the nearest whole count in its span."""
    low, high = block.facts.bounds["fingers"]
    return {fingers: float(min(max(round(design[fingers]), math.ceil(low)), math.floor(high)))
            for fingers in FINGERS}


def count_sets(block, design):
    """Whole finger counts to pin, at most ROUNDINGS sets.

    The nearest counts come first, then at most RATIO_SETS sets that
    keep a mirror's free ratio. Each further set moves one count to its
    other neighbour, the count nearest a half first, because the free
    optimum can sit where a rounded count loses a row that the other
    neighbour keeps.
    """
    low, high = block.facts.bounds["fingers"]
    nearest = whole_counts(block, design)
    sets = [nearest]

    # A mirror's nearest counts can move its ratio by a sixth where the
    # diode has two fingers, so sets that keep the free ratio with one or
    # two more diode fingers come next, the nearest ratio first
    kept = []
    for output, diode in DIODES.items():
        ratio = design[output] / design[diode]
        for count in (nearest[diode] + 1, nearest[diode] + 2):
            copied = float(round(ratio * count))
            if low <= count <= high and low <= copied <= high:
                kept.append((abs(copied / count / ratio - 1), dict(nearest, **{diode: count, output: copied})))
    sets += [counts for _, counts in sorted(kept, key=lambda pair: pair[0])][:RATIO_SETS]
    for fingers in sorted(FINGERS, key=lambda name: abs(design[name] - math.floor(design[name]) - 0.5)):
        other = math.floor(design[fingers]) if nearest[fingers] > design[fingers] else math.ceil(design[fingers])
        if other != nearest[fingers] and low <= other <= high and len(sets) < ROUNDINGS:
            sets.append(dict(nearest, **{fingers: float(other)}))
    return sets


def on_grid(block, design):
    """Every size on the layout grid, each mirror at its diode's finger width.

    DESIGN has whole finger counts. A finger width is rounded once per
    mirror, so that each output stays a whole number of its diode's
    fingers and the ratio stays one of counts.
    """
    least, most = block.models.fingers
    grid = block.facts.grid
    rounded = dict(design)
    for fingers, width in WIDTHS.items():
        diode = DIODES.get(fingers, fingers)
        finger = design[WIDTHS[diode]] / design[diode]
        finger = max(least, min(most, round(finger / grid) * grid))
        rounded[width] = round(design[fingers] * finger, 6)
    for length in LENGTHS:
        rounded[length] = round(round(design[length] / grid) * grid, 6)
    rounded["s"] = rounded["w5"] / rounded["w3"]
    return {name: value for name, value in rounded.items() if name != "ibias"}


def size(block, checked=None, start=(), active=None):
    """The rounded design, solved three times.

    The first solve sizes freely with corner iteration. The finger counts
    are then rounded and pinned, and the second solve moves the widths
    and lengths to follow them, with the block file's guard on every row;
    where it finds no design, the next set of count_sets is tried. The
    sizes are then rounded to the grid and pinned in turn, and the third
    solve finds the bias and node voltages of the drawn sizes. Both later
    solves are confirmed by SLSQP. The second explains the sizes, since
    the third leaves only IBIAS free. IBIAS is rounded up to its grid,
    and the rounded design's own evaluation is the prediction.
    """
    checked = list(block.conditions) if checked is None else list(checked)
    free = solve(block, checked, start, active=active, confirm=False)
    counted, programs, first = None, free.programs, None
    sets = count_sets(block, free.design)
    low, high = block.facts.bounds["ratio"]
    for counts in sets:
        # Whole counts fix S as well. Where that puts S on its bound, the
        # variable held there by two equalities leaves the interior-point
        # solve no inside, so S is pinned with the counts.
        ratio = counts["nf5"] / counts["nf3"]
        if min(abs(ratio / low - 1), abs(ratio / high - 1)) <= PIN_SLACK:
            counts = dict(counts, s=ratio)
        try:
            counted = solve(block, checked, free.corners, pinned=counts, active=dict(free.solution.active),
                            design=free.design, guard=block.facts.guard, tightened=free.tightened)
        except INFEASIBLE as error:
            programs += getattr(error, "programs", 0)
            first = first or error
            continue
        break
    if counted is None:
        raise gp.Infeasible(f"none of {len(sets)} sets of whole finger counts keeps the program feasible; "
                            f"the nearest: {getattr(first, 'reason', first)}",
                            getattr(first, "constraints", []), getattr(first, "kind", gp.UNDECIDED))
    sizes = on_grid(block, counted.design)
    drawn = solve(block, checked, counted.corners, pinned=sizes,
                  active=dict(counted.solution.active), design=counted.design,
                  tightened=counted.tightened)
    grid = block.facts.ibias_grid
    design = dict(drawn.design, ibias=math.ceil(drawn.design["ibias"] / grid - 1e-9) * grid)
    evaluations = evaluate_all(block, design, checked)

    # The drawn design must meet every row it was sized for
    for name, evaluation in evaluations.items():
        row, margin = evaluation.worst if evaluation else ("operating_point", -math.inf)
        if margin < -SLACK:
            raise gp.Infeasible(f"the drawn design misses {row} at {name} by {-margin:.3g}",
                                [f"{row}@{name}"], gp.MISSED)
    programs += counted.programs + drawn.programs
    return Sizing(block.combination, drawn.corners, design, evaluations, drawn.solution,
                  drawn.systematic, programs, rounded=True, explained=counted.solution,
                  tightened=drawn.tightened, built=drawn.built, explained_built=counted.built)


def evaluate_all(block, design, names):
    """Evaluation of DESIGN at each condition of NAMES, None where it has no operating point."""
    evaluations = {}
    for name in names:
        try:
            evaluations[name] = block.evaluate(design, block.conditions[name])
        except BlockError:
            evaluations[name] = None
    return evaluations


def load(block_path=None, limits_path=None, models_folder=None):
    """Facts, rows, conditions and models of the OTA, checked."""
    facts = read_facts(block_path or ROOT / "blocks" / "ota.toml")
    if facts.kit != kit.PDK:
        raise BlockError(f"{facts.path} names kit {facts.kit!r}, and gwaith-posy models {kit.PDK} alone")
    rows, conditions = read_limits(limits_path or facts.limits)
    facts = replace(facts, ratios=calibrated(facts, limits_path, conditions))
    corners = sorted({condition.corner for condition in conditions.values()})
    models = Models(models_folder or ROOT / "models", corners)
    return facts, rows, conditions, models


def calibrated(facts, limits_path, conditions):
    """The block file's calibration ratios, for its own limits file alone (design review R31)."""
    try:
        found = calibration.read(facts.path)
    except (calibration.CalibrationError, OSError) as error:
        raise BlockError(str(error)) from None
    if found is None:
        return {}
    if (ROOT / found.limits).resolve() != Path(facts.limits).resolve():
        raise BlockError(f"{facts.path}: the calibration was measured on {found.limits}, "
                         f"not on the block's limits file {facts.limits}")
    if limits_path is not None and Path(limits_path).resolve() != Path(facts.limits).resolve():
        return {}
    for ratio in found.ratios:
        if ratio.row not in TIGHTENED_ROWS or ratio.condition not in conditions \
                or ratio.row not in conditions[ratio.condition].rows:
            raise BlockError(f"{facts.path}: the calibration ratio of {ratio.row} at {ratio.condition} "
                             "names no row held at a condition of the limits file")
    return found.table()


# ----------------------------------------------------------------------
# Search workers
# ----------------------------------------------------------------------

# The search forks its workers after load, so they find the block here
CONTEXT = {}

INFEASIBLE = (gp.Infeasible, BlockError)


def set_context(facts, rows, conditions, models):
    CONTEXT.update(facts=facts, rows=rows, conditions=conditions, models=models)


def _block(combination):
    if not CONTEXT:
        raise BlockError("the search workers have no block; set_context comes first")
    return Block(CONTEXT["facts"], CONTEXT["rows"], CONTEXT["conditions"], CONTEXT["models"],
                 combination)


def _short(error):
    """An infeasibility that combinations can share, its kind, rows and excess kept.

    Condition names in the reason become NAME, and the row of a missed
    row becomes ROW, as both stay in the constraints. The corner set named
    by a stalled corner iteration is not a row and is left out. A
    BlockError has no kind and counts as undecided.
    """
    conditions = set(CONTEXT.get("conditions", ()))
    constraints = [name for name in getattr(error, "constraints", ()) if name not in conditions]
    kind = getattr(error, "kind", gp.UNDECIDED)

    def replaced(words, names, word):
        for name in sorted(names, key=len, reverse=True):
            words = re.sub(rf"(?<![\w@.]){re.escape(name)}(?![\w@])", word, words)
        return words

    words = replaced(getattr(error, "reason", str(error)),
                     conditions | {name.partition("@")[2] for name in constraints if "@" in name},
                     "NAME")
    if kind == gp.MISSED:
        words = replaced(words, {name.partition("@")[0] for name in constraints}, "ROW")
    return gp.Infeasible(words, constraints, kind, getattr(error, "excess", None))


def solve_typical(combination):
    """Least current at the typical conditions alone, for the first search stage."""
    block = _block(combination)
    try:
        return solve(block, typical_names(block))
    except INFEASIBLE as error:
        raise _short(error) from None


def solve_full(combination):
    """Least current with corner iteration over every condition."""
    try:
        return solve(_block(combination))
    except INFEASIBLE as error:
        raise _short(error) from None


def admissible(facts, models):
    """The searched boxes of each group that every corner's models cover."""
    lists = {}
    for group, boxes in facts.search.items():
        kinds = {DEVICES[device][0] for device in facts.groups[group]}
        corners = {corner for _, corner in models.documents}
        lists[group] = [box for box in boxes
                        if all(models.has(kind, corner, box, "id") for kind in kinds for corner in corners)]
        if not lists[group]:
            raise BlockError(f"group {group} has no searched box with models at every corner")
    return lists


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

# Rows that bound a model quantity or the worst current from above are
# the program's own epigraphs, not limits a designer can move
EPIGRAPHS = ("gm_", "inv_gm_", "gds_", "product", "pole_", "current")


def is_limit(name):
    return not name.split("@")[0].startswith(EPIGRAPHS)


def sizes_table(design):
    """W, L and finger count of every instance of the schematic."""
    table = {}
    for device, instances in INSTANCES.items():
        _, width, length, fingers = DEVICES[device]
        for instance in instances:
            table[instance] = {"w_um": design[width], "l_um": design[length],
                               "nf": int(round(design[fingers]))}
    return table


def conditions_record(block, evaluations, corners):
    """The operating point, figures and margins of each evaluated condition."""
    conditions = {}
    for name, evaluation in evaluations.items():
        condition = block.conditions[name]
        conditions[name] = {"corner": condition.corner, "vdd_v": condition.vdd,
                            "temp_c": condition.temp, "rows": list(condition.rows),
                            "in_program": name in corners}
        if evaluation is None:
            conditions[name]["operating_point"] = None
            continue
        state = evaluation.state
        conditions[name].update(
            nodes_v={"tail": state["vtail"], "n1": condition.vdd - state["vsg3"],
                     "n2": condition.vdd - state["vsg4"], "n3": state["vgs8"],
                     "bias": state["vgs10"], "out": block.vout, "inp": block.vout + state["vgs2"] - state["vgs1"]},
            currents_a={"M10": state["ibias"], "M9": state["i9"], "M1": state["i1"], "M2": state["i2"],
                        "M5": state["i5"], "M6": state["i6"], "M7": state["i6"]},
            state=state, figures=evaluation.figures, margins=evaluation.margins)
    return conditions


def record(block, sizing):
    """sizing.json as a dict of plain numbers and names."""
    solution = sizing.solution
    explained = sizing.explained or solution
    binding = [name for name in explained.binding if is_limit(name)]
    costs = {name: explained.sensitivities[name] for name in explained.binding
             if abs(explained.sensitivities.get(name, 0.0)) > 1e-6 and is_limit(name)}
    conditions = conditions_record(block, sizing.evaluations, sizing.corners)
    return {"combination": sizing.combination,
            "corners": list(sizing.corners),
            "instances": sizes_table(sizing.design),
            "design": sizing.design,
            "ibias_a": sizing.design["ibias"],
            "ratio": sizing.design["w5"] / sizing.design["w3"],
            "gate_area_um2": sizing.gate_area,
            "supply_current_a": sizing.objective,
            "systematic_offset_v": sizing.systematic,
            "rounding_guard": block.facts.guard,
            "tightened": {f"{row}@{name}": margin for (row, name), margin in (sizing.tightened or {}).items()},
            "programs": sizing.programs,
            "binding": binding,
            "sensitivities": costs,
            "active": dict(solution.active),
            "solver": {"search": gp.INTERIOR, "optimum": solution.method,
                       "log_objective_difference": solution.confirmed},
            "conditions": conditions}


# ----------------------------------------------------------------------
# Committed optimum
# ----------------------------------------------------------------------

OPTIMAL = 1e-6      # largest KKT residual of a committed optimum


def points_record(sizing):
    """The two programs of a rounded sizing, each with its optimum, at full precision."""
    pairs = (("counted", sizing.explained_built, sizing.explained), ("drawn", sizing.built, sizing.solution))
    return {label: {"built": built.record(), "values": solution.values, "active": solution.active,
                    "objective": solution.objective, "weights": list(solution.weights),
                    "free": list(solution.free)}
            for label, built, solution in pairs}


def verify_points(block, table):
    """KKT residual of each committed program's optimum, or BlockError where one fails.

    Each program is built again from its recorded arguments, on the
    models in the tree, and its recorded point must pass the engine's
    check with the recorded pieces and a KKT residual below OPTIMAL with
    the recorded multipliers.
    """
    residuals = {}
    for label in ("counted", "drawn"):
        try:
            entry = table[label]
            built = Built.read(entry["built"])
            values, active = dict(entry["values"]), {name: int(piece) for name, piece in entry["active"].items()}
            weights, free = list(entry["weights"]), list(entry["free"])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise BlockError(f"the committed {label} optimum is garbled: {error!r}") from None
        try:
            violated, residual = gp.optimality(built.program(block), values, active, weights, free)
        except gp.ProgramError as error:
            raise BlockError(f"the committed {label} optimum cannot be checked: {error}") from None
        if violated:
            raise BlockError(f"the committed {label} optimum violates {', '.join(violated[:6])}")
        if not residual <= OPTIMAL:
            raise BlockError(f"the committed {label} point is not the program's optimum, "
                             f"its KKT residual is {residual:.3g}")
        residuals[label] = residual
    return residuals


# ----------------------------------------------------------------------
# ngspice check
# ----------------------------------------------------------------------

CELL = "ota"


def sample_figure(copy):
    return f"vos_mv_{copy}"


def cell_text(instances, title):
    """The sized cell as single-finger instances, INSTANCES as a sizing file gives them."""
    try:
        return netlist.cell(CELL, PORTS, NETS, instances, title)
    except netlist.NetlistError as error:
        raise BlockError(str(error)) from None


def sample_deck(cell, copies, design, facts):
    """COPIES unity-feedback offset benches of CELL, as the sign-off bench draws one, and their figures.

    Every copy has its own bias source and output, and all share VDD
    and INP at the input common mode. The kit draws the mismatch of each
    instance on its own, so each copy is one sample.
    """
    if copies < 1:
        raise BlockError(f"a sample deck needs one copy at least, not {copies}")
    lines = ["* offset of a sized cell, one mismatch sample a copy", cell.rstrip("\n"),
             "Vsupply VDD 0 {vdd}", f"Vcm INP 0 {facts.input_cm:.6g}"]
    for copy in range(copies):
        lines += [f"Xdut{copy} VDD 0 INP OUT{copy} OUT{copy} IBIAS{copy} {CELL}",
                  f"Ibias{copy} VDD IBIAS{copy} {design['ibias']:.6g}",
                  f"CL{copy} OUT{copy} 0 {facts.load:.6g}"]
    lines += [".control", "op"]
    for copy in range(copies):
        lines += [f"let vos{copy} = 1000 * (v(inp) - v(out{copy}))",
                  f"echo {sample_figure(copy)} = $&vos{copy}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [sample_figure(copy) for copy in range(copies)]

