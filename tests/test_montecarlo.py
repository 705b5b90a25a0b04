# ----------------------------------------------------------------------
# test_montecarlo.py   Offset Monte Carlo statistics and datasheet section
# ----------------------------------------------------------------------

import math

import pytest

from gwaith_posy import montecarlo, results

PLACE = "tt_vdd_1.62"
SHEET = f"# ota\n\n## 5 Results\n\n{montecarlo.BEGIN}\nold\n{montecarlo.END}\n\n## 6 Special cases\n"


def write_samples(folder, values, place=PLACE):
    for number, value in enumerate(values, start=1):
        run = folder / f"{place}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Note: Compatibility modes selected: hs a\n\nvos_mv = {value}\n")
    return folder


def write_root(root, values, run="signoff 1.6c\nabc1234\n"):
    write_samples(root / "build" / "mc" / "ota" / "spec" / "offset", values)
    (root / "build" / "mc" / "ota.run").write_text(run)
    (root / "doc").mkdir()
    (root / "doc" / "ota.md").write_text(SHEET)
    return root


# ----------------------------------------------------------------------
# Statistics against a hand calculation
# ----------------------------------------------------------------------

def test_statistics_follow_hand_calculation(tmp_path):
    # mean 3, squares about it sum to 10, so sigma is sqrt(10 / 4)
    values, place = montecarlo.read_samples(write_samples(tmp_path, [1, 2, 3, 4, 5]), 5)
    figures = montecarlo.statistics(values)

    assert place == PLACE
    assert values == [1, 2, 3, 4, 5]
    assert figures.mean == pytest.approx(3.0, abs=1e-12)
    assert figures.sigma == pytest.approx(math.sqrt(2.5), abs=1e-12)
    assert figures.low == pytest.approx(3 - 3 * math.sqrt(2.5), abs=1e-12)
    assert figures.high == pytest.approx(3 + 3 * math.sqrt(2.5), abs=1e-12)


def test_samples_are_read_in_sample_order(tmp_path):
    # folder names sort 1, 10, 11, 2, ... as text
    values = [float(number) for number in range(1, 12)]
    read, _ = montecarlo.read_samples(write_samples(tmp_path, values), 11)
    assert read == values


def test_negative_mean_keeps_its_sign(tmp_path):
    values, _ = montecarlo.read_samples(write_samples(tmp_path, [-4, -2, -3]), 3)
    figures = montecarlo.statistics(values)
    assert figures.mean == pytest.approx(-3.0)
    assert figures.low < figures.mean < figures.high


# ----------------------------------------------------------------------
# Runs that cannot be read
# ----------------------------------------------------------------------

def test_a_missing_sample_fails(tmp_path):
    folder = write_samples(tmp_path, [1, 2, 3, 4])
    (folder / f"{PLACE}_sample_3" / "run.log").unlink()
    (folder / f"{PLACE}_sample_3").rmdir()
    with pytest.raises(results.ResultsError, match="exactly samples 1 to 4"):
        montecarlo.read_samples(folder, 4)


def test_fewer_samples_than_asked_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="exactly samples 1 to 500"):
        montecarlo.read_samples(write_samples(tmp_path, [1, 2, 3]), 500)


def test_more_samples_than_asked_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="extra \\[4\\]"):
        montecarlo.read_samples(write_samples(tmp_path, [1, 2, 3, 4]), 3)


def test_a_missing_log_fails(tmp_path):
    folder = write_samples(tmp_path, [1, 2])
    (folder / f"{PLACE}_sample_2" / "run.log").unlink()
    with pytest.raises(results.ResultsError, match="run.log is missing"):
        montecarlo.read_samples(folder, 2)


def test_a_garbled_figure_fails(tmp_path):
    folder = write_samples(tmp_path, [1, 2])
    (folder / f"{PLACE}_sample_1" / "run.log").write_text("vos_mv = 1.2.3\n")
    with pytest.raises(results.ResultsError, match="garbled figure line"):
        montecarlo.read_samples(folder, 2)


def test_a_log_without_the_figure_fails(tmp_path):
    folder = write_samples(tmp_path, [1, 2])
    (folder / f"{PLACE}_sample_2" / "run.log").write_text("simulation interrupted\n")
    with pytest.raises(results.ResultsError, match="prints no vos_mv"):
        montecarlo.read_samples(folder, 2)


def test_samples_of_two_places_fail(tmp_path):
    folder = write_samples(tmp_path, [1, 2])
    other = folder / "ss_vdd_1.62_sample_3"
    other.mkdir()
    (other / "run.log").write_text("vos_mv = 3\n")
    with pytest.raises(results.ResultsError, match="samples of 2 places"):
        montecarlo.read_samples(folder, 3)


def test_a_stray_folder_fails(tmp_path):
    folder = write_samples(tmp_path, [1, 2])
    (folder / "notes").mkdir()
    with pytest.raises(results.ResultsError, match="is not a sample run"):
        montecarlo.read_samples(folder, 2)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="run make mc first"):
        montecarlo.read_samples(tmp_path / "absent", 2)


def test_one_sample_has_no_sigma():
    with pytest.raises(results.ResultsError, match="at least two samples"):
        montecarlo.statistics([1.0])


# ----------------------------------------------------------------------
# Run name and datasheet
# ----------------------------------------------------------------------

def test_run_name_carries_version_and_commit(tmp_path):
    path = tmp_path / "ota.run"
    path.write_text("signoff 1.6c\nabc1234-dirty\n")
    assert results.sim_run_name(path, "offset") == \
        "signoff 1.6c sim of bench offset on commit abc1234 with uncommitted changes"


@pytest.mark.parametrize("text", ["", "abc1234\n", "signoff 1.6c\n", "ngspice 45\nabc1234\n"])
def test_a_garbled_run_file_fails(tmp_path, text):
    path = tmp_path / "ota.run"
    path.write_text(text)
    with pytest.raises(results.ResultsError, match="signoff version and the commit"):
        results.sim_run_name(path, "offset")


def test_a_missing_run_file_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="run the make target of bench offset first"):
        results.sim_run_name(tmp_path / "ota.run", "offset")


def test_command_writes_the_section(tmp_path):
    root = write_root(tmp_path, [1, 2, 3, 4, 5])
    assert montecarlo.main(["ota", "--samples", "5", "--root", str(root)]) == 0

    text = (root / "doc" / "ota.md").read_text()
    assert "old" not in text
    assert text.startswith("# ota\n\n## 5 Results\n\n")
    assert text.endswith(f"{montecarlo.END}\n\n## 6 Special cases\n")
    assert "5 mismatch samples at tt and 1.62 V, from the signoff 1.6c sim of bench offset on commit abc1234" in text
    assert "| mean | +3.000 |" in text
    assert "| sigma | 1.581 |" in text
    assert "| mean - 3 sigma | -1.743 |" in text
    assert "| mean + 3 sigma | +7.743 |" in text


def test_command_fails_without_markers(tmp_path, capsys):
    root = write_root(tmp_path, [1, 2, 3])
    (root / "doc" / "ota.md").write_text("# ota\n")
    assert montecarlo.main(["ota", "--samples", "3", "--root", str(root)]) == 1
    assert "marker pair" in capsys.readouterr().err


def test_command_fails_on_a_short_run(tmp_path, capsys):
    root = write_root(tmp_path, [1, 2, 3])
    assert montecarlo.main(["ota", "--samples", "500", "--root", str(root)]) == 1
    assert "exactly samples 1 to 500" in capsys.readouterr().err
    assert (root / "doc" / "ota.md").read_text() == SHEET
