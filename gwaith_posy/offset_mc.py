# ----------------------------------------------------------------------
# offset_mc.py   Offset Monte Carlo of a sized OTA
# ----------------------------------------------------------------------

import argparse
import json
import math
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, device_check, netlist, ngspice
from .blocks import ota

ROOT = Path(__file__).resolve().parents[1]

# The kit draws the mismatch of every instance on its own, so each copy
# of the cell in one deck is one sample, and one ngspice process serves
# COPIES samples for one library load.
SAMPLES  = 500
COPIES   = 50
SEED     = 5200         # seed of the first deck; the others follow it
ROW      = "offset_3sigma"
CELL     = "ota"
MISMATCH = "tt_mm"

# A sigma ratio off by more than this plus two standard errors is a model fault
TOLERANCE = 0.10
STANDARD_ERRORS = 2

BEGIN = "<!-- written by python -m gwaith_posy.offset_mc from the run named in section 2; do not edit -->"


class OffsetError(RuntimeError):
    """A run or a sizing that gives no offset statistics."""


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def figure(copy):
    return f"vos_mv_{copy}"


def deck(cell_text, copies, ibias, input_cm):
    """COPIES unity-feedback offset benches of the cell, as the sign-off bench draws one.

    Every copy has its own bias source and output, and all share VDD
    and INP at the input common mode.
    """
    if copies < 1:
        raise OffsetError(f"a deck needs one copy at least, not {copies}")
    lines = ["* offset Monte Carlo of a sized cell, one sample a copy", cell_text.rstrip("\n"),
             "Vsupply VDD 0 {vdd}", f"Vcm INP 0 {input_cm:.6g}"]
    for copy in range(copies):
        lines += [f"Xdut{copy} VDD 0 INP OUT{copy} OUT{copy} IBIAS{copy} {CELL}",
                  f"Ibias{copy} VDD IBIAS{copy} {ibias:.6g}",
                  f"CL{copy} OUT{copy} 0 1p"]
    lines += [".control", "op"]
    for copy in range(copies):
        lines += [f"let vos{copy} = 1000 * (v(inp) - v(out{copy}))",
                  f"echo {figure(copy)} = $&vos{copy}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def seeds(decks):
    return [SEED + index for index in range(decks)]


def _run(job):
    text, copies, corner, vdd, temp, seed = job
    try:
        run = ngspice.run(text, figures=[figure(copy) for copy in range(copies)], corner=corner,
                          vdd=vdd, temp=temp, name="offset_mc", seed=seed)
    except ngspice.SpiceError as error:
        raise OffsetError(f"offset deck of seed {seed}: {error}") from None
    return [run.figures[figure(copy)] for copy in range(copies)]


def simulate(cell_text, ibias, input_cm, vdd, temp, samples=SAMPLES, copies=COPIES,
             corner=MISMATCH, jobs=2):
    """The offset in mV of SAMPLES copies, in seed and copy order."""
    if samples < 2 or samples % copies:
        raise OffsetError(f"{samples} samples are not a whole number of decks of {copies} copies")
    text = deck(cell_text, copies, ibias, input_cm)
    work = [(text, copies, corner, vdd, temp, seed) for seed in seeds(samples // copies)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return [value for values in pool.map(_run, work) for value in values]


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Statistics:
    count: int
    mean:  float
    sigma: float

    @property
    def sigma_error(self):
        """Standard error of sigma of a normal sample."""
        return self.sigma / math.sqrt(2 * (self.count - 1))

    @property
    def mean_error(self):
        return self.sigma / math.sqrt(self.count)


def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise OffsetError(f"offset statistics need two samples at least, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise OffsetError("an offset sample is not a finite number")
    return Statistics(int(values.size), float(values.mean()), float(values.std(ddof=1)))


@dataclass(frozen=True)
class Verdict:
    ratio:   float       # simulated over predicted sigma
    allowed: float       # largest |ratio - 1| that is not a model fault
    held:    bool


def judge(found, predicted_sigma):
    """The simulated sigma against the prediction, within TOLERANCE plus two standard errors."""
    if not math.isfinite(predicted_sigma) or predicted_sigma <= 0:
        raise OffsetError(f"the predicted sigma is {predicted_sigma}")
    ratio = found.sigma / predicted_sigma
    allowed = TOLERANCE + STANDARD_ERRORS * found.sigma_error / predicted_sigma
    return Verdict(ratio, allowed, abs(ratio - 1) <= allowed)


# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    condition:  str
    corner:     str
    vdd:        float
    temp:       float
    sigma:      float      # mV
    systematic: float      # mV, V(INP) - V(OUT)
    pairs:      dict       # pair: sigma in mV


def prediction(path):
    """The predicted offset of the sizing file at the condition of row ROW."""
    device_check.read_sizing(path)
    conditions = json.loads(Path(path).read_text())["conditions"]
    held = [name for name, condition in conditions.items()
            if isinstance(condition, dict) and ROW in condition.get("rows", ())]
    if len(held) != 1:
        raise OffsetError(f"{path}: {len(held)} conditions hold row {ROW}, not one")
    name = held[0]
    condition = conditions[name]
    figures = condition.get("figures")
    if not isinstance(figures, dict):
        raise OffsetError(f"{path}: condition {name} has no figures")
    values = {}
    for key in ("sigma", "systematic") + tuple(f"sigma_{pair}" for pair in ota.PAIRS):
        value = figures.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OffsetError(f"{path}: condition {name} has no figure {key}")
        values[key] = 1e3 * value
    if values["sigma"] <= 0:
        raise OffsetError(f"{path}: condition {name} predicts a sigma of {values['sigma']:g} mV")
    return Prediction(name, condition["corner"], float(condition["vdd_v"]), float(condition["temp_c"]),
                      values["sigma"], values["systematic"],
                      {pair: values[f"sigma_{pair}"] for pair in ota.PAIRS})


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise OffsetError("git describe failed, so the run has no commit to name") from None
    return result.stdout.strip()


def document(sizing_path, generated, predicted, found, verdict, run, samples, copies, jobs):
    held = "holds" if verdict.held else "does not hold"
    rows = [("sigma (mV)", f"{predicted.sigma:.3f}", f"{found.sigma:.3f}", f"{found.sigma_error:.3f}",
             f"{found.sigma / predicted.sigma:.3f}"),
            ("mean (mV)", f"{predicted.systematic:.3f}", f"{found.mean:.3f}", f"{found.mean_error:.3f}",
             f"{found.mean / predicted.systematic:.3f}" if predicted.systematic else "none"),
            ("mean plus three sigma (mV)", f"{predicted.systematic + 3 * predicted.sigma:.3f}",
             f"{found.mean + 3 * found.sigma:.3f}", "", "")]
    lines = [
        f"# Offset of the sized OTA in {samples} mismatch samples",
        "",
        BEGIN,
        "",
        "## 1 Design",
        "",
        f"The sizing of `{sizing_path}` ({generated}) is drawn as a cell of single-finger instances, each "
        "with the mean drain and source diffusion of its device's row, as the models score it. Every copy "
        "is the sign-off offset bench: unity feedback, INP at the input common mode, the sizing's IBIAS "
        "and 1 pF on OUT, with the offset V(INP) - V(OUT). The kit draws the mismatch of each instance on "
        f"its own, so each of the {copies} copies of one deck is one sample.",
        "",
        "## 2 Run",
        "",
        "The run is given below.",
        "",
        "| item | value |",
        "|---|---|",
        f"| commit | {run['commit']} |",
        f"| condition | {predicted.condition}: {MISMATCH}, {predicted.vdd:g} V, {predicted.temp:g} C |",
        f"| samples | {samples} in {samples // copies} decks of {copies} copies |",
        f"| seeds | {SEED} to {SEED + samples // copies - 1} |",
        f"| ngspice processes at a time | {jobs} |",
        f"| wall time (s) | {run['seconds']:.0f} |",
        "",
        "## 3 Results",
        "",
        "The table below holds the prediction of the models against the samples. A sigma ratio is a model "
        f"fault beyond {TOLERANCE * 100:g} % plus {STANDARD_ERRORS} standard errors of the sampled sigma "
        "(design review R29).",
        "",
        "| figure | predicted | ngspice | standard error | ratio |",
        "|---|---|---|---|---|",
        *[f"| {' | '.join(row)} |" for row in rows],
        "",
        f"The sigma ratio {verdict.ratio:.3f} is {abs(verdict.ratio - 1) * 100:.1f} % from one against "
        f"{verdict.allowed * 100:.1f} % allowed, so the prediction {held}.",
        "",
        "## 4 Predicted pairs",
        "",
        "Sigma of each matched pair, referred to the input, as the models predict it.",
        "",
        "| pair | sigma (mV) |",
        "|---|---|",
        *[f"| {pair} | {value:.3f} |" for pair, value in predicted.pairs.items()],
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="gwaith-posy offset",
                                     description="Hold the sized OTA's predicted offset sigma "
                                                 "against 500 mismatch samples in ngspice.")
    parser.add_argument("--sizing", type=Path, default=device_check.DEFAULT_SIZING,
                        help="sizing file (default: build/ota/sizing.json)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples (default: {SAMPLES})")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "ota_offset.md",
                        help="datasheet to write (default: doc/ota_offset.md)")
    parser.add_argument("--jobs", type=characterise.jobs_argument, default=2,
                        help="ngspice runs at a time (default: 2)")
    args = parser.parse_args(argv)

    try:
        sizing = device_check.read_sizing(args.sizing)
        predicted = prediction(args.sizing)
        generated = json.loads(args.sizing.read_text()).get("generated", "no generator named")
        shown = device_check.shown(args.sizing)
        instances = {name: {"w_um": w, "l_um": l, "nf": n} for name, (w, l, n) in sizing.instances.items()}
        cell = netlist.cell(CELL, ota.PORTS, ota.NETS, instances, f"sized cell of {args.sizing.name}")
        start = time.monotonic()
        values = simulate(cell, sizing.design["ibias"], ota.read_facts(ota.ROOT / "blocks" / "ota.toml").input_cm,
                          predicted.vdd, predicted.temp, args.samples, COPIES, MISMATCH, args.jobs)
        run = {"commit": commit(), "seconds": time.monotonic() - start}
        found = statistics(values)
        verdict = judge(found, predicted.sigma)
        text = document(shown, generated, predicted, found, verdict, run, args.samples, COPIES, args.jobs)
        device_check.write(args.out, text)
    except (OffsetError, device_check.CheckError, netlist.NetlistError, ota.BlockError, OSError,
            json.JSONDecodeError) as error:
        print(f"gwaith-posy offset: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if not verdict.held:
        print(f"gwaith-posy offset: the sigma ratio {verdict.ratio:.3f} is beyond one by more than "
              f"{verdict.allowed * 100:.1f} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
