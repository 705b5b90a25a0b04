# ----------------------------------------------------------------------
# design_score.py   Model error at a sized design's own geometry
# ----------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import os
import re
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, fit, kit, model_report, ngspice, oppoint, subspaces
from .blocks import ota

ROOT = Path(__file__).resolve().parents[1]

DEFAULT_DESIGN = ROOT / "build" / "ota" / "sizing.json"
SIZE_KEYS      = ("w_um", "l_um", "nf")


class DesignError(RuntimeError):
    """The design file cannot be scored."""


# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Geometry:
    name:      str       # first instance of the geometry
    instances: tuple
    device:    str
    w:         float     # um, total width
    l:         float     # um
    nf:        int

    @property
    def finger(self):
        return self.w / self.nf


def schematic_types():
    """The device type of every instance of the ota schematic."""
    return {instance: ota.DEVICES[device][0]
            for device, instances in ota.INSTANCES.items() for instance in instances}


def _size(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise DesignError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def read_design(path):
    """The distinct geometries of the sizing file PATH, in the file's order.

    Instances of one type and one size share a geometry, as M2 shares
    that of M1. An instance takes its type from the ota schematic, or
    from its own "device" key, which must then agree with the schematic.
    """
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"the design file {path} is missing; run gwaith-posy size ota "
                          f"or give one with --design")
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DesignError(f"the design file {path} is not JSON: {error}") from None
    if not isinstance(document, dict):
        raise DesignError(f"the design file {path} is garbled: it holds no table")
    named_kit = document.get("kit", kit.PDK)
    if named_kit != kit.PDK:
        raise DesignError(f"the design file {path} is for kit {named_kit!r}, not {kit.PDK}")
    instances = document.get("instances")
    if not isinstance(instances, dict) or not instances:
        raise DesignError(f"the design file {path} has no instances table")

    known = schematic_types()
    groups = {}
    for instance, entry in instances.items():
        where = f"{path}: instance {instance}"
        if not isinstance(entry, dict):
            raise DesignError(f"{where} is garbled")
        missing = [key for key in SIZE_KEYS if key not in entry]
        if missing:
            raise DesignError(f"{where} has no {', '.join(missing)}")
        width, length, count = (_size(entry, key, where) for key in SIZE_KEYS)
        if count != round(count):
            raise DesignError(f"{where}: nf must be a whole number, not {count:g}")

        device = entry.get("device", known.get(instance))
        if device is None:
            raise DesignError(f"{where} is not in the ota schematic and names no device type")
        if device not in characterise.DEVICES:
            raise DesignError(f"{where} names device type {device!r}, "
                              f"expected one of {', '.join(characterise.DEVICES)}")
        if instance in known and device != known[instance]:
            raise DesignError(f"{where} names device type {device}, "
                              f"but the ota schematic draws a {known[instance]}")

        least, most = subspaces.LENGTH_BANDS[0][1], subspaces.LENGTH_BANDS[-1][2]
        if not least - 1e-9 <= length <= most + 1e-9:
            raise DesignError(f"{where}: L {length:g} um is outside every sub-space, "
                              f"{least:g} to {most:g} um")

        key = (device, round(width, 6), round(length, 6), int(round(count)))
        groups.setdefault(key, []).append(instance)

    return [Geometry(names[0], tuple(names), device, width, length, count)
            for (device, width, length, count), names in groups.items()]


# ----------------------------------------------------------------------
# Scoring
# ----------------------------------------------------------------------

def owners(document, length, ic):
    """Name of the sub-space that holds each point, or "" where none does.

    A length on a band edge sits in two boxes, and the first in the
    model file takes it, as fit.subspace_of does.
    """
    names = np.full(np.shape(length), "", dtype=object)
    for name, entry in document["subspaces"].items():
        box = subspaces.Subspace(name, *entry["l_um"], *entry["ic"])
        names[(names == "") & box.holds(length, ic)] = name
    return names


def reference(columns, quantity, mask):
    source, inverted = fit.QUANTITIES[quantity][:2]
    values = columns[source][mask]
    return 1 / values if inverted else values


def summary(errors):
    if errors.size == 0:
        return {"mean": None, "max": None, "points": 0}
    size = np.abs(errors)
    return {"mean": float(f"{size.mean():.6g}"), "max": float(f"{size.max():.6g}"), "points": int(errors.size)}


def predicted(document, name, quantity, columns, mask):
    """A model's value per finger at the points of MASK, or None where the sub-space lacks a part of it.

    A diffusion capacitance of a device of nf fingers alone in a row
    takes its end columns as outer fingers and the rest as inner ones, as
    the OTA program does for a whole count.
    """
    quantities = document["subspaces"][name]["quantities"]
    if quantity not in quantities:
        return None
    value = fit.predict_points(document, name, quantity, columns, mask)
    if quantity in ota.DIFFUSION:
        outer = f"{quantity}_outer"
        if outer not in quantities:
            return None
        count = np.rint(columns["nf"][mask])
        ends = np.minimum(count % 2 if quantity == "cdb" else 2 - count % 2, count)
        value = (value * (count - ends) + fit.predict_points(document, name, outer, columns, mask) * ends) / count
    return value


def score_points(document, device, columns, mask):
    """Errors of every quantity of the model file DOCUMENT at the points of MASK.

    COLUMNS hold the device's figures per finger, its sums over the
    fingers divided by the finger count nf, which is a column too. Each
    quantity gives the mean and largest size of model / ngspice - 1 over
    the points that its fits would have taken (saturated, within the
    supply, at Vsb = 0 unless fitted in Vsb, cgd not floored), with a
    part per sub-space. Usable points outside every sub-space, and those
    in a sub-space without a model of the quantity, are counted apart.
    The outer-finger capacitances are scored inside cdb and csb alone.
    """
    ic = subspaces.inversion_coefficient(columns["id"], columns["w"], columns["l"], document["i0_a"])
    saturated = (columns["vds"] >= columns["vdsat"] + fit.SATURATION_MARGIN) & fit.reachable(columns)
    grounded = np.abs(columns["vsb"]) <= 1e-9
    names = owners(document, columns["l"], ic)

    result = {}
    for quantity in document["variables"]:
        if quantity in fit.OUTER_QUANTITIES:
            continue
        usable = mask & saturated
        if quantity not in fit.BODY_QUANTITIES[device]:
            usable = usable & grounded
        if quantity == "cgd":
            usable = usable & ~columns["cgd_floored"]

        found, parts, unmodelled = [], {}, 0
        for name in document["subspaces"]:
            chosen = usable & (names == name)
            if not chosen.any():
                continue
            value = predicted(document, name, quantity, columns, chosen)
            if value is None:
                unmodelled += int(chosen.sum())
                continue
            errors = value / reference(columns, quantity, chosen) - 1
            parts[name] = summary(errors)
            found.append(errors)
        result[quantity] = {**summary(np.concatenate(found) if found else np.zeros(0)),
                            "outside": int((usable & (names == "")).sum()), "unmodelled": unmodelled,
                            "subspaces": parts}
    return result


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def deck(device, corner, length, geometries, grid):
    """The deck of one length: every geometry on every body plane, on one gate and drain.

    A geometry of nf fingers is nf single-finger instances with the mean
    diffusion of a row of nf fingers. Returns the text and the instance
    names of each (geometry, body plane).
    """
    model = characterise.MODELS[device]
    pfet = device == "pfet_01v8"

    # pfet sources count Vsg and Vsd up from the gate and drain
    lines = [f"* score {device} {corner}, L {length:g} um",
             "Vgate  0 g 0" if pfet else "Vgate  g 0 0",
             "Vdrain 0 d 0" if pfet else "Vdrain d 0 0"]
    names = {}
    for body_index, body in enumerate(grid.body):
        terminals = f"b{body_index} 0" if pfet else f"0 b{body_index}"
        lines.append(f"Vbody{body_index} {terminals} {body:g}")
        for index, geometry in enumerate(geometries):
            prefix = f"xg{index}b{body_index}"
            lines += oppoint.fingers(prefix, "d", "g", "0", f"b{body_index}", device, geometry.w, length,
                                     geometry.nf)
            names[index, body_index] = oppoint.finger_names(prefix, geometry.nf)

    saved = [kit.device_quantity(name, model, quantity)
             for instances in names.values() for name in instances for quantity in characterise.OPERATING]
    lines += [".control", "save v(g) v(d)"]
    lines += ["save " + " ".join(saved[i:i + 8]) for i in range(0, len(saved), 8)]
    lines.append("dc Vdrain {:g} {:g} {:g} Vgate {:g} {:g} {:g}".format(*grid.drain, *grid.gate))
    lines += [f"write {characterise.RAW}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def sweep_design(device, corner, length, geometries, grid):
    """Run the deck of one length and return each geometry's quantities per finger.

    Arrays are shaped (1, geometries, body, Vgs, Vds), each the sum over
    a geometry's fingers divided by its finger count.
    """
    start = time.monotonic()
    process, temperature = characterise.parse_corner(corner)
    model = characterise.MODELS[device]
    text, names = deck(device, corner, length, geometries, grid)
    vectors = ["v(g)", "v(d)"] + [characterise.raw_name(name, model, quantity)
                                  for instances in names.values() for name in instances
                                  for quantity in characterise.OPERATING]
    run = ngspice.run(text, corner=process, temp=temperature,
                      name=f"score-{device}-{corner}-l{length:g}", raw=characterise.RAW, vectors=vectors)
    where = f" (run folder {run.folder})"

    vgs, vds = grid.vgs, grid.vds
    shape = (len(vgs), len(vds))
    points = len(run.vectors["v(g)"])
    if points != len(vgs) * len(vds):
        raise characterise.SweepError(f"the score deck of L {length:g} um has {points} points, "
                                      f"expected {len(vgs)} by {len(vds)}{where}")
    sign = -1 if device == "pfet_01v8" else 1
    if (not np.allclose(sign * run.vectors["v(g)"].reshape(shape), vgs[:, None], rtol=0, atol=1e-9)
            or not np.allclose(sign * run.vectors["v(d)"].reshape(shape), vds[None, :], rtol=0, atol=1e-9)):
        raise characterise.SweepError(f"the score deck of L {length:g} um is off its grid{where}")

    # Sums over the fingers, per finger
    values = {}
    for quantity in characterise.OPERATING:
        planes = [[sum(run.vectors[characterise.raw_name(name, model, quantity)].reshape(shape)
                       for name in names[index, body_index]) / geometry.nf
                   for body_index in range(len(grid.body))]
                  for index, geometry in enumerate(geometries)]
        values[quantity] = np.asarray(planes)[None]
    quantities = characterise.compose(values)

    labels = characterise.axis_labels(device)
    axes = [("L", "um", [length]), ("finger W", "um", grid.widths), (labels[0], "V", grid.body),
            (labels[1], "V", vgs), (labels[2], "V", vds)]
    try:
        raised = characterise.check(quantities, axes, overlap=values["cgdo"])
    except characterise.SweepError as error:
        raise characterise.SweepError(f"{device} {corner}: {error}{where}") from None

    (run.folder / characterise.RAW).unlink()
    return quantities, raised, time.monotonic() - start


def sweep_of(grid, quantities, raised):
    """One deck's arrays in the layout of a sweep file, of mean fingers that are not outer ones."""
    return {"l": np.asarray(grid.lengths, dtype=float), "w": np.asarray(grid.widths, dtype=float),
            "outer": np.zeros(len(grid.widths), dtype=bool), "vsb": np.asarray(grid.body, dtype=float),
            "vgs": grid.vgs, "vds": grid.vds, "cgd_floored": raised, **quantities}


def score_deck(document, device, geometries, grid, quantities, raised):
    counts = np.array([geometry.nf for geometry in geometries], dtype=float)
    columns = fit.points(sweep_of(grid, quantities, raised))
    shape = (len(grid.lengths), len(geometries), len(grid.body), len(grid.vgs), len(grid.vds))
    index = np.broadcast_to(np.arange(len(geometries))[None, :, None, None, None], shape).ravel()
    columns["nf"] = counts[index]
    return {geometry.name: score_points(document, device, columns, index == position)
            for position, geometry in enumerate(geometries)}


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def decks_of(geometries, corners):
    """(corner, device, geometries, grid) of every deck, one per corner, type and L."""
    decks = []
    for corner in corners:
        for device in characterise.DEVICES:
            lengths = sorted({geometry.l for geometry in geometries if geometry.device == device})
            for length in lengths:
                chosen = [geometry for geometry in geometries
                          if geometry.device == device and geometry.l == length]
                grid = characterise.Grid((length,), tuple((round(geometry.finger, 6), False)
                                                          for geometry in chosen),
                                         characterise.BODY[device], characterise.GATE[device],
                                         characterise.DRAIN)
                decks.append((corner, device, chosen, grid))
    return decks


def score(design_path, corners, jobs, models_folder, command):
    start = time.monotonic()
    geometries = read_design(design_path)
    types = [device for device in characterise.DEVICES
             if any(geometry.device == device for geometry in geometries)]

    # Every model file and the kit before the first deck, so that a
    # missing corner stops the run at once.
    documents, digests = {}, {}
    for corner in corners:
        process, _ = characterise.parse_corner(corner)
        kit.check_corner(process)
        for device in types:
            path = fit.model_path(device, corner, models_folder)
            document = fit.load_model(path)
            if document.get("device") != device or document.get("corner") != corner:
                raise DesignError(f"{path} holds {document.get('device')} at {document.get('corner')}, "
                                  f"not {device} at {corner}")
            documents[device, corner] = document
            digests[device, corner] = digest(path)
    kit.check_kit()
    for device in types:
        kit.check_device(characterise.MODELS[device])

    decks = decks_of(geometries, corners)
    workers = max(1, min(jobs, len(decks)))
    results = {}
    calls = [(sweep_design, (device, corner, grid.lengths[0], chosen, grid))
             for corner, device, chosen, grid in decks]
    for index, (quantities, raised, seconds) in characterise.one_at_a_time(calls, workers):
        corner, device, chosen, grid = decks[index]
        results[index] = (score_deck(documents[device, corner], device, chosen, grid, quantities, raised),
                          seconds)
        print(f"score {corner}: {device} at L {grid.lengths[0]:g} um done, {len(results)} of "
              f"{len(decks)} decks, {seconds:.1f} s", file=sys.stderr, flush=True)

    by_corner = {corner: {"models": {device: {"file": fit.model_path(device, corner).name,
                                              "sha256": digests[device, corner]} for device in types},
                          "sweep_seconds": 0.0, "devices": {}} for corner in corners}
    for index, (corner, _, _, _) in enumerate(decks):
        scores, seconds = results[index]
        by_corner[corner]["sweep_seconds"] += seconds
        by_corner[corner]["devices"].update(scores)
    for entry in by_corner.values():
        entry["devices"] = {geometry.name: entry["devices"][geometry.name] for geometry in geometries}
        entry["sweep_seconds"] = round(entry["sweep_seconds"], 1)

    seconds = time.monotonic() - start
    run = fit.describe_run(command, seconds, workers)
    design_path = Path(design_path).resolve()
    return {
        "generated": model_report.SCORE_GENERATED,
        "design":    str(design_path.relative_to(ROOT)) if design_path.is_relative_to(ROOT)
                     else str(design_path),
        "command":   command,
        "commit":    run["commit"],
        "seconds":   round(seconds, 1),
        "jobs":      workers,
        "cores":     run["cores"],
        "devices":   {geometry.name: {"device": geometry.device, "instances": list(geometry.instances),
                                      "w_um": geometry.w, "l_um": geometry.l, "nf": geometry.nf,
                                      "finger_um": round(geometry.finger, 6)}
                      for geometry in geometries},
        "corners":   by_corner,
    }


def dump(document):
    """JSON with every innermost table and list on one line."""
    text = fit.dump(document)
    for pattern in (r"\[\n\s+([^{}\[\]]*?)\n\s*\]", r"\{\n\s+((?:[^{}\[\]]|\[[^{}\[\]\n]*\]|\{\})*?)\n\s*\}"):
        text = re.sub(pattern, lambda match: match.group(0)[0] + ", ".join(
            part.strip() for part in match.group(1).split(",\n")) + match.group(0)[-1], text)
    return text


def write(path, document):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(dump(document))
    os.replace(partial, path)
    return path


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def _corners_argument(text):
    corners = list(dict.fromkeys(name.strip() for name in text.split(",") if name.strip()))
    try:
        for corner in corners:
            characterise.parse_corner(corner)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if not corners:
        raise argparse.ArgumentTypeError("--corner takes at least one corner")
    return corners


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="gwaith-posy score",
                                     description="Score the device models at a sized design's geometry.")
    parser.add_argument("--design", type=Path, default=DEFAULT_DESIGN,
                        help="sizing file with an instances table (default: build/ota/sizing.json)")
    parser.add_argument("--corner", type=_corners_argument, default=list(characterise.CORNERS),
                        help=f"comma-separated corners (default: all of {', '.join(characterise.CORNERS)})")
    parser.add_argument("--jobs", type=characterise.jobs_argument, default=2,
                        help="worker processes, one ngspice each (default: 2)")
    parser.add_argument("--models", type=Path, default=ROOT / "models",
                        help="folder of model files, which takes the score (default: models/)")
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "model_error.md",
                        help="model error report to rewrite (default: doc/model_error.md)")
    args = parser.parse_args(argv)

    command = shlex.join(["gwaith-posy", "score"] + argv)
    try:
        document = score(args.design, args.corner, args.jobs, args.models, command)
        path = write(args.models / model_report.SCORE_FILE, document)
        model_report.write(args.models, args.report)
    except (DesignError, fit.ModelError, kit.KitError, ngspice.SpiceError, characterise.SweepError,
            model_report.ReportError, OSError) as error:
        print(f"gwaith-posy score: {error}", file=sys.stderr)
        return 1
    print(f"score: {len(document['devices'])} design devices at {len(args.corner)} corners "
          f"in {document['seconds']:.0f} s, written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
