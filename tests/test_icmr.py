# ----------------------------------------------------------------------
# test_icmr.py   Input common-mode range bench, stand-ins and cell
# ----------------------------------------------------------------------

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from gwaith_posy import fingers, ngspice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FIGURES = ("low_v", "high_v", "span_v", "low_row", "high_row")

# search of benches/icmr.sch
CENTER   = 0.9
FAR_LOW  = 0.3
HEADROOM = 0.1
STEPS    = 8

# edge tolerances, V
SLACK       = 5e-4
SWEEP_SLACK = 1e-3
HAND        = 0.025

TYPICAL     = {"corner": "tt", "temp": 27}
SUPPLIES    = (1.62, 1.8)
WORKERS     = 2
SWEEP_REACH = 0.02
SWEEP_STEP  = 0.002


def limit(name):
    spec = tomllib.loads((ROOT / "signoff" / "ota.limits.toml").read_text())
    return next(row["min"] for row in spec["spec"] if row["name"] == name)


GAIN_LIMIT   = limit("dc_gain")
UNITY_LIMIT  = limit("gbw") * 1e6
MARGIN_LIMIT = limit("phase_margin")


def bracket_widths(vdd):
    return (CENTER - FAR_LOW) / 2 ** STEPS, (vdd - HEADROOM - CENTER) / 2 ** STEPS


def missed_row(gain_db, unity_hz, margin_deg):
    """The first of the dc_gain, gbw and phase_margin rows missed, or 0."""
    if gain_db < GAIN_LIMIT:
        return 1
    if unity_hz < UNITY_LIMIT:
        return 2
    if margin_deg < MARGIN_LIMIT:
        return 3
    return 0


# ----------------------------------------------------------------------
# Stand-ins with known edges
# ----------------------------------------------------------------------

def parameters(case):
    """The plain numbers of a stand-in's .param lines."""
    values = {}
    for line in (CASES / f"{case}.spice").read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line):
                values[name] = float(text)
    return values


def share(values, quantity, level):
    beyond = (values[f"{quantity}_low"] * max(0.0, values["low"] - level)
              + values[f"{quantity}_high"] * max(0.0, level - values["high"]))
    return max(0.01, 1 - beyond)


def stand_in_gain(values, level, frequency):
    """Loop gain of an ota_icmr stand-in as a follower, from its equations."""
    gm0   = 2 * math.pi * values["gbw_mhz"] * 1e6 * values["c1"]
    gm    = gm0 * share(values, "gm", level)
    gain  = 10 ** (values["gain_db"] / 20) * share(values, "gain", level)
    pole2 = values["pole2_mhz"] * 1e6 * share(values, "pole2", level)
    s = 2j * math.pi * frequency
    return gm / (gm0 / gain + s * values["c1"]) / (1 + s / (2 * math.pi * pole2))


def stand_in_figures(values, level):
    def loop(frequency):
        return stand_in_gain(values, level, frequency)

    gain_db = 20 * math.log10(abs(loop(10)))
    unity_hz = brentq(lambda frequency: math.log(abs(loop(frequency))), 10, 1e13, xtol=1e-3)
    margin_deg = 180 + math.degrees(np.angle(loop(unity_hz)))
    return gain_db, unity_hz, margin_deg


def stand_in_edge(values, far):
    """The exact edge between CENTER and FAR, and the row missed past it."""
    passing, failing = CENTER, far
    for _ in range(50):
        level = (passing + failing) / 2
        if missed_row(*stand_in_figures(values, level)):
            failing = level
        else:
            passing = level
    return passing, missed_row(*stand_in_figures(values, failing))


def stand_in_run(bench_decks, case, vdd):
    deck = ngspice.replace_subckt(bench_decks["icmr"], "ota", (CASES / f"{case}.spice").read_text())
    return ngspice.run(deck, FIGURES, corner=None, vdd=vdd, name=case)


EDGES = [
    ("ota_icmr_low",    1.8,  2, 2),
    ("ota_icmr_high",   1.8,  2, 2),
    ("ota_icmr_high",   1.62, 2, 2),
    ("ota_icmr_inside", 1.8,  2, 2),
    ("ota_icmr_phase",  1.8,  2, 3),
    ("ota_icmr_gain",   1.8,  1, 2),
    ("ota_icmr_wide",   1.8,  2, 2),
]


@pytest.mark.parametrize("case, vdd, low_row, high_row", EDGES,
                         ids=[f"{case}-{vdd}" for case, vdd, _, _ in EDGES])
def test_bench_reads_stand_in_edges(bench_decks, case, vdd, low_row, high_row):
    values = parameters(case)
    low, low_missed = stand_in_edge(values, FAR_LOW)
    high, high_missed = stand_in_edge(values, vdd - HEADROOM)
    assert (low_missed, high_missed) == (low_row, high_row)

    # each figure is the outermost level found to pass, inside its last bracket
    figures = stand_in_run(bench_decks, case, vdd).figures
    low_width, high_width = bracket_widths(vdd)
    assert figures["low_v"] - low_width - SLACK < low < figures["low_v"] + SLACK
    assert figures["high_v"] - SLACK < high < figures["high_v"] + high_width + SLACK
    assert figures["span_v"] == pytest.approx(figures["high_v"] - figures["low_v"], abs=1e-5)
    assert (figures["low_row"], figures["high_row"]) == (low_row, high_row)


def test_edges_lean_opposite_ways():
    low, _ = stand_in_edge(parameters("ota_icmr_low"), FAR_LOW)
    high, _ = stand_in_edge(parameters("ota_icmr_low"), 1.8 - HEADROOM)
    assert CENTER - low > high - CENTER + 0.1

    low, _ = stand_in_edge(parameters("ota_icmr_high"), FAR_LOW)
    high, _ = stand_in_edge(parameters("ota_icmr_high"), 1.8 - HEADROOM)
    assert high - CENTER > CENTER - low + 0.1


NEAR = [
    ("ota_icmr_inside",       (40.1, 20.1e6, 60.1)),
    ("ota_icmr_short_gain",   (39.9, 20.1e6, 60.1)),
    ("ota_icmr_short_gbw",    (40.1, 19.9e6, 60.1)),
    ("ota_icmr_short_margin", (40.1, 20.1e6, 59.9)),
]


@pytest.mark.parametrize("case, expected", NEAR, ids=[case for case, _ in NEAR])
def test_near_stand_ins_sit_where_they_say(case, expected):
    gain_db, unity_hz, margin_deg = stand_in_figures(parameters(case), CENTER)
    assert gain_db == pytest.approx(expected[0], abs=1e-3)
    assert unity_hz == pytest.approx(expected[1], rel=1e-4)
    assert margin_deg == pytest.approx(expected[2], abs=1e-3)


FAILING = [
    ("ota_icmr_short_gain",   1.8,  "the follower misses row 1 at the center level 0.9 V"),
    ("ota_icmr_short_gbw",    1.8,  "the follower misses row 2 at the center level 0.9 V"),
    ("ota_icmr_short_margin", 1.8,  "the follower misses row 3 at the center level 0.9 V"),
    ("ota_below_unity",       1.8,  "the follower misses row 1 at the center level 0.9 V"),
    ("ota_one_pole",          1.8,  "the follower meets every row at the far level 0.3 V"),
    ("ota_icmr_wide",         1.62, "the follower meets every row at the far level 1.52 V"),
    ("ota_icmr_fast",         1.8,  "the loop gain does not fall through 0 dB once at 0.9 V"),
]


@pytest.mark.parametrize("case, vdd, message", FAILING, ids=[f"{case}-{vdd}" for case, vdd, _ in FAILING])
def test_bench_prints_no_figure_without_a_range(bench_decks, case, vdd, message):
    with pytest.raises(ngspice.SpiceError, match="no figure") as caught:
        stand_in_run(bench_decks, case, vdd)
    assert f"icmr failed: {message}" in caught.value.log
    assert not set(FIGURES) & set(ngspice.parse_figures(caught.value.log))


# ----------------------------------------------------------------------
# Cell at the typical corner
# ----------------------------------------------------------------------

# Summed over the fingers, or read on one finger where every finger is alike
POINT = {
    "m1_vgs":   ("M1", "vgs",   False),
    "m1_vdsat": ("M1", "vdsat", False),
    "m1_gm":    ("M1", "gm",    True),
    "m1_gmbs":  ("M1", "gmbs",  True),
    "m1_id":    ("M1", "id",    True),
    "m9_vdsat": ("M9", "vdsat", False),
}


def operating_point(deck):
    devices = fingers.devices(deck)
    lines = [".control", "op"]
    for name, (device, quantity, summed) in POINT.items():
        chosen = devices[device] if summed else devices[device][:1]
        lines += [f"let {name} = {fingers.quantity_sum('xdut', chosen, quantity)}", f"print {name}"]
    for node in ("tail", "n1"):
        lines += [f"let node_{node} = v(xdut.{node})", f"print node_{node}"]
    return "\n".join(lines + [".endc"])


def sweep_control(loop_deck, levels):
    """The loop bench's injections at each level, each loop gain to a file."""
    control = loop_deck.split(".control\n", 1)[1].split(".endc", 1)[0]
    injections = control.split("let loop_level", 1)[0]
    assert "let loop_gain" in injections, "the loop bench's control block has changed"

    lines = [".control"]
    for index, level in enumerate(levels):
        lines += [f"alter @Vcm[dc] = {level:.6f}", "alter @Vinject[acmag] = 1", "alter @Iinject[acmag] = 0"]
        lines += injections.strip().splitlines()
        lines += [f"wrdata loop_{index}.txt loop_gain", "destroy all"]
    return "\n".join(lines + [".endc"])


def sweep_levels(figures):
    offsets = np.arange(-SWEEP_REACH, SWEEP_REACH + SWEEP_STEP / 2, SWEEP_STEP)
    return {"center": [CENTER],
            "low":    list(figures["low_v"] + offsets),
            "high":   list(figures["high_v"] + offsets)}


def loop_figures(path):
    """dc gain at 10 Hz, crossover and phase margin of a written loop gain."""
    frequency, real, imaginary = np.loadtxt(path, unpack=True)
    gain = real + 1j * imaginary
    level = 20 * np.log10(abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    scale = np.log(frequency)

    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    assert falls.size == 1, f"{path.name}: the loop gain falls through 0 dB {falls.size} times"
    i = falls[0]
    part = level[i] / (level[i] - level[i + 1])
    unity = scale[i] + part * (scale[i + 1] - scale[i])
    margin = 180 + phase[i] + part * (phase[i + 1] - phase[i])
    return np.interp(np.log(10), scale, level), math.exp(unity), margin


@pytest.fixture(scope="module")
def cell(bench_decks):
    """Bench, operating point and level sweep at both supplies, two runs at a time."""
    point_deck = ngspice.replace_control(fingers.probe_deck(bench_decks["icmr"]),
                                         operating_point(bench_decks["icmr"]))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        benches = {vdd: pool.submit(ngspice.run, bench_decks["icmr"], FIGURES, vdd=vdd,
                                    name=f"icmr_{vdd}", **TYPICAL) for vdd in SUPPLIES}
        points = {vdd: pool.submit(ngspice.run, point_deck, [*POINT, "node_tail", "node_n1"], vdd=vdd,
                                   name=f"icmr_point_{vdd}", **TYPICAL) for vdd in SUPPLIES}

        sweeps = {}
        for vdd in SUPPLIES:
            groups = sweep_levels(benches[vdd].result().figures)
            levels = [level for group in groups.values() for level in group]
            deck = ngspice.replace_control(bench_decks["loop"], sweep_control(bench_decks["loop"], levels))
            sweeps[vdd] = (groups, pool.submit(ngspice.run, deck, (), vdd=vdd,
                                               name=f"icmr_sweep_{vdd}", **TYPICAL))

        result = {}
        for vdd in SUPPLIES:
            groups, run = sweeps[vdd]
            folder = run.result().folder
            index = 0
            sweep = {}
            for side, levels in groups.items():
                sweep[side] = []
                for level in levels:
                    sweep[side].append((level, *loop_figures(folder / f"loop_{index}.txt")))
                    index += 1
            result[vdd] = {"bench": benches[vdd].result().figures,
                           "point": points[vdd].result().figures,
                           "sweep": sweep}
        return result


def sweep_edge(rows):
    """Edge and missed row where a sweep of (level, gain, unity, margin) changes verdict.

    The edge is interpolated on the figure of the row missed next to it.
    """
    verdicts = [missed_row(*figures) for _, *figures in rows]
    changes = [i for i in range(len(rows) - 1) if bool(verdicts[i]) != bool(verdicts[i + 1])]
    assert len(changes) == 1, f"the sweep changes verdict {len(changes)} times: {verdicts}"
    i = changes[0]
    missed = verdicts[i] or verdicts[i + 1]

    # a row's number is also its column in rows
    bound = {1: GAIN_LIMIT, 2: UNITY_LIMIT, 3: MARGIN_LIMIT}[missed]
    first, second = rows[i][missed] - bound, rows[i + 1][missed] - bound
    edge = rows[i][0] + first / (first - second) * (rows[i + 1][0] - rows[i][0])
    return edge, missed


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_edges_follow_level_sweep(cell, vdd):
    bench = cell[vdd]["bench"]
    sweep = cell[vdd]["sweep"]
    low_width, high_width = bracket_widths(vdd)

    low, low_row = sweep_edge(sweep["low"])
    high, high_row = sweep_edge(sweep["high"])
    assert missed_row(*sweep["center"][0][1:]) == 0
    assert low - SWEEP_SLACK < bench["low_v"] < low + low_width + SWEEP_SLACK
    assert high - high_width - SWEEP_SLACK < bench["high_v"] < high + SWEEP_SLACK
    assert (bench["low_row"], bench["high_row"]) == (low_row, high_row)


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_low_edge_follows_tail_triode(cell, vdd):
    bench = cell[vdd]["bench"]
    point = cell[vdd]["point"]
    unity_hz = cell[vdd]["sweep"]["center"][0][2]

    # M9 leaves saturation at Vgs1 + Vdsat9, well above the edge
    assert bench["low_v"] < point["m1_vgs"] + point["m9_vdsat"] - 0.05

    # The crossover is taken to follow gm1, and gm1 the tail current as
    # in weak inversion. The current falls to that fraction with M9 in its
    # square-law triode region, and M1's threshold falls by gmbs / gm of
    # the drop of its source.
    remaining = UNITY_LIMIT / unity_hz
    vds9 = point["m9_vdsat"] * (1 - math.sqrt(1 - remaining))
    body = point["m1_gmbs"] / point["m1_gm"]
    vgs1 = (point["m1_vgs"] + math.log(remaining) * point["m1_id"] / point["m1_gm"]
            - body * (point["node_tail"] - vds9))
    assert bench["low_v"] == pytest.approx(vgs1 + vds9, abs=HAND)


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_high_edge_follows_input_pair_triode(cell, vdd):
    bench = cell[vdd]["bench"]
    point = cell[vdd]["point"]

    # The tail follows the input less the rise of Vgs1 from the body
    # effect, until M1's drain n1 sits only Vdsat1 above it.
    body = point["m1_gmbs"] / point["m1_gm"]
    rise = (1 + body) * (point["node_n1"] - point["m1_vdsat"] - point["node_tail"])
    assert bench["high_v"] == pytest.approx(CENTER + rise, abs=HAND)
