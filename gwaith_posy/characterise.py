# ----------------------------------------------------------------------
# characterise.py   ngspice sweeps of the kit transistors
# ----------------------------------------------------------------------

import argparse
import math
import os
import shlex
import sys
import time
import zipfile
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, ngspice, subspaces

SWEEP_ROOT = ngspice.ROOT / "build" / "sweeps"
RAW        = "sweep.raw"


class SweepError(RuntimeError):
    """A sweep that is incomplete, off its grid or out of range."""


# ----------------------------------------------------------------------
# Devices and corners
# ----------------------------------------------------------------------

MODELS = {
    "nfet_01v8": kit.NFET,
    "pfet_01v8": kit.PFET,
}
DEVICES = tuple(MODELS)

# process or suffix, temperature in degrees C
TYPICAL     = ("tt", 27.0)
EXTREMES    = {"cold": -20.0, "hot": 85.0}
CORNERS     = ("tt",) + tuple(f"{process}_{extreme}"
                              for process in kit.PROCESS_CORNERS for extreme in EXTREMES)


def parse_corner(corner):
    """Process and temperature of CORNER: tt, or PROCESS_cold or PROCESS_hot."""
    if corner == TYPICAL[0]:
        return TYPICAL
    process, _, extreme = corner.partition("_")
    if process in kit.PROCESS_CORNERS and extreme in EXTREMES:
        return process, EXTREMES[extreme]
    raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

LENGTHS        = (0.15, 0.25, 0.35, 0.5, 0.6, 0.7, 1, 1.2, 1.4, 2, 2.4, 2.8, 4, 4.8, 5.7, 8)
FINGER_COUNT   = 6
SIDES          = ("inner", "outer")
LAYOUT_GRID    = 0.01

# Diffusion of the layout's fingers, um: gate edge to contact centre at
# least, the pitch floor that short gates take, and the contact's half
CONTACT_SIDE   = 0.145
PITCH_FLOOR    = 0.58
CONTACT_HALF   = 0.145
DRAWING_GRID   = 0.005
SQUARES        = 0.29    # um of diffusion per um of width in nrd and nrs

# (start, stop, step) in volts, pfet values as Vsg and Vsd
GATE  = {"nfet_01v8": (0.2, 1.8, 0.01), "pfet_01v8": (0.4, 1.8, 0.01)}
DRAIN = (0.05, 1.8, 0.05)
BODY  = {"nfet_01v8": (0.0, 0.25, 0.5, 0.75, 0.9, 1.05, 1.2, 1.4), "pfet_01v8": (0.0,)}


# Every device is swept as one finger (nf 1), because the kit shifts an
# instance at a process corner by its total width, and a device of N
# fingers is N such instances. Each finger width is swept twice. An inner
# finger shares its drain and source with neighbours and carries half of
# each column; an outer finger ends a row on whole columns of its own.
# Only the junction capacitances differ between the two.

def finger_widths():
    """The swept finger widths in um, log-spaced over the span on the layout grid."""
    least, most = subspaces.FINGER_SPAN
    return tuple(round(round(width / LAYOUT_GRID) * LAYOUT_GRID, 2)
                 for width in np.geomspace(least, most, FINGER_COUNT))


def shapes():
    """(finger width, outer) of every swept instance, by finger width."""
    return tuple((finger, side == "outer") for finger in finger_widths() for side in SIDES)


def contact_side(length):
    """Diffusion from the gate edge to the contact centre, as the layout draws it."""
    pitch = max(length + 2 * CONTACT_SIDE, PITCH_FLOOR)
    return math.ceil((pitch - length) / 2 / DRAWING_GRID - 1e-6) * DRAWING_GRID


def diffusion(width, length, outer):
    """Drain and source areas (um2) and perimeters (um) of one finger.

    An inner finger has half of a shared column on either side, an outer
    one a whole column that reaches past the contact.
    """
    side = contact_side(length)
    if outer:
        area, perimeter = width * (side + CONTACT_HALF), 2 * (width + side + CONTACT_HALF)
    else:
        area, perimeter = width * side, width + 2 * side
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def row_diffusion(width, length, count):
    """Mean drain and source areas (um2) and perimeters (um) per finger of a row.

    COUNT fingers of one device alone in a row alternate source and drain
    columns from a source at the left end, and each end column is whole.
    """
    if count < 1:
        raise ValueError(f"a row needs one finger at least, not {count}")
    inner = diffusion(width, length, outer=False)
    outer = diffusion(width, length, outer=True)
    columns = ["as" if index % 2 == 0 else "ad" for index in range(count + 1)]
    totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for index, kind in enumerate(columns):
        perimeter = "pd" if kind == "ad" else "ps"
        if index in (0, count):
            totals[kind] += outer[kind]
            totals[perimeter] += outer[perimeter]
        else:
            totals[kind] += 2 * inner[kind]
            totals[perimeter] += 2 * inner[perimeter]
    return {key: value / count for key, value in totals.items()}


def steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    shapes:  tuple     # (finger width, outer) of each instance
    body:    tuple
    gate:    tuple
    drain:   tuple

    @classmethod
    def full(cls, device):
        return cls(LENGTHS, shapes(), BODY[device], GATE[device], DRAIN)

    @property
    def widths(self):
        return tuple(width for width, _ in self.shapes)

    @property
    def outer(self):
        return tuple(bool(outer) for _, outer in self.shapes)

    @property
    def vgs(self):
        return steps(*self.gate)

    @property
    def vds(self):
        return steps(*self.drain)


# ----------------------------------------------------------------------
# Quantities
# ----------------------------------------------------------------------

# The BSIM4 operating point of ngspice gives gm, gds, gmbs, vdsat and vth
# of the intrinsic device, inside the source and drain resistances that
# the kit sets from nrs and nrd. Its capacitances cxy are the intrinsic
# charge derivatives dQx/dVy and leave out the overlaps cgso, cgdo, cgbo
# and the junctions capbd, capbs, which it reports apart and with their
# bias dependence. Each stored capacitance is therefore a sum.
#
# cgg, cgs and cgd are what the gate node sees, the total gate capacitance
# and the gate charge per volt of source or of drain. cdb is the bulk
# charge per volt of drain (ngspice cbd) plus the drain junction, which
# with cgd is the drain node's capacitance in saturation. The drain charge
# per volt of bulk (ngspice cdb) was not used. In saturation it is 3 to 15
# times the junction for L of 2 um and above, a load that the drain node
# does not see while its bulk sits on a supply. csb is the source charge
# per volt of bulk (ngspice csb) plus the source junction, because the
# bulk charge per volt of source turns negative in the triode region when
# the source is above the bulk. test_characterise.py holds each sum
# against the terminal currents of an ac analysis.

OPERATING = ("id", "gm", "gds", "gmbs", "vdsat", "vth",
             "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo",
             "cbd", "capbd", "csb", "capbs")

# quantity, terms (sign, operating-point name)
COMPOSITION = {
    "id":    ((1, "id"),),
    "gm":    ((1, "gm"),),
    "gds":   ((1, "gds"),),
    "gmbs":  ((1, "gmbs"),),
    "vdsat": ((1, "vdsat"),),
    "vth":   ((1, "vth"),),
    "cgg":   ((1, "cgg"), (1, "cgso"), (1, "cgdo"), (1, "cgbo")),
    "cgs":   ((-1, "cgs"), (1, "cgso")),
    "cgd":   ((-1, "cgd"), (1, "cgdo")),
    "cdb":   ((-1, "cbd"), (1, "capbd")),
    "csb":   ((-1, "csb"), (1, "capbs")),
}
QUANTITIES = tuple(COMPOSITION)

# In the pfet's shortest bin the intrinsic gate-drain capacitance in
# saturation is negative and cancels much of the overlap, so that cgd
# crosses zero there, down to -0.39 times the overlap at ff. Values under
# a twentieth of the overlap cgdo are raised to it and marked in
# cgd_floored, so that the fit can leave them out. Values under minus the
# overlap are an error.
CGD_FLOOR = 0.05
CGD_LEAST = -1.0

# A gate or drain above the highest supply of the specification never
# occurs in a block, yet the high Vsb planes reach it. There the kit's
# gmbs turns negative at the shortest length (ff, Vsb 1.4 V, Vgs 1.79 V),
# so it is raised to a floor, and no fit takes these points.
SUPPLY_TOP = 1.98       # V
GMBS_FLOOR = 1e-15      # S

# The raw writer wraps the name of every current or voltage vector that
# has no parenthesis of its own.
RAW_WRAPPER = {"id": "i", "vdsat": "v", "vth": "v"}


def compose(values):
    """The stored quantities from a mapping of operating-point values."""
    return {name: sum(sign * values[term] for sign, term in terms)
            for name, terms in COMPOSITION.items()}


def raw_name(instance, model, quantity):
    name = kit.device_quantity(instance, model, quantity)
    wrapper = RAW_WRAPPER.get(quantity)
    return f"{wrapper}({name})" if wrapper else name


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def check(quantities, axes, overlap=None):
    """Hold every quantity finite and positive, and raise cgd to its floor.

    QUANTITIES maps names to arrays over AXES, a list of (label, unit,
    values) in array order. With OVERLAP, the gate-drain overlap cgdo
    over the same axes, cgd is replaced by its floored copy and the mask
    of raised points is returned. Without it cgd must be positive as it
    stands, as in a sweep file.
    """
    shape = tuple(len(values) for _, _, values in axes)
    for name in QUANTITIES:
        if name not in quantities:
            raise SweepError(f"no {name} in the sweep")
        if np.shape(quantities[name]) != shape:
            raise SweepError(f"{name} has shape {np.shape(quantities[name])}, expected {shape}")

    for name in QUANTITIES:
        _refuse(name, ~np.isfinite(quantities[name]), "not finite", quantities[name], axes)
    quantities["gmbs"] = np.where(beyond_supply(axes) & (quantities["gmbs"] <= 0), GMBS_FLOOR,
                                  quantities["gmbs"])
    if overlap is None:
        raised = np.zeros(shape, dtype=bool)
    else:
        cgd = quantities["cgd"]
        _refuse("cgd", ~(cgd >= CGD_LEAST * overlap), f"below {CGD_LEAST:g} times cgdo", cgd, axes)
        raised = cgd < CGD_FLOOR * overlap
        quantities["cgd"] = np.where(raised, CGD_FLOOR * overlap, cgd)
    for name in QUANTITIES:
        _refuse(name, ~(quantities[name] > 0), "not positive", quantities[name], axes)
    return raised


def beyond_supply(axes):
    """Mask of the points whose gate or drain sits above SUPPLY_TOP."""
    _, _, body = axes[2]
    _, _, gate = axes[3]
    _, _, drain = axes[4]
    body = np.asarray(body, dtype=float)[:, None, None]
    above = (body + np.asarray(gate, dtype=float)[None, :, None] > SUPPLY_TOP + 1e-9) \
        | (body + np.asarray(drain, dtype=float)[None, None, :] > SUPPLY_TOP + 1e-9)
    shape = tuple(len(values) for _, _, values in axes)
    return np.broadcast_to(above[None, None], shape)


def _refuse(name, bad, what, values, axes):
    if not bad.any():
        return
    first = np.unravel_index(np.argmax(bad), bad.shape)
    where = ", ".join(f"{label} {points[index]:g} {unit}"
                      for (label, unit, points), index in zip(axes, first))
    raise SweepError(f"{name} is {what} at {int(bad.sum())} points, "
                     f"first {values[first]:g} at {where}")


def axis_labels(device):
    if device == "pfet_01v8":
        return ("Vbs", "Vsg", "Vsd")
    return ("Vsb", "Vgs", "Vds")


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def instance_name(width_index, body_index):
    return f"xw{width_index}b{body_index}"


def deck(device, corner, length, grid):
    """The deck of one length: every width and body plane on one gate and drain."""
    model = MODELS[device]
    pfet = device == "pfet_01v8"

    # pfet sources count Vsg and Vsd up from the gate and drain
    lines = [f"* characterise {device} {corner}, L {length:g} um",
             "Vgate  0 g 0" if pfet else "Vgate  g 0 0",
             "Vdrain 0 d 0" if pfet else "Vdrain d 0 0"]

    names = []
    for body_index, body in enumerate(grid.body):
        # n-well above the source for the pfet, p-well below it for the nfet
        terminals = f"b{body_index} 0" if pfet else f"0 b{body_index}"
        lines.append(f"Vbody{body_index} {terminals} {body:g}")
        for width_index, (width, outer) in enumerate(grid.shapes):
            name = instance_name(width_index, body_index)
            names.append(name)
            areas = diffusion(width, length, outer)
            squares = SQUARES / width
            lines.append(f"{name} d g 0 b{body_index} {model} L={length:g} W={width:g} nf=1"
                         f" ad={areas['ad']:.10g} as={areas['as']:.10g}"
                         f" pd={areas['pd']:.10g} ps={areas['ps']:.10g}"
                         f" nrd={squares:.10g} nrs={squares:.10g} sa=0 sb=0 sd=0")

    saved = [kit.device_quantity(name, model, quantity)
             for name in names for quantity in OPERATING]
    lines += [".control", "save v(g) v(d)"]
    lines += ["save " + " ".join(saved[i:i + 8]) for i in range(0, len(saved), 8)]
    lines.append("dc Vdrain {:g} {:g} {:g} Vgate {:g} {:g} {:g}".format(*grid.drain, *grid.gate))
    lines += [f"write {RAW}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# ----------------------------------------------------------------------
# Worker
# ----------------------------------------------------------------------

def sweep_length(device, corner, length, grid):
    """Run the deck of one length and return its checked quantities.

    Arrays are shaped (1, W, body, Vgs, Vds). The raw file is removed
    once read, and the deck and log stay in the run folder.
    """
    start = time.monotonic()
    process, temperature = parse_corner(corner)
    model = MODELS[device]
    text, names = deck(device, corner, length, grid)
    vectors = ["v(g)", "v(d)"] + [raw_name(name, model, quantity)
                                  for name in names for quantity in OPERATING]
    run = ngspice.run(text, corner=process, temp=temperature,
                      name=f"characterise-{device}-{corner}-l{length:g}",
                      raw=RAW, vectors=vectors)
    where = f" (run folder {run.folder})"

    vgs, vds = grid.vgs, grid.vds
    shape = (len(vgs), len(vds))
    points = len(run.vectors["v(g)"])
    if points != len(vgs) * len(vds):
        raise SweepError(f"the sweep of L {length:g} um has {points} points, "
                         f"expected {len(vgs)} by {len(vds)}{where}")
    sign = -1 if device == "pfet_01v8" else 1
    gate  = sign * run.vectors["v(g)"].reshape(shape)
    drain = sign * run.vectors["v(d)"].reshape(shape)
    if (not np.allclose(gate, vgs[:, None], rtol=0, atol=1e-9)
            or not np.allclose(drain, vds[None, :], rtol=0, atol=1e-9)):
        raise SweepError(f"the sweep of L {length:g} um is off its grid{where}")

    values = {}
    for quantity in OPERATING:
        planes = [[run.vectors[raw_name(instance_name(w, b), model, quantity)].reshape(shape)
                   for b in range(len(grid.body))] for w in range(len(grid.widths))]
        values[quantity] = np.asarray(planes)[None]
    quantities = compose(values)

    labels = axis_labels(device)
    axes = [("L", "um", [length]), ("W", "um", grid.widths), (labels[0], "V", grid.body),
            (labels[1], "V", vgs), (labels[2], "V", vds)]
    try:
        raised = check(quantities, axes, overlap=values["cgdo"])
    except SweepError as error:
        raise SweepError(f"{device} {corner}: {error}{where}") from None

    (run.folder / RAW).unlink()
    return quantities, raised, time.monotonic() - start


# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------

def usable_cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def one_at_a_time(calls, workers):
    """Run (function, arguments) CALLS on WORKERS processes, yielding (index, result) as each ends.

    Calls are handed out one at a time, so that a failure leaves no queued
    deck to run before the command stops.
    """
    waiting = iter(enumerate(calls))
    running = {}

    def hand_out(pool):
        for index, (function, arguments) in waiting:
            running[pool.submit(function, *arguments)] = index
            return

    with ProcessPoolExecutor(max_workers=workers) as pool:
        for _ in range(workers):
            hand_out(pool)
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                index = running.pop(future)
                yield index, future.result()
                hand_out(pool)


def characterise(device, corner, grid=None, jobs=None, out=None, command=""):
    """Sweep DEVICE at CORNER and write the sweep file; return a summary."""
    start = time.monotonic()
    if device not in MODELS:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    process, temperature = parse_corner(corner)
    kit.check_kit()
    kit.check_corner(process)
    kit.check_device(MODELS[device])
    grid = grid or Grid.full(device)
    out = Path(out) if out else SWEEP_ROOT / f"{device}_{corner}.npz"

    decks = len(grid.lengths)
    workers = max(1, min(jobs or usable_cores(), usable_cores(), decks))
    results = {}
    calls = [(sweep_length, (device, corner, length, grid)) for length in grid.lengths]
    for index, result in one_at_a_time(calls, workers):
        results[index] = result
        print(f"characterise {device} {corner}: L {grid.lengths[index]:g} um done, "
              f"{len(results)} of {decks} decks, {result[2]:.1f} s", file=sys.stderr, flush=True)

    ordered = [results[index] for index in range(decks)]
    arrays = {name: np.concatenate([quantities[name] for quantities, _, _ in ordered])
              for name in QUANTITIES}
    raised = np.concatenate([mask for _, mask, _ in ordered])
    seconds = time.monotonic() - start
    write(out, device, corner, process, temperature, grid, arrays, raised,
          command, seconds, workers)

    summary = {"path": out, "seconds": seconds, "decks": decks, "workers": workers,
               "points": int(raised.size), "raised": int(raised.sum()),
               "megabytes": out.stat().st_size / 1e6}
    print(f"characterise {device} {corner}: {decks} decks on {workers} workers in {seconds:.1f} s, "
          f"{summary['points']} points, cgd raised to its floor at {summary['raised']}, "
          f"wrote {out} ({summary['megabytes']:.1f} MB)", file=sys.stderr, flush=True)
    return summary


# ----------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------

AXES = ("l", "w", "outer", "vsb", "vgs", "vds")
META = ("device", "corner", "process", "temperature", "command", "seconds", "workers")


def write(path, device, corner, process, temperature, grid, arrays, raised, command,
          seconds, workers):
    """Write the sweep file in one step, so that no half file is left."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle,
                 l=np.asarray(grid.lengths, dtype=float),
                 w=np.asarray(grid.widths, dtype=float),
                 outer=np.asarray(grid.outer, dtype=bool),
                 vsb=np.asarray(grid.body, dtype=float),
                 vgs=grid.vgs, vds=grid.vds,
                 cgd_floored=raised,
                 device=device, corner=corner, process=process,
                 temperature=float(temperature), command=command,
                 seconds=float(seconds), workers=int(workers),
                 **arrays)
    os.replace(partial, path)


def load(path):
    """Read a sweep file and hold it to the checks of a fresh sweep."""
    try:
        with np.load(path, allow_pickle=False) as archive:
            sweep = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise SweepError(f"sweep file {path} is not readable: {error}") from None

    missing = [name for name in AXES + META + QUANTITIES + ("cgd_floored",) if name not in sweep]
    if missing:
        raise SweepError(f"sweep file {path} has no {', '.join(missing)}")
    for name in META:
        sweep[name] = sweep[name].item()
    if np.ndim(sweep["outer"]) != 1 or len(sweep["outer"]) != len(sweep["w"]):
        raise SweepError(f"sweep file {path} has {np.size(sweep['outer'])} finger sides "
                         f"for {len(sweep['w'])} widths")

    labels = axis_labels(sweep["device"])
    axes = [("L", "um", sweep["l"]), ("W", "um", sweep["w"]), (labels[0], "V", sweep["vsb"]),
            (labels[1], "V", sweep["vgs"]), (labels[2], "V", sweep["vds"])]
    quantities = {name: sweep[name] for name in QUANTITIES}
    try:
        check(quantities, axes)
    except SweepError as error:
        raise SweepError(f"sweep file {path}: {error}") from None
    return sweep


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def _corner_argument(text):
    try:
        parse_corner(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return text


def jobs_argument(text):
    try:
        jobs = int(text)
    except ValueError:
        jobs = 0
    if jobs < 1:
        raise argparse.ArgumentTypeError(f"--jobs takes a whole number above 0, not {text!r}")
    return jobs


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="gwaith-posy characterise",
                                     description="Sweep a kit transistor in ngspice at one corner.")
    parser.add_argument("device", choices=DEVICES)
    parser.add_argument("--corner", required=True, type=_corner_argument,
                        help=f"one of {', '.join(CORNERS)}")
    parser.add_argument("--jobs", type=jobs_argument,
                        help="most worker processes, one ngspice each (default: every usable core)")
    parser.add_argument("--out", type=Path,
                        help="sweep file (default: build/sweeps/DEVICE_CORNER.npz)")
    args = parser.parse_args(argv)

    command = shlex.join(["gwaith-posy", "characterise"] + argv)
    try:
        characterise(args.device, args.corner, jobs=args.jobs, out=args.out, command=command)
    except (kit.KitError, ngspice.SpiceError, SweepError, OSError) as error:
        print(f"gwaith-posy characterise: {error}", file=sys.stderr)
        return 1
    return 0
