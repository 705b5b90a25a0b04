# ----------------------------------------------------------------------
# test_ota_program.py   OTA program against hand calculations
# ----------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from gwaith_posy import gp
from gwaith_posy.blocks import ota

ROOT = Path(__file__).resolve().parents[1]

# The first cut's boxes, a combination that the search also solves
COMBINATION = {"input": "l3.moderate1", "load": "l2.moderate2",
               "mirror": "l3.moderate2", "tail": "l3.moderate2"}
SLOW = "ss_1v62_cold"


@pytest.fixture(scope="module")
def loaded():
    return ota.load()


@pytest.fixture(scope="module")
def slow(loaded):
    """The program solved at typical and at ss, -20 C and 1.62 V."""
    block = ota.Block(*loaded, COMBINATION)
    checked = ota.typical_names(block) + [SLOW]
    return block, ota.solve(block, checked, start=[SLOW])


def values(block, design, name):
    """Model quantities of every device at the evaluated point of one condition."""
    condition = block.conditions[name]
    state = block.operating_point(design, condition)
    points = ota.terminals(state, condition.vdd, block.vout, block.models.body(ota.NFET))

    def value(device, quantity, point=None):
        return block.model(device, condition.corner, quantity, design, point or points[device],
                           program=False)
    return state, points, value


# ----------------------------------------------------------------------
# R1 mirrors at their own drain voltages
# ----------------------------------------------------------------------

def test_the_program_is_feasible_at_the_slow_cold_corner_with_the_tail_saturated(slow):
    block, sizing = slow
    assert SLOW in sizing.corners
    evaluation = sizing.evaluations[SLOW]
    assert min(evaluation.margins.values()) >= -ota.SLACK

    state, points, value = values(block, sizing.design, SLOW)
    assert state["vtail"] >= value("M9", "vdsat") + block.facts.margin - 1e-6
    assert state["vds1"] >= value("M1", "vdsat") + block.facts.margin - 1e-6


def test_a_mirror_output_carries_its_own_current(slow):
    block, sizing = slow
    state, points, value = values(block, sizing.design, SLOW)

    # M6 sits at VDD - OUT and M5 at VDD - Vgs8, unlike their diode M3
    assert abs(points["M6"]["vds"] - state["vsg3"]) > 0.05
    assert state["i6"] == pytest.approx(value("M6", "id"), rel=1e-9)
    assert state["i5"] == pytest.approx(value("M5", "id"), rel=1e-9)
    assert state["i7"] == pytest.approx(value("M7", "id"), rel=1e-9)
    assert abs(state["i6"] / state["i5"] - 1) > 1e-4


# ----------------------------------------------------------------------
# R2 gain
# ----------------------------------------------------------------------

def test_the_gain_is_gm1_over_gm3_times_gm6_over_the_output_conductance(slow):
    block, sizing = slow
    _, _, value = values(block, sizing.design, ota.TYPICAL)
    gm1, gm3, gm6 = 1 / value("M1", "inv_gm"), value("M3", "gm"), 1 / value("M6", "inv_gm")
    hand = gm1 / gm3 * gm6 / (value("M6", "gds") + value("M7", "gds"))
    figures = sizing.evaluations[ota.TYPICAL].figures
    assert figures["gain"] == pytest.approx(hand, rel=1e-9)

    # Gain over product is 2 pi Cout / (gds6 + gds7), with no second S
    output = (block.facts.load + value("M6", "cdb") + value("M7", "cdb")
              + value("M6", "cgd") + value("M7", "cgd"))
    ratio = figures["gain"] / figures["product"]
    assert ratio == pytest.approx(2 * math.pi * output / (value("M6", "gds") + value("M7", "gds")),
                                  rel=1e-9)


# ----------------------------------------------------------------------
# R3 and R10 poles, zero and phase
# ----------------------------------------------------------------------

def capacitances(block, value):
    node_a = (value("M3", "cgg") + value("M5", "cgg") + value("M3", "cdb")
              + value("M1", "cdb") + value("M1", "cgd"))
    node_c = (value("M8", "cgg") + value("M7", "cgg") + value("M7", "cgd")
              + value("M8", "cdb") + value("M5", "cdb") + value("M5", "cgd"))
    return node_a, node_c


def test_the_pole_ratios_and_the_unity_gain_bound_meet_a_hand_calculation(slow):
    block, sizing = slow
    _, _, value = values(block, sizing.design, ota.TYPICAL)
    figures = sizing.evaluations[ota.TYPICAL].figures
    node_a, node_c = capacitances(block, value)
    gm1, gm6, inv_gm3 = value("M1", "gm"), value("M6", "gm"), value("M3", "inv_gm")

    # Upper bound of the product at Cout = CL over each pole
    product = gm1 * gm6 * inv_gm3 / (2 * math.pi * block.facts.load)
    x2 = product * 2 * math.pi * node_a * inv_gm3
    x3 = product * 2 * math.pi * node_c * value("M8", "inv_gm")
    assert figures["ratio_x2"] == pytest.approx(x2, rel=1e-6)
    assert figures["ratio_x3"] == pytest.approx(x3, rel=1e-6)

    # The raised product guarantees the unity-gain frequency, and without
    # the factor the bound would not hold
    factor = (1 + x2 ** 2 / 2) * (1 + x3 ** 2 / 2)
    assert figures["gbw"] >= figures["product"] / factor
    assert figures["gbw"] < figures["product"]
    assert factor > 1.02


def test_the_phase_is_the_full_arctangent_and_the_bound_holds_the_zero(slow):
    block, sizing = slow
    figures = sizing.evaluations[ota.TYPICAL].figures
    unity, p1, p2, p3 = figures["gbw"], figures["p1"], figures["p2"], figures["p3"]
    hand = 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2)
                              + math.atan(unity / p3) - math.atan(unity / (2 * p3)))
    assert figures["phase_margin"] == pytest.approx(hand, abs=1e-9)

    # The program's bound xA + xB/2 holds the non-dominant shift, while
    # the zero-free bound xA + xB leaves a margin past it
    shift = math.atan(unity / p2) + math.atan(unity / p3) - math.atan(unity / (2 * p3))
    bound = figures["ratio_x2"] + figures["ratio_x3"] / 2
    assert shift <= bound
    assert figures["ratio_x2"] + figures["ratio_x3"] - shift > 0.5 * figures["ratio_x3"] * 0.5
    without_zero = 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2)
                                      + math.atan(unity / p3))
    assert hand - without_zero > 1.0


# ----------------------------------------------------------------------
# R4 offset
# ----------------------------------------------------------------------

def test_the_offset_sums_four_pairs_and_the_systematic_term(slow):
    block, sizing = slow
    name = "tt@1.62"
    state, points, value = values(block, sizing.design, name)
    figures = sizing.evaluations[name].figures
    design = sizing.design
    gm1, gm3, gm6 = 1 / value("M1", "inv_gm"), value("M3", "gm"), 1 / value("M6", "inv_gm")
    transfer = gm1 * gm6 / gm3
    half = 0.5 * state["i9"]

    def pair(kind, area, gain, current):
        a_vt, a_beta = block.models.mismatch(kind)
        return (a_vt * gain) ** 2 / area + (a_beta * current) ** 2 / area

    pairs = {"M1": pair(ota.NFET, design["w1"] * design["l1"], 1.0, half / gm1),
             "M3": pair(ota.PFET, design["w3"] * design["l3"], gm3 / gm1, half / gm1),
             "M5": pair(ota.PFET, design["w5"] * design["l3"], gm3 / gm1, state["i6"] / transfer),
             "M7": pair(ota.NFET, design["w7"] * design["l7"], value("M7", "gm") / transfer,
                        state["i7"] / transfer)}
    sigma = math.sqrt(sum(pairs.values()))
    assert figures["sigma"] == pytest.approx(sigma, rel=1e-9)
    for device, term in pairs.items():
        assert math.sqrt(sum(pairs.values()) - term) < sigma * 0.995, device

    vdd = block.conditions[name].vdd
    imbalance = (value("M6", "gds") * (vdd - block.vout - state["vsg3"])
                 - value("M5", "gds") * (state["vsd5"] - state["vsg3"])
                 - value("M7", "gds") * (block.vout - state["vgs8"]))
    assert figures["systematic"] == pytest.approx(imbalance / transfer, rel=1e-9)
    assert abs(figures["systematic"]) > 1e-5
    assert figures["offset"] == pytest.approx(3 * sigma + abs(imbalance / transfer), rel=1e-9)
    assert figures["offset"] <= ota.offset_target(block.rows["offset_3sigma"]) * (1 + ota.SLACK)


def test_the_offset_target_leaves_two_standard_errors_of_forty_samples(loaded):
    _, rows, _, _ = loaded
    assert ota.offset_target(rows["offset_3sigma"]) == pytest.approx(15e-3 / (1 + 2 / math.sqrt(78)))


# ----------------------------------------------------------------------
# Limits past what the models allow
# ----------------------------------------------------------------------

def limits_with(tmp_path, old, new):
    text = (ROOT / "signoff" / "ota.limits.toml").read_text()
    assert old in text
    path = tmp_path / "ota.limits.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("row, old, new", [
    ("gbw",     'figure = "ac.gbw_mhz"\nmin    = 20', 'figure = "ac.gbw_mhz"\nmin    = 2000'),
    ("dc_gain", 'figure = "ac.gain_db"\nmin    = 40', 'figure = "ac.gain_db"\nmin    = 90'),
])
def test_a_row_past_the_models_is_infeasible_by_name(tmp_path, loaded, row, old, new):
    facts, _, _, models = loaded
    rows, conditions = ota.read_limits(limits_with(tmp_path, old, new))
    block = ota.Block(facts, rows, conditions, models, COMBINATION)
    with pytest.raises(gp.Infeasible) as caught:
        ota.solve(block, ota.typical_names(block))
    assert any(name.startswith(f"{row}@") for name in caught.value.constraints), caught.value


@pytest.mark.parametrize("row, old, new", [
    ("gbw",     'figure = "ac.gbw_mhz"\nmin    = 20', 'figure = "ac.gbw_mhz"\nmin    = 30'),
    ("dc_gain", 'figure = "ac.gain_db"\nmin    = 40', 'figure = "ac.gain_db"\nmin    = 43'),
])
def test_the_same_row_inside_the_models_solves_and_binds(tmp_path, loaded, row, old, new):
    facts, _, _, models = loaded
    rows, conditions = ota.read_limits(limits_with(tmp_path, old, new))
    block = ota.Block(facts, rows, conditions, models, COMBINATION)
    sizing = ota.solve(block, ota.typical_names(block))
    margin = sizing.evaluations[ota.TYPICAL].margins[row]
    assert -ota.SLACK <= margin


# ----------------------------------------------------------------------
# R21 body bias inside the swept span
# ----------------------------------------------------------------------

def test_the_input_pair_body_bias_is_held_to_the_swept_planes(slow):
    block, sizing = slow
    names = ota.typical_names(block) + [SLOW]
    points = {name: block.start_point(sizing.design, block.conditions[name]) for name in names}
    program = block.program(names, points, sizing.design)
    least, most = block.models.body_span(ota.NFET)
    low, high = block.facts.bounds["voltage_v"]

    # Vsb + 2phiF of the planes at 0 and 1.4 V
    assert (least, most) == pytest.approx((0.8, 2.2))
    for name in names:
        bound = program.constraints[f"vsb1@{name}"]
        assert (bound.low, bound.high) == pytest.approx((max(low, least), min(high, most)))
