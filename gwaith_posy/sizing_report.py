# ----------------------------------------------------------------------
# sizing_report.py   Sizing datasheet of a block from its runs
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

from . import search, subspaces
from .blocks import ota

ROOT = Path(__file__).resolve().parents[1]

BLOCKS = ("ota",)

# Relative margin below which a row or bound counts as binding
BINDING = 1e-3

# Full enumeration of thesis section 5.1, one core
THESIS_PROGRAMS = 1536
THESIS_MINUTES  = 5

# Figure of each row in sizing.json and its column title
FIGURES = {"dc_gain":        ("gain",         "gain"),
           "gbw":            ("gbw",          "unity-gain frequency"),
           "phase_margin":   ("phase_margin", "phase margin"),
           "supply_current": ("current",      "supply current"),
           "output_swing":   ("swing",        "swing"),
           "offset_3sigma":  ("offset",       "offset")}

# Units of the limits file and the factor from the figure's own unit
UNITS  = {"dB": None, "MHz": 1e6, "deg": 1.0, "uA": 1e-6, "mV": 1e-3, "V": 1.0}
DIGITS = {"dB": 2, "MHz": 2, "deg": 2, "uA": 3, "mV": 2, "V": 3}

PROCESSES = {"tt": "typical process", "ss": "slow process", "ff": "fast process",
             "sf": "slow nfet and fast pfet", "fs": "fast nfet and slow pfet"}

# Instances behind each size variable of the program
SIZED = {"1": "M1 and M2", "3": "M3 and M4", "5": "M5 and M6", "7": "M7 and M8",
         "9": "M9", "10": "M10"}
LENGTHS = {"l1": "M1 and M2", "l3": "M3 to M6", "l7": "M7 and M8", "l9": "M9 and M10"}

MODELS = {"gm": "gm", "inv_gm": "1/gm", "gds": "gds"}

PAIRS = ota.PAIRS

# Keys of the search records and their kinds
RECORD     = {"programs": "count", "typical_programs": "count", "corner_programs": "count",
              "move_programs": "count", "moves": "count", "passes": "count", "carried": "count",
              "seconds": "number", "cores": "count", "workers": "count", "commit": "text",
              "command": "text", "typical_conflict": "count", "typical_missed": "count",
              "typical_undecided": "count"}
EXHAUSTIVE = {"agrees": "flag", "difference": "number", "combination": "table",
              "objective_a": "number", "seconds": "number", "programs": "count",
              "feasible": "count", "conflict": "count", "missed": "count", "undecided": "count"}
OPTIONAL   = {"cores": "count", "workers": "count", "commit": "text", "command": "text"}

# Results of a solved combination, in the order of the search tables
RESULTS = {"feasible":       "feasible",
           search.CONFLICT:  "certified conflict",
           search.MISSED:    "row missed at a condition",
           search.UNDECIDED: "undecided"}

# Rows, pairs or messages named for each kind of dropped combination
FREQUENT = 3


class ReportError(RuntimeError):
    """The inputs of the sizing report are missing or garbled."""


# ----------------------------------------------------------------------
# Checked reading
# ----------------------------------------------------------------------

def _finite(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


KINDS = {"number": _finite,
         "count":  lambda value: isinstance(value, int) and not isinstance(value, bool) and value >= 0,
         "text":   lambda value: isinstance(value, str),
         "flag":   lambda value: isinstance(value, bool),
         "table":  lambda value: isinstance(value, dict),
         "list":   lambda value: isinstance(value, list)}


def need(table, key, kind, where):
    if not isinstance(table, dict) or key not in table:
        raise ReportError(f"{where} has no {key}")
    value = table[key]
    if not KINDS[kind](value):
        raise ReportError(f"{where}: {key} is not a {kind} but {value!r}")
    return value


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; {what}")
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(document, dict):
        raise ReportError(f"{path} does not hold a JSON object")
    return document


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; {what}")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path} is not TOML: {error}") from None


def run_commit(generated, where):
    found = re.search(r"on commit ([^\s;]+)", generated)
    if not found:
        raise ReportError(f"{where}: generated names no commit: {generated!r}")
    return found.group(1)


def read_sizing(path):
    """sizing.json with every key that the report uses checked."""
    document = read_json(path, "run gwaith-posy size ota first")
    where = str(path)
    known = {box.name for box in subspaces.all_subspaces()}

    # design
    document["commit"] = run_commit(need(document, "generated", "text", where), where)
    combination = need(document, "combination", "table", where)
    for group, box in combination.items():
        if box not in known:
            raise ReportError(f"{where}: group {group} names an unknown sub-space {box!r}")
    corners = need(document, "corners", "list", where)
    if not all(isinstance(name, str) for name in corners):
        raise ReportError(f"{where}: corners is not a list of names")
    instances = need(document, "instances", "table", where)
    if not instances:
        raise ReportError(f"{where}: instances is empty")
    for name, entry in instances.items():
        inside = f"{where}, instance {name}"
        for key in ("w_um", "l_um"):
            if need(entry, key, "number", inside) <= 0:
                raise ReportError(f"{inside}: {key} is not positive")
        if need(entry, "nf", "count", inside) < 1:
            raise ReportError(f"{inside}: nf is below 1")
    for key in ("ibias_a", "ratio", "gate_area_um2", "supply_current_a", "systematic_offset_v",
                "seconds", "rounding_guard"):
        need(document, key, "number", where)
    if document["supply_current_a"] <= 0:
        raise ReportError(f"{where}: supply_current_a is not positive")
    need(document, "programs", "count", where)

    # trade-offs
    binding = need(document, "binding", "list", where)
    if not all(isinstance(name, str) for name in binding):
        raise ReportError(f"{where}: binding is not a list of names")
    for name, value in need(document, "sensitivities", "table", where).items():
        if not _finite(value):
            raise ReportError(f"{where}: the sensitivity of {name} is not a number but {value!r}")

    # conditions
    conditions = need(document, "conditions", "table", where)
    if not conditions:
        raise ReportError(f"{where}: conditions is empty")
    for name, entry in conditions.items():
        inside = f"{where}, condition {name}"
        need(entry, "corner", "text", inside)
        need(entry, "vdd_v", "number", inside)
        need(entry, "temp_c", "number", inside)
        need(entry, "in_program", "flag", inside)
        rows = need(entry, "rows", "list", inside)
        unknown = [row for row in rows if row not in FIGURES]
        if unknown:
            raise ReportError(f"{inside} holds unknown rows {unknown}")
        if "operating_point" in entry and entry["operating_point"] is None:
            continue
        figures = need(entry, "figures", "table", inside)
        margins = need(entry, "margins", "table", inside)
        keys = {"gain", "gbw", "phase_margin", "current"}
        if "output_swing" in rows:
            keys.add("swing")
        if "offset_3sigma" in rows:
            keys |= {"offset", "sigma", "systematic"} | {f"sigma_{pair}" for pair in PAIRS}
        for key in sorted(keys):
            need(figures, key, "number", inside)
        if figures["gain"] <= 0:
            raise ReportError(f"{inside}: the gain {figures['gain']!r} has no value in dB")
        for key, value in margins.items():
            if not _finite(value):
                raise ReportError(f"{inside}: margin {key} is not a number but {value!r}")
        for row in rows:
            need(margins, row, "number", inside)
    return document


def read_limits(path):
    """name: (sense, limit, unit, samples) of every row of the program."""
    table = read_toml(path, "the block's limits file comes first")
    rows = {}
    for entry in table.get("spec", []):
        if not isinstance(entry, dict) or entry.get("name") not in FIGURES:
            continue
        sense = "min" if "min" in entry else "max" if "max" in entry else None
        unit = entry.get("unit")
        if sense is None or unit not in UNITS or not _finite(entry[sense]):
            raise ReportError(f"{path}: row {entry['name']} needs a numeric min or max and a known unit")
        rows[entry["name"]] = (sense, float(entry[sense]), unit, entry.get("samples", 0))
    missing = [name for name in FIGURES if name not in rows]
    if missing:
        raise ReportError(f"{path} has no row {', '.join(missing)}")
    samples = rows["offset_3sigma"][3]
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise ReportError(f"{path}: row offset_3sigma needs a sample count of at least 2")
    return rows


def read_groups(path):
    groups = read_toml(path, "the hand-written block file comes first").get("groups")
    if not isinstance(groups, dict) or not all(isinstance(names, list) for names in groups.values()):
        raise ReportError(f"{path} has no [groups] table of device lists")
    return groups


def read_search(path):
    try:
        choice = search.read_choice(path)
    except search.ChoiceError as error:
        raise ReportError(str(error)) from None
    where = f"{path}, generated section"
    if choice.block != "ota":
        raise ReportError(f"{where} holds the choice of block {choice.block}, not ota")
    for key, kind in RECORD.items():
        need(choice.extra, key, kind, where)
    return choice


def read_exhaustive(path):
    """The exhaustive record, or None when the enumeration was not run."""
    if not Path(path).exists():
        return None
    document = read_json(path, "it is not a file")
    where = str(path)
    for key, kind in EXHAUSTIVE.items():
        need(document, key, kind, where)
    for key, kind in OPTIONAL.items():
        if key in document:
            need(document, key, kind, where)
    if sum(document[key] for key in RESULTS) != document["programs"]:
        raise ReportError(f"{where}: feasible, conflict, missed and undecided do not add up "
                          f"to the {document['programs']} programs")
    return document


# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

def in_unit(value, unit):
    """A figure in its program unit shown in the unit of the limits file."""
    if unit == "dB":
        return 20 * math.log10(value)
    return value / UNITS[unit]


def shown(value, unit):
    return f"{in_unit(value, unit):.{DIGITS[unit]}f}"


def percent(margin):
    return f"{100 * margin:.2f}"


def cost_na(sensitivity, current):
    """Rise of the supply current in nA when a bound is tightened by 1 %."""
    return abs(sensitivity) * 0.01 * current * 1e9


def worst(conditions, row, sense):
    """(condition, figure) of the worst value of ROW, the first of equal ones."""
    key = FIGURES[row][0]
    found = None
    for name, entry in conditions.items():
        if row not in entry["rows"] or "figures" not in entry:
            continue
        value = entry["figures"][key]
        if found is None or (value < found[1] if sense == "min" else value > found[1]):
            found = (name, value)
    return found


def condition_words(conditions, name):
    entry = conditions.get(name)
    if entry is None:
        return name
    process = PROCESSES.get(entry["corner"].split("_")[0], f"process {entry['corner']}")
    return f"{process}, {entry['vdd_v']:g} V and {entry['temp_c']:g} C"


def listed(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def counted(number, noun, plural=None):
    return f"{number:,} " + (noun if number == 1 else plural or noun + "s")


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


# ----------------------------------------------------------------------
# Meaning of a binding constraint
# ----------------------------------------------------------------------

def sized(variable):
    if variable in LENGTHS:
        return LENGTHS[variable]
    found = re.fullmatch(r"(?:w|nf)(\d+)", variable)
    return SIZED.get(found.group(1), variable) if found else variable


def meaning(name, conditions, limits):
    kind, _, condition = name.partition("@")
    at = condition_words(conditions, condition) if condition else ""
    device = re.fullmatch(r"(gm|inv_gm|gds|id|ic|saturation)_(M\d+)(?:_(low|high))?", kind)

    if kind == "dc_gain":
        return (f"The open-loop gain at {at} sets the output conductance of M6 and M7 against "
                "gm1 gm6 / gm3, and so their lengths and currents.")
    if kind == "gbw":
        return f"The unity-gain frequency at {at} sets gm1, and so the tail current."
    if kind == "phase_margin":
        budget = 0.01 * (90 - limits["phase_margin"][1])
        return (f"The phase margin at {at} holds the mirror poles at the gates of M3 and M5 and of "
                "M7 and M8 above the crossing, which limits the size of the loads and mirrors "
                f"against their gm. The bound is the phase budget of 90 deg less the limit, so 1 % "
                f"of it is {budget:.2g} deg of phase margin.")
    if kind == "offset_3sigma":
        return (f"The 3-sigma offset at {at} sets the gate areas of the four matched pairs. The "
                "bound is the square of the target, so a 1 % tighter target costs about twice "
                "the figure given.")
    if kind == "output_swing":
        vdd = conditions.get(condition, {}).get("vdd_v")
        headroom = "" if vdd is None else (
            f" The bound is the headroom VDD less the swing limit, so 1 % of it is "
            f"{10 * (vdd - limits['output_swing'][1]):.2g} mV of swing.")
        return f"The output swing at {at} limits the saturation voltages of M6 and M7 at the swing edges.{headroom}"
    if kind in ("output_swing_low", "output_swing_high"):
        edge, owner = ("low", "M7") if kind.endswith("low") else ("high", "M6")
        return (f"The gain at the {edge} end of the output swing at {at} sets the output "
                f"conductance of {owner} there.")
    if kind == "current":
        return f"The supply current at {at} is the largest of the program, so it is the objective itself."
    if kind == "supply_current":
        return "The supply current limit of the specification."
    if kind == "product":
        return (f"The fitted gain-bandwidth product gm1 gm6 / (gm3 2 pi CL) at {at}. A 1 % error in "
                "its models moves the current by the cost given.")
    if kind in ("pole_a", "pole_c"):
        gates = "M3 and M5" if kind == "pole_a" else "M7 and M8"
        return (f"The fitted ratio of the crossing to the mirror pole at the gates of {gates} at "
                f"{at}. A 1 % error in its models moves the current by the cost given.")
    if device:
        quantity, owner, edge = device.groups()
        place = f" at the {edge} swing edge" if edge else ""
        if quantity == "saturation":
            return (f"{owner} must stay in saturation with the margin of the program at {at}, "
                    "which takes its share of the supply.")
        if quantity == "ic":
            return (f"{owner} sits at an edge of the inversion-coefficient span of its sub-space "
                    f"at {at}, so the box limits the design there.")
        what = "drain current" if quantity == "id" else MODELS[quantity]
        return (f"The fitted {what} of {owner}{place} at {at}. A 1 % error in this model moves the "
                "current by the cost given.")

    # Sizes and spans of the program
    found = re.fullmatch(r"(length|width|fingers|finger_width|pinned)_(\w+)", kind)
    if found:
        part, variable = found.groups()
        owner = sized(variable)
        return {"length":       f"The length of {owner} sits at an edge of its length band.",
                "width":        f"The width of {owner} sits at its bound of the block file.",
                "fingers":      f"The finger count of {owner} sits at its bound of the block file.",
                "finger_width": f"The finger width of {owner} sits at the edge of the swept finger span.",
                "pinned":       f"The finger count of {owner} is pinned to a whole number."}[part]
    if kind == "ratio":
        return "The mirror ratio S sits at its bound of the block file."
    if kind == "ibias":
        return "IBIAS sits at its bound of the block file."
    if kind == "itot":
        return "The supply current sits at the edge of its span in the program."
    if condition:
        return f"The program variable {kind} at {at} sits at the edge of its span."
    return "A bound of the program."


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------

def sized_design(sizing, choice, groups):
    record = choice.extra
    lines = ["## 1 Sized design", "",
             f"The design below was solved by `gwaith-posy size ota` on commit {sizing['commit']} in "
             f"{sizing['programs']} programs and {sizing['seconds']:.1f} s, for the combination that "
             f"the staged search on commit {record['commit']} chose. The free optimum's finger counts "
             "were rounded to whole numbers and pinned, and the program was solved again with a margin "
             f"of {sizing['rounding_guard'] * 100:g} % on every row; its sizes were then put on the layout "
             "grid and pinned, and a last solve found the bias. The devices of each mirror share one "
             "finger width and L, so each ratio is one of finger counts.", "",
             "The table below gives every instance of the schematic.", ""]
    rows = []
    for name, entry in sizing["instances"].items():
        rows.append((name, f"{entry['w_um']:.2f}", f"{entry['l_um']:.2f}", entry["nf"],
                     f"{entry['w_um'] / entry['nf']:.3f}"))
    lines += table(("instance", "W (um)", "L (um)", "fingers", "finger width (um)"), rows)

    lines += ["", "The bias and the totals of the design are given below. The supply current is "
                  "that of the worst condition of section 2, and the systematic offset is the one "
                  "of the last program.", ""]
    lines += table(("quantity", "value"), (
        ("IBIAS (uA)",                f"{sizing['ibias_a'] * 1e6:.3f}"),
        ("mirror ratio S = W5 / W3",  f"{sizing['ratio']:.3f}"),
        ("gate area (um2)",           f"{sizing['gate_area_um2']:.2f}"),
        ("supply current (uA)",       f"{sizing['supply_current_a'] * 1e6:.3f}"),
        ("systematic offset (mV)",    f"{sizing['systematic_offset_v'] * 1e3:.3f}")))

    boxes = {box.name: box for box in subspaces.all_subspaces()}
    lines += ["", "Each device group shares one sub-space box, given in the table below with its "
                  "span of channel length and inversion coefficient.", ""]
    rows = []
    for group, name in sizing["combination"].items():
        box = boxes[name]
        devices = groups.get(group)
        rows.append((group, ", ".join(devices) if devices else "not in the block file", name,
                     f"{box.l_low:g} to {box.l_high:g}", f"{box.ic_low:g} to {box.ic_high:g}"))
    lines += table(("group", "devices", "sub-space", "L (um)", "IC"), rows)

    held = sizing["corners"]
    others = [name for name in sizing["conditions"] if name not in held]
    lines += ["", (f"The program held the conditions {listed(held)}." if held else
                   "The program held no condition.")
              + (f" The other {counted(len(others), 'condition')} "
                 f"{'was' if len(others) == 1 else 'were'} evaluated on the solved design alone."
                 if others else " No other condition was evaluated.")]

    # Rows held tighter where the evaluation missed them
    tightened = sizing.get("tightened") or {}
    if tightened:
        lines += ["", "The program bounds gm by one fit and 1/gm by another, and the two differ by a "
                      "few percent, so a row that the program held at a condition can read below its "
                      "limit in the evaluation. Each such row was tightened at its condition by its "
                      "miss, as the table below gives, and the program solved again.", ""]
        lines += table(("row at condition", "added margin (%)"),
                       [(name, f"{margin * 100:.3f}") for name, margin in tightened.items()])
    return lines


def predicted(sizing, limits):
    conditions = sizing["conditions"]
    columns = [row for row in FIGURES if any(row in entry["rows"] for entry in conditions.values())]
    _, limit, offset_unit, samples = limits["offset_3sigma"]
    target = ota.three_sigma_target(limit, samples)
    lines = ["## 2 Predicted figures", "",
             f"The table below gives the figures that the models predict for the design of section 1 "
             f"at every condition, from the run on commit {sizing['commit']}. The unity-gain "
             "frequency is the crossing of the open-loop gain with both mirror poles, and the phase "
             "margin is the full arctangent phase there. Swing and offset are given only at the "
             "conditions that hold those rows.", ""]
    head = ["condition", "VDD (V)", "T (C)", "in program"]
    head += [f"{FIGURES[row][1]} ({limits[row][2]})" for row in columns]
    rows, missing = [], []
    for name, entry in conditions.items():
        cells = [name, f"{entry['vdd_v']:g}", f"{entry['temp_c']:g}",
                 "yes" if entry["in_program"] else "no"]
        if "figures" not in entry:
            missing.append(name)
            rows.append(cells + ["no operating point"] * len(columns))
            continue
        for row in columns:
            value = entry["figures"].get(FIGURES[row][0])
            cells.append("" if value is None else shown(value, limits[row][2]))
        rows.append(cells)
    lines += table(head, rows)
    if missing:
        lines += ["", f"The design has no operating point at {listed(missing)}, so the worst values "
                      "below are taken over the other conditions."]

    # Worst of each figure
    lines += ["", f"The table below gives the worst value of each figure against the limit of the "
                  f"specification, over the conditions that hold its row. A row is binding where its margin is below "
                  f"{100 * BINDING:.1f} %. The offset margin is taken against the program's target "
                  f"of {target:.1f} {offset_unit}, which a sigma from {samples} samples meets at two "
                  "standard errors.", ""]
    rows, missed = [], []
    for row in columns:
        sense, limit, unit, _ = limits[row]
        found = worst(conditions, row, sense)
        held = [(name, entry["margins"][row]) for name, entry in conditions.items()
                if row in entry["rows"] and "margins" in entry]
        binding = [name for name, margin in held if margin < BINDING]
        missed += [(row, name, margin) for name, margin in held if margin < 0]
        if found is None:
            rows.append((row, f"{sense} {limit:g}", unit, "no operating point", "", "", ""))
            continue
        name, value = found
        margin = conditions[name]["margins"][row]
        rows.append((row, f"{sense} {limit:g}", unit, shown(value, unit), name, percent(margin),
                     listed(binding) or "none"))
    lines += table(("row", "limit", "unit", "worst", "at", "margin (%)", "binding at"), rows)
    if missed:
        lines += ["", "The prediction misses "
                  + listed(f"{row} at {name} by {percent(-margin)} %" for row, name, margin in missed)
                  + f". The corner iteration leaves a row met within {100 * ota.SLACK:.1f} %."]
    else:
        lines += ["", "Every row is met at every condition with an operating point."]

    # Offset by pair
    for name, entry in conditions.items():
        if "offset_3sigma" not in entry["rows"] or "figures" not in entry:
            continue
        figures = entry["figures"]
        lines += ["", f"The offset at {name} is three times sigma plus the systematic term, "
                      f"{3 * figures['sigma'] * 1e3:.2f} mV plus {abs(figures['systematic']) * 1e3:.2f} mV. "
                      "Sigma of each matched pair, referred to the input, is given below.", ""]
        lines += table(("pair", "sigma (mV)"),
                       [(pair, f"{figures[f'sigma_{pair}'] * 1e3:.3f}") for pair in PAIRS]
                       + [("all four in quadrature", f"{figures['sigma'] * 1e3:.3f}")])

    # Device bounds
    bounds = [(margin, key, name) for name, entry in conditions.items()
              for key, margin in entry.get("margins", {}).items() if key not in FIGURES]
    if bounds:
        margin, key, name = min(bounds)
        lines += ["", f"Of the program's own bounds (saturation and sub-space edges) the least "
                      f"margin is {percent(margin)} %, that of {key} at {name}."]
    return lines


def tradeoffs(sizing, limits):
    conditions = sizing["conditions"]
    current = sizing["supply_current_a"]
    costs = [(cost_na(value, current), name, value)
             for name, value in sizing["sensitivities"].items() if value != 0]
    costs.sort(key=lambda item: (-item[0], item[1]))
    skipped = sorted(set(sizing["binding"]) - {name for _, name, _ in costs})
    lines = ["## 3 Trade-offs", "",
             "The sensitivity of a binding constraint is d log(I) / d log(bound) at the optimum of "
             f"the program with whole finger counts of the run on commit {sizing['commit']}, from its "
             "KKT multipliers; the last program draws every size and leaves only IBIAS free. "
             "It is negative for an upper bound and positive for a lower one. The cost is the rise "
             "of the supply current when the bound is tightened by 1 %, |sensitivity| x 0.01 x "
             f"{current * 1e6:.3f} uA. The table below gives every binding constraint with a "
             "sensitivity, by falling cost.", ""]
    rows = [(f"`{name}`", f"{value:.4f}", f"{cost:.1f}", meaning(name, conditions, limits))
            for cost, name, value in costs]
    if rows:
        lines += table(("constraint", "sensitivity", "cost (nA)", "meaning"), rows)
    else:
        lines += ["No binding constraint has a sensitivity."]
    if len(skipped) == 1:
        lines += ["", f"The binding constraint `{skipped[0]}` carries no sensitivity in the record "
                      "and is left out."]
    elif skipped:
        lines += ["", f"The binding constraints {listed(f'`{name}`' for name in skipped)} carry no "
                      "sensitivity in the record and are left out."]
    return lines


def two_cores(record, run):
    cores = min(record["workers"], record["cores"])
    if cores == 2:
        return f"The wall time of the {run} was measured on 2 cores."
    return (f"The {run} ran on {cores} cores, and a run on 2 cores is not part of its record.")


def code(text):
    return "`" + text.replace("|", "\\|") + "`"


def frequent(groups, kind):
    """The FREQUENT names of KIND most often given, with their counts.

    The names are rows for a conflict, row@condition pairs for a missed
    row and messages for an undecided solve.
    """
    counts = Counter()
    for group in groups:
        if group.kind != kind:
            continue
        if kind == search.UNDECIDED:
            counts[group.message] += group.count
        else:
            counts.update(dict(group.rows))
    return search.by_count(counts)[:FREQUENT]


def least_excess(groups):
    """(low, high) of the least excess over the conflicts of GROUPS, or None."""
    ranges = [group.least_excess for group in groups if group.kind == search.CONFLICT]
    if not ranges:
        return None
    return min(low for low, _ in ranges), max(high for _, high in ranges)


def span(low, high):
    return f"{low:.3g}" if f"{low:.3g}" == f"{high:.3g}" else f"{low:.3g} to {high:.3g}"


def results_table(outcome):
    """Sentences and the table of the typical stage by kind of result."""
    kinds = search.kind_counts(outcome.reasons)
    decided = kinds[search.CONFLICT] + kinds[search.MISSED]
    lines = [f"The typical stage decided {counted(outcome.feasible, 'combination')} feasible and "
             f"{decided:,} infeasible, {kinds[search.CONFLICT]:,} by a certified conflict and "
             f"{kinds[search.MISSED]:,} by a row missed at a condition of the program. The table "
             "below counts each kind of result. Every design of a conflicting program exceeds some "
             "constraint by at least its least excess in log space, and the range runs over the "
             "conflicting combinations. The most frequent rows of the conflicts, "
             "row@condition pairs of the missed rows and messages of the undecided solves are "
             "given with the number of combinations that name them.", ""]
    rows = [("feasible", f"{outcome.feasible:,}", "", "")]
    for kind in search.KINDS:
        named = frequent(outcome.reasons, kind)
        excess = least_excess(outcome.reasons) if kind == search.CONFLICT else None
        rows.append((RESULTS[kind], f"{kinds[kind]:,}", span(*excess) if excess else "",
                     listed(f"{code(name)} ({number:,})" for name, number in named) or "none"))
    rows.append(("all", f"{outcome.combinations:,}", "", ""))
    lines += table(("result", "combinations", "least excess (log space)", "most frequent"), rows)

    undecided = kinds[search.UNDECIDED]
    if undecided:
        lines += ["", f"The typical stage left {counted(undecided, 'combination')} undecided, "
                      "because the solvers stopped with neither a design nor a certificate of "
                      f"conflict. {'It was' if undecided == 1 else 'They were'} dropped without "
                      "proof of infeasibility."]
    else:
        lines += ["", "No combination of the typical stage was left undecided, so every one was "
                      "decided feasible or infeasible."]
    return lines


def search_section(choice, exhaustive):
    record, outcome = choice.extra, choice.outcome
    lines = ["## 4 Search", "",
             f"The combination was chosen by the staged search, run as `{record['command']}` on "
             f"commit {record['commit']} with {record['workers']} workers on {record['cores']} usable "
             f"cores in {record['seconds']:.1f} s of wall time. It chose "
             f"{search.describe(outcome.combination)} at {outcome.objective * 1e6:.3f} uA and a gate "
             f"area of {outcome.gate_area:.2f} um2, before the sizes were rounded. The programs of "
             "each stage are given below.", ""]
    lines += table(("stage", "programs", "solved"), (
        ("typical", record["typical_programs"],
         f"every combination at the typical conditions alone, {outcome.feasible} feasible"
         + (f", with {outcome.pruned} more pruned before the search" if outcome.pruned else "")),
        ("corners", record["corner_programs"],
         f"the best {record['carried']} of the typical stage, with corner iteration over every condition"),
        ("moves", record["move_programs"],
         f"neighbouring boxes of the incumbent, {counted(record['moves'], 'move')} in "
         f"{counted(record['passes'], 'pass', 'passes')}"),
        ("total", record["programs"], "")))
    lines += [""] + results_table(outcome)

    # Thesis and exhaustive runs
    thesis_minutes = THESIS_PROGRAMS * THESIS_MINUTES
    lines += ["", "The table below sets the search beside the full enumeration of thesis section 5.1 "
                  "(\"Low Power Design Methodologies in Analog Blocks of CMOS Image Sensors\"), which "
                  f"solves {THESIS_PROGRAMS:,} programs at {THESIS_MINUTES} minutes each on one core. "
                  "The time per program of a run here is its wall time over its programs.", ""]
    rows = [("thesis section 5.1", f"{THESIS_PROGRAMS:,}", f"{THESIS_MINUTES * 60}",
             f"{thesis_minutes * 60:,} ({thesis_minutes / 60:.0f} h)", "1")]
    rows.append((f"staged search, commit {record['commit']}", f"{record['programs']:,}",
                 f"{record['seconds'] / max(record['programs'], 1):.2f}",
                 f"{record['seconds']:,.1f}", f"{min(record['workers'], record['cores'])}"))
    if exhaustive is not None:
        rows.append((f"exhaustive, commit {exhaustive.get('commit', 'not recorded')}",
                     f"{exhaustive['programs']:,}",
                     f"{exhaustive['seconds'] / max(exhaustive['programs'], 1):.2f}",
                     f"{exhaustive['seconds']:,.1f}",
                     str(min(exhaustive["workers"], exhaustive["cores"]))
                     if "workers" in exhaustive and "cores" in exhaustive else "not recorded"))
    lines += table(("run", "programs", "time per program (s)", "wall time (s)", "cores"), rows)

    lines += ["", two_cores(record, "staged search")]
    if exhaustive is None:
        lines += ["", "No record of the exhaustive enumeration of every searched combination was given "
                      "for this choice, so the staged choice is not checked against it here."]
        return lines

    agrees = exhaustive["combination"] == outcome.combination
    difference = exhaustive["objective_a"] / outcome.objective - 1
    command = exhaustive.get("command")
    ran = f" as `{command}`" if command else ""
    lines += ["", f"The exhaustive enumeration{ran} solved {exhaustive['programs']:,} programs in "
                  f"{exhaustive['seconds']:,.1f} s and chose {search.describe(exhaustive['combination'])} "
                  f"at {exhaustive['objective_a'] * 1e6:.3f} uA. "
              + ("This is the staged choice." if agrees else
                 f"This is not the staged choice, and its current is {100 * difference:+.3f} % "
                 "against it.")]
    if agrees != exhaustive["agrees"]:
        lines += ["", "The exhaustive record was compared with an earlier staged choice than the "
                      "one above, so its own verdict is set aside."]

    # Decided counts of both runs
    kinds = search.kind_counts(outcome.reasons)
    staged = {"feasible": outcome.feasible, **kinds}
    lines += ["", "The table below sets the results of the exhaustive enumeration, with corner "
                  "iteration over every condition, beside those of the typical stage of the staged "
                  "search, which holds the typical conditions alone. The wall time is that of the "
                  "whole run.", ""]
    lines += table(("run", "combinations") + tuple(RESULTS.values()) + ("wall time (s)",), (
        ("staged search, typical stage", f"{outcome.combinations:,}",
         *(f"{staged[key]:,}" for key in RESULTS), f"{record['seconds']:,.1f}"),
        ("exhaustive enumeration", f"{exhaustive['programs']:,}",
         *(f"{exhaustive[key]:,}" for key in RESULTS), f"{exhaustive['seconds']:,.1f}")))
    undecided = exhaustive["undecided"]
    lines += ["", "The exhaustive enumeration left no combination undecided." if not undecided else
                  f"The exhaustive enumeration left {counted(undecided, 'combination')} undecided."]
    if "workers" in exhaustive and "cores" in exhaustive:
        lines += ["", two_cores(exhaustive, "exhaustive enumeration")]
    else:
        lines += ["", "The exhaustive record holds no core count, so its wall time on 2 cores was "
                      "not measured."]
    return lines


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def check_section(sizing):
    """The ngspice check of the design at every condition, with its calibration ratios."""
    lines = ["## 5 Check in ngspice", ""]
    entries = sizing.get("check")
    if not entries:
        lines.append(f"The design has not been checked in ngspice ({sizing.get('ngspice', 'no word')}).")
        return lines
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ReportError("the check of the sizing is garbled")
    for entry in entries:
        for key in ("row", "condition", "unit", "sense", "limit", "predicted", "simulated", "margin", "error"):
            if key not in entry:
                raise ReportError(f"a check entry has no {key}")
    ratios = sizing.get("calibration")
    lines += [f"Each row was simulated at every condition that holds it with its sign-off bench on the "
              f"sized cell drawn finger by finger, {sizing['ngspice'].removeprefix('checked: ')}. "
              "The error is ngspice over the unscaled models less one, and the margin is taken "
              "against the limit in linear units.", ""]
    if isinstance(ratios, dict) and ratios:
        lines += ["The design was solved with the calibration ratios below, each scaling its row at its "
                  "condition alone (plan section 3.3); the offset ratio is that of sigma in 500 samples.", ""]
        lines += table(("row at condition", "ratio"), [(code(name), f"{value:.4f}")
                                                      for name, value in sorted(ratios.items())])
    else:
        lines.append("The design was solved without calibration ratios.")
    lines += ["", "The least margin of each row in ngspice is given below.", ""]
    worst = {}
    for entry in entries:
        margin = entry["margin"] if entry["margin"] is not None else -math.inf
        if entry["row"] not in worst or margin < worst[entry["row"]][0]:
            worst[entry["row"]] = (margin, entry)
    lines += table(("row", "condition", "ngspice", "limit", "margin (%)"),
                   [(row, entry["condition"], f"{entry['simulated']:.4g} {entry['unit']}",
                     f"{entry['sense']} {entry['limit']:g}", f"{100 * entry['margin']:+.2f}")
                    for row, (_, entry) in sorted(worst.items())])
    lines += ["", "Every figure of the check is given below.", ""]
    lines += table(("row", "condition", "predicted", "ngspice", "error (%)", "margin (%)"),
                   [(entry["row"], entry["condition"], f"{entry['predicted']:.4g}", f"{entry['simulated']:.4g}",
                     f"{100 * entry['error']:+.2f}", f"{100 * entry['margin']:+.2f}")
                    for entry in sorted(entries, key=lambda entry: (entry["row"], entry["condition"]))])
    return lines


def named(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def document_text(sizing_path, block_path, limits_path, exhaustive_path):
    sizing = read_sizing(sizing_path)
    choice = read_search(block_path)
    groups = read_groups(block_path)
    limits = read_limits(limits_path)
    exhaustive = read_exhaustive(exhaustive_path)
    if sizing["combination"] != choice.outcome.combination:
        raise ReportError(f"{sizing_path} was solved for {search.describe(sizing['combination'])}, "
                          f"but the choice section of {block_path} holds "
                          f"{search.describe(choice.outcome.combination)}; run gwaith-posy size ota again")

    title = (f"<!-- Generated by python -m gwaith_posy.sizing_report ota from {named(sizing_path)} "
             f"and the choice section of {named(block_path)}; do not edit. -->")
    lines = [title, "", "# ota sizing", "",
             "The `ota` cell is sized by its geometric program for the least supply current at the "
             "worst condition of the specification, with every device inside the sub-space box of "
             "its group. The figures of sections 1 to 4 are those of the fitted models, and section 5 "
             "holds the design against ngspice.", ""]
    lines += sized_design(sizing, choice, groups) + [""]
    lines += predicted(sizing, limits) + [""]
    lines += tradeoffs(sizing, limits) + [""]
    lines += search_section(choice, exhaustive) + [""]
    lines += check_section(sizing)
    return "\n".join(lines) + "\n"


def write(sizing_path, block_path, limits_path, exhaustive_path, report_path):
    text = document_text(sizing_path, block_path, limits_path, exhaustive_path)
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    partial = report_path.with_name(report_path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, report_path)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gwaith_posy.sizing_report",
                                     description="write the sizing datasheet of a block")
    parser.add_argument("block", choices=BLOCKS)
    parser.add_argument("--sizing", type=Path, help="sizing record (build/BLOCK/sizing.json)")
    parser.add_argument("--block-file", type=Path, help="block facts (blocks/BLOCK.toml)")
    parser.add_argument("--limits", type=Path, help="limits file (signoff/BLOCK.limits.toml)")
    parser.add_argument("--exhaustive", type=Path, help="exhaustive record (build/BLOCK/exhaustive.json)")
    parser.add_argument("--out", type=Path, help="datasheet (doc/BLOCK_sizing.md)")
    arguments = parser.parse_args(argv)

    block = arguments.block
    out = arguments.out or ROOT / "doc" / f"{block}_sizing.md"
    try:
        write(arguments.sizing or ROOT / "build" / block / "sizing.json",
              arguments.block_file or ROOT / "blocks" / f"{block}.toml",
              arguments.limits or ROOT / "signoff" / f"{block}.limits.toml",
              arguments.exhaustive or ROOT / "build" / block / "exhaustive.json",
              out)
    except ReportError as error:
        print(f"sizing_report: {error}", file=sys.stderr)
        return 1
    print(f"sizing_report: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
