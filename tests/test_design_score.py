# ----------------------------------------------------------------------
# test_design_score.py   Model score at a sized design's geometry
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from gwaith_posy import characterise, design_score, fit, model_report, subspaces

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "tests" / "cases" / "score" / "ota_design.json"

# Every swept array is its coefficient times wf vgs^4 per finger, so that
# a one-piece model meets it exactly. cdb and csb per finger are the mean
# over a row of nf fingers, whose end columns are outer ones.
COEFFICIENTS = {"gm": 2e-5, "gds": 1e-7, "gmb": 4e-6, "id": 1e-6, "vdsat": 0.01,
                "cgs": 2e-15, "cgd": 5e-16, "cdb": 1e-15, "csb": 1e-15, "cgg": 3e-15,
                "cdb_outer": 1.6e-15, "csb_outer": 1.4e-15}
GATE_POWER = 4
I0         = 1e-7    # A, so that IC = 10 vgs^4 L


def coefficient(quantity):
    return COEFFICIENTS[quantity] if quantity in COEFFICIENTS else COEFFICIENTS[fit.QUANTITIES[quantity][0]]


def exact_columns():
    l, index, vsb, vgs, vds = np.meshgrid([0.67, 1.46], [0, 1], [0.0, 0.5], np.linspace(0.3, 1.4, 12),
                                          [0.3, 0.9], indexing="ij")
    wf, nf = np.array([2.34, 3.79])[index], np.array([16.0, 1.0])[index]
    columns = {"l": l.ravel(), "w": wf.ravel(), "nf": nf.ravel(), "vsb": vsb.ravel(), "vgs": vgs.ravel(),
               "vds": vds.ravel()}
    for source in ("gm", "gds", "gmb", "id", "vdsat", "cgs", "cgd", "cgg"):
        columns[source] = (COEFFICIENTS[source] * wf * vgs ** GATE_POWER).ravel()
    for source in ("cdb", "csb"):
        ends = np.minimum(nf % 2 if source == "cdb" else 2 - nf % 2, nf)
        share = (COEFFICIENTS[source] * (nf - ends) + COEFFICIENTS[f"{source}_outer"] * ends) / nf
        columns[source] = (share * wf * vgs ** GATE_POWER).ravel()
    columns["cgd_floored"] = np.zeros(l.size, dtype=bool)
    return columns


def exact_document(device, scales=None, dropped=()):
    """A model file that meets exact_columns, each sub-space's models times its scale."""
    boxes = {}
    for box in subspaces.all_subspaces():
        scale = (scales or {}).get(box.name, 1.0)
        models = {}
        for quantity in fit.quantities_of(device):
            if (box.name, quantity) in dropped:
                continue
            sign = -1 if fit.QUANTITIES[quantity][1] else 1
            variables = list(fit.variables_of(device, quantity))
            exponents = [0.0] * len(variables)
            exponents[variables.index("wf")] = sign
            exponents[variables.index("vgs")] = sign * GATE_POWER
            models[quantity] = {"exponents": [exponents], "variables": variables,
                                "log_coefficients": [sign * math.log(coefficient(quantity)) + math.log(scale)]}
        boxes[box.name] = {"l_um": [box.l_low, box.l_high], "ic": [box.ic_low, box.ic_high],
                           "quantities": models}
    quantities = fit.quantities_of(device)
    return {"generated": fit.GENERATED, "device": device, "corner": "tt", "i0_a": I0,
            "settings": {"tolerance_step": 0.03},
            "variables": {quantity: list(fit.variables_of(device, quantity)) for quantity in quantities},
            "finger_power": {quantity: fit.finger_power(quantity) for quantity in quantities},
            "held_out": {}, "subspaces": boxes, "unmodelled": [],
            "run": {"command": "written by the test", "commit": "abc1234", "fit_seconds": 1.0, "jobs": 1, "cores": 2}}


def everywhere(columns):
    return np.ones(columns["l"].size, dtype=bool)


# ----------------------------------------------------------------------
# Scores
# ----------------------------------------------------------------------

@pytest.mark.parametrize("device, points", [("nfet_01v8", 192), ("pfet_01v8", 96)])
def test_a_model_equal_to_the_data_scores_zero_and_one_scaled_by_1_1_scores_10_percent(device, points):
    columns = exact_columns()
    boxes = [box.name for box in subspaces.all_subspaces()]

    exact = design_score.score_points(exact_document(device), device, columns, everywhere(columns))
    scaled = design_score.score_points(exact_document(device, dict.fromkeys(boxes, 1.1)), device, columns,
                                       everywhere(columns))

    # the outer fingers are scored inside cdb and csb
    assert list(exact) == [quantity for quantity in fit.quantities_of(device)
                           if quantity not in fit.OUTER_QUANTITIES]
    for quantity in exact:
        # every point is saturated; the pfet is scored at Vsb = 0 alone
        assert exact[quantity]["points"] == scaled[quantity]["points"] == points, quantity
        assert exact[quantity]["outside"] == exact[quantity]["unmodelled"] == 0
        assert exact[quantity]["max"] == pytest.approx(0, abs=1e-12), quantity
        assert scaled[quantity]["mean"] == pytest.approx(0.1, rel=1e-9), quantity
        assert scaled[quantity]["max"] == pytest.approx(0.1, rel=1e-9), quantity


def test_each_point_is_scored_by_the_subspace_that_holds_it():
    columns = exact_columns()
    boxes = subspaces.all_subspaces()
    scales = {box.name: 1 + 0.01 * (index + 1) for index, box in enumerate(boxes)}
    dropped = {("l2.weak", "gds")}
    document = exact_document("nfet_01v8", scales, dropped)

    found = design_score.score_points(document, "nfet_01v8", columns, everywhere(columns))

    # bands by hand: L 0.67 um in l2 and 1.46 um in l3, IC = 10 vgs^4 L
    ic = 10 * columns["vgs"] ** GATE_POWER * columns["l"]
    band = np.where(columns["l"] < 1, "l2", "l3")
    level = np.array(["weak", "moderate1", "moderate2", "strong1", "strong2"])[
        np.digitize(ic, [0.1, 1.0, 10.0, 100.0])]
    expected = {name: int(np.sum(np.char.add(np.char.add(band, "."), level) == name)) for name in scales}
    for quantity, result in found.items():
        for name, part in result["subspaces"].items():
            assert part["points"] == expected[name], (quantity, name)
            assert part["mean"] == pytest.approx(scales[name] - 1, rel=1e-9), (quantity, name)
    assert "l2.weak" not in found["gds"]["subspaces"]
    assert found["gds"]["unmodelled"] == expected["l2.weak"] > 0
    assert found["id"]["unmodelled"] == 0
    assert found["id"]["subspaces"]["l2.weak"]["points"] == expected["l2.weak"]


def test_a_diffusion_capacitance_without_its_outer_model_is_unmodelled():
    columns = exact_columns()
    document = exact_document("nfet_01v8", dropped={("l2.weak", "cdb_outer")})

    found = design_score.score_points(document, "nfet_01v8", columns, everywhere(columns))

    assert "l2.weak" not in found["cdb"]["subspaces"]
    assert found["cdb"]["unmodelled"] == found["csb"]["subspaces"]["l2.weak"]["points"] > 0
    assert found["cdb"]["max"] == pytest.approx(0, abs=1e-12)


def test_one_finger_is_scored_as_an_outer_finger():
    columns = exact_columns()
    inner = COEFFICIENTS["cdb"] * columns["w"] * columns["vgs"] ** GATE_POWER
    alone = columns["nf"] == 1

    found = design_score.score_points(exact_document("nfet_01v8"), "nfet_01v8", {**columns, "cdb": inner}, alone)

    # against an inner finger's data, the outer model reads 1.6 / 1.0 - 1
    assert found["cdb"]["mean"] == pytest.approx(0.6, rel=1e-9)
    assert found["csb"]["max"] == pytest.approx(0, abs=1e-12)


def test_sixteen_fingers_take_two_outer_source_ends_and_no_outer_drain():
    columns = exact_columns()
    sixteen = columns["nf"] == 16
    inner = {source: COEFFICIENTS[source] * columns["w"] * columns["vgs"] ** GATE_POWER for source in ("cdb", "csb")}

    found = design_score.score_points(exact_document("nfet_01v8"), "nfet_01v8", {**columns, **inner}, sixteen)

    # drains all shared; sources (14 x 1.0 + 2 x 1.4) / 16 over 1.0
    assert found["cdb"]["max"] == pytest.approx(0, abs=1e-12)
    assert found["csb"]["mean"] == pytest.approx((14 + 2 * 1.4) / 16 - 1, rel=1e-9)


# ----------------------------------------------------------------------
# Design files
# ----------------------------------------------------------------------

def test_the_committed_design_gives_six_geometries_on_four_decks():
    geometries = design_score.read_design(DESIGN)
    table = {geometry.name: (geometry.device, geometry.instances, round(geometry.finger, 2), geometry.nf,
                             geometry.l) for geometry in geometries}

    assert table == {
        "M1":  ("nfet_01v8", ("M1", "M2"), 2.34, 16, 0.67),
        "M3":  ("pfet_01v8", ("M3", "M4"), 0.66, 2,  0.83),
        "M5":  ("pfet_01v8", ("M5", "M6"), 2.63, 2,  0.83),
        "M7":  ("nfet_01v8", ("M7", "M8"), 0.80, 7,  1.14),
        "M9":  ("nfet_01v8", ("M9",),      3.10, 15, 1.46),
        "M10": ("nfet_01v8", ("M10",),     3.79, 1,  1.46),
    }
    decks = design_score.decks_of(geometries, ["tt"])
    assert [(device, grid.lengths, grid.shapes, [geometry.nf for geometry in chosen])
            for _, device, chosen, grid in decks] == [
        ("nfet_01v8", (0.67,), ((2.34, False),), [16]),
        ("nfet_01v8", (1.14,), ((0.8, False),), [7]),
        ("nfet_01v8", (1.46,), ((3.1, False), (3.79, False)), [15, 1]),
        ("pfet_01v8", (0.83,), ((0.66, False), (2.63, False)), [2, 2]),
    ]


def test_a_deck_draws_each_geometry_as_single_finger_instances_with_the_row_diffusion():
    geometries = design_score.read_design(DESIGN)
    _, device, chosen, grid = design_score.decks_of(geometries, ["tt"])[2]

    text, names = design_score.deck(device, "tt", 1.46, chosen, grid)

    lines = [line for line in text.splitlines() if line.startswith("xg")]
    assert " m=" not in text.lower()
    assert len(lines) == (15 + 1) * len(grid.body)
    for (index, body), instances in names.items():
        geometry = chosen[index]
        assert len(instances) == geometry.nf
        areas = characterise.row_diffusion(geometry.finger, 1.46, geometry.nf)
        for name in instances:
            line = next(line for line in lines if line.startswith(name + " "))
            words = dict(word.split("=") for word in line.split()[6:])
            assert line.split()[4] == f"b{body}"
            assert words["nf"] == "1"
            assert float(words["W"]) == pytest.approx(geometry.finger)
            for key, value in areas.items():
                assert float(words[key]) == pytest.approx(value, rel=1e-9), key


M1 = {"w_um": 37.44, "l_um": 0.67, "nf": 16}


@pytest.mark.parametrize("content, words", [
    (None, "is missing"),
    ("{ not json", "is not JSON"),
    ({"instances": {"M1": {**M1, "device": "nokit"}}}, "names device type 'nokit'"),
    ({"kit": "nokit", "instances": {"M1": M1}}, "is for kit 'nokit'"),
    ({"instances": {"M11": M1}}, "not in the ota schematic"),
    ({"instances": {"M3": {**M1, "device": "nfet_01v8"}}}, "the ota schematic draws a pfet_01v8"),
    ({"instances": {"M1": {"w_um": 37.44, "l_um": 0.67}}}, "has no nf"),
    ({"instances": {"M1": {**M1, "nf": 2.5}}}, "nf must be a whole number"),
    ({"instances": {"M1": {**M1, "l_um": 12.0}}}, "outside every sub-space"),
    ({"combination": {}}, "has no instances table"),
])
def test_a_bad_design_file_stops_the_command(tmp_path, capsys, content, words):
    path = tmp_path / "sizing.json"
    if content is not None:
        path.write_text(content if isinstance(content, str) else json.dumps(content))

    code = design_score.main(["--design", str(path), "--corner", "tt", "--models", str(tmp_path),
                              "--report", str(tmp_path / "report.md")])

    assert code == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / model_report.SCORE_FILE).exists()


def test_a_model_file_of_the_old_layout_stops_the_command(tmp_path, capsys):
    document = exact_document("nfet_01v8")
    del document["finger_power"]
    (tmp_path / "nfet_01v8_tt.json").write_text(json.dumps(document))
    (tmp_path / "sizing.json").write_text(json.dumps({"instances": {"M1": M1}}))

    code = design_score.main(["--design", str(tmp_path / "sizing.json"), "--corner", "tt",
                              "--models", str(tmp_path), "--report", str(tmp_path / "report.md")])

    assert code == 1
    assert "has no finger powers" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Command, with ngspice
# ----------------------------------------------------------------------

def test_one_pfet_deck_is_scored_and_reported(tmp_path):
    (tmp_path / "pfet_01v8_tt.json").write_text(json.dumps(exact_document("pfet_01v8")))
    (tmp_path / "sizing.json").write_text(json.dumps({"instances": {
        "M3": {"w_um": 1.32, "l_um": 0.83, "nf": 2}, "M4": {"w_um": 1.32, "l_um": 0.83, "nf": 2}}}))

    code = design_score.main(["--design", str(tmp_path / "sizing.json"), "--corner", "tt", "--jobs", "1",
                              "--models", str(tmp_path), "--report", str(tmp_path / "report.md")])

    assert code == 0
    text = (tmp_path / model_report.SCORE_FILE).read_text()
    score = json.loads(text)
    assert text.startswith('{\n "generated": "generated by gwaith-posy score')
    assert score["devices"] == {"M3": {"device": "pfet_01v8", "instances": ["M3", "M4"], "w_um": 1.32,
                                       "l_um": 0.83, "nf": 2, "finger_um": 0.66}}
    assert list(score["corners"]) == ["tt"]
    result = score["corners"]["tt"]["devices"]["M3"]
    assert list(result) == [quantity for quantity in fit.quantities_of("pfet_01v8")
                            if quantity not in fit.OUTER_QUANTITIES]
    # 141 Vsg by 36 Vsd points in all, some below saturation or outside every sub-space
    for quantity, entry in result.items():
        assert 0 < entry["points"] <= 141 * 36 - entry["outside"] - entry["unmodelled"], quantity
        assert 0 <= entry["mean"] <= entry["max"], quantity
    assert score["command"].startswith("gwaith-posy score --design")
    assert score["commit"] and score["seconds"] > 0
    report = (tmp_path / "report.md").read_text()
    assert "## 5 Error at the sized design" in report
    assert "| M3, M4 | 0.660 | 2 | 0.83 |" in report
    assert "## 6 pfet_01v8 at tt" in report
