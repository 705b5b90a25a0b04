# ----------------------------------------------------------------------
# test_inputrange.py   Follower input range into the datasheet
# ----------------------------------------------------------------------

import pytest

from gwaith_posy import inputrange
from gwaith_posy.results import ResultsError

CORNERS = ["tt", "ss_1v62_cold", "ff_1v62_hot"]
VDD     = "1.62"
SHEET   = f"# ota\n\n### 6.1 Use as a follower\n\n{inputrange.BEGIN}\nold\n{inputrange.END}\n\n### 6.2 Crossings\n"


def write_range(folder, figures):
    for corner, (low, low_row, high, high_row) in figures.items():
        run = folder / f"{corner}_vdd_{VDD}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"low_v = {low}\nhigh_v = {high}\nspan_v = {high - low}\n"
                                     f"low_row = {low_row}\nhigh_row = {high_row}\n")
    return folder


def table(folder, corners=CORNERS):
    return inputrange.section(inputrange.read_range(folder, corners, VDD), VDD, "test run")


# ----------------------------------------------------------------------
# Common range
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_common_range_takes_greatest_low_and_least_high(tmp_path, order):
    figures = {"tt": (0.64, 2, 1.13, 2), "ss_1v62_cold": (0.68, 2, 1.09, 1), "ff_1v62_hot": (0.62, 2, 1.17, 1)}
    text = table(write_range(tmp_path, figures), order)

    assert "The range common to every corner is 0.680 V (ss_1v62_cold) to 1.090 V (ss_1v62_cold)." in text
    assert "| ss_1v62_cold | 0.680 | gbw | 1.090 | dc_gain | 0.410 |" in text


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_edges_of_two_corners_make_the_common_range(tmp_path, order):
    figures = {"tt": (0.68, 2, 1.13, 2), "ss_1v62_cold": (0.67, 2, 1.01, 3), "ff_1v62_hot": (0.62, 1, 1.17, 1)}
    text = table(write_range(tmp_path, figures), order)

    assert "0.680 V (tt) to 1.010 V (ss_1v62_cold)" in text
    assert "| ss_1v62_cold | 0.670 | gbw | 1.010 | phase_margin | 0.340 |" in text
    assert "| ff_1v62_hot | 0.620 | dc_gain |" in text


def test_no_common_range_is_said_plainly(tmp_path):
    figures = {"tt": (0.95, 2, 1.13, 2), "ss_1v62_cold": (0.67, 2, 0.94, 1), "ff_1v62_hot": (0.62, 2, 1.17, 1)}
    assert "No input level is common to every corner" in table(write_range(tmp_path, figures))


# ----------------------------------------------------------------------
# Runs that cannot be read
# ----------------------------------------------------------------------

def test_a_missing_corner_fails(tmp_path):
    folder = write_range(tmp_path, {"tt": (0.64, 2, 1.13, 2), "ss_1v62_cold": (0.67, 2, 1.09, 1)})
    with pytest.raises(ResultsError, match="ff_1v62_hot_vdd_1.62/run.log is missing"):
        table(folder)


def test_a_run_at_another_supply_fails(tmp_path):
    folder = write_range(tmp_path, {corner: (0.64, 2, 1.13, 2) for corner in CORNERS})
    with pytest.raises(ResultsError, match="tt_vdd_1.8/run.log is missing"):
        inputrange.read_range(folder, CORNERS, "1.8")


def test_a_run_without_figures_fails(tmp_path):
    folder = write_range(tmp_path, {corner: (0.64, 2, 1.13, 2) for corner in CORNERS})
    (folder / "tt_vdd_1.62" / "run.log").write_text("icmr failed: the follower misses row 2 at the center level 0.9 V\n")
    with pytest.raises(ResultsError, match="prints no low_v, high_v, low_row, high_row"):
        table(folder)


@pytest.mark.parametrize("text, words", [("low_v = 0.6x\n", "garbled figure line"),
                                         ("low_v = 0.6\nhigh_v = 1.1\nlow_row = 4\nhigh_row = 2\n", "row code 4")])
def test_a_garbled_run_fails(tmp_path, text, words):
    folder = write_range(tmp_path, {corner: (0.64, 2, 1.13, 2) for corner in CORNERS})
    (folder / "ss_1v62_cold_vdd_1.62" / "run.log").write_text(text)
    with pytest.raises(ResultsError, match=words):
        table(folder)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(ResultsError, match="run make icmr first"):
        table(tmp_path / "icmr")


def test_no_corner_fails(tmp_path):
    with pytest.raises(ResultsError, match="no corner"):
        table(write_range(tmp_path, {"tt": (0.64, 2, 1.13, 2)}), [])


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def write_root(root, run="signoff 1.6c\nabc1234\n"):
    write_range(root / "build" / "icmr" / "ota" / "spec" / "icmr",
                {"tt": (0.64, 2, 1.13, 2), "ss_1v62_cold": (0.67, 2, 1.09, 1), "ff_1v62_hot": (0.62, 2, 1.17, 1)})
    (root / "build" / "icmr" / "ota.run").write_text(run)
    (root / "doc").mkdir()
    (root / "doc" / "ota.md").write_text(SHEET)
    return root


def test_command_writes_the_section(tmp_path):
    root = write_root(tmp_path)
    assert inputrange.main(["ota", "--corners", ",".join(CORNERS), "--vdd", VDD, "--root", str(root)]) == 0

    text = (root / "doc" / "ota.md").read_text()
    assert "\nold\n" not in text
    assert text.endswith(f"{inputrange.END}\n\n### 6.2 Crossings\n")
    assert "at 1.62 V, from the signoff 1.6c sim of bench icmr on commit abc1234 on the extracted layout" in text
    assert "| tt | 0.640 | gbw | 1.130 | gbw | 0.490 |" in text


@pytest.mark.parametrize("run", ["", "abc1234\n", "signoff 1.6c\n"])
def test_command_fails_on_a_garbled_run_file(tmp_path, capsys, run):
    root = write_root(tmp_path, run)
    assert inputrange.main(["ota", "--corners", ",".join(CORNERS), "--vdd", VDD, "--root", str(root)]) == 1
    assert "signoff version and the commit" in capsys.readouterr().err
    assert (root / "doc" / "ota.md").read_text() == SHEET


def test_command_fails_without_markers(tmp_path, capsys):
    root = write_root(tmp_path)
    (root / "doc" / "ota.md").write_text("# ota\n")
    assert inputrange.main(["ota", "--corners", ",".join(CORNERS), "--vdd", VDD, "--root", str(root)]) == 1
    assert "marker pair" in capsys.readouterr().err
