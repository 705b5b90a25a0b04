# ----------------------------------------------------------------------
# test_results.py   Sign-off figures into the datasheet tables
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from gwaith_posy import results

CASES  = Path(__file__).resolve().parent / "cases" / "results"
LIMITS = CASES / "limits.toml"


def table(values_name):
    rows = results.read_values(CASES / values_name, results.read_rows(LIMITS))
    return rows, results.tables(rows, "test run", results.read_corners(LIMITS))


def line_of(text, start, table_number="5.1"):
    """The first line that starts so, in the table of that number."""
    section = text.split(f"Table {table_number}", 1)[1]
    return next(line for line in section.splitlines() if line.startswith(start))


# ----------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values_name", ["values.csv", "values_reversed.csv"])
def test_worst_is_least_for_a_lower_limit_and_greatest_for_an_upper_one(values_name):
    rows, text = table(values_name)

    assert rows["gain"].worst() == (41.2, "ss_cold")
    assert rows["current"].worst() == (35.5, "ff_hot")
    assert rows["offset"].worst()[0] == 11.0
    assert line_of(text, "| gain |") == "| gain | at least 40 | 41.2 | dB | ss_cold | met |"
    assert line_of(text, "| current |") == "| current | at most 60 | 35.5 | uA | ff_hot | met |"
    assert line_of(text, "| settle |") == "| settle | at most 55 | 41.5 | ns | ss_cold | met (stretch) |"


def test_figures_just_past_their_limits_are_not_met():
    _, text = table("values_past_limit.csv")

    assert line_of(text, "| gain |") == "| gain | at least 40 | 39.99 | dB | ss_cold | not met |"
    assert line_of(text, "| current |") == "| current | at most 60 | 60.01 | uA | ff_hot | not met |"
    assert line_of(text, "| settle |") == "| settle | at most 55 | 55.01 | ns | ss_cold | not met (stretch) |"
    assert line_of(text, "| area |") == "| area | at most 10000 | 10000.1 | um2 | the bounding box of block | not met (stretch) |"
    assert line_of(text, "| ss_cold |", "5.2") == "| ss_cold | 39.99* | 31.5 | 55.01* |"
    assert line_of(text, "| ff_hot |", "5.2") == "| ff_hot | 43 | 60.01* | 28 |"


def test_corner_table_and_statistic_rows():
    _, text = table("values.csv")

    assert line_of(text, "| corner |", "5.2") == "| corner | gain (dB) | current (uA) | settle (ns) |"
    assert line_of(text, "| tt |", "5.2") == "| tt | 45.1 | 33 | 30 |"
    assert line_of(text, "| area |") == "| area | at most 10000 | 773.4 | um2 | the bounding box of block | met (stretch) |"
    assert line_of(text, "| offset |", "5.3") == "| offset | tt vdd=1.62, 3sigma of 40 samples | -9.5, 11 mV | at most 15 | met |"
    assert "noise" not in text


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values_name, words", [
    ("values_garbled.csv",    "has no number"),
    ("values_short_line.csv", "has 4 fields"),
    ("values_schematic.csv",  "not the extracted layout"),
    ("values_missing.csv",    "is missing"),
])
def test_garbled_or_missing_values_fail(values_name, words):
    with pytest.raises(results.ResultsError, match=words):
        table(values_name)


def test_a_binding_row_without_figures_fails():
    with pytest.raises(results.ResultsError, match="row gain has no value"):
        table("values_empty.csv")


def test_the_section_needs_one_marker_pair():
    sheet = f"# x\n\n{results.BEGIN}\nold\n{results.END}\n\n## 6 y\n"

    assert results.replace_section(sheet, "new") == "# x\n\nnew\n\n## 6 y\n"
    with pytest.raises(results.ResultsError, match="marker pair"):
        results.replace_section("# x\n", "new")
    with pytest.raises(results.ResultsError, match="marker pair"):
        results.replace_section(sheet + results.BEGIN, "new")


# ----------------------------------------------------------------------
# Run names
# ----------------------------------------------------------------------

def test_run_name_carries_the_commit_and_its_state(tmp_path):
    report, commit = tmp_path / "report.json", tmp_path / "block.commit"
    report.write_text('{"version": "1.6c", "verdict": "OPEN"}')

    commit.write_text("a2af6d3\n")
    assert results.run_name(report, commit, "block") == \
        "signoff 1.6c run of signoff/block.toml on commit a2af6d3, verdict OPEN"
    commit.write_text("a2af6d3-dirty\n")
    assert "on commit a2af6d3 with uncommitted changes," in results.run_name(report, commit, "block")


def test_run_name_needs_the_report_and_the_commit(tmp_path):
    report, commit = tmp_path / "report.json", tmp_path / "block.commit"

    with pytest.raises(results.ResultsError, match="run make block first"):
        results.run_name(report, commit, "block")
    report.write_text('{"version": "1.6c"}')
    commit.write_text("a2af6d3\n")
    with pytest.raises(results.ResultsError, match="has no verdict"):
        results.run_name(report, commit, "block")



# ----------------------------------------------------------------------
# Step bench figures
# ----------------------------------------------------------------------

STEP_CORNERS = ["tt", "ss_cold", "ff_hot"]


def write_runs(folder, figures):
    for place, (settle, slope) in figures.items():
        (folder / place).mkdir(parents=True)
        (folder / place / "run.log").write_text(f"up_at = 1e-08\nsettle_ns = {settle}\nslew_vus = {slope}\n")
    return folder


@pytest.mark.parametrize("order", [STEP_CORNERS, STEP_CORNERS[::-1]])
def test_step_table_takes_longest_settling_and_least_slope(tmp_path, order):
    figures = {"tt": (27.3, 8.6), "ss_cold": (30.7, 7.9), "ff_hot": (24.9, 9.3)}
    folder = write_runs(tmp_path, {corner: figures[corner] for corner in order})
    text = results.step_table(results.read_runs(folder, order, results.STEP_FIGURES), "test run")

    assert "The longest settling time is 30.7 ns at ss_cold, and the least slope 7.9 V/us at ss_cold." in text
    assert "| ff_hot | 24.9 | 9.3 |" in text


def test_step_table_worst_figures_of_two_corners(tmp_path):
    folder = write_runs(tmp_path, {"tt": (27.3, 7.5), "ss_cold": (30.7, 7.9), "ff_hot": (24.9, 9.3)})
    text = results.step_table(results.read_runs(folder, STEP_CORNERS, results.STEP_FIGURES), "run")
    assert "30.7 ns at ss_cold, and the least slope 7.5 V/us at tt." in text


def test_runs_of_a_missing_corner_fail(tmp_path):
    folder = write_runs(tmp_path, {"tt": (27.3, 8.6), "ss_cold": (30.7, 7.9)})
    with pytest.raises(results.ResultsError, match="ff_hot/run.log is missing"):
        results.read_runs(folder, STEP_CORNERS, results.STEP_FIGURES)


@pytest.mark.parametrize("text, words", [("step failed: the output does not settle\n", "prints no settle_ns, slew_vus"),
                                         ("settle_ns = 30.7\n", "prints no slew_vus"),
                                         ("settle_ns = 3o.7\nslew_vus = 7.9\n", "garbled figure line")])
def test_a_step_run_without_its_figures_fails(tmp_path, text, words):
    folder = write_runs(tmp_path, {corner: (27.3, 8.6) for corner in STEP_CORNERS})
    (folder / "ss_cold" / "run.log").write_text(text)
    with pytest.raises(results.ResultsError, match=words):
        results.read_runs(folder, STEP_CORNERS, results.STEP_FIGURES)


def test_runs_of_a_missing_bench_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="step is missing"):
        results.read_runs(tmp_path / "step", STEP_CORNERS, results.STEP_FIGURES)
