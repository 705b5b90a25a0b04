# ----------------------------------------------------------------------
# mismatch.py   Pelgrom coefficients by finger width
# ----------------------------------------------------------------------

import math
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import characterise, kit, ngspice

# The kit gives N single-finger instances more mismatch than one
# instance of nf=N of the same area, and the layout and its extraction
# hold one device per finger. Every device of a pair is therefore built
# of single-finger instances in parallel, never of nf or m.
FINGER_WIDTHS = characterise.finger_widths()

# (fingers, L in um) of the sizes at every finger width, smallest first
SHAPES = ((1, 0.5), (2, 2.0), (4, 4.0))

# (finger width, fingers, L) of every size
SIZES = tuple((width, fingers, length)
              for width in FINGER_WIDTHS for fingers, length in SHAPES)

PAIRS = 28     # matched pairs of each size in one deck, 392 instances
DECKS = 4      # decks of each finger width, each with its own seed
SEED  = 2400   # seed of the first deck; the others follow it

# Gate overdrive of the beta measurement, past the typical threshold.
# At this drive the drain current is set by beta and VT alone, and
# delta beta / beta = delta Id / Id + (gm / Id) delta VT.
OVERDRIVE = 0.5

QUANTITIES = ("vth", "id", "gm")

# Finger widths closer than this (um) to a swept one count as on it
WIDTH_TOLERANCE = 1e-6


class MismatchError(RuntimeError):
    """The Monte Carlo gave no usable coefficient, or a table is unusable."""


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def instance(size, pair, side, finger):
    return f"x{size}_{pair}{side}{finger}"


def deck(device, finger_width, pairs=PAIRS):
    """PAIRS matched pairs of every shape at one finger width, biased in saturation."""
    model = f"sky130_fd_pr__{device}"
    polarity = -1 if device.startswith("pfet") else 1
    threshold = 1.0 if device.startswith("pfet") else 0.6
    lines = [f"* mismatch pairs of {model} in fingers of {finger_width:g} um",
             f"Vdrain drain 0 {polarity * 1.2}",
             f"Vgate  gate  0 {polarity * (threshold + OVERDRIVE)}"]
    prints = []
    for size, (fingers, length) in enumerate(SHAPES):
        for pair in range(pairs):
            for side in "ab":
                for finger in range(fingers):
                    name = instance(size, pair, side, finger)
                    lines.append(f"{name} drain gate 0 0 {model} L={length:g} W={finger_width:g} nf=1")
                    for quantity in QUANTITIES:
                        prints.append(f"let {name}_{quantity} = "
                                      f"abs({kit.device_quantity(name, model, quantity)})")
                        prints.append(f"print {name}_{quantity}")
    lines += [".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(pairs):
    """Names of every figure that a deck of PAIRS pairs prints."""
    return [f"{instance(size, pair, side, finger)}_{quantity}"
            for size, (fingers, _) in enumerate(SHAPES)
            for pair in range(pairs) for side in "ab"
            for finger in range(fingers) for quantity in QUANTITIES]


def combine(figures, size, pair, side, fingers):
    """(VT, Id, gm) of one device from its fingers' figures.

    The currents and transconductances add. VT is the mean of the
    fingers' thresholds weighted by gm, the shift of Vgs that moves
    the summed current as the fingers' own shifts do.
    """
    values = []
    for finger in range(fingers):
        name = instance(size, pair, side, finger)
        try:
            values.append([float(figures[f"{name}_{quantity}"]) for quantity in QUANTITIES])
        except KeyError as error:
            raise MismatchError(f"no figure {error.args[0]} in the mismatch run") from None
    threshold, current, gm = np.array(values).T
    if not (np.all(np.isfinite(values)) and np.all(current > 0) and np.all(gm > 0)):
        raise MismatchError(f"device {instance(size, pair, side, '')} has no usable operating point")
    return float(threshold @ gm / gm.sum()), float(current.sum()), float(gm.sum())


# ----------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------

def _run(job):
    device, finger_width, pairs, seed = job
    try:
        return ngspice.run(deck(device, finger_width, pairs), figures=printed(pairs),
                           corner="tt_mm", name=f"mismatch_{device}", seed=seed).figures
    except ngspice.SpiceError as error:
        raise MismatchError(f"mismatch deck of {device} at {finger_width:g} um, seed {seed}: {error}") from None


def seeds(index, decks=DECKS):
    """Seeds of the decks of the INDEX-th finger width.

    The stride is DECKS at least, so a shorter run draws its decks as
    the first decks of the full run at the same finger widths.
    """
    stride = max(decks, DECKS)
    return [SEED + index * stride + deck for deck in range(decks)]


def sample(device, jobs=1, finger_widths=FINGER_WIDTHS, decks=DECKS, pairs=PAIRS):
    """Delta VT and delta beta / beta of every pair, by (finger width, fingers, L),
    and the deck seeds of every finger width."""
    if device not in ("nfet_01v8", "pfet_01v8"):
        raise MismatchError(f"no mismatch deck for device {device!r}")
    unknown = [width for width in finger_widths if width not in FINGER_WIDTHS]
    if unknown or not finger_widths:
        raise MismatchError(f"finger widths {unknown} are not on the characterisation grid {FINGER_WIDTHS}")
    if decks < 1 or pairs < 2:
        raise MismatchError(f"{decks} decks of {pairs} pairs give no spread")

    work = [(device, width, pairs, seed)
            for width in finger_widths
            for seed in seeds(FINGER_WIDTHS.index(width), decks)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(_run, work))

    differences = {}
    for position, width in enumerate(finger_widths):
        for size, (fingers, length) in enumerate(SHAPES):
            threshold, beta = [], []
            for figures in runs[position * decks:(position + 1) * decks]:
                for pair in range(pairs):
                    vt_a, id_a, gm_a = combine(figures, size, pair, "a", fingers)
                    vt_b, id_b, gm_b = combine(figures, size, pair, "b", fingers)
                    delta_vt = vt_a - vt_b
                    threshold.append(delta_vt)
                    beta.append((id_a - id_b) / ((id_a + id_b) / 2)
                                + (gm_a + gm_b) / (id_a + id_b) * delta_vt)
            differences[(width, fingers, length)] = (np.array(threshold), np.array(beta))
    return differences, {width: seeds(FINGER_WIDTHS.index(width), decks) for width in finger_widths}


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def through_origin(sizes, sigmas):
    """A of sigma = A / sqrt(N W L), least squares over the sizes."""
    x = np.array([1 / math.sqrt(width * fingers * length) for width, fingers, length in sizes])
    return float(x @ np.asarray(sigmas) / (x @ x))


def spreads(differences):
    sigma_vt = np.array([np.std(pair[0], ddof=1) for pair in differences.values()])
    sigma_beta = np.array([np.std(pair[1], ddof=1) for pair in differences.values()])
    if not (np.all(np.isfinite(sigma_vt)) and np.all(sigma_vt > 0)):
        raise MismatchError("the threshold differences show no mismatch")
    if not (np.all(np.isfinite(sigma_beta)) and np.all(sigma_beta > 0)):
        raise MismatchError("the beta differences show no mismatch")
    return sigma_vt, sigma_beta


def pelgrom(sampled):
    """The mismatch table: A_VT in mV um and A_beta in % um by finger width.

    SAMPLED is what sample returns. Each finger width is fitted through
    the origin over its own sizes, and the overall pair over every size
    for readers that take no finger width.
    """
    differences, deck_seeds = sampled
    if not differences:
        raise MismatchError("no pair differences to fit")
    sizes = list(differences)
    sigma_vt, sigma_beta = spreads(differences)

    rows = []
    for width in sorted({size[0] for size in sizes}):
        chosen = [index for index, size in enumerate(sizes) if size[0] == width]
        at = [sizes[index] for index in chosen]
        rows.append({
            "finger_width_um": width,
            "a_vt_mv_um":      round(through_origin(at, sigma_vt[chosen]) * 1e3, 4),
            "a_beta_pct_um":   round(through_origin(at, sigma_beta[chosen]) * 1e2, 4),
            "fingers":         [size[1] for size in at],
            "lengths_um":      [size[2] for size in at],
            "sigma_vt_mv":     [round(float(value) * 1e3, 4) for value in sigma_vt[chosen]],
            "sigma_beta_pct":  [round(float(value) * 1e2, 4) for value in sigma_beta[chosen]],
            "pairs":           [len(differences[size][0]) for size in at],
            "seeds":           list(deck_seeds[width]),
        })

    return {
        "a_vt_mv_um":    round(through_origin(sizes, sigma_vt) * 1e3, 4),
        "a_beta_pct_um": round(through_origin(sizes, sigma_beta) * 1e2, 4),
        "pairs":         [len(pair[0]) for pair in differences.values()],
        "seeds":         sorted({seed for row in rows for seed in row["seeds"]}),
        "finger_widths": rows,
    }


# ----------------------------------------------------------------------
# Reading a table
# ----------------------------------------------------------------------

def _positive(holder, key, where):
    value = holder.get(key) if isinstance(holder, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise MismatchError(f"the mismatch table has no positive {key} {where}")
    return float(value)


def rows(table):
    """(finger width um, A_VT V um, A_beta um) of every row, narrowest first.

    A table written before the fit by finger width holds one pair of
    coefficients, from nf=1 devices of up to 10 um, and is read as one
    row that covers every finger width (a width of None).
    """
    if not isinstance(table, dict):
        raise MismatchError("the mismatch table is not a table")
    if "finger_widths" not in table:
        return [(None, _positive(table, "a_vt_mv_um", "overall") * 1e-3,
                 _positive(table, "a_beta_pct_um", "overall") * 1e-2)]

    entries = table["finger_widths"]
    if not isinstance(entries, list) or not entries:
        raise MismatchError("the mismatch table has no finger widths")
    found = []
    for index, entry in enumerate(entries):
        width = _positive(entry, "finger_width_um", f"in row {index}")
        where = f"at {width:g} um"
        found.append((width, _positive(entry, "a_vt_mv_um", where) * 1e-3,
                      _positive(entry, "a_beta_pct_um", where) * 1e-2))
    widths = [row[0] for row in found]
    if any(later - earlier <= WIDTH_TOLERANCE for earlier, later in zip(widths, widths[1:])):
        raise MismatchError(f"the finger widths of the mismatch table {widths} do not rise")
    return found


def coefficients(table, finger_width):
    """(A_VT in V um, A_beta in um) at FINGER_WIDTH um.

    Between two swept finger widths each coefficient is interpolated
    linearly in log finger width. A width outside the swept span is
    refused rather than extrapolated.
    """
    if isinstance(finger_width, bool) or not isinstance(finger_width, (int, float)) \
            or not math.isfinite(finger_width) or finger_width <= 0:
        raise MismatchError(f"finger width {finger_width!r} is not a positive number")
    found = rows(table)
    if found[0][0] is None:
        return found[0][1:]

    least, most = found[0][0], found[-1][0]
    if finger_width < least - WIDTH_TOLERANCE or finger_width > most + WIDTH_TOLERANCE:
        raise MismatchError(f"finger width {finger_width:g} um is outside the mismatch "
                            f"table's span of {least:g} to {most:g} um")

    for width, a_vt, a_beta in found:
        if abs(finger_width - width) <= WIDTH_TOLERANCE:
            return a_vt, a_beta
    upper = next(index for index, row in enumerate(found) if row[0] > finger_width)
    (low, vt_low, beta_low), (high, vt_high, beta_high) = found[upper - 1], found[upper]
    share = math.log(finger_width / low) / math.log(high / low)
    return (vt_low + share * (vt_high - vt_low),
            beta_low + share * (beta_high - beta_low))


def greatest(table):
    """The greatest A_VT and A_beta (V um, um) over the swept finger widths.

    A program whose finger width is still free can bound the offset
    with these, because interpolation never exceeds the table's rows.
    """
    found = rows(table)
    return max(row[1] for row in found), max(row[2] for row in found)
