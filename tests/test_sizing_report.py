# ----------------------------------------------------------------------
# test_sizing_report.py   Sizing datasheet tables, picks and failures
# ----------------------------------------------------------------------

import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from gwaith_posy import search, sizing_report

ROOT   = Path(__file__).resolve().parents[1]
CASE   = ROOT / "tests" / "cases" / "sizing_report"
LIMITS = ROOT / "signoff" / "ota.limits.toml"

COMBINATION = {"input": "l2.weak", "load": "l1.moderate2", "mirror": "l2.moderate1",
               "tail": "l3.moderate1"}


def sizing_case():
    return json.loads((CASE / "sizing.json").read_text())


def choice_case():
    """The staged choice of the case, with dropped combinations of every kind."""
    return search.read_choice(CASE / "choice.toml")


def record_case(**changes):
    return {**choice_case().extra, **changes}


def inputs(tmp_path, sizing=None, record=None, choice=True, outcome=None):
    """Paths of a case in TMP_PATH, the choice section written into a copy of the block file."""
    sizing_path = tmp_path / "sizing.json"
    sizing_path.write_text(json.dumps(sizing or sizing_case()))
    block = tmp_path / "ota.toml"
    shutil.copy(CASE / "ota.toml", block)
    if choice:
        case = choice_case()
        search.write_choice(block, "ota", outcome or case.outcome,
                            dict(case.extra if record is None else record))
    return sizing_path, block


def report(tmp_path, exhaustive=None, **options):
    sizing_path, block = inputs(tmp_path, **options)
    exhaustive_path = tmp_path / "exhaustive.json"
    if exhaustive is not None:
        exhaustive_path.write_text(json.dumps(exhaustive))
    out = tmp_path / "doc" / "ota_sizing.md"
    sizing_report.write(sizing_path, block, LIMITS, exhaustive_path, out)
    return out.read_text()


def row_of(text, start):
    rows = [line for line in text.splitlines() if line.startswith(start)]
    assert rows, f"no row starts with {start!r}"
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


def section(text, number):
    start = text.index(f"## {number} ")
    end = text.find(f"## {number + 1} ", start)
    return text[start:] if end < 0 else text[start:end]


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def test_the_document_says_it_is_generated(tmp_path):
    first = report(tmp_path).splitlines()[0]

    assert "python -m gwaith_posy.sizing_report ota" in first
    assert "sizing.json" in first and "choice section" in first and "do not edit" in first


def test_the_design_tables_hold_the_case(tmp_path):
    text = section(report(tmp_path), 1)

    assert row_of(text, "| M1 |") == ["M1", "12.00", "0.60", "4", "3.000"]
    assert row_of(text, "| M10 |") == ["M10", "1.50", "1.20", "1", "1.500"]
    assert row_of(text, "| IBIAS") == ["IBIAS (uA)", "2.000"]
    assert row_of(text, "| gate area") == ["gate area (um2)", "33.00"]
    assert row_of(text, "| load |") == ["load", "M3, M5, M6", "l1.moderate2", "0.15 to 0.5", "1 to 10"]
    assert "commit 1a2b3c4" in text and "commit abc1234" in text
    assert "tt, ff_1v62_hot and tt@1.62" in text


def test_the_figures_are_shown_in_the_units_of_the_limits(tmp_path):
    text = section(report(tmp_path), 2)

    assert row_of(text, "| tt |") == ["tt", "1.8", "27", "yes", "40.00", "26.00", "66.00", "23.000", "", ""]
    assert row_of(text, "| tt@1.62 |")[4:] == ["39.08", "24.00", "64.00", "22.000", "0.980", "12.22"]
    assert "target of 12.2 mV" in text


def test_the_worst_figures_and_the_binding_rows(tmp_path):
    text = section(report(tmp_path), 2)

    # The gain at tt@1.62 is lower, but that condition does not hold dc_gain
    assert row_of(text, "| dc_gain |") == ["dc_gain", "min 40", "dB", "40.00", "tt", "0.00", "tt"]
    assert row_of(text, "| gbw |") == ["gbw", "min 20", "MHz", "20.00", "ff_1v62_hot", "0.00", "ff_1v62_hot"]
    assert row_of(text, "| supply_current |")[3:5] == ["25.000", "ff_1v62_hot"]
    assert row_of(text, "| output_swing |")[3:] == ["0.980", "tt@1.62", "8.89", "none"]
    assert row_of(text, "| offset_3sigma |")[3:] == ["12.22", "tt@1.62", "0.09", "tt@1.62"]
    assert "Every row is met" in text


@pytest.mark.parametrize("first, second", [(2.1e7, 2.4e7), (2.4e7, 2.1e7)])
def test_the_least_gbw_is_the_worst_in_either_order(tmp_path, first, second):
    sizing = sizing_case()
    sizing["conditions"]["tt"]["figures"]["gbw"] = first
    sizing["conditions"]["ff_1v62_hot"]["figures"]["gbw"] = second
    text = section(report(tmp_path, sizing=sizing), 2)

    expected = "tt" if first < second else "ff_1v62_hot"
    assert row_of(text, "| gbw |")[3:5] == [f"{min(first, second) / 1e6:.2f}", expected]


@pytest.mark.parametrize("sense, values, expected", [
    ("min", (3.0, 2.0), ("b", 2.0)), ("min", (2.0, 3.0), ("a", 2.0)),
    ("max", (3.0, 2.0), ("a", 3.0)), ("max", (2.0, 3.0), ("b", 3.0)),
])
def test_worst_takes_the_sense_of_the_row(sense, values, expected):
    conditions = {name: {"rows": ["supply_current"], "figures": {"current": value}}
                  for name, value in zip("ab", values)}

    assert sizing_report.worst(conditions, "supply_current", sense) == expected


def test_a_missed_row_is_said_plainly(tmp_path):
    sizing = sizing_case()
    sizing["conditions"]["tt"]["margins"]["phase_margin"] = -0.02
    text = section(report(tmp_path, sizing=sizing), 2)

    assert "misses phase_margin at tt by 2.00 %" in text
    assert "Every row is met" not in text


def test_a_condition_without_an_operating_point_is_named(tmp_path):
    sizing = sizing_case()
    entry = sizing["conditions"]["tt"]
    for key in ("nodes_v", "currents_a", "figures", "margins"):
        del entry[key]
    entry["operating_point"] = None
    text = section(report(tmp_path, sizing=sizing), 2)

    assert "no operating point at tt" in text
    assert row_of(text, "| dc_gain |")[3:5] == ["45.11", "ff_1v62_hot"]


# ----------------------------------------------------------------------
# Trade-offs
# ----------------------------------------------------------------------

def test_the_costs_are_worked_out_and_sorted(tmp_path):
    text = section(report(tmp_path), 3)

    # |sensitivity| x 0.01 x 25 uA
    rows = [line for line in text.splitlines() if line.startswith("| `")]
    assert [row_of(line, "|")[:3] for line in rows] == [
        ["`phase_margin@ff_1v62_hot`", "-1.0000", "250.0"],
        ["`gbw@ff_1v62_hot`", "-0.8000", "200.0"],
        ["`offset_3sigma@tt@1.62`", "-0.6000", "150.0"],
        ["`ic_M1@tt`", "0.0500", "12.5"],
    ]
    assert "`length_l1`" not in text
    assert "constraints `current@ff_1v62_hot` and `dc_gain@tt` carry no sensitivity" in text
    assert "1 % of it is 0.3 deg of phase margin" in row_of(text, "| `phase_margin@")[3]
    assert "fast process, 1.62 V and 85 C sets gm1" in row_of(text, "| `gbw@")[3]


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def test_the_search_record_and_the_thesis_are_set_side_by_side(tmp_path):
    text = section(report(tmp_path), 4)

    assert row_of(text, "| typical |")[1] == "96"
    assert row_of(text, "| total |")[1] == "116"
    assert row_of(text, "| thesis section 5.1 |") == ["thesis section 5.1", "1,536", "300",
                                                       "460,800 (128 h)", "1"]
    assert row_of(text, "| staged search, commit abc1234 |")[1:] == ["116", "2.94", "340.5", "2"]
    assert "`gwaith-posy size ota --search staged --jobs 2`" in text
    assert "measured on 2 cores" in text
    assert "No record of the exhaustive enumeration of every searched combination was given" in text


def test_a_wall_time_on_other_cores_is_not_taken_for_2(tmp_path):
    text = section(report(tmp_path, record=record_case(workers=8, cores=8)), 4)

    assert "ran on 8 cores, and a run on 2 cores is not part of its record" in text


def test_an_exhaustive_record_is_compared_with_the_choice(tmp_path):
    exhaustive = {"agrees": False, "difference": -0.01, "combination": {**COMBINATION, "tail": "l2.moderate1"},
                  "objective_a": 2.4651e-5, "seconds": 1200.0, "programs": 96, "cores": 2, "workers": 2,
                  "commit": "abc1234", "command": "gwaith-posy size ota --search exhaustive --jobs 2",
                  "feasible": 52, "conflict": 30, "missed": 12, "undecided": 2}
    text = section(report(tmp_path, exhaustive=exhaustive), 4)

    assert "was not run" not in text
    assert "This is not the staged choice, and its current is -1.000 % against it." in text
    assert row_of(text, "| exhaustive, commit abc1234 |")[1:] == ["96", "12.50", "1,200.0", "2"]


def exhaustive_case(**changes):
    return {"agrees": True, "difference": 0.0, "combination": COMBINATION, "objective_a": 2.49e-5,
            "seconds": 1200.0, "programs": 96, "cores": 2, "workers": 2, "commit": "abc1234",
            "command": "gwaith-posy size ota --search exhaustive --jobs 2",
            "feasible": 52, "conflict": 30, "missed": 14, "undecided": 0, **changes}


def test_the_dropped_combinations_are_grouped_by_kind(tmp_path):
    text = section(report(tmp_path), 4)

    assert row_of(text, "| feasible |")[1] == "60"
    assert row_of(text, "| certified conflict |")[1:] == [
        "14", "0.0123 to 0.456", "`gm_M1` (12), `finger_width_w1` (9) and `gbw` (5)"]
    assert row_of(text, "| row missed at a condition |")[1:] == [
        "12", "", "`offset_3sigma@tt@1.62` (6), `gbw@tt` (3) and `operating_point@tt@1.62` (2)"]
    assert row_of(text, "| undecided |")[1:3] == ["10", ""]
    assert row_of(text, "| undecided |")[3].endswith(
        "(7) and `corner iteration ran out after N programs` (3)")
    assert row_of(text, "| all |")[1] == "96"
    assert "decided 60 combinations feasible and 26 infeasible, 14 by a certified conflict and 12" in text
    assert "The typical stage left 10 combinations undecided" in text
    assert "No combination of the typical stage was left undecided" not in text


def test_no_undecided_combination_is_said_plainly(tmp_path):
    case = choice_case().outcome
    decided = tuple(group for group in case.reasons if group.kind != search.UNDECIDED)
    outcome = dataclasses.replace(case, reasons=decided, feasible=70, infeasible=26)
    text = section(report(tmp_path, outcome=outcome, record=record_case(typical_undecided=0)), 4)

    assert row_of(text, "| undecided |")[1:] == ["0", "", "none"]
    assert "No combination of the typical stage was left undecided" in text
    assert "left 0" not in text


CONFLICTS = (search.ReasonGroup("conflict", "a", 2, (("gbw", 2), ("ratio", 2)), (0.02, 0.3)),
             search.ReasonGroup("conflict", "c", 3, (("ratio", 3), ("gbw", 2)), (0.005, 0.1)))


@pytest.mark.parametrize("first, second", [CONFLICTS, CONFLICTS[::-1]])
def test_the_excess_range_and_rows_span_every_conflict_in_either_order(first, second):
    missed = search.ReasonGroup("missed", "b", 1, (("gbw@tt", 1),))
    groups = [first, missed, second]

    assert sizing_report.least_excess(groups) == (0.005, 0.3)
    assert sizing_report.least_excess([missed]) is None
    assert sizing_report.frequent(groups, "conflict") == (("ratio", 5), ("gbw", 4))
    assert sizing_report.frequent(groups, "missed") == (("gbw@tt", 1),)


def test_the_exhaustive_results_are_set_beside_the_typical_stage(tmp_path):
    text = section(report(tmp_path, exhaustive=exhaustive_case()), 4)

    assert row_of(text, "| staged search, typical stage |")[1:] == ["96", "60", "14", "12", "10", "340.5"]
    assert row_of(text, "| exhaustive enumeration |")[1:] == ["96", "52", "30", "14", "0", "1,200.0"]
    assert "The exhaustive enumeration left no combination undecided." in text


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def run_main(tmp_path, capsys, sizing_path, block):
    out = tmp_path / "doc" / "ota_sizing.md"
    code = sizing_report.main(["ota", "--sizing", str(sizing_path), "--block-file", str(block),
                               "--limits", str(LIMITS), "--exhaustive", str(tmp_path / "exhaustive.json"),
                               "--out", str(out)])
    return code, capsys.readouterr().err, out


def test_the_command_writes_the_document(tmp_path, capsys):
    code, error, out = run_main(tmp_path, capsys, *inputs(tmp_path))

    assert code == 0 and error == ""
    assert out.read_text().startswith("<!-- Generated by python -m gwaith_posy.sizing_report ota")


def test_a_missing_sizing_fails(tmp_path, capsys):
    sizing_path, block = inputs(tmp_path)
    sizing_path.unlink()
    code, error, out = run_main(tmp_path, capsys, sizing_path, block)

    assert code != 0 and "sizing.json is missing" in error
    assert not out.exists()


def test_garbled_json_fails(tmp_path, capsys):
    sizing_path, block = inputs(tmp_path)
    sizing_path.write_text(sizing_path.read_text()[:-40])
    code, error, out = run_main(tmp_path, capsys, sizing_path, block)

    assert code != 0 and "is not JSON" in error
    assert not out.exists()


@pytest.mark.parametrize("path", [("ibias_a",), ("generated",), ("rounding_guard",),
                                  ("conditions", "tt", "figures", "gbw"),
                                  ("conditions", "tt@1.62", "margins", "offset_3sigma")])
def test_a_missing_key_fails(tmp_path, capsys, path):
    sizing = sizing_case()
    table = sizing
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    code, error, out = run_main(tmp_path, capsys, *inputs(tmp_path, sizing=sizing))

    assert code != 0 and f"has no {path[-1]}" in error
    assert not out.exists()


def test_a_figure_that_is_not_a_number_fails(tmp_path, capsys):
    sizing = sizing_case()
    sizing["conditions"]["ff_1v62_hot"]["figures"]["phase_margin"] = None
    code, error, out = run_main(tmp_path, capsys, *inputs(tmp_path, sizing=sizing))

    assert code != 0 and "phase_margin is not a number" in error
    assert not out.exists()


def test_a_block_file_without_a_choice_section_fails(tmp_path, capsys):
    code, error, out = run_main(tmp_path, capsys, *inputs(tmp_path, choice=False))

    assert code != 0 and "no generated choice section" in error
    assert not out.exists()


def test_a_search_record_without_its_command_fails(tmp_path, capsys):
    record = {key: value for key, value in record_case().items() if key != "command"}
    code, error, out = run_main(tmp_path, capsys, *inputs(tmp_path, record=record))

    assert code != 0 and "has no command" in error
    assert not out.exists()


def test_a_sizing_of_another_combination_fails(tmp_path, capsys):
    sizing = sizing_case()
    sizing["combination"]["tail"] = "l2.moderate1"
    code, error, out = run_main(tmp_path, capsys, *inputs(tmp_path, sizing=sizing))

    assert code != 0 and "run gwaith-posy size ota again" in error
    assert not out.exists()


def test_a_failure_leaves_an_earlier_document_alone(tmp_path, capsys):
    sizing_path, block = inputs(tmp_path)
    out = tmp_path / "doc" / "ota_sizing.md"
    out.parent.mkdir()
    out.write_text("earlier\n")
    sizing_path.write_text("{")
    code, _, _ = run_main(tmp_path, capsys, sizing_path, block)

    assert code != 0 and out.read_text() == "earlier\n"


@pytest.mark.parametrize("change, words", [
    ({"undecided": 1}, "do not add up to the 96 programs"),
    ({"missed": None}, "missed is not a count"),
    ({"conflict": -1}, "conflict is not a count"),
])
def test_garbled_exhaustive_counts_fail(tmp_path, capsys, change, words):
    sizing_path, block = inputs(tmp_path)
    (tmp_path / "exhaustive.json").write_text(json.dumps(exhaustive_case(**change)))
    code, error, out = run_main(tmp_path, capsys, sizing_path, block)

    assert code != 0 and words in error
    assert not out.exists()


def test_exhaustive_counts_that_are_missing_fail(tmp_path, capsys):
    sizing_path, block = inputs(tmp_path)
    record = exhaustive_case()
    del record["undecided"]
    (tmp_path / "exhaustive.json").write_text(json.dumps(record))
    code, error, out = run_main(tmp_path, capsys, sizing_path, block)

    assert code != 0 and "has no undecided" in error
    assert not out.exists()


def test_a_choice_without_its_typical_counts_fails(tmp_path, capsys):
    record = {key: value for key, value in record_case().items() if key != "typical_missed"}
    code, error, out = run_main(tmp_path, capsys, *inputs(tmp_path, record=record))

    assert code != 0 and "has no typical_missed" in error
    assert not out.exists()


def test_a_garbled_reason_in_the_block_file_fails(tmp_path, capsys):
    sizing_path, block = inputs(tmp_path)
    block.write_text(block.read_text().replace("least_excess = [0.0123, 0.456]",
                                               "least_excess = [0.456, 0.0123]"))
    code, error, out = run_main(tmp_path, capsys, sizing_path, block)

    assert code != 0 and "garbled least_excess" in error
    assert not out.exists()


def test_a_garbled_exhaustive_record_fails(tmp_path, capsys):
    sizing_path, block = inputs(tmp_path)
    (tmp_path / "exhaustive.json").write_text(json.dumps({"agrees": True, "seconds": 10.0}))
    code, error, out = run_main(tmp_path, capsys, sizing_path, block)

    assert code != 0 and "has no difference" in error
    assert not out.exists()
