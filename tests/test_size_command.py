# ----------------------------------------------------------------------
# test_size_command.py   Own limits files and the committed optimum
# ----------------------------------------------------------------------

import json
import math
import shutil
from pathlib import Path

import pytest

from gwaith_posy import gp, size
from gwaith_posy.blocks import ota

ROOT        = Path(__file__).resolve().parents[1]
LIMITS      = ROOT / "tests" / "cases" / "limits"
OWN         = LIMITS / "own_typical.limits.toml"
UNREACHABLE = LIMITS / "own_unreachable.limits.toml"
BLOCK       = ROOT / "blocks" / "ota.toml"
COMMITTED   = ROOT / "blocks" / "ota.sizing.json"


# ----------------------------------------------------------------------
# A designer's own limits file
# ----------------------------------------------------------------------

def test_an_own_limits_file_sizes_from_a_guess_and_meets_its_rows(tmp_path, capsys):
    out  = tmp_path / "sizing.json"
    code = size.main(["ota", "--limits", str(OWN), "--out", str(out)])
    line = capsys.readouterr().out

    assert code == 0
    assert "unchecked in ngspice" in line
    document = json.loads(out.read_text())
    assert document["own_limits"] is True
    assert document["ngspice"].startswith("unchecked")
    assert document["calibration"].startswith("none")
    assert document["searched_corners"] == []

    # Every row of the own file is met by the models at its one condition
    assert list(document["conditions"]) == ["tt"]
    margins = document["conditions"]["tt"]["margins"]
    for row in ("dc_gain", "gbw", "phase_margin", "supply_current", "offset_3sigma", "output_swing"):
        assert margins[row] >= -ota.SLACK, row
    assert document["conditions"]["tt"]["figures"]["gbw"] >= 12e6 * (1 - ota.SLACK)


def test_an_unreachable_row_ends_in_one_line_that_names_it(tmp_path, capsys):
    out  = tmp_path / "sizing.json"
    code = size.main(["ota", "--limits", str(UNREACHABLE), "--out", str(out)])
    error = capsys.readouterr().err

    assert code == 1
    assert error.count("\n") == 1 and "Traceback" not in error
    assert error.startswith("gwaith-posy size: infeasible at ") and "gbw@tt" in error.split(":")[1]
    assert not out.exists()


def test_the_block_files_own_limits_are_not_an_own_file():
    facts = ota.read_facts(BLOCK)

    assert not size.own_limits(facts, None)
    assert not size.own_limits(facts, ROOT / "signoff" / "ota.limits.toml")
    assert size.own_limits(facts, OWN)


def test_the_committed_check_refuses_another_limits_file(tmp_path, capsys):
    code = size.main(["ota", "--committed", "--limits", str(OWN), "--out", str(tmp_path / "s.json")])

    assert code == 1
    assert "--committed checks the optimum of the block's own limits" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Committed optimum
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def committed():
    facts, rows, conditions, models = ota.load(BLOCK)
    table = json.loads(COMMITTED.read_text())
    block = ota.Block(facts, rows, conditions, models, table["sizing"]["combination"])
    return block, table


def test_the_committed_points_are_the_optima_of_their_programs(committed):
    block, table = committed
    residuals = ota.verify_points(block, table["points"])

    assert set(residuals) == {"counted", "drawn"}
    assert all(residual <= ota.OPTIMAL for residual in residuals.values())


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_a_moved_bias_is_no_optimum(committed, factor):
    # The drawn program leaves the bias free, so a moved bias misses a row or the optimum
    block, table = committed
    points = json.loads(json.dumps(table["points"]))
    points["drawn"]["values"]["ibias"] *= factor

    with pytest.raises(ota.BlockError, match="drawn"):
        ota.verify_points(block, points)


@pytest.mark.parametrize("damage, message", [
    (lambda points: points.pop("counted"),                        "counted optimum is garbled"),
    (lambda points: points["drawn"]["built"].pop("points"),        "garbled"),
    (lambda points: points["drawn"]["active"].update(x="none"),    "drawn optimum is garbled"),
    (lambda points: points["drawn"]["values"].pop("ibias"),        "cannot be checked"),
])
def test_a_garbled_committed_optimum_fails(committed, damage, message):
    block, table = committed
    points = json.loads(json.dumps(table["points"]))
    damage(points)

    with pytest.raises(ota.BlockError, match=message):
        ota.verify_points(block, points)


def test_a_missing_committed_sizing_fails(tmp_path, capsys):
    block_file = tmp_path / "ota.toml"
    shutil.copy(BLOCK, block_file)
    code = size.main(["ota", "--committed", "--block-file", str(block_file), "--out", str(tmp_path / "s.json")])

    assert code == 1
    assert "ota.sizing.json cannot be read" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Optimality of a point
# ----------------------------------------------------------------------

def box_program():
    program = gp.Program()
    x, y = program.variable("x"), program.variable("y")
    program.minimise(x ** -1 * y ** -1)
    program.at_most("area", x * y, 4.0)
    program.at_most("width", x, 1.0)
    program.bound("x_range", x, low=0.01, high=100.0)
    program.bound("y_range", y, low=0.01, high=100.0)
    return program


@pytest.mark.parametrize("x, y, optimal", [
    (1.0, 4.0,               True),
    (1.0, 4.0 * (1 - 1e-3),  False),
    (0.5, 4.0 * (1 - 1e-5),  False),
])
def test_optimality_of_a_point(x, y, optimal):
    found, residual = gp.optimality(box_program(), {"x": x, "y": y}, {})

    assert found == []
    assert (residual <= ota.OPTIMAL) == optimal


def box_certificate(area, width):
    program  = box_program()
    compiled = program.compile({}, {"x": 0.0, "y": math.log(4.0)})
    weights  = [0.0] * compiled.rows.count
    weights[compiled.row_names.index("area")] = area
    weights[compiled.row_names.index("width")] = width
    return program, weights


@pytest.mark.parametrize("area, width, optimal", [
    (1.0, 0.0, True),     # the objective's gradient is minus that of the area row
    (0.5, 0.0, False),
    (1.0, 1e-3, False),
    (1.0, -1e-3, False),
])
def test_multipliers_certify_an_optimum_only_where_they_hold(area, width, optimal):
    program, weights = box_certificate(area, width)
    _, residual = gp.optimality(program, {"x": 1.0, "y": 4.0}, {}, weights, [])

    assert (residual <= ota.OPTIMAL) == optimal


def test_a_certificate_of_the_wrong_length_is_refused():
    program, weights = box_certificate(1.0, 0.0)

    with pytest.raises(gp.ProgramError, match="multipliers hold"):
        gp.optimality(program, {"x": 1.0, "y": 4.0}, {}, weights[:-1], [])


def test_a_point_past_a_row_is_reported_with_the_rows_it_violates():
    found, _ = gp.optimality(box_program(), {"x": 1 + 1e-5, "y": 4.0}, {})

    assert found == ["area", "width"]
