# ----------------------------------------------------------------------
# test_calibration.py   Ratios of ngspice to the models in a block file
# ----------------------------------------------------------------------

import json
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from gwaith_posy import calibrate, calibration, check, search
from gwaith_posy.blocks import ota
from gwaith_posy.calibration import Calibration, CalibrationError, Ratio

ROOT  = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "ota.toml"

RECORD = json.loads((ROOT / "blocks" / "ota.sizing.json").read_text())["sizing"]

SECTION = Calibration("signoff/ota.limits.toml", "a test run",
                      (Ratio("gbw", "ss_1v62_hot", 0.94, 0.0, 18.86, 20.06),
                       Ratio("offset_3sigma", "tt@1.62", 1.047, 0.033, 3.922, 3.746)))


@pytest.fixture
def block_file(tmp_path):
    """A copy of the block file without its calibration section."""
    path = tmp_path / "ota.toml"
    before, section, after = calibration.split(BLOCK.read_text(), BLOCK)
    path.write_text(before + after if section else BLOCK.read_text())
    return path


def test_a_section_reads_back_and_keeps_the_rest_of_the_file(block_file):
    choice = search.read_choice(block_file)
    calibration.write(block_file, SECTION, anchor=search.BEGIN)
    assert calibration.read(block_file) == SECTION
    assert search.read_choice(block_file) == choice
    text = block_file.read_text()
    assert text.index(calibration.BEGIN) < text.index(search.BEGIN)

    # Written again, it replaces itself
    fewer = Calibration(SECTION.limits, "a second run", SECTION.ratios[:1])
    calibration.write(block_file, fewer, anchor=search.BEGIN)
    assert calibration.read(block_file) == fewer
    assert block_file.read_text().count(calibration.BEGIN) == 1


def test_a_file_without_a_section_has_no_calibration(block_file):
    assert calibration.read(block_file) is None
    facts, _, _, _ = ota.load(block_file)
    assert facts.ratios == {}


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(calibration.END + "\n", ""),           "garbled calibration section"),
    (lambda text: text.replace("ratio     = 0.94", "ratio     = -0.94"), "positive"),
    (lambda text: text.replace("ratio     = 0.94", 'ratio     = "0.94"'), "must be a number"),
    (lambda text: text.replace('run    = "a test run"', ""),            "no limits file or run"),
    (lambda text: text.replace('condition = "tt@1.62"', 'condition = "ss_1v62_hot"')
                      .replace('row       = "offset_3sigma"', 'row       = "gbw"'), "given twice"),
])
def test_a_garbled_section_is_refused(block_file, change, words):
    calibration.write(block_file, SECTION, anchor=search.BEGIN)
    block_file.write_text(change(block_file.read_text()))
    with pytest.raises(CalibrationError, match=words):
        calibration.read(block_file)


def test_the_ratios_apply_to_the_blocks_own_limits_alone(block_file, tmp_path):
    calibration.write(block_file, SECTION, anchor=search.BEGIN)
    facts, _, _, _ = ota.load(block_file)
    assert facts.ratios == {("gbw", "ss_1v62_hot"): 0.94, ("offset_3sigma", "tt@1.62"): 1.047}
    own = tmp_path / "own.limits.toml"
    shutil.copy(ROOT / "signoff" / "ota.limits.toml", own)
    facts, _, _, _ = ota.load(block_file, own)
    assert facts.ratios == {}


@pytest.mark.parametrize("ratio, words", [
    (Ratio("supply_current", "tt", 1.01, 0.0, 1.0, 1.0), "supply_current at tt"),
    (Ratio("gbw", "nokit_hot", 0.95, 0.0, 1.0, 1.0),     "gbw at nokit_hot"),
    (Ratio("output_swing", "tt", 0.97, 0.0, 1.0, 1.0),   "output_swing at tt"),
])
def test_a_ratio_of_no_held_row_is_refused(block_file, ratio, words):
    calibration.write(block_file, Calibration(SECTION.limits, "a test run", (ratio,)), anchor=search.BEGIN)
    with pytest.raises(ota.BlockError, match=words):
        ota.load(block_file)


def test_a_section_of_another_limits_file_is_refused(block_file):
    calibration.write(block_file, Calibration("tests/cases/limits/own_typical.limits.toml", "a test run", ()),
                      anchor=search.BEGIN)
    with pytest.raises(ota.BlockError, match="measured on"):
        ota.load(block_file)


# ----------------------------------------------------------------------
# Scaled rows
# ----------------------------------------------------------------------

def committed_block(ratios):
    facts, rows, conditions, models = ota.load()
    facts = replace(facts, ratios=ratios)
    return ota.Block(facts, rows, conditions, models, RECORD["combination"])


def test_a_ratio_scales_the_figure_of_its_row_at_its_condition_alone():
    figures = RECORD["conditions"]["ss_1v62_hot"]["figures"]
    plain = committed_block({})
    scaled = committed_block({("gbw", "ss_1v62_hot"): 0.9})
    limit = plain.rows["gbw"].limit
    assert plain.margin("gbw", figures, "ss_1v62_hot") == pytest.approx(figures["gbw"] / limit - 1)
    assert scaled.margin("gbw", figures, "ss_1v62_hot") == pytest.approx(0.9 * figures["gbw"] / limit - 1)
    assert scaled.margin("gbw", figures, "tt") == pytest.approx(figures["gbw"] / limit - 1)


def test_an_offset_ratio_scales_the_mismatch_and_not_the_systematic_term():
    figures = RECORD["conditions"]["tt@1.62"]["figures"]
    scaled = committed_block({("offset_3sigma", "tt@1.62"): 1.1})
    limit = scaled.goal("offset_3sigma")
    expected = 1 - (3 * 1.1 * figures["sigma"] + abs(figures["systematic"])) / limit
    assert scaled.margin("offset_3sigma", figures, "tt@1.62") == pytest.approx(expected)


# ----------------------------------------------------------------------
# Rounds, with the solve and the check stood in
# ----------------------------------------------------------------------

class Rounds:
    """A stand-in solve and check: each round's gbw in ngspice, None for no design."""

    def __init__(self, block_file, tmp_path, gbws, currents=None):
        self.block_file, self.tmp_path, self.gbws = block_file, tmp_path, list(gbws)
        self.currents = list(currents or [1.7e-5] * len(self.gbws))
        self.ratios = []

    def size_committed(self, block_path, limits, models, out, record, ratios):
        self.ratios.append(dict(ratios))
        if self.gbws[len(self.ratios) - 1] is None:
            raise calibrate.gp.Infeasible("no design", ["gbw@ss_1v62_hot"], calibrate.gp.CONFLICT)
        document = {"combination": RECORD["combination"], "binding": ["gbw@ss_1v62_hot"],
                    "supply_current_a": self.currents[len(self.ratios) - 1], "generated": "stand-in"}
        Path(record).write_text(json.dumps({"generated": "stand-in", "sizing": document, "points": {}}))
        return document

    def run_check(self, block, document, limits, jobs):
        gbw = self.gbws[len(self.ratios) - 1]
        entry = check.Entry("gbw", "ss_1v62_hot", "MHz", "min", 20.0, 21.0, gbw)
        return check.Result([entry], 1.0, 1)

    def run(self, monkeypatch):
        monkeypatch.setattr(check, "run_check", self.run_check)
        record = self.tmp_path / "ota.sizing.json"
        out = self.tmp_path / "sizing.json"
        write = lambda path, document: Path(path).write_text(json.dumps(document))
        return calibrate.run(self.block_file, None, out, record, 1, self.size_committed, write,
                             log=lambda words: None), record


def test_a_design_met_in_ngspice_is_committed_with_its_ratios(block_file, tmp_path, monkeypatch):
    rounds = Rounds(block_file, tmp_path, [19.0, 20.5])
    (document, result, ratios), record = rounds.run(monkeypatch)
    assert rounds.ratios[1] == {("gbw", "ss_1v62_hot"): pytest.approx(19.0 / 21.0)}
    assert json.loads(record.read_text())["sizing"]["ngspice"].startswith("checked")
    assert calibration.read(block_file).table() == rounds.ratios[1]
    assert not Path(str(record) + ".round").exists()


def test_a_row_still_missed_after_three_rescales_is_not_committed(block_file, tmp_path, monkeypatch):
    rounds = Rounds(block_file, tmp_path, [19.0, 19.5, 19.8, 19.9])
    with pytest.raises(calibrate.Stopped, match="gbw ends the rounds"):
        rounds.run(monkeypatch)
    assert len(rounds.ratios) == calibrate.ROUNDS + 1
    assert not (tmp_path / "ota.sizing.json").exists()
    assert calibration.read(block_file) is None


def test_a_combination_without_a_design_after_a_rescale_keeps_its_ratios_for_a_search(block_file, tmp_path,
                                                                                       monkeypatch):
    rounds = Rounds(block_file, tmp_path, [19.0, None])
    with pytest.raises(calibrate.SearchAgain, match="gbw@ss_1v62_hot ends the rounds"):
        rounds.run(monkeypatch)
    assert calibration.read(block_file).table() == {("gbw", "ss_1v62_hot"): pytest.approx(19.0 / 21.0)}
    assert not (tmp_path / "ota.sizing.json").exists()


def test_a_combination_without_a_design_at_the_first_solve_asks_for_a_search(block_file, tmp_path, monkeypatch):
    rounds = Rounds(block_file, tmp_path, [None])
    with pytest.raises(calibrate.SearchAgain, match="round 0"):
        rounds.run(monkeypatch)
    assert calibration.read(block_file) is None


def test_every_held_ratio_is_measured_again_at_the_next_design(block_file, tmp_path, monkeypatch):
    held = Calibration(SECTION.limits, "an earlier run", (Ratio("gbw", "ss_1v62_hot", 0.9, 0.0, 18.0, 20.0),))
    calibration.write(block_file, held, anchor=search.BEGIN)
    rounds = Rounds(block_file, tmp_path, [20.1, 20.5])
    rounds.run(monkeypatch)
    assert rounds.ratios[0] == {("gbw", "ss_1v62_hot"): 0.9}
    assert rounds.ratios[1] == {("gbw", "ss_1v62_hot"): pytest.approx(20.1 / 21.0)}


def test_a_met_design_is_kept_when_a_later_round_has_no_design(block_file, tmp_path, monkeypatch):
    # Round 0 meets gbw by 0.5 %, below the 1 % guard, and the scaled program has no design
    rounds = Rounds(block_file, tmp_path, [20.1, None])
    (document, result, ratios), record = rounds.run(monkeypatch)
    assert ratios == [] and calibration.read(block_file).ratios == ()
    assert "round 0, kept after the later rounds ended" in json.loads(record.read_text())["sizing"]["ngspice"]


@pytest.mark.parametrize("currents, kept", [([1.9e-5, 1.8e-5, 2.0e-5, 1.7e-5], 1),
                                            ([1.8e-5, 1.9e-5, 2.0e-5, 1.7e-5], 0)])
def test_the_met_round_of_least_current_is_kept_after_the_last_rescale(block_file, tmp_path, monkeypatch,
                                                                       currents, kept):
    rounds = Rounds(block_file, tmp_path, [20.1, 20.15, 20.12, 19.0], currents)
    (document, result, ratios), record = rounds.run(monkeypatch)
    assert document["supply_current_a"] == currents[kept]
    assert calibration.read(block_file).table() == rounds.ratios[kept]
    assert f"round {kept}, kept" in json.loads(record.read_text())["sizing"]["ngspice"]

