# ----------------------------------------------------------------------
# test_model_report.py   Error report levels, budgets and sets
# ----------------------------------------------------------------------

import hashlib
import json

import pytest

from gwaith_posy import model_report


def model(mean, fingers=None, former=None, tolerance=0.06, points=100):
    entry = {"held_out_error": {"mean": mean, "max": 2 * mean, "rmrse": mean},
             "tolerance": tolerance, "held_out_points": points, "held_out_sets": {}}
    if fingers is not None:
        entry["held_out_sets"]["fingers"] = {"mean": fingers, "max": fingers, "points": 10}
    if former is not None:
        entry["former_cap"] = {"tolerance": 0.06, "held_out_mean": former}
    return entry


def document(corner, quantities, fit_seconds=100.0, sweep_seconds=50.0, cores=2):
    return {"device": "nfet_01v8", "corner": corner, "i0_a": 1e-6,
            "settings": {"tolerance_step": 0.03},
            "variables": {"id": ["w"], "cdb": ["w"]},
            "held_out": {"lengths_um": [0.25, 0.7, 1.4, 2.8, 5.7], "vsb_v": None},
            "subspaces": {"l1.weak": {"quantities": quantities}},
            "characterise_seconds": sweep_seconds,
            "run": {"command": "fit", "commit": "abc1234", "fit_seconds": fit_seconds, "jobs": 2,
                    "cores": cores}}


def report(tmp_path, *documents):
    for item in documents:
        (tmp_path / f"{item['device']}_{item['corner']}.json").write_text(json.dumps(item))
    model_report.write(tmp_path, tmp_path / "report.md")
    return (tmp_path / "report.md").read_text()


def test_a_model_just_past_the_mean_level_is_listed(tmp_path):
    text = report(tmp_path, document("tt", {"id": model(0.1001), "cdb": model(0.1)}))

    assert "id in l1.weak (10 %)" in text
    assert "cdb in l1.weak" not in text
    assert "| `nfet_01v8_tt.json` | 2 | 1 |" in text


@pytest.mark.parametrize("fit_seconds, cores, verdict", [
    (550.0, 2, "yes"), (550.1, 2, "no"), (100.0, 8, "not on 2 cores"),
])
def test_the_budget_is_judged_on_2_cores_only(tmp_path, fit_seconds, cores, verdict):
    text = report(tmp_path, document("tt", {"id": model(0.01)}, fit_seconds=fit_seconds, cores=cores))
    row = next(line for line in text.splitlines() if line.startswith("| `nfet_01v8_tt.json` | `fit`"))

    assert row.endswith(f"| {verdict} |")


def test_the_former_cap_is_reported(tmp_path):
    quantities = {"id": model(0.02, former=0.05, tolerance=0.15),
                  "cdb": model(0.01, former=0.01, tolerance=0.03)}
    text = report(tmp_path, document("tt", quantities))

    # one model of two took five steps; the means are 3.0 % at two steps and 1.5 % as fitted
    assert "| `nfet_01v8_tt.json` | 2 | 1 | 5 | 3.00 | 1.50 |" in text
    assert "finger count held out" not in text


def test_a_model_file_of_the_finger_count_fits_keeps_its_table(tmp_path):
    item = document("tt", {"id": model(0.02, fingers=0.031), "cdb": model(0.01, fingers=0.012)})
    item["held_out"]["fingers"] = {"0.42": 4}
    text = report(tmp_path, item)

    assert "finger count held out at each finger width (4 at 0.42 um)" in text
    assert "| l1.weak | 1.2 / 1.2 | no held-out point | 3.1 / 3.1 |" in text


# ----------------------------------------------------------------------
# Finger sides
# ----------------------------------------------------------------------

def sides_row(text):
    part = text.split("## 4 Finger sides and body bias", 1)[1].split("\n## 5 ", 1)[0]
    assert "| model file | cdb | csb | cdb_outer | csb_outer |" in part
    return next(line for line in part.splitlines() if line.startswith("| `nfet_01v8_tt.json` |"))


def test_the_finger_sides_are_weighted_by_held_out_points(tmp_path):
    # unweighted, cdb would be 3.0 % and cdb_outer 4.0 %
    few, many = model(0.05, points=10), model(0.01, points=30)
    for first, second in ((few, many), (many, few)):
        item = document("tt", {"cdb": first, "csb": model(0.012), "cdb_outer": model(0.07, points=1),
                               "csb_outer": model(0.02)})
        item["subspaces"]["l1.strong1"] = {"quantities": {"cdb": second, "cdb_outer": model(0.01, points=2)}}

        assert sides_row(report(tmp_path, item)) == "| `nfet_01v8_tt.json` | 2.0 | 1.2 | 3.0 | 2.0 |"


def test_a_finger_side_without_a_model_or_a_held_out_point_is_none(tmp_path):
    unscored = {"tolerance": 0.06, "held_out_points": 0}
    item = document("tt", {"id": model(0.01), "cdb": model(0.03), "csb_outer": unscored})

    assert sides_row(report(tmp_path, item)) == "| `nfet_01v8_tt.json` | 3.0 | none | none | none |"


def test_a_garbled_model_file_fails(tmp_path):
    (tmp_path / "nfet_01v8_tt.json").write_text("{ not json")

    with pytest.raises(model_report.ReportError, match="not JSON"):
        model_report.write(tmp_path, tmp_path / "report.md")


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(model_report.ReportError, match="no model file"):
        model_report.write(tmp_path, tmp_path / "report.md")


def test_the_finger_width_table_weights_each_model_by_its_points(tmp_path):
    few = model(0.01)
    few["held_out_sets"]["finger 0.42"] = {"mean": 0.10, "max": 0.2, "points": 10}
    many = model(0.01)
    many["held_out_sets"]["finger 0.42"] = {"mean": 0.40, "max": 0.5, "points": 30}
    many["held_out_sets"]["finger 2.08"] = {"mean": 0.05, "max": 0.1, "points": 5}
    for first, second in ((few, many), (many, few)):
        item = document("tt", {"gds": first})
        item["subspaces"]["l1.strong1"] = {"quantities": {"gds": second}}
        text = report(tmp_path, item)

        assert "| band | 0.42 | 2.08 |" in text
        assert "| l1 | 32.5 | 5.0 |" in text
        assert "| l2 | none | none |" in text


# ----------------------------------------------------------------------
# Design score
# ----------------------------------------------------------------------

def error(mean, points=100):
    if not points:
        return {"mean": None, "max": None, "points": 0, "outside": 5, "unmodelled": 0, "subspaces": {}}
    return {"mean": mean, "max": 2 * mean, "points": points, "outside": 0, "unmodelled": 0, "subspaces": {}}


def design_score(folder, corners):
    """A score of one design device, M1 and M2, on the model files now in FOLDER."""
    score = {"generated": model_report.SCORE_GENERATED, "design": "build/ota/sizing.json",
             "command": "gwaith-posy score --design build/ota/sizing.json", "commit": "abc1234",
             "seconds": 30.0, "jobs": 2, "cores": 2,
             "devices": {"M1": {"device": "nfet_01v8", "instances": ["M1", "M2"], "w_um": 37.44, "l_um": 0.67,
                                "nf": 16, "finger_um": 2.34}},
             "corners": {}}
    for corner, (mean_id, mean_cdb) in corners.items():
        name = f"nfet_01v8_{corner}.json"
        digest = hashlib.sha256((folder / name).read_bytes()).hexdigest()
        score["corners"][corner] = {"models": {"nfet_01v8": {"file": name, "sha256": digest}},
                                    "sweep_seconds": 10.0,
                                    "devices": {"M1": {"id": error(mean_id),
                                                       "cdb": error(mean_cdb, 50 if mean_cdb else 0)}}}
    (folder / model_report.SCORE_FILE).write_text(json.dumps(score))
    return score


def section(text):
    return text.split("## 5 Error at the sized design", 1)[1].split("\n## 6 ", 1)[0]


def test_the_design_score_is_reported_at_typical_and_over_the_other_corners(tmp_path):
    report(tmp_path, document("tt", {"id": model(0.01)}), document("ss_hot", {"id": model(0.01)}))
    design_score(tmp_path, {"tt": (0.02, 0.0), "ss_hot": (0.031, 0.045)})

    text = report(tmp_path)
    part = section(text)

    assert "on commit abc1234 in 30 s" in part
    assert "| device | finger width (um) | fingers | L (um) | id | cdb |" in part
    assert "| M1, M2 | 2.340 | 16 | 0.67 | 2.0 / 4.0 | no point |" in part
    assert "| ss_hot | 4.5 | 9.0 | cdb | M1, M2 |" in part
    assert "| tt_cold | not scored | | | |" in part
    assert "pfet_01v8" not in part
    assert "\n## 6 nfet_01v8 at tt\n" in text and "\n## 7 nfet_01v8 at ss_hot\n" in text


def test_a_corner_scored_on_other_model_files_has_no_figures(tmp_path):
    report(tmp_path, document("tt", {"id": model(0.01)}), document("ss_hot", {"id": model(0.01)}))
    design_score(tmp_path, {"tt": (0.02, 0.01), "ss_hot": (0.031, 0.045)})
    report(tmp_path, document("tt", {"id": model(0.02)}), document("ss_hot", {"id": model(0.02)}))

    part = section((tmp_path / "report.md").read_text())

    assert "The typical corner was scored on other model files" in part
    assert "| M1, M2 |" not in part
    assert "| ss_hot | scored on other model files | | | |" in part


def test_a_missing_design_score_is_stated(tmp_path):
    text = report(tmp_path, document("tt", {"id": model(0.01)}))

    assert section(text).strip() == ("The design was not scored, because `design_score.json` is missing from "
                                     "the models folder. `gwaith-posy score` scores it.")


@pytest.mark.parametrize("change, words", [
    (lambda score: "{ not json", "is not JSON"),
    (lambda score: {**score, "generated": "by hand"}, "was not written by gwaith-posy score"),
    (lambda score: {key: value for key, value in score.items() if key != "devices"}, "is garbled"),
    (lambda score: score["corners"]["tt"]["devices"]["M1"]["id"].update(max=0.01), "a maximum of 0.01"),
    (lambda score: score["corners"]["tt"]["devices"]["M1"]["id"].update(outside=-1), "count of -1 outside"),
    (lambda score: score["corners"]["tt"]["devices"].update(M3={"id": error(0.01)}), "scores M1, M3"),
    (lambda score: score["corners"].update(typical=score["corners"]["tt"]), "unknown corner 'typical'"),
    (lambda score: score["devices"]["M1"].update(device="nokit"), "device type 'nokit'"),
    (lambda score: score["devices"]["M1"].update(nf=8), "8 fingers of 2.34 um"),
])
def test_a_garbled_or_inconsistent_design_score_fails(tmp_path, change, words):
    report(tmp_path, document("tt", {"id": model(0.01)}))
    score = design_score(tmp_path, {"tt": (0.02, 0.01)})
    changed = change(score)
    changed = score if changed is None else changed
    (tmp_path / model_report.SCORE_FILE).write_text(changed if isinstance(changed, str) else json.dumps(changed))

    with pytest.raises(model_report.ReportError, match=words):
        model_report.write(tmp_path, tmp_path / "report.md")


def test_points_in_a_subspace_without_a_model_are_named(tmp_path):
    report(tmp_path, document("tt", {"id": model(0.01)}))
    score = design_score(tmp_path, {"tt": (0.02, 0.01)})
    score["corners"]["tt"]["devices"]["M1"]["cdb"]["unmodelled"] = 40
    (tmp_path / model_report.SCORE_FILE).write_text(json.dumps(score))

    part = section(report(tmp_path))

    assert "without a model of the quantity were left out for cdb of M1, M2 (40 points)." in part
