# ----------------------------------------------------------------------
# device_check.py   Sized OTA devices and mirrors against ngspice
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise, kit, ngspice, oppoint
from .blocks import ota

ROOT = Path(__file__).resolve().parents[1]

DEFAULT_SIZING  = ROOT / "build" / "ota" / "sizing.json"
DEFAULT_REPORT  = ROOT / "build" / "ota" / "devices.md"
DEFAULT_PENDING = ROOT / "signoff" / "pending"
PREFIX          = "gwaith:cases:ota_devices."

QUANTITIES         = ("id", "gm", "gds", "cdb")
CURRENT_QUANTITIES = ("gm", "gds", "cdb")
AT_CURRENT         = "at_current"

# Largest size of ngspice / prediction - 1; the gain is held to the finger ratio
TOLERANCES = {
    "gain": 0.01,
    "id":   0.10,
    "gm":   0.10,
    "gds":  0.25,    # the pfet gds models read 10 to 14 % off at the committed geometry
    "cdb":  0.20,    # every finger is modelled as inner and one outer finger is added
}

# Display unit and scale of each quantity
UNITS = {"id": ("uA", 1e-6), "gm": ("uS", 1e-6), "gds": ("nS", 1e-9), "cdb": ("fF", 1e-15),
         "gain": ("", 1.0)}

# mirror: (diode, output)
MIRRORS = {"mirror_M5": ("M3", "M5"), "mirror_M7": ("M8", "M7"), "mirror_M9": ("M10", "M9")}

# Mirrors are checked at tt and at every process extreme at the low supply
MIRROR_VDD   = 1.62    # V
SAME_SIZE    = 1e-3    # relative, of the finger widths and lengths of one mirror


class CheckError(RuntimeError):
    """The device check cannot run."""


# ----------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class SizedCondition:
    name:   str
    corner: str        # model corner, tt or process_cold or process_hot
    vdd:    float
    temp:   float
    state:  dict


@dataclass(frozen=True)
class Sizing:
    path:        Path
    combination: dict
    design:      dict
    instances:   dict      # instance: (total width um, length um, finger count)
    conditions:  dict      # name: SizedCondition, each with a predicted operating point

    @property
    def state(self):
        return self.conditions[ota.TYPICAL].state

    @property
    def vdd(self):
        return self.conditions[ota.TYPICAL].vdd


def _number(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise CheckError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def _positive(table, key, where):
    value = _number(table, key, where)
    if value <= 0:
        raise CheckError(f"{where}: {key} must be a positive number, not {value!r}")
    return value


def _table(document, key, where):
    value = document.get(key)
    if not isinstance(value, dict) or not value:
        raise CheckError(f"{where} has no {key} table")
    return value


def _condition(path, name, condition):
    where = f"{path} condition {name}"
    if not isinstance(condition, dict):
        raise CheckError(f"{where} is garbled")
    if not isinstance(condition.get("corner"), str):
        raise CheckError(f"{where} names no corner")
    if not isinstance(condition.get("state"), dict):
        raise CheckError(f"{where} has no state, so the design has no predicted operating point")
    state = {key: _positive(condition["state"], key, f"{where} state") for key in ("ibias",) + ota.STATE}
    return SizedCondition(name, condition["corner"], _positive(condition, "vdd_v", where),
                          _number(condition, "temp_c", where), state)


def read_sizing(path):
    """Design, instance sizes and the predicted operating point of every condition of a sizing file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"the sizing file {path} is missing; run gwaith-posy size ota "
                         "or give one with --sizing")
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"the sizing file {path} is not JSON: {error}") from None
    if not isinstance(document, dict):
        raise CheckError(f"the sizing file {path} is garbled: it holds no table")

    combination = _table(document, "combination", path)
    if not all(isinstance(box, str) for box in combination.values()):
        raise CheckError(f"{path}: the combination is garbled: {combination!r}")
    sizes = _table(document, "design", path)
    design = {name: _positive(sizes, name, f"{path} design") for name in ota.SIZES}

    # Instance sizes, which must be those of the design
    table = _table(document, "instances", path)
    instances = {}
    for device, names in ota.INSTANCES.items():
        _, width, length, fingers = ota.DEVICES[device]
        for name in names:
            where = f"{path} instance {name}"
            if not isinstance(table.get(name), dict):
                raise CheckError(f"{path} has no instance {name}")
            entry = tuple(_positive(table[name], key, where) for key in ("w_um", "l_um", "nf"))
            if entry[2] != round(entry[2]):
                raise CheckError(f"{where}: nf must be a whole number, not {entry[2]:g}")
            for value, size in zip(entry, (width, length, fingers)):
                if not math.isclose(value, design[size], rel_tol=1e-6):
                    raise CheckError(f"{where} is {value:g}, but the design gives {size} = {design[size]:g}")
            instances[name] = (entry[0], entry[1], int(entry[2]))

    # Operating points, the typical one first
    listed = _table(document, "conditions", path)
    if not isinstance(listed.get(ota.TYPICAL), dict):
        raise CheckError(f"{path} has no {ota.TYPICAL} condition")
    if listed[ota.TYPICAL].get("corner") != ota.TYPICAL:
        raise CheckError(f"{path}: condition {ota.TYPICAL} is at corner {listed[ota.TYPICAL].get('corner')!r}")
    conditions = {ota.TYPICAL: _condition(path, ota.TYPICAL, listed[ota.TYPICAL])}
    for name, condition in listed.items():
        if name != ota.TYPICAL:
            conditions[name] = _condition(path, name, condition)
    return Sizing(path, dict(combination), design, instances, conditions)


def mirror_conditions(block_conditions, sizing):
    """The sized conditions at which the mirrors are checked: tt and each process extreme at MIRROR_VDD.

    Each must be a condition of the limits file and carry a predicted
    operating point in the sizing file at the same corner, supply and
    temperature.
    """
    chosen = [ota.TYPICAL]
    for corner in characterise.CORNERS[1:]:
        names = [name for name, condition in block_conditions.items()
                 if condition.corner == corner and math.isclose(condition.vdd, MIRROR_VDD)]
        if not names:
            raise CheckError(f"the limits file has no condition at {corner} and {MIRROR_VDD:g} V, "
                             "so the mirrors cannot be checked there")
        chosen.append(names[0])

    found = {}
    for name in chosen:
        held = block_conditions[name]
        sized = sizing.conditions.get(name)
        if sized is None:
            raise CheckError(f"{sizing.path} has no condition {name}, so its mirror bias is not known")
        if sized.corner != held.corner or not math.isclose(sized.vdd, held.vdd) \
                or not math.isclose(sized.temp, held.temp):
            raise CheckError(f"{sizing.path}: condition {name} is at {sized.corner}, {sized.vdd:g} V and "
                             f"{sized.temp:g} C, but the limits file gives {held.corner}, {held.vdd:g} V "
                             f"and {held.temp:g} C")
        found[name] = sized
    return found


# ----------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------

def pending_rows(path):
    """Row names of a pending list, one a line, comments skipped."""
    rows = set()
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if text and not text.startswith("#"):
            rows.add(text.split()[0])
    return rows


def listed_rows(path):
    """The pending rows of this check."""
    try:
        rows = pending_rows(path)
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"the pending list {path} cannot be read: {error}") from None
    return {row for row in rows if row.startswith(PREFIX)}


# ----------------------------------------------------------------------
# Figures and verdicts
# ----------------------------------------------------------------------

def relative_error(simulated, predicted):
    return simulated / predicted - 1


def within(error, tolerance):
    return abs(error) <= tolerance


@dataclass(frozen=True)
class Figure:
    name:      str       # device or mirror
    quantity:  str
    predicted: float
    simulated: float
    bias:      str = ""  # AT_CURRENT for a device biased at its predicted current
    condition: str = ""  # condition of a mirror's worst gain

    @property
    def row(self):
        middle = f"{self.bias}." if self.bias else ""
        return f"{PREFIX}{self.name}.{middle}{self.quantity}"

    @property
    def error(self):
        return relative_error(self.simulated, self.predicted)

    @property
    def tolerance(self):
        return TOLERANCES[self.quantity]

    @property
    def met(self):
        return within(self.error, self.tolerance)


def mirror_figure(mirror, ratio, gains):
    """The gain figure of a mirror: its worst gain over the conditions of GAINS against the finger RATIO."""
    if not gains:
        raise CheckError(f"{mirror} has no simulated gain")
    condition = max(gains, key=lambda name: abs(relative_error(gains[name], ratio)))
    return Figure(mirror, "gain", ratio, gains[condition], condition=condition)


def judge(figures, listed):
    """Verdict of each figure's row, and the failures of the check.

    LISTED holds the pending rows of this check. A missed row must be
    listed, and a listed row must name a figure that is missed.
    """
    verdicts, failures = {}, []
    for figure in figures:
        pending = figure.row in listed
        words = f"{100 * figure.error:+.2f} % against {100 * figure.tolerance:g} %"
        if figure.met:
            verdicts[figure.row] = "met, listed" if pending else "met"
            if pending:
                failures.append(f"{figure.row} is met at {words}, so it must leave the pending list")
        else:
            verdicts[figure.row] = "missed, listed" if pending else "missed"
            if not pending:
                failures.append(f"{figure.row} misses at {words} and is not on the pending list")
    for row in sorted(set(listed) - {figure.row for figure in figures}):
        failures.append(f"{row} is on the pending list, but the check has no such figure")
    return verdicts, failures


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def mirror_deck(device, diode, output, current, vds, vdd):
    """The deck of a diode fed CURRENT and its mirror with the drain at VDS.

    DIODE and OUTPUT are (total width um, length um, finger count), each
    drawn as single-finger instances. VDS is Vsd for the pfet, whose
    sources and well sit at VDD.
    """
    model = f"sky130_fd_pr__{device}"
    pfet = device.startswith("pfet")
    rail = "supply" if pfet else "0"
    source = f"Ireference gate 0 DC {current:.9g}" if pfet else f"Ireference supply gate DC {current:.9g}"
    lines = [f"* current mirror of {model}, {diode[2]} to {output[2]} fingers",
             f"Vsupply supply 0 {vdd:.9g}",
             source,
             "Vdiode gate diode_drain 0",
             *oppoint.fingers("Xdiode", "diode_drain", "gate", rail, rail, device, *diode),
             f"Voutput drain 0 {vdd - vds if pfet else vds:.9g}",
             *oppoint.fingers("Xoutput", "drain", "gate", rail, rail, device, *output),
             ".control",
             "set numdgt=12",
             "op",
             "let diode_current = abs(i(Vdiode))",
             "let output_current = abs(i(Voutput))",
             f"let diode_voltage = {'v(supply) - v(gate)' if pfet else 'v(gate)'}",
             "print diode_current", "print output_current", "print diode_voltage",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_currents(device, diode, output, current, vds, vdd, name="mirror", corner=ota.TYPICAL):
    """ngspice's currents of a diode fed CURRENT and of its mirror, at a model CORNER.

    CORNER is tt or process_cold or process_hot. The diode voltage is
    returned as Vgs or Vsg.
    """
    process, temperature = characterise.parse_corner(corner)
    figures = ngspice.run(mirror_deck(device, diode, output, current, vds, vdd),
                          ("diode_current", "output_current", "diode_voltage"),
                          corner=process, vdd=vdd, temp=temperature, name=name).figures
    if figures["diode_current"] <= 0 or figures["output_current"] <= 0:
        raise CheckError(f"the sky130_fd_pr__{device} mirror deck at {corner} reads no current "
                         f"(diode {figures['diode_current']:g} A, output {figures['output_current']:g} A)")
    return figures


def finger_ratio(mirror, diode, output):
    """The output's finger count over the diode's, for fingers of one width and length."""
    (diode_width, diode_length, diode_count), (output_width, output_length, output_count) = diode, output
    if not (math.isclose(diode_width / diode_count, output_width / output_count, rel_tol=SAME_SIZE)
            and math.isclose(diode_length, output_length, rel_tol=SAME_SIZE)):
        raise CheckError(f"{mirror} has fingers of {diode_width / diode_count:g} by {diode_length:g} um at the "
                         f"diode and {output_width / output_count:g} by {output_length:g} um at the output, "
                         "so its gain is not a finger ratio")
    return output_count / diode_count


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class MirrorRun:
    condition: str
    corner:    str
    vdd:       float
    reference: float       # A, predicted diode current
    output_v:  float       # V, predicted output Vds or Vsd
    diode_v:   tuple       # V, predicted and ngspice diode voltage
    gain:      float


@dataclass(frozen=True)
class Check:
    sizing:    Sizing
    points:    dict      # device: predicted terminal values at tt
    biases:    dict      # device: ngspice bias at tt
    servo:     dict      # device: gate voltage that carries the predicted current
    devices:   list      # Figure of each device and quantity, at the predicted bias and current
    mirrors:   list      # Figure of each mirror, its worst gain
    runs:      dict      # mirror: MirrorRun of each condition


def bias_of(sizing, device, point, body):
    width, length, count = sizing.instances[device]
    vsb = point["vsb_phi"] - body if "vsb_phi" in point else 0.0
    return {"w": width, "l": length, "nf": count, "vsb": vsb, "vgs": point["vgs"], "vds": point["vds"]}


def run_check(sizing_path, models_folder=None, jobs=2):
    sizing = read_sizing(sizing_path)
    facts, rows, conditions, models = ota.load(models_folder=models_folder)
    block = ota.Block(facts, rows, conditions, models, sizing.combination)
    body = models.body(ota.NFET)
    points = ota.terminals(sizing.state, sizing.vdd, block.vout, body)
    checked = mirror_conditions(block.conditions, sizing)
    ratios = {mirror: finger_ratio(mirror, sizing.instances[diode], sizing.instances[output])
              for mirror, (diode, output) in MIRRORS.items()}

    def model(device, quantity, point):
        return block.model(device, ota.TYPICAL, quantity, sizing.design, point, program=False)

    predicted = {device: {quantity: model(device, quantity, points[device]) for quantity in QUANTITIES}
                 for device in ota.SIZED}
    biases = {device: bias_of(sizing, device, points[device], body) for device in ota.SIZED}
    kit.check_kit()
    for name in characterise.MODELS.values():
        kit.check_device(name)

    # ngspice runs
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        device_runs = {device: pool.submit(oppoint.operating_point, ota.SIZED[device][0], biases[device],
                                           name=f"devices_{device}")
                       for device in ota.SIZED}
        current_runs = {device: pool.submit(oppoint.current_point, ota.SIZED[device][0], biases[device],
                                            points[device]["id"], name=f"devices_{device}_current")
                        for device in ota.SIZED}
        mirror_runs = {}
        for mirror, (diode, output) in MIRRORS.items():
            kind = ota.DEVICES[diode][0]
            for name, condition in checked.items():
                at = ota.terminals(condition.state, condition.vdd, block.vout, body)
                mirror_runs[mirror, name] = (at, pool.submit(
                    mirror_currents, kind, sizing.instances[diode], sizing.instances[output], at[diode]["id"],
                    at[output]["vds"], condition.vdd, name=f"devices_{mirror}_{name}", corner=condition.corner))
        simulated = {device: run.result() for device, run in device_runs.items()}
        at_current = {device: run.result() for device, run in current_runs.items()}
        mirrored = {key: (at, run.result()) for key, (at, run) in mirror_runs.items()}

    # Devices at the predicted bias, then at the predicted current
    devices = [Figure(device, quantity, predicted[device][quantity], simulated[device][quantity])
               for device in ota.SIZED for quantity in QUANTITIES]
    servo = {device: voltage for device, (_, voltage) in at_current.items()}
    for device in ota.SIZED:
        point = {**points[device], "vgs": servo[device]}
        found, _ = at_current[device]
        devices += [Figure(device, quantity, model(device, quantity, point), found[quantity], AT_CURRENT)
                    for quantity in CURRENT_QUANTITIES]

    # Mirrors, each at its worst condition
    mirrors, runs = [], {}
    for mirror, (diode, output) in MIRRORS.items():
        runs[mirror] = []
        for name, condition in checked.items():
            at, found = mirrored[mirror, name]
            runs[mirror].append(MirrorRun(name, condition.corner, condition.vdd, at[diode]["id"],
                                          at[output]["vds"], (at[diode]["vgs"], found["diode_voltage"]),
                                          found["output_current"] / found["diode_current"]))
        mirrors.append(mirror_figure(mirror, ratios[mirror], {run.condition: run.gain for run in runs[mirror]}))

    for figure in devices + mirrors:
        if not (math.isfinite(figure.predicted) and figure.predicted > 0 and math.isfinite(figure.simulated)):
            raise CheckError(f"{figure.name} {figure.quantity} has no usable figure: prediction "
                             f"{figure.predicted!r}, ngspice {figure.simulated!r}")
    return Check(sizing, points, biases, servo, devices, mirrors, runs)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _value(quantity, value):
    return f"{value / UNITS[quantity][1]:.4g}"


def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _figure_rows(figures, verdicts):
    lines = ["| device | quantity | unit | prediction | ngspice | error | tolerance | result |",
             "|---|---|---|---|---|---|---|---|"]
    for figure in figures:
        lines.append(_row([figure.name, figure.quantity, UNITS[figure.quantity][0],
                           _value(figure.quantity, figure.predicted), _value(figure.quantity, figure.simulated),
                           f"{100 * figure.error:+.2f} %", f"{100 * figure.tolerance:g} %",
                           verdicts[figure.row]]))
    return lines


def report(check, verdicts, failures, pending_path):
    sizing = check.sizing
    boxes = ", ".join(f"{group} {box}" for group, box in sizing.combination.items())
    lines = [f"<!-- Generated by gwaith-posy devices (gwaith_posy/device_check.py) from "
             f"{shown(sizing.path)}; do not edit. -->", "",
             "# OTA devices against ngspice", "",
             f"The sized OTA of `{shown(sizing.path)}` ({boxes}) is set up device by device in ngspice "
             f"at its predicted {ota.TYPICAL} operating point, at {sizing.vdd:g} V and 27 C, and mirror by "
             f"mirror at {ota.TYPICAL} and at every process extreme at {MIRROR_VDD:g} V. A device of N fingers "
             "is drawn as N instances of one finger, each with the mean drain and source diffusion of a row "
             "of N fingers, and its figures are the sums over its fingers. Every figure is read as the error "
             "ngspice / prediction - 1 and held to the tolerance of its quantity.", ""]

    lines += ["## 1 Tolerances", "",
              "The tolerances below hold for every device and mirror. The gain of a mirror is held to "
              "the ratio of its finger counts.", "",
              "| quantity | tolerance |", "|---|---|"]
    lines += [_row([quantity, f"{100 * tolerance:g} %"]) for quantity, tolerance in TOLERANCES.items()]

    lines += ["", "## 2 Bias", "",
              "Each device is simulated alone at the predicted terminal voltages below. pfet voltages are "
              "Vsg and Vsd, and Vsb lifts the source of M1 above its grounded bulk. The currents are the "
              "program's. The last column gives the gate voltage at which ngspice carries that current at "
              "the same Vds and Vsb.", "",
              "| device | type | W (um) | L (um) | nf | Vgs (V) | Vds (V) | Vsb (V) | Id (uA) | Vgs at Id (V) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for device, bias in check.biases.items():
        lines.append(_row([device, ota.SIZED[device][0], f"{bias['w']:g}", f"{bias['l']:g}",
                           str(bias["nf"]), f"{bias['vgs']:.4f}", f"{bias['vds']:.4f}", f"{bias['vsb']:.4f}",
                           _value("id", check.points[device]["id"]), f"{check.servo[device]:.4f}"]))

    lines += ["", "## 3 Devices at the predicted bias", "",
              "The fitted models are compared with ngspice at the predicted terminal voltages below. gm and "
              "gds are the slopes of the drain current by 1 mV steps each way, and cdb is composed from the "
              "junction and intrinsic drain charge as the fit composes it. The cdb model takes every finger "
              "as an inner one and adds one outer finger.", ""]
    lines += _figure_rows([figure for figure in check.devices if not figure.bias], verdicts)

    lines += ["", "## 4 Devices at the predicted current", "",
              "Each device is biased again with its gate at the voltage of section 2, so that it carries "
              "the predicted current, and the models are taken at that gate voltage and current.", ""]
    lines += _figure_rows([figure for figure in check.devices if figure.bias == AT_CURRENT], verdicts)

    lines += ["", "## 5 Mirrors", "",
              "Each mirror is simulated alone, its diode fed the reference current predicted at the "
              "condition by an ideal source and its output drain held at the predicted voltage. The pfet "
              "sources sit at VDD. The gain is the output current over the diode current, and each mirror's "
              "row takes its worst condition.", "",
              "| mirror | fingers | condition | reference (uA) | output V (V) | diode V predicted (V) "
              "| diode V ngspice (V) | gain | error |",
              "|---|---|---|---|---|---|---|---|---|"]
    for figure in check.mirrors:
        diode, output = MIRRORS[figure.name]
        counts = f"{sizing.instances[diode][2]} to {sizing.instances[output][2]}"
        for run in check.runs[figure.name]:
            lines.append(_row([figure.name, counts, run.condition, _value("id", run.reference),
                               f"{run.output_v:.4f}", f"{run.diode_v[0]:.4f}", f"{run.diode_v[1]:.4f}",
                               f"{run.gain:.4f}", f"{100 * relative_error(run.gain, figure.predicted):+.2f} %"]))
    lines += ["", "The worst gain of each mirror is judged below.", "",
              "| mirror | finger ratio | worst condition | gain | error | tolerance | result |",
              "|---|---|---|---|---|---|---|"]
    for figure in check.mirrors:
        lines.append(_row([figure.name, f"{figure.predicted:.4f}", figure.condition, f"{figure.simulated:.4f}",
                           f"{100 * figure.error:+.2f} %", f"{100 * figure.tolerance:g} %",
                           verdicts[figure.row]]))

    lines += ["", "## 6 Misses", ""]
    missed = [figure for figure in check.devices + check.mirrors if not figure.met]
    if missed:
        lines += [f"The rows below miss their tolerance. Each must be listed in `{shown(pending_path)}`.", "",
                  "| row | error | tolerance | listed |", "|---|---|---|---|"]
        lines += [_row([f"`{figure.row}`", f"{100 * figure.error:+.2f} %", f"{100 * figure.tolerance:g} %",
                        "yes" if verdicts[figure.row] == "missed, listed" else "no"]) for figure in missed]
    else:
        lines.append("Every figure meets its tolerance.")
    lines.append("")
    if failures:
        lines += ["The check fails for these reasons:", ""] + [f"- {failure}" for failure in failures]
    else:
        lines.append(f"The check passes against `{shown(pending_path)}`.")
    return "\n".join(lines) + "\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="gwaith-posy devices",
                                     description="Check the sized OTA's devices and mirrors against ngspice.")
    parser.add_argument("--sizing", type=Path, default=DEFAULT_SIZING,
                        help="sizing file (default: build/ota/sizing.json)")
    parser.add_argument("--pending", type=Path, default=DEFAULT_PENDING,
                        help="pending list of missed rows (default: signoff/pending)")
    parser.add_argument("--models", type=Path, help="folder of model files (default: models/)")
    parser.add_argument("--report", type=Path, default=DEFAULT_REPORT,
                        help="report to write (default: build/ota/devices.md)")
    parser.add_argument("--jobs", type=characterise.jobs_argument, default=2,
                        help="ngspice runs at a time (default: 2)")
    args = parser.parse_args(argv)

    try:
        listed = listed_rows(args.pending)
        check = run_check(args.sizing, args.models, args.jobs)
        verdicts, failures = judge(check.devices + check.mirrors, listed)
        text = report(check, verdicts, failures, args.pending)
        write(args.report, text)
    except (CheckError, ota.BlockError, ngspice.SpiceError, kit.KitError, OSError) as error:
        print(f"gwaith-posy devices: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    for failure in failures:
        print(f"gwaith-posy devices: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
