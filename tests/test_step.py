# ----------------------------------------------------------------------
# test_step.py   Step bench against hand figures and stand-ins
# ----------------------------------------------------------------------

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, signal

from gwaith_posy import fingers, ngspice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FIGURES  = ("settle_ns", "slew_vus")
TYPICAL  = {"corner": "tt", "vdd": 1.8, "temp": 27}
WORKERS  = 2

STEP     = 0.1
BAND     = 1e-3
EDGE_NS  = 0.1
MIRROR   = 2
LOAD     = 1e-12

def point_control(deck):
    """M1's gm and id, summed over its single-finger instances."""
    m1 = fingers.devices(deck)["M1"]
    return "\n".join([".control", "op",
                      f"let m1_gm = {fingers.quantity_sum('xdut', m1, 'gm')}",
                      f"let m1_id = {fingers.quantity_sum('xdut', m1, 'id')}",
                      "print m1_gm", "print m1_id", ".endc"])


def settle_limit():
    spec = tomllib.loads((ROOT / "signoff" / "ota.limits.toml").read_text())
    row = next(row for row in spec["spec"] if row["figure"] == "step.settle_ns")
    return row["max"]


# ----------------------------------------------------------------------
# Runs at the typical corner
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(bench_decks):
    """The kit runs of this file, started two at a time."""
    # the loop bench's meas prints unity_hz along with pm_deg
    jobs = {
        "step":  (bench_decks["step"], FIGURES),
        "loop":  (bench_decks["loop"], ("pm_deg", "unity_hz")),
        "point": (ngspice.replace_control(fingers.probe_deck(bench_decks["step"]),
                                          point_control(bench_decks["step"])), ("m1_gm", "m1_id")),
    }

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        yield {name: pool.submit(ngspice.run, deck, figures, name=name, **TYPICAL)
               for name, (deck, figures) in jobs.items()}


# ----------------------------------------------------------------------
# Two-pole model of the loop
# ----------------------------------------------------------------------

TIME = np.linspace(0, 200e-9, 200001)


def two_pole_loop(loop):
    """Unity-gain and second-pole frequencies, in rad/s, of L = wu / (s (1 + s/p2)).

    The second pole gives the loop bench's phase margin at its crossover,
    and wu is set so that |L| is 1 there.
    """
    crossover = 2 * math.pi * loop["unity_hz"]
    second = crossover / math.tan(math.radians(90 - loop["pm_deg"]))
    return crossover * math.hypot(1, crossover / second), second


def settling_ns(time, output, final):
    outside = np.nonzero(abs(output - final) > BAND * final)[0]
    assert outside[-1] < len(time) - 1, "the model does not settle"
    return 1e9 * time[outside[-1] + 1]


def slope_vus(time, output, final):
    """80 % of the step over the time between its first 10 % and 90 % crossings."""
    def first_rise(level):
        i = np.nonzero((output[:-1] < level) & (output[1:] >= level))[0][0]
        return np.interp(level, output[i:i + 2], time[i:i + 2])
    return 1e-6 * 0.8 * final / (first_rise(0.9 * final) - first_rise(0.1 * final))



# ----------------------------------------------------------------------
# Bench figures against hand calculations
# ----------------------------------------------------------------------

def test_settling_follows_two_pole_loop(typical):
    step = typical["step"].result().figures
    unity, second = two_pole_loop(typical["loop"].result().figures)

    _, output = signal.step(([unity * second], [1, second, unity * second]), T=TIME)
    ratio = step["settle_ns"] / settling_ns(TIME, output, 1)

    # The model is linear, while a 100 mV step partly steers the input
    # pair. The bounds still leave out a factor of two, and a 1 % band,
    # which read 0.6 of the model at tt.
    assert 0.75 < ratio < 1.25


def test_slew_follows_compressed_loop(typical):
    step = typical["step"].result().figures
    point = typical["point"].result().figures
    unity, second = two_pole_loop(typical["loop"].result().figures)

    # A 100 mV step does not steer the whole tail current of 2 Id1 into
    # the mirrors, so slew_vus stays below the slew rate S 2 Id1 / CL.
    tail = 2 * point["m1_id"]
    assert step["slew_vus"] < 1e-6 * MIRROR * tail / LOAD

    # The model's transconductance is a tanh that keeps gm1 at the origin
    # and saturates at the tail current. Its ceiling, wu tail / gm1, is
    # the load-independent form of S tail / C.
    ceiling = unity * tail / point["m1_gm"]

    def loop(_, state):
        output, rate = state
        return [rate, second * (ceiling * math.tanh(unity * (STEP - output) / ceiling) - rate)]

    solution = integrate.solve_ivp(loop, (TIME[0], TIME[-1]), [0, 0], t_eval=TIME, rtol=1e-9, atol=1e-12)
    assert solution.success, solution.message
    assert step["slew_vus"] == pytest.approx(slope_vus(TIME, solution.y[0], STEP), rel=0.15)


# ----------------------------------------------------------------------
# Bench measurements on ideal stand-ins
# ----------------------------------------------------------------------

def one_pole(settle_ns, gain=1e6):
    """settle_ns and slew_vus of a one-pole stand-in."""
    tau_ns = settle_ns / math.log(1000)
    final = STEP * gain / (1 + gain)
    return settle_ns, 1e3 * 0.8 * final / (tau_ns * math.log(9))


def clipped(slew_up_vus, slew_down_vus, tau_ns=1):
    """settle_ns and slew_vus of a clipped stand-in, set by its slower edge."""
    slew = min(slew_up_vus, slew_down_vus)
    knee = 1e-3 * slew * tau_ns

    # the ramp starts with the input edge, half an edge ahead of its 50 % point
    settle_ns = 1e3 * (STEP - knee) / slew + tau_ns * math.log(knee / (BAND * STEP)) - EDGE_NS / 2
    return settle_ns, slew


STAND_INS = [
    ("ota_step_one_pole",       one_pole(54.9)),
    ("ota_step_one_pole_short", one_pole(55.1)),
    ("ota_step_one_pole_slow",  one_pole(99.9)),
    ("ota_step_gain_inside",    one_pole(30, gain=9.5)),
    ("ota_step_slow_rise",      clipped(4, 8)),
    ("ota_step_slow_fall",      clipped(8, 4)),
]

FAILING = [
    ("ota_step_late_rise",     "does not settle"),
    ("ota_step_late_fall",     "does not settle"),
    ("ota_step_ringing",       "does not settle"),
    ("ota_step_gain_outside",  "does not follow"),
]


def run_stand_in(bench_decks, case):
    cell = (CASES / f"{case}.spice").read_text()
    deck = ngspice.replace_subckt(bench_decks["step"], "ota", cell)
    return ngspice.run(deck, FIGURES, corner=None, name=case)


@pytest.mark.parametrize("case, expected", STAND_INS, ids=[case for case, _ in STAND_INS])
def test_bench_reads_stand_in(bench_decks, case, expected):
    settle_ns, slew_vus = expected
    run = run_stand_in(bench_decks, case)
    assert run.figures["settle_ns"] == pytest.approx(settle_ns, abs=0.01)
    assert run.figures["slew_vus"] == pytest.approx(slew_vus, rel=1e-3)


def test_one_pole_stand_ins_straddle_the_limit(bench_decks):
    inside = run_stand_in(bench_decks, "ota_step_one_pole").figures["settle_ns"]
    outside = run_stand_in(bench_decks, "ota_step_one_pole_short").figures["settle_ns"]
    assert inside < settle_limit() < outside


@pytest.mark.parametrize("case, reason", FAILING, ids=[case for case, _ in FAILING])
def test_bench_prints_no_figure_without_a_measurement(bench_decks, case, reason):
    with pytest.raises(ngspice.SpiceError, match="no figure") as caught:
        run_stand_in(bench_decks, case)
    assert f"step failed: the output {reason}" in caught.value.log
    assert not set(FIGURES) & set(ngspice.parse_figures(caught.value.log))
