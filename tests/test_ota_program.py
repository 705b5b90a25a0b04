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

    # M6 sits at VDD - OUT and M5 at VDD - Vgs8, unlike their diodes
    assert abs(points["M6"]["vds"] - state["vsg4"]) > 0.05
    assert state["i6"] == pytest.approx(value("M6", "id"), rel=1e-9)
    assert state["i5"] == pytest.approx(value("M5", "id"), rel=1e-9)
    assert abs(state["i6"] / state["i5"] - 1) > 1e-4


# ----------------------------------------------------------------------
# R16 one current per series branch
# ----------------------------------------------------------------------

def test_each_series_branch_carries_one_current(slow):
    block, sizing = slow
    state, _, value = values(block, sizing.design, SLOW)
    for devices, current in ((("M1", "M3"), "i1"), (("M2", "M4"), "i2"),
                             (("M5", "M8"), "i5"), (("M6", "M7"), "i6")):
        for device in devices:
            assert value(device, "id") == pytest.approx(state[current], rel=1e-5), device
    assert state["i1"] + state["i2"] == pytest.approx(value("M9", "id"), rel=1e-5)

    # The halves differ, so the pair takes a systematic offset
    assert abs(state["i2"] / state["i1"] - 1) > 1e-3


def test_the_program_holds_one_current_in_m6_and_m7(slow):
    block, sizing = slow
    names = ota.typical_names(block)
    points = {name: block.start_point(sizing.design, block.conditions[name]) for name in names}
    program = block.program(names, points, sizing.design)
    for name in names:
        assert f"i7@{name}" not in program.variables
        for device in ("M6", "M7"):
            current = program.constraints[f"id_{device}@{name}"].current
            assert dict(current.exponents) == {f"i6@{name}": 1.0}, device


def balanced_offset(block, design, name):
    """Systematic offset from the symmetric half circuit, a second calculation.

    Both halves carry half the tail current at the solved tail voltage.
    The difference of I(M6) and I(M7) there, over the transconductance
    from the input to OUT, is the input that holds OUT at the common mode.
    The slopes are those of the current models, taken by central
    differences, because the operating point follows the current models
    and the separate gm fits differ from their slopes by up to 25 %.
    """
    from scipy.optimize import brentq
    condition = block.conditions[name]
    state = block.operating_point(design, condition)
    vdd, vout, body = condition.vdd, block.vout, block.models.body(ota.NFET)

    def current(device, vgs, vds, vsb_phi=body):
        point = {"vgs": vgs, "vds": vds}
        if ota.SIZED[device][0] == ota.NFET:
            point["vsb_phi"] = vsb_phi
        return block.model(device, condition.corner, "id", design, point, program=False)

    def slope(device, vgs, vds, vsb_phi=body, step=1e-4):
        return (current(device, vgs + step, vds, vsb_phi) - current(device, vgs - step, vds, vsb_phi)) / (2 * step)

    half = 0.5 * state["i9"]
    vsg = brentq(lambda v: math.log(current("M3", v, v) / half), 0.4, 1.8, xtol=1e-9)
    vgs8 = brentq(lambda v: math.log(current("M8", v, v) / current("M5", vsg, vdd - v)), 0.2,
                  vdd - 0.01, xtol=1e-9)
    difference = current("M6", vsg, vdd - vout) - current("M7", vgs8, vout)

    # Diode slopes taken along the diode, where Vds follows Vgs
    gm1 = slope("M1", state["vgs1"], state["vds1"], state["vsb1"])
    gm3 = (current("M3", vsg + 1e-4, vsg + 1e-4) - current("M3", vsg - 1e-4, vsg - 1e-4)) / 2e-4
    gm6 = slope("M6", vsg, vdd - vout)
    return -difference / (gm1 * gm6 / gm3)


def test_the_systematic_offset_meets_the_balanced_half_circuit(slow):
    block, sizing = slow
    for name in ("tt@1.62", SLOW):
        state = block.operating_point(sizing.design, block.conditions[name])
        offset = state["vgs2"] - state["vgs1"]
        # well above the 1 uV bracket of the root searches
        assert abs(offset) > 20 * ota.ROOT_SPAN
        assert offset == pytest.approx(balanced_offset(block, sizing.design, name), rel=0.05), name


# ----------------------------------------------------------------------
# R2 gain
# ----------------------------------------------------------------------

def test_the_gain_is_gm2_over_gm4_times_gm6_over_the_output_conductance(slow):
    block, sizing = slow
    _, _, value = values(block, sizing.design, ota.TYPICAL)
    gm2, gm4, gm6 = 1 / value("M2", "inv_gm"), value("M4", "gm"), 1 / value("M6", "inv_gm")
    hand = gm2 / gm4 * gm6 / (value("M6", "gds") + value("M7", "gds"))
    figures = sizing.evaluations[ota.TYPICAL].figures
    assert figures["gain"] == pytest.approx(hand, rel=1e-9)

    # Gain over product is 2 pi Cout / (gds6 + gds7), with no second S
    output = (block.facts.load + value("M6", "cdb") + value("M7", "cdb")
              + value("M6", "cgd") + value("M7", "cgd"))
    ratio = figures["gain"] / figures["product"]
    assert ratio == pytest.approx(2 * math.pi * output / (value("M6", "gds") + value("M7", "gds")),
                                  rel=1e-9)

    # The mirrored half M1, M3, M5, M8, M7 gives nearly the same transfer
    mirrored = value("M1", "gm") * value("M5", "gm") * value("M7", "gm") / (
        value("M3", "gm") * value("M8", "gm"))
    direct = value("M2", "gm") * value("M6", "gm") / value("M4", "gm")
    assert figures["path_ratio"] == pytest.approx(mirrored / direct, rel=1e-9)
    assert abs(figures["path_ratio"] - 1) < 0.05


# ----------------------------------------------------------------------
# R3 and R10 poles, zero and phase
# ----------------------------------------------------------------------

def capacitances(block, value):
    node_a = (value("M4", "cgg") + value("M6", "cgg") + value("M4", "cdb")
              + value("M2", "cdb") + value("M2", "cgd"))
    node_c = (value("M8", "cgg") + value("M7", "cgg") + value("M7", "cgd")
              + value("M8", "cdb") + value("M5", "cdb") + value("M5", "cgd"))
    return node_a, node_c


def test_the_pole_ratios_and_the_unity_gain_bound_meet_a_hand_calculation(slow):
    block, sizing = slow
    _, _, value = values(block, sizing.design, ota.TYPICAL)
    figures = sizing.evaluations[ota.TYPICAL].figures
    node_a, node_c = capacitances(block, value)
    gm2, gm6, inv_gm4 = value("M2", "gm"), value("M6", "gm"), value("M4", "inv_gm")

    # Upper bound of the product at Cout = CL over each pole
    product = gm2 * gm6 * inv_gm4 / (2 * math.pi * block.facts.load)
    x2 = product * 2 * math.pi * node_a * inv_gm4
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
    half = state["i1"]

    def pair(kind, width, fingers, area, gain, current):
        # Pelgrom coefficients of single fingers at the device's finger width
        a_vt, a_beta = block.models.mismatch(kind, design[width] / design[fingers])
        return (a_vt * gain) ** 2 / area + (a_beta * current) ** 2 / area

    pairs = {"M1": pair(ota.NFET, "w1", "nf1", design["w1"] * design["l1"], 1.0, half / gm1),
             "M3": pair(ota.PFET, "w3", "nf3", design["w3"] * design["l3"], gm3 / gm1, half / gm1),
             "M5": pair(ota.PFET, "w5", "nf5", design["w5"] * design["l3"], gm3 / gm1,
                        state["i6"] / transfer),
             "M7": pair(ota.NFET, "w7", "nf7", design["w7"] * design["l7"], value("M7", "gm") / transfer,
                        state["i6"] / transfer)}
    sigma = math.sqrt(sum(pairs.values()))
    assert figures["sigma"] == pytest.approx(sigma, rel=1e-9)
    for device, term in pairs.items():
        assert math.sqrt(sum(pairs.values()) - term) < sigma * 0.995, device

    systematic = state["vgs2"] - state["vgs1"]
    assert figures["systematic"] == pytest.approx(systematic, rel=1e-9)
    assert abs(figures["systematic"]) > 1e-5
    assert figures["offset"] == pytest.approx(3 * sigma + abs(systematic), rel=1e-9)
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


# ----------------------------------------------------------------------
# R15 mirrors drawn by finger count
# ----------------------------------------------------------------------

def test_the_program_holds_each_mirror_at_one_finger_width(slow):
    block, sizing = slow
    design = sizing.design
    assert design["w5"] / design["nf5"] == pytest.approx(design["w3"] / design["nf3"], rel=1e-5)
    assert design["w9"] / design["nf9"] == pytest.approx(design["w10"] / design["nf10"], rel=1e-5)
    assert design["s"] == pytest.approx(design["nf5"] / design["nf3"], rel=1e-5)


def test_rounding_keeps_whole_counts_and_one_finger_width_per_mirror(loaded):
    block = ota.Block(*loaded, COMBINATION)
    design = {"w1": 20.3, "l1": 0.604, "nf1": 7.6, "w3": 2.14, "l3": 0.956, "nf3": 2.4,
              "w5": 5.325, "nf5": 6.0, "w7": 6.1, "l7": 1.333, "nf7": 3.5, "w9": 30.2,
              "nf9": 15.2, "w10": 1.987, "nf10": 1.0, "l9": 1.5, "s": 2.5, "ibias": 3.3e-7}
    counts = ota.whole_counts(block, design)
    assert counts == {"nf1": 8.0, "nf3": 2.0, "nf5": 6.0, "nf7": 4.0, "nf9": 15.0, "nf10": 1.0}

    # Widths follow the diode's finger width, rounded once on the grid
    drawn = ota.on_grid(block, {**design, **counts})
    assert "ibias" not in drawn
    assert drawn["w3"] == pytest.approx(2 * 1.07) and drawn["w5"] == pytest.approx(6 * 1.07)
    assert drawn["w10"] == pytest.approx(1.99) and drawn["w9"] == pytest.approx(15 * 1.99)
    assert drawn["s"] == pytest.approx(3.0)
    assert (drawn["l1"], drawn["l3"], drawn["l7"]) == pytest.approx((0.6, 0.96, 1.33))


def test_a_count_past_its_span_is_held_to_the_span(loaded):
    block = ota.Block(*loaded, COMBINATION)
    low, high = block.facts.bounds["fingers"]
    design = {name: 1.0 for name in ota.SIZES}
    design.update(nf1=high + 0.7, nf3=0.3)
    counts = ota.whole_counts(block, design)
    assert counts["nf1"] == high and counts["nf3"] == low


def test_only_sizes_can_be_pinned(slow):
    block, sizing = slow
    names = ota.typical_names(block)
    points = {name: block.start_point(sizing.design, block.conditions[name]) for name in names}
    with pytest.raises(ota.BlockError, match="ibias"):
        block.program(names, points, sizing.design, pinned={"ibias": 3e-7})
    program = block.program(names, points, sizing.design, pinned={"nf3": 2.0, "nf5": 6.0})
    assert "nf3" not in program.variables and "w3" in program.variables


def test_further_count_sets_move_the_count_nearest_a_half_first(loaded):
    block = ota.Block(*loaded, COMBINATION)
    design = {"nf1": 14.31, "nf3": 1.91, "nf5": 5.77, "nf7": 9.03, "nf9": 16.0, "nf10": 1.0}
    sets = ota.count_sets(block, design)
    nearest = {"nf1": 14.0, "nf3": 2.0, "nf5": 6.0, "nf7": 9.0, "nf9": 16.0, "nf10": 1.0}
    assert sets[0] == nearest
    assert sets[3:] == [dict(nearest, nf1=15.0), dict(nearest, nf5=5.0), dict(nearest, nf3=1.0)]

    # The other order of nearness gives the other order of moves
    design.update(nf1=14.03, nf7=9.31)
    assert [next(name for name in set_ if set_[name] != nearest[name]) for set_ in ota.count_sets(block, design)[3:]] \
        == ["nf7", "nf5", "nf3"]


def test_sets_that_keep_a_mirrors_free_ratio_follow_the_nearest_counts(loaded):
    # The free optimum of the calibrated program of commit 760c356: the
    # nearest counts put S at 3.5 against 3.315
    block = ota.Block(*loaded, COMBINATION)
    design = {"nf1": 9.352, "nf3": 2.035, "nf5": 6.747, "nf7": 3.851, "nf9": 16.0, "nf10": 1.0}
    sets = ota.count_sets(block, design)
    nearest = {"nf1": 9.0, "nf3": 2.0, "nf5": 7.0, "nf7": 4.0, "nf9": 16.0, "nf10": 1.0}
    assert sets[:3] == [nearest, dict(nearest, nf3=3.0, nf5=10.0), dict(nearest, nf3=4.0, nf5=13.0)]
    assert len(sets) == ota.ROUNDINGS

    # Reversed nearness of the two kept ratios reverses their order
    design.update(nf5=2.035 * 3.26)
    assert [(counts["nf3"], counts["nf5"]) for counts in ota.count_sets(block, design)[1:3]] == [(4.0, 13.0), (3.0, 10.0)]


def test_a_whole_count_has_no_other_neighbour_and_the_span_holds(loaded):
    block = ota.Block(*loaded, COMBINATION)
    low, high = block.facts.bounds["fingers"]
    design = {"nf1": high - 0.3, "nf3": 2.0, "nf5": 6.0, "nf7": 9.0, "nf9": high, "nf10": low}
    sets = ota.count_sets(block, design)
    nearest = ota.whole_counts(block, design)
    assert sets == [nearest, dict(nearest, nf3=3.0, nf5=9.0), dict(nearest, nf3=4.0, nf5=12.0),
                    dict(nearest, nf1=high - 1)]
    assert all(low <= count <= high for counts in sets for count in counts.values())


@pytest.mark.parametrize("change, message", [
    ({"nf3": 2.0, "w3": 2 * 4.5}, r"finger_width_w3 = 4\.5, outside 0\.42 to 4"),
    ({"nf3": 2.0, "w3": 2 * 0.41}, r"finger_width_w3 = 0\.41, outside 0\.42 to 4"),
    ({"nf3": 2.0, "w3": 2 * 4.0 * (1 + 2 * ota.PIN_SLACK)}, r"finger_width_w3 = 4\.0+8, outside"),
    ({"l3": 3.0}, r"length_l3 = 3, outside"),
    ({"nf3": 2.0, "nf5": 6.0, "w3": 1.34, "w5": 4.1}, r"break mirror_finger_M5"),
])
def test_pinned_sizes_past_a_bound_fail(slow, change, message):
    block, sizing = slow
    names = ota.typical_names(block)
    points = {name: block.start_point(sizing.design, block.conditions[name]) for name in names}
    with pytest.raises(ota.BlockError, match=message):
        block.program(names, points, sizing.design, pinned=change)


def test_pinned_sizes_just_inside_their_bounds_pass(slow):
    block, sizing = slow
    names = ota.typical_names(block)
    points = {name: block.start_point(sizing.design, block.conditions[name]) for name in names}
    least, most = block.models.fingers
    pinned = {"nf3": 2.0, "w3": 2 * most * (1 + 0.5 * ota.PIN_SLACK), "l3": block.boxes["M3"].l_high}
    program = block.program(names, points, sizing.design, pinned=pinned)
    assert "w3" not in program.variables and "l3" not in program.variables
