# ----------------------------------------------------------------------
# test_benches.py   OTA testbenches against hand figures and stand-ins
# ----------------------------------------------------------------------

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from gwaith_posy import fingers, kit, ngspice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FIGURES = {
    "ac":     ("gain_db", "gbw_mhz", "idd_ua"),
    "loop":   ("pm_deg",),
    "swing":  ("swing_v",),
    "offset": ("vos_mv",),
}

DEVICES = ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "m9", "m10")
QUANTITIES = ("gm", "gds", "id", "cdd", "cgdo", "capbd")
NODES      = {"out": "v(out)", "n1": "v(xdut.n1)", "n2": "v(xdut.n2)", "n3": "v(xdut.n3)"}

LOAD     = 1e-12
EDGE     = 100
TYPICAL  = {"corner": "tt", "vdd": 1.8, "temp": 27}
WORKERS  = 2

RESPONSE = """
ac dec 50 1 1e10
let gain = v(out) / (v(inp) - v(inn))
wrdata response.txt gain
"""

TRANSFER = """
dc Vinp 0.85 0.95 50u
wrdata transfer.txt v(out)
"""


def operating_point(deck, after=""):
    """A control block that prints the OTA's operating point, then AFTER.

    Each device's quantities are summed over its single-finger instances.
    """
    devices = fingers.devices(deck)
    lines = [".control", "op"]
    for device in DEVICES:
        for quantity in QUANTITIES:
            name = f"{device}_{quantity}"
            lines.append(f"let {name} = {fingers.quantity_sum('xdut', devices[device.upper()], quantity)}")
            lines.append(f"print {name}")
    for node, probe in NODES.items():
        lines.append(f"let node_{node} = {probe}")
        lines.append(f"print node_{node}")
    lines += after.strip().splitlines() + [".endc"]
    return "\n".join(lines)


def point_deck(deck, after=""):
    return ngspice.replace_control(fingers.probe_deck(deck), operating_point(deck, after))


def limit(figure):
    spec = tomllib.loads((ROOT / "signoff" / "ota.limits.toml").read_text())
    row = next(row for row in spec["spec"] if row["figure"].endswith("." + figure))
    return row.get("min"), row.get("max")


# ----------------------------------------------------------------------
# Runs at the typical corner
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(bench_decks):
    """Every kit run of this file, started two at a time."""
    # the two DC sweeps are the longest runs, so they start first
    jobs = {
        "swing":        (bench_decks["swing"], FIGURES["swing"]),
        "transfer":     (ngspice.replace_control(bench_decks["swing"], f".control{TRANSFER}.endc"), ()),
        "ac":           (bench_decks["ac"], FIGURES["ac"]),
        "ac_point":     (point_deck(bench_decks["ac"], RESPONSE), ()),
        "loop":         (bench_decks["loop"], FIGURES["loop"]),
        "offset":       (bench_decks["offset"], FIGURES["offset"]),
        "offset_point": (point_deck(bench_decks["offset"]), ()),
    }

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        yield {name: pool.submit(ngspice.run, deck, figures, name=name, **TYPICAL)
               for name, (deck, figures) in jobs.items()}


def response(run):
    frequency, real, imaginary = np.loadtxt(run.folder / "response.txt", unpack=True)
    return frequency, real + 1j * imaginary


def crossing(x, y, level):
    """Linear interpolation of x where y first falls through level."""
    index = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    assert index.size, "no crossing"
    i = index[0]
    share = (level - y[i]) / (y[i + 1] - y[i])
    return x[i] + share * (x[i + 1] - x[i])


# ----------------------------------------------------------------------
# Bench figures against hand calculations
# ----------------------------------------------------------------------

def test_gain_follows_table_5_5(typical):
    ac = typical["ac"].result().figures
    point = typical["ac_point"].result().figures

    # thesis Table 5.5, mirror ratio counted once (design review R2)
    gain = point["m1_gm"] / point["m3_gm"] * point["m6_gm"] / (point["m6_gds"] + point["m7_gds"])
    assert 10 ** (ac["gain_db"] / 20) == pytest.approx(gain, rel=0.05)


def test_gain_is_not_inverted_from_inp(typical):
    frequency, gain = response(typical["ac_point"].result())
    phase = np.degrees(np.angle(gain[np.argmin(abs(frequency - 10))]))
    assert abs(phase) < 1


def test_unity_gain_frequency_follows_product(typical):
    ac = typical["ac"].result().figures
    point = typical["ac_point"].result().figures

    mirror = point["m6_gm"] / point["m3_gm"]
    output = LOAD + sum(point[f"{device}_capbd"] + point[f"{device}_cgdo"] + abs(point[f"{device}_cdd"])
                        for device in ("m6", "m7"))
    product_mhz = mirror * point["m1_gm"] / (2 * math.pi * output) / 1e6

    # The non-dominant poles at n2 and n3 pull the unity-gain frequency
    # below the product, by 5 to 10 % (design review R3).
    assert 0.85 * product_mhz < ac["gbw_mhz"] < product_mhz


def test_supply_current_is_the_branch_sum(typical):
    ac = typical["ac"].result().figures
    point = typical["ac_point"].result().figures

    # every branch returns to VSS through M7, M8, M9 or M10
    branches = sum(point[f"{device}_id"] for device in ("m7", "m8", "m9", "m10"))
    assert ac["idd_ua"] == pytest.approx(branches * 1e6, rel=1e-3)


def test_swing_follows_transfer(typical):
    swing = typical["swing"].result().figures
    inp, out = np.loadtxt(typical["transfer"].result().folder / "transfer.txt", unpack=True)

    # the span ends where the gain falls to the dc_gain limit
    gain = np.gradient(out, inp)
    edge = EDGE
    inside = np.nonzero(gain >= edge)[0]
    first, last = inside[0], inside[-1]
    assert 0 < first and last < len(gain) - 1, "the sweep does not reach both edges"

    low = np.interp(edge, gain[first - 1:first + 1], out[first - 1:first + 1])
    high = np.interp(edge, gain[last:last + 2][::-1], out[last:last + 2][::-1])
    assert swing["swing_v"] == pytest.approx(high - low, abs=1e-3)


def test_phase_margin_follows_open_loop_response(typical):
    loop = typical["loop"].result().figures
    frequency, gain = response(typical["ac_point"].result())

    level = np.log(abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    unity = crossing(np.log(frequency), level, 0)
    margin = 180 + np.interp(unity, np.log(frequency), phase)

    # The ac bench holds INN at AC ground, so its OUT lacks the gate load
    # of M1 that the closed loop carries. That load raises the margin by
    # about 1.3 degrees, while a loop bench reading the plain voltage
    # ratio would be 4 degrees high.
    assert loop["pm_deg"] == pytest.approx(margin, abs=2.5)


def test_offset_follows_systematic_term(typical):
    offset = typical["offset"].result().figures
    point = typical["offset_point"].result().figures

    # M7 sees OUT while its diode M8 sees n3
    mirror = point["m6_gm"] / point["m3_gm"]
    drain_difference = point["node_out"] - point["node_n3"]
    systematic_mv = 1e3 * drain_difference * (point["m6_gds"] + point["m7_gds"]) / (mirror * point["m1_gm"])
    assert offset["vos_mv"] == pytest.approx(systematic_mv, rel=0.1)


# ----------------------------------------------------------------------
# Bench measurements on ideal stand-ins
# ----------------------------------------------------------------------

ONE_POLE_MARGIN = 90 + math.degrees(math.atan(1 / math.sqrt(10 ** (45 / 10) - 1)))

STAND_INS = [
    ("ac",     "ota_one_pole",           {"gain_db": 45, "gbw_mhz": 30, "idd_ua": 33}),
    ("ac",     "ota_one_pole_short",     {"gain_db": 39.9, "gbw_mhz": 19.9, "idd_ua": 60.1}),
    ("loop",   "ota_one_pole",           {"pm_deg": ONE_POLE_MARGIN}),
    ("loop",   "ota_two_pole",           {"pm_deg": 70}),
    ("loop",   "ota_two_pole_short",     {"pm_deg": 59.9}),
    ("loop",   "ota_two_pole_loaded",    {"pm_deg": 70}),
    ("swing",  "ota_limiter",            {"swing_v": 1.2}),
    ("swing",  "ota_limiter_short",      {"swing_v": 0.899}),
    ("swing",  "ota_limiter_steep_low",  {"swing_v": 1.1}),
    ("swing",  "ota_limiter_steep_high", {"swing_v": 1.1}),
    ("offset", "ota_offset_positive",    {"vos_mv": 15.1}),
    ("offset", "ota_offset_negative",    {"vos_mv": -7.5}),
]

TOLERANCE = {"gain_db": 0.005, "gbw_mhz": 0.01, "idd_ua": 0.005,
             "pm_deg": 0.02, "swing_v": 2e-4, "vos_mv": 1e-3}

FAILING = [
    ("ac",    "ota_below_unity"),
    ("loop",  "ota_below_unity"),
    ("swing", "ota_linear"),
    ("swing", "ota_limiter_low_gain"),
]


def stand_in_deck(bench_decks, bench, case):
    cell = (CASES / f"{case}.spice").read_text()
    return ngspice.replace_subckt(bench_decks[bench], "ota", cell)


@pytest.mark.parametrize("bench, case, expected", STAND_INS,
                         ids=[f"{bench}-{case}" for bench, case, _ in STAND_INS])
def test_bench_reads_stand_in(bench_decks, bench, case, expected):
    run = ngspice.run(stand_in_deck(bench_decks, bench, case), FIGURES[bench], corner=None, name=case)
    for figure, value in expected.items():
        assert run.figures[figure] == pytest.approx(value, abs=TOLERANCE[figure])


@pytest.mark.parametrize("bench, case", [(bench, case) for bench, case, _ in STAND_INS
                                         if case.endswith("_short")])
def test_short_stand_in_misses_its_limits(bench_decks, bench, case):
    run = ngspice.run(stand_in_deck(bench_decks, bench, case), FIGURES[bench], corner=None, name=case)
    for figure in FIGURES[bench]:
        least, most = limit(figure)
        value = run.figures[figure]
        assert (least is not None and value < least) or (most is not None and value > most)


@pytest.mark.parametrize("bench, case", FAILING, ids=[f"{bench}-{case}" for bench, case in FAILING])
def test_bench_prints_no_figure_without_a_measurement(bench_decks, bench, case):
    with pytest.raises(ngspice.SpiceError, match="no figure") as caught:
        ngspice.run(stand_in_deck(bench_decks, bench, case), FIGURES[bench], corner=None, name=case)
    assert not set(FIGURES[bench]) & set(ngspice.parse_figures(caught.value.log))


# ----------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------

RUNNER_FAULTS = [
    ("runner_garbled", "garbled figure line"),
    ("runner_nan",     "is nan"),
    ("runner_twice",   "printed as both 45 and 46"),
    ("runner_error",   "ngspice reported"),
    ("runner_exit",    "exited with 3"),
    ("runner_quiet",   "no figure gain_db"),
]


@pytest.mark.parametrize("case, message", RUNNER_FAULTS, ids=[case for case, _ in RUNNER_FAULTS])
def test_runner_fails_loudly(case, message):
    with pytest.raises(ngspice.SpiceError, match=message):
        ngspice.run((CASES / f"{case}.spice").read_text(), ("gain_db",), corner=None, name=case)


def test_runner_sets_supply_and_temperature():
    run = ngspice.run((CASES / "runner_conditions.spice").read_text(), ("supply_v",),
                    corner=None, vdd=1.62, temp=-20, name="runner_conditions")
    assert run.figures["supply_v"] == pytest.approx(1.62, abs=1e-9)
    assert "TEMP = -20.000000" in run.log


def test_header_loads_the_kit_corner():
    lines = ngspice.header("ss", 1.62, 85, seed=7).splitlines()
    assert lines == [".option seed=7", f".lib {kit.combined_library()} ss", ".param vdd=1.62", ".option temp=85"]


def test_runner_refuses_unknown_corner():
    with pytest.raises(kit.KitError, match="unknown process corner"):
        ngspice.header("typical", 1.8, 27)


def test_runner_refuses_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no model library"):
        ngspice.run((CASES / "runner_conditions.spice").read_text(), ("supply_v",), name="no_kit")


def test_stand_in_needs_the_cell_in_the_deck(bench_decks):
    deck = ngspice.replace_subckt(bench_decks["offset"], "ota", "")
    with pytest.raises(ngspice.SpiceError, match="expected one .subckt ota"):
        ngspice.replace_subckt(deck, "ota", (CASES / "ota_linear.spice").read_text())


def test_control_swap_needs_one_control_block(bench_decks):
    deck = ngspice.replace_control(bench_decks["offset"], "")
    with pytest.raises(ngspice.SpiceError, match="one .control block"):
        ngspice.replace_control(deck, ".control\nop\n.endc")
