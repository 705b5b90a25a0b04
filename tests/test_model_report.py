# ----------------------------------------------------------------------
# test_model_report.py   Error report levels, budgets and sets
# ----------------------------------------------------------------------

import json

import pytest

from gwaith_posy import model_report


def model(mean, fingers=None, former=None, tolerance=0.06):
    entry = {"held_out_error": {"mean": mean, "max": 2 * mean, "rmrse": mean},
             "tolerance": tolerance, "held_out_sets": {}}
    if fingers is not None:
        entry["held_out_sets"]["fingers"] = {"mean": fingers, "max": fingers, "points": 10}
    if former is not None:
        entry["former_cap"] = {"tolerance": 0.06, "held_out_mean": former}
    return entry


def document(corner, quantities, fit_seconds=100.0, sweep_seconds=50.0, cores=2):
    return {"device": "nfet_01v8", "corner": corner, "i0_a": 1e-6,
            "settings": {"tolerance_step": 0.03},
            "variables": {"id": ["w"], "cdb": ["w"]},
            "held_out": {"fingers": 4},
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


def test_the_held_out_finger_count_and_the_former_cap_are_reported(tmp_path):
    quantities = {"id": model(0.02, fingers=0.031, former=0.05, tolerance=0.15),
                  "cdb": model(0.01, fingers=0.012, former=0.01, tolerance=0.03)}
    text = report(tmp_path, document("tt", quantities))

    assert "| l1.weak | 1.2 / 1.2 | no held-out point | 3.1 / 3.1 |" in text
    # one model of two took five steps; the means are 3.0 % at two steps and 1.5 % as fitted
    assert "| `nfet_01v8_tt.json` | 2 | 1 | 5 | 3.00 | 1.50 |" in text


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
