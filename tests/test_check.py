# ----------------------------------------------------------------------
# test_check.py   Sizing held against ngspice at every condition
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from gwaith_posy import calibrate, calibration, check, fingers, ngspice
from gwaith_posy.blocks import ota
from gwaith_posy.check import CheckError, Entry, Job

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "ota.limits.toml"

# The committed sizing, in the form that gwaith-posy size writes
RECORD = json.loads((ROOT / "blocks" / "ota.sizing.json").read_text())["sizing"]
ROWS   = ota.ROWS
FACTS  = ota.read_facts(ROOT / "blocks" / "ota.toml")


def entry(row="gbw", condition="tt", unit="MHz", sense="min", limit=20.0, predicted=21.0, simulated=None):
    return Entry(row, condition, unit, sense, limit, predicted, simulated)


def written(tmp_path, document):
    path = tmp_path / "sizing.json"
    path.write_text(document if isinstance(document, str) else json.dumps(document))
    return path


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sense, limit, unit, inside, past", [
    ("min", 20.0, "MHz", 20.0001, 19.9999),
    ("max", 60.0, "uA",  59.999,  60.001),
    ("min", 40.0, "dB",  40.0001, 39.9999),
    ("max", 15.0, "mV",  14.999,  15.001),
])
def test_a_figure_just_inside_its_limit_is_met_and_just_past_it_is_missed(sense, limit, unit, inside, past):
    assert entry(sense=sense, limit=limit, unit=unit, simulated=inside).met
    assert not entry(sense=sense, limit=limit, unit=unit, simulated=past).met


def test_a_gain_margin_is_taken_in_volts_per_volt():
    found = entry(row="dc_gain", unit="dB", limit=40.0, predicted=46.0, simulated=46.0)
    assert found.margin == pytest.approx(10 ** (46 / 20) / 100 - 1)
    assert found.error == pytest.approx(0.0)


def test_the_error_is_ngspice_over_the_prediction_less_one():
    assert entry(predicted=20.0, simulated=19.0).error == pytest.approx(-0.05)


def test_a_missing_figure_is_missed_with_no_error_or_margin():
    found = entry()
    assert not found.met and found.margin is None and found.error is None


@pytest.mark.parametrize("order", (1, -1))
def test_the_least_margin_of_a_row_is_found_in_either_order(order):
    entries = [entry(condition="tt", simulated=22.0), entry(condition="ss_1v62_hot", simulated=20.5)][::order]
    assert check.least_margins(entries)["gbw"].condition == "ss_1v62_hot"
    entries.append(entry(condition="ff_1v62_hot"))
    assert check.least_margins(entries[::order])["gbw"].condition == "ff_1v62_hot"


def test_the_specification_names_each_rows_bench_and_figure():
    specs = check.read_specs(LIMITS, ROWS)
    assert (specs["gbw"].bench, specs["gbw"].figure, specs["gbw"].sense) == ("ac", "gbw_mhz", "min")
    assert (specs["offset_3sigma"].samples, specs["offset_3sigma"].statistic) == (40, "3sigma")


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('figure = "ac.gbw_mhz"', 'figure = "gbw_mhz"'), "figure BENCH.NAME"),
    (lambda text: text.replace('statistic = "3sigma"', 'statistic = "median"'), "statistic 'median'"),
    (lambda text: text.replace('name   = "gbw"', 'name   = "gbw_typical"'), "no row gbw"),
    (lambda text: text + "\n[[spec\n", "cannot be read"),
])
def test_a_garbled_limits_file_stops_the_check(tmp_path, change, words):
    path = tmp_path / "ota.limits.toml"
    path.write_text(change(LIMITS.read_text()))
    with pytest.raises(CheckError, match=words):
        check.read_specs(path, ROWS)


# ----------------------------------------------------------------------
# Predictions and decks
# ----------------------------------------------------------------------

def test_the_predictions_are_given_in_the_rows_units():
    _, _, conditions, _ = ota.load()
    specs = check.read_specs(LIMITS, ROWS)
    found = check.predictions(RECORD, specs, ota, conditions)
    figures = RECORD["conditions"]["tt"]["figures"]
    assert found[("dc_gain", "tt")] == pytest.approx(20 * math.log10(figures["gain"]))
    assert found[("gbw", "tt")] == pytest.approx(figures["gbw"] / 1e6)
    assert found[("offset_3sigma", "tt@1.62")] == pytest.approx(1e3 * RECORD["conditions"]["tt@1.62"]["figures"]["offset"])
    assert len(found) == sum(len(condition.rows) for condition in conditions.values())


@pytest.mark.parametrize("change, words", [
    (lambda document: document["conditions"].pop("ss_1v62_hot"), "no predicted figures at ss_1v62_hot"),
    (lambda document: document["conditions"]["tt"]["figures"].pop("gbw"), "no predicted gbw at tt"),
    (lambda document: document["conditions"]["tt"]["figures"].update(gain=-3.0), "no predicted dc_gain at tt"),
])
def test_a_sizing_without_a_prediction_stops_the_check(change, words):
    document = json.loads(json.dumps(RECORD))
    change(document)
    _, _, conditions, _ = ota.load()
    with pytest.raises(CheckError, match=words):
        check.predictions(document, check.read_specs(LIMITS, ROWS), ota, conditions)


def test_the_bench_takes_the_sized_cell_and_its_bias(bench_decks):
    cell = ota.cell_text(RECORD["instances"], "committed")
    deck = check.bench_deck(bench_decks["ac"], cell, ota, RECORD["design"])
    assert f"Ibias VDD IBIAS {RECORD['design']['ibias']:.6g}" in deck
    assert "Ibias VDD IBIAS 5u" not in deck
    assert sum(len(members) for members in fingers.devices(deck).values()) \
        == sum(sizes["nf"] for sizes in RECORD["instances"].values())


def test_a_bench_without_its_bias_source_stops_the_check(bench_decks):
    text = bench_decks["ac"].replace("Ibias VDD IBIAS 5u", "Iref VDD IBIAS 5u")
    with pytest.raises(CheckError, match="no single source line Ibias"):
        check.bench_deck(text, "", ota, RECORD["design"])


@pytest.mark.parametrize("change, words", [
    ("{ not json",                      "not JSON"),
    ("[1, 2]",                          "holds no table"),
    (json.dumps({"design": {}}),        "no instances table"),
])
def test_a_garbled_sizing_file_stops_the_check(tmp_path, change, words):
    with pytest.raises(CheckError, match=words):
        check.read_document(written(tmp_path, change))


def test_a_missing_sizing_file_stops_the_command(tmp_path, capsys):
    assert check.main(["ota", "--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path / "c.md")]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "c.md").exists()


def test_the_committed_record_and_the_flat_form_read_alike(tmp_path):
    whole = json.loads((ROOT / "blocks" / "ota.sizing.json").read_text())
    assert check.read_document(written(tmp_path, whole)) == check.read_document(written(tmp_path, RECORD))


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def stand_in_job(deck, figures=("gbw_mhz",)):
    return Job("ac", "tt", deck, tuple(figures), None, 1.8, 27.0, 1)


def test_a_crashing_bench_gives_no_figure_and_says_why():
    deck = "* crash\nVa a 0 1\nXu a nosuch\n.control\nop\necho gbw_mhz = 21\n.endc\n.end\n"
    job, figures, reason = check.run_job(stand_in_job(deck))
    assert figures is None and reason


def test_a_bench_that_prints_no_figure_gives_none():
    deck = "* quiet\nVa a 0 1\nRa a 0 1k\n.control\nop\necho ac failed\n.endc\n.end\n"
    job, figures, reason = check.run_job(stand_in_job(deck))
    assert figures is None and "no figure gbw_mhz" in reason


def specs_and_predictions():
    specs = check.read_specs(LIMITS, ROWS)
    predicted = {("gbw", "tt"): 21.0, ("dc_gain", "tt"): 46.0, ("offset_3sigma", "tt@1.62"): 12.0}
    return specs, predicted


def test_a_crashed_run_leaves_its_rows_missed_and_the_others_met():
    specs, predicted = specs_and_predictions()
    values = [1.0, 2.0, 3.0, 4.0]
    results = [(Job("ac", "tt", "", ("gain_db", "gbw_mhz"), "tt", 1.8, 27.0, 1), None, "ngspice exited with 1"),
               (Job("offset_3sigma", "tt@1.62", "", ("a", "b", "c", "d"), "tt_mm", 1.62, 27.0, 1),
                dict(zip("abcd", values)), None)]
    entries = {(found.row, found.condition): found for found in check.collect(specs, predicted, results)}
    assert not entries[("gbw", "tt")].met and entries[("gbw", "tt")].reason == "ngspice exited with 1"
    assert not entries[("dc_gain", "tt")].met
    # |mean| + 3 sigma of 1, 2, 3, 4 by hand
    assert entries[("offset_3sigma", "tt@1.62")].simulated == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


def test_a_row_that_no_run_served_is_missed():
    specs, predicted = specs_and_predictions()
    entries = check.collect(specs, predicted, [])
    assert all(not found.met and found.reason == "no run gave the figure" for found in entries)


def test_the_unity_gain_frequency_follows_a_hand_calculation(bench_decks):
    """At tt, 1.8 V: gm2 (gm6 / gm4) over 2 pi Cout, Cout the load and the drain capacitances at OUT."""
    cell = ota.cell_text(RECORD["instances"], "committed")
    deck = check.bench_deck(bench_decks["ac"], cell, ota, RECORD["design"])
    body = deck[deck.index(".control") + len(".control"):deck.index(".endc")]
    devices = fingers.devices(cell)
    lines = [".control", "op"]
    for device, quantities in (("M2", ("gm",)), ("M4", ("gm",)), ("M6", ("gm", "cdd")), ("M7", ("cdd",))):
        for quantity in quantities:
            name = f"{device.lower()}_{quantity}"
            lines += [f"let {name} = {fingers.quantity_sum('xdut', devices[device], quantity)}", f"print {name}"]
    control = "\n".join(lines) + "\n" + body + "\n.endc"
    run = ngspice.run(ngspice.replace_control(fingers.probe_deck(deck), control), ["gbw_mhz"],
                      corner="tt", vdd=1.8, name="check_ugf")
    values = {}
    for line in run.log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in ("m2_gm", "m4_gm", "m6_gm", "m6_cdd", "m7_cdd"):
            values[name.strip()] = float(value)
    output = FACTS.load + abs(values["m6_cdd"]) + abs(values["m7_cdd"])
    product = values["m2_gm"] * values["m6_gm"] / values["m4_gm"] / (2 * math.pi * output) / 1e6
    # The mirror poles pull the crossing below the product by 5 to 10 %
    assert 0.85 * product < run.figures["gbw_mhz"] < 1.02 * product


# ----------------------------------------------------------------------
# Calibration rounds
# ----------------------------------------------------------------------

def result_of(*entries):
    return check.Result(list(entries), 1.0, len(entries))


def test_binding_rows_and_rows_below_the_guard_are_scaled():
    document = {"binding": ["gbw@ss_1v62_hot", "length_l9", "saturation_M2@sf_1v62_cold"]}
    found = calibrate.keys_to_scale(document, result_of(
        entry(condition="ss_1v62_hot", simulated=25.0),        # binding, with room
        entry(condition="tt_1v62_hot", simulated=20.1),        # 0.5 % above, below the 1 % guard
        entry(condition="tt", simulated=20.3),                 # 1.5 % above
        entry(row="supply_current", unit="uA", sense="max", limit=60.0, simulated=59.9)), FACTS.guard)
    assert found == [("gbw", "ss_1v62_hot"), ("gbw", "tt_1v62_hot")]


def test_a_missing_figure_gives_no_ratio_and_stops_the_rounds():
    with pytest.raises(calibrate.Stopped, match="no gbw at tt"):
        calibrate.keys_to_scale({"binding": []}, result_of(entry(condition="tt")), FACTS.guard)


def test_a_figure_ratio_is_ngspice_over_the_prediction_in_linear_units():
    ratio = calibrate.figure_ratio(entry(row="dc_gain", unit="dB", limit=40.0, predicted=46.0, simulated=40.0))
    assert ratio.ratio == pytest.approx(10 ** (-6 / 20))


@pytest.mark.parametrize("sign", (1, -1))
def test_a_ratio_past_ten_percent_and_two_errors_is_a_model_fault(sign):
    inside = calibration.Ratio("gbw", "tt", 1 + sign * (0.10 + 2 * 0.01 - 1e-4), 0.01, 1.0, 1.0)
    past = calibration.Ratio("gbw", "tt", 1 + sign * (0.10 + 2 * 0.01 + 1e-4), 0.01, 1.0, 1.0)
    assert not calibrate.fault(inside) and calibrate.fault(past)


@pytest.mark.parametrize("simulated, marked", [(20.5, True), (19.5, False)])
def test_only_a_passing_check_marks_the_sizing_file_checked(tmp_path, monkeypatch, simulated, marked):
    path = written(tmp_path, dict(RECORD, ngspice="unchecked: a test sizing"))
    monkeypatch.setattr(check, "run_check",
                        lambda *args: check.Result([entry(simulated=simulated)], 1.0, 1))
    status = check.main(["ota", "--sizing", str(path), "--out", str(tmp_path / "check.md")])
    assert status == (0 if marked else 1)
    assert json.loads(path.read_text())["ngspice"].startswith("checked") == marked
    assert (tmp_path / "check.md").is_file() and (tmp_path / "check.json").is_file()
