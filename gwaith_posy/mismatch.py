# ----------------------------------------------------------------------
# mismatch.py   Pelgrom coefficients from the kit's mismatch models
# ----------------------------------------------------------------------

import math
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import kit, ngspice

# (W, L) in um of the four sizes, smallest first
SIZES = ((1.0, 0.5), (2.0, 1.0), (5.0, 2.0), (10.0, 4.0))

PAIRS = 50     # matched pairs of each size in one deck
RUNS  = 20     # decks, each with its own seed, so 1000 pairs a size
SEED  = 2400   # seed of the first deck; the others follow it

# Gate overdrive of the beta measurement, past the typical threshold.
# At this drive the drain current is set by beta and VT alone, and
# delta beta / beta = delta Id / Id + (gm / Id) delta VT.
OVERDRIVE = 0.5


class MismatchError(RuntimeError):
    """The Monte Carlo gave no usable coefficient."""


def deck(device):
    """One deck of PAIRS matched pairs of every size, biased in saturation."""
    model = f"sky130_fd_pr__{device}"
    polarity = -1 if device.startswith("pfet") else 1
    threshold = 1.0 if device.startswith("pfet") else 0.6
    lines = [f"* mismatch pairs of {model}",
             f"Vdrain drain 0 {polarity * 1.2}",
             f"Vgate  gate  0 {polarity * (threshold + OVERDRIVE)}"]
    prints = []
    for size, (width, length) in enumerate(SIZES):
        for pair in range(PAIRS):
            for side in "ab":
                name = f"x{size}_{pair}{side}"
                lines.append(f"{name} drain gate 0 0 {model} L={length} W={width} nf=1")
                for quantity in ("vth", "id", "gm"):
                    prints.append(f"let {name}_{quantity} = abs({kit.device_quantity(name, model, quantity)})")
                    prints.append(f"print {name}_{quantity}")
    lines += [".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(job):
    device, seed = job
    return ngspice.run(deck(device), corner="tt_mm", name=f"mismatch_{device}", seed=seed).figures


def sample(device, jobs=1):
    """Delta VT and delta beta / beta of every pair, by size."""
    if device not in ("nfet_01v8", "pfet_01v8"):
        raise MismatchError(f"no mismatch deck for device {device!r}")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(_run, [(device, SEED + index) for index in range(RUNS)]))
    differences = {}
    for size in range(len(SIZES)):
        threshold, beta = [], []
        for figures in runs:
            for pair in range(PAIRS):
                a = {q: figures[f"x{size}_{pair}a_{q}"] for q in ("vth", "id", "gm")}
                b = {q: figures[f"x{size}_{pair}b_{q}"] for q in ("vth", "id", "gm")}
                delta_vt = a["vth"] - b["vth"]
                mean_id = (a["id"] + b["id"]) / 2
                gm_over_id = (a["gm"] + b["gm"]) / (a["id"] + b["id"])
                threshold.append(delta_vt)
                beta.append((a["id"] - b["id"]) / mean_id + gm_over_id * delta_vt)
        differences[SIZES[size]] = (np.array(threshold), np.array(beta))
    return differences


def pelgrom(differences):
    """A_VT in mV um and A_beta in % um, fitted through the origin.

    sigma(delta) = A / sqrt(W L) is fitted by least squares over the
    sizes, with x = 1 / sqrt(W L).
    """
    x = np.array([1 / math.sqrt(width * length) for width, length in differences])
    sigma_vt = np.array([np.std(pair[0], ddof=1) for pair in differences.values()])
    sigma_beta = np.array([np.std(pair[1], ddof=1) for pair in differences.values()])
    if not (np.all(np.isfinite(sigma_vt)) and np.all(sigma_vt > 0)):
        raise MismatchError("the threshold differences show no mismatch")
    if not (np.all(np.isfinite(sigma_beta)) and np.all(sigma_beta > 0)):
        raise MismatchError("the beta differences show no mismatch")
    a_vt = float(x @ sigma_vt / (x @ x))
    a_beta = float(x @ sigma_beta / (x @ x))
    return {
        "a_vt_mv_um":     round(a_vt * 1e3, 4),
        "a_beta_pct_um":  round(a_beta * 1e2, 4),
        "sizes_um":       [list(size) for size in differences],
        "sigma_vt_mv":    [round(value * 1e3, 4) for value in sigma_vt],
        "sigma_beta_pct": [round(value * 1e2, 4) for value in sigma_beta],
        "pairs":          [len(pair[0]) for pair in differences.values()],
        "seeds":          [SEED + index for index in range(RUNS)],
    }
