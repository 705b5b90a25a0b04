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

QUANTITIES = ("id", "gm", "gds", "cdb")

# Largest size of ngspice / prediction - 1
TOLERANCES = {
    "gain": 0.05,    # both currents of a mirror share most of their model error
    "id":   0.10,
    "gm":   0.10,
    "gds":  0.25,    # the pfet gds models read 10 to 14 % off at the committed geometry
    "cdb":  0.20,    # one max-monomial in nf follows the odd and even drain sharing only on average
}

# Display unit and scale of each quantity
UNITS = {"id": ("uA", 1e-6), "gm": ("uS", 1e-6), "gds": ("nS", 1e-9), "cdb": ("fF", 1e-15),
         "gain": ("", 1.0)}

# mirror: (diode, output)
MIRRORS = {"mirror_M5": ("M3", "M5"), "mirror_M7": ("M8", "M7"), "mirror_M9": ("M10", "M9")}


class CheckError(RuntimeError):
    """The device check cannot run."""


# ----------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Sizing:
    path:        Path
    combination: dict
    design:      dict
    instances:   dict      # instance: (total width um, length um, finger count)
    state:       dict
    vdd:         float


def _positive(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise CheckError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise CheckError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def _table(document, key, where):
    value = document.get(key)
    if not isinstance(value, dict) or not value:
        raise CheckError(f"{where} has no {key} table")
    return value


def read_sizing(path):
    """Design, instance sizes and the tt operating point of a sizing file."""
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

    # Typical operating point
    conditions = _table(document, "conditions", path)
    condition = conditions.get(ota.TYPICAL)
    if not isinstance(condition, dict):
        raise CheckError(f"{path} has no {ota.TYPICAL} condition")
    if condition.get("corner") != ota.TYPICAL:
        raise CheckError(f"{path}: condition {ota.TYPICAL} is at corner {condition.get('corner')!r}")
    where = f"{path} condition {ota.TYPICAL}"
    if not isinstance(condition.get("state"), dict):
        raise CheckError(f"{where} has no state, so the design has no predicted operating point")
    state = {name: _positive(condition["state"], name, f"{where} state") for name in ("ibias",) + ota.STATE}
    return Sizing(path, dict(combination), design, instances, state, _positive(condition, "vdd_v", where))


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

    @property
    def row(self):
        return f"{PREFIX}{self.name}.{self.quantity}"

    @property
    def error(self):
        return relative_error(self.simulated, self.predicted)

    @property
    def tolerance(self):
        return TOLERANCES[self.quantity]

    @property
    def met(self):
        return within(self.error, self.tolerance)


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

def _instance(name, drain, rail, model, size):
    width, length, count = size
    shape = " ".join(f"{key}={value:.6g}" for key, value in characterise.diffusion(width, count).items())
    return f"{name} {drain} gate {rail} {rail} {model} L={length:.6g} W={width:.6g} nf={count} {shape}"


def mirror_currents(device, diode, output, current, vds, vdd, name="mirror"):
    """ngspice's currents of a diode fed CURRENT and of its mirror with the drain at VDS.

    DIODE and OUTPUT are (total width um, length um, finger count). VDS is
    Vsd for the pfet, whose sources and well sit at VDD. The diode voltage
    is returned as Vgs or Vsg.
    """
    model = f"sky130_fd_pr__{device}"
    pfet = device.startswith("pfet")
    rail = "supply" if pfet else "0"
    source = f"Ireference gate 0 DC {current:.9g}" if pfet else f"Ireference supply gate DC {current:.9g}"
    lines = [f"* current mirror of {model}",
             f"Vsupply supply 0 {vdd:.9g}",
             source,
             "Vdiode gate diode_drain 0",
             _instance("Xdiode", "diode_drain", rail, model, diode),
             f"Voutput drain 0 {vdd - vds if pfet else vds:.9g}",
             _instance("Xoutput", "drain", rail, model, output),
             ".control",
             "set numdgt=12",
             "op",
             "let diode_current = abs(i(Vdiode))",
             "let output_current = abs(i(Voutput))",
             f"let diode_voltage = {'v(supply) - v(gate)' if pfet else 'v(gate)'}",
             "print diode_current", "print output_current", "print diode_voltage",
             ".endc", ".end"]
    figures = ngspice.run("\n".join(lines) + "\n", ("diode_current", "output_current", "diode_voltage"),
                          vdd=vdd, name=name).figures
    if figures["diode_current"] <= 0 or figures["output_current"] <= 0:
        raise CheckError(f"the {model} mirror deck reads no current (diode {figures['diode_current']:g} A, "
                         f"output {figures['output_current']:g} A)")
    return figures


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    sizing:    Sizing
    points:    dict      # device: predicted terminal values
    biases:    dict      # device: ngspice bias
    devices:   list      # Figure of each device and quantity
    mirrors:   list      # Figure of each mirror
    diodes:    dict      # mirror: (reference current, output voltage, predicted and ngspice diode voltage)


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

    # Predictions
    predicted = {device: {quantity: block.model(device, ota.TYPICAL, quantity, sizing.design,
                                                points[device], program=False)
                          for quantity in QUANTITIES}
                 for device in ota.SIZED}
    biases = {device: bias_of(sizing, device, points[device], body) for device in ota.SIZED}
    kit.check_kit()
    for model in characterise.MODELS.values():
        kit.check_device(model)

    # ngspice runs
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        device_runs = {device: pool.submit(oppoint.operating_point, ota.SIZED[device][0], biases[device],
                                           name=f"devices_{device}")
                       for device in ota.SIZED}
        mirror_runs = {}
        for mirror, (diode, output) in MIRRORS.items():
            kind = ota.DEVICES[diode][0]
            mirror_runs[mirror] = pool.submit(mirror_currents, kind, sizing.instances[diode],
                                              sizing.instances[output], points[diode]["id"],
                                              points[output]["vds"], sizing.vdd, name=f"devices_{mirror}")
        simulated = {device: run.result() for device, run in device_runs.items()}
        mirrored = {mirror: run.result() for mirror, run in mirror_runs.items()}

    devices = [Figure(device, quantity, predicted[device][quantity], simulated[device][quantity])
               for device in ota.SIZED for quantity in QUANTITIES]
    mirrors, diodes = [], {}
    for mirror, (diode, output) in MIRRORS.items():
        found = mirrored[mirror]
        mirrors.append(Figure(mirror, "gain", points[output]["id"] / points[diode]["id"],
                              found["output_current"] / found["diode_current"]))
        diodes[mirror] = (points[diode]["id"], points[output]["vds"], points[diode]["vgs"],
                          found["diode_voltage"])
    for figure in devices + mirrors:
        if not (math.isfinite(figure.predicted) and figure.predicted > 0 and math.isfinite(figure.simulated)):
            raise CheckError(f"{figure.name} {figure.quantity} has no usable figure: prediction "
                             f"{figure.predicted!r}, ngspice {figure.simulated!r}")
    return Check(sizing, points, biases, devices, mirrors, diodes)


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


def report(check, verdicts, failures, pending_path):
    sizing = check.sizing
    boxes = ", ".join(f"{group} {box}" for group, box in sizing.combination.items())
    lines = [f"<!-- Generated by gwaith-posy devices (gwaith_posy/device_check.py) from "
             f"{shown(sizing.path)}; do not edit. -->", "",
             "# OTA devices against ngspice", "",
             f"The sized OTA of `{shown(sizing.path)}` ({boxes}) is set up device by device in ngspice "
             f"at its predicted {ota.TYPICAL} operating point, at {sizing.vdd:g} V and 27 C. Every figure "
             "is read as the error ngspice / prediction - 1 and held to the tolerance of its quantity.", ""]

    lines += ["## 1 Tolerances", "",
              "The tolerances below hold for every device and mirror.", "",
              "| quantity | tolerance |", "|---|---|"]
    lines += [_row([quantity, f"{100 * tolerance:g} %"]) for quantity, tolerance in TOLERANCES.items()]

    lines += ["", "## 2 Bias", "",
              "Each device is simulated alone at the predicted terminal voltages below, with the "
              "diffusion areas of the xschem symbols. pfet voltages are Vsg and Vsd, and Vsb lifts "
              "the source of M1 above its grounded bulk. The currents are the program's.", "",
              "| device | type | W (um) | L (um) | nf | Vgs (V) | Vds (V) | Vsb (V) | Id (uA) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for device, bias in check.biases.items():
        lines.append(_row([device, ota.SIZED[device][0], f"{bias['w']:g}", f"{bias['l']:g}",
                           str(bias["nf"]), f"{bias['vgs']:.4f}", f"{bias['vds']:.4f}", f"{bias['vsb']:.4f}",
                           _value("id", check.points[device]["id"])]))

    lines += ["", "## 3 Devices", "",
              "The fitted models are compared with ngspice below. gm and gds are the slopes of the "
              "drain current by 1 mV steps each way, and cdb is composed from the junction and "
              "intrinsic drain charge as the fit composes it.", "",
              "| device | quantity | unit | prediction | ngspice | error | tolerance | result |",
              "|---|---|---|---|---|---|---|---|"]
    for figure in check.devices:
        lines.append(_row([figure.name, figure.quantity, UNITS[figure.quantity][0],
                           _value(figure.quantity, figure.predicted), _value(figure.quantity, figure.simulated),
                           f"{100 * figure.error:+.2f} %", f"{100 * figure.tolerance:g} %",
                           verdicts[figure.row]]))

    lines += ["", "## 4 Mirrors", "",
              "Each mirror is simulated alone, its diode fed the predicted reference current by an ideal "
              "source and its output drain held at the predicted voltage. The pfet sources sit at VDD. "
              "The gain is the output "
              "current over the diode current, and the program's gain is the ratio of the two "
              "predicted currents.", "",
              "| mirror | diode | reference (uA) | output V (V) | diode V predicted (V) | diode V ngspice (V) "
              "| gain predicted | gain ngspice | error | tolerance | result |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for figure in check.mirrors:
        current, voltage, predicted, simulated = check.diodes[figure.name]
        lines.append(_row([figure.name, MIRRORS[figure.name][0], _value("id", current), f"{voltage:.4f}",
                           f"{predicted:.4f}", f"{simulated:.4f}", f"{figure.predicted:.4f}",
                           f"{figure.simulated:.4f}", f"{100 * figure.error:+.2f} %",
                           f"{100 * figure.tolerance:g} %", verdicts[figure.row]]))

    lines += ["", "## 5 Misses", ""]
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
