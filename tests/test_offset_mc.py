# ----------------------------------------------------------------------
# test_offset_mc.py   Offset Monte Carlo of a sized OTA
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from gwaith_posy import characterise, fingers, netlist, ngspice, offset_mc
from gwaith_posy.blocks import ota
from gwaith_posy.montecarlo import Statistics
from gwaith_posy.offset_mc import OffsetError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The committed sizing, in the form that gwaith-posy size writes
RECORD = json.loads((ROOT / "blocks" / "ota.sizing.json").read_text())["sizing"]
FACTS  = ota.read_facts(ROOT / "blocks" / "ota.toml")
DESIGN = RECORD["design"]


def written(tmp_path, document):
    path = tmp_path / "sizing.json"
    path.write_text(document if isinstance(document, str) else json.dumps(document))
    return path


def sized_cell():
    return netlist.cell("ota", ota.PORTS, ota.NETS, RECORD["instances"], "committed sizing")


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

def test_the_cell_reads_back_as_single_fingers_of_the_sizing():
    found = fingers.devices(sized_cell())
    assert sorted(found) == sorted(ota.NETS)
    for device, members in found.items():
        sizes = RECORD["instances"][device]
        model, drain, gate, source, bulk = ota.NETS[device]
        assert len(members) == sizes["nf"]
        assert {(f.model, f.drain, f.gate, f.source, f.bulk) for f in members} \
            == {(netlist.MODELS[model], drain, gate, source, bulk)}
        assert sum(f.w for f in members) == pytest.approx(sizes["w_um"], rel=1e-6)
        row = characterise.row_diffusion(sizes["w_um"] / sizes["nf"], sizes["l_um"], sizes["nf"])
        assert sum(f.number("ad") for f in members) == pytest.approx(row["ad"] * sizes["nf"], rel=1e-6)


def test_the_tail_row_of_16_fingers_has_its_drain_inside():
    members = fingers.devices(sized_cell())["M9"]
    finger = RECORD["instances"]["M9"]["w_um"] / 16
    inner = characterise.diffusion(finger, 1.0, outer=False)["ad"]
    assert sum(f.number("ad") for f in members) == pytest.approx(16 * inner, rel=1e-6)


@pytest.mark.parametrize("change, words", [
    (lambda table: table.pop("M7"),                          "lacks M7"),
    (lambda table: table.update(M11=dict(table["M10"])),     "unknown M11"),
    (lambda table: table["M3"].update(nf=2.5),               "2.5 fingers"),
    (lambda table: table["M3"].update(nf="two"),             "nf 'two'"),
    (lambda table: table["M5"].update(w_um=float("nan")),    "width nan"),
    (lambda table: table["M5"].pop("l_um"),                  "lacks a number"),
])
def test_a_garbled_sizing_gives_no_cell(change, words):
    table = json.loads(json.dumps(RECORD["instances"]))
    change(table)
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.cell("ota", ota.PORTS, ota.NETS, table, "garbled")


def test_a_device_of_another_kit_gives_no_cell():
    nets = dict(ota.NETS, M10=("nokit_nfet", "IBIAS", "IBIAS", "VSS", "VSS"))
    with pytest.raises(netlist.NetlistError, match="nokit_nfet"):
        netlist.cell("ota", ota.PORTS, nets, RECORD["instances"], "nokit")


# ----------------------------------------------------------------------
# Deck against the sign-off bench
# ----------------------------------------------------------------------

# A small sizing of 22 fingers, for the decks whose cost grows with the
# instance count: S = 3 and a tail of four
SMALL = {"M1": (6.0, 0.6, 2), "M2": (6.0, 0.6, 2), "M3": (0.9, 0.9, 1), "M4": (0.9, 0.9, 1),
         "M5": (2.7, 0.9, 3), "M6": (2.7, 0.9, 3), "M7": (1.5, 1.6, 1), "M8": (1.5, 1.6, 1),
         "M9": (7.2, 1.0, 4), "M10": (1.8, 1.0, 1)}


def small_cell():
    instances = {name: {"w_um": w, "l_um": l, "nf": n} for name, (w, l, n) in SMALL.items()}
    return netlist.cell("ota", ota.PORTS, ota.NETS, instances, "small sizing")


def test_a_copy_reads_the_offset_of_the_sign_off_bench(bench_decks):
    """Second simulation: the sign-off offset deck on the same cell, without mismatch."""
    cell = small_cell()
    ibias = RECORD["design"]["ibias"]
    bench = ngspice.replace_subckt(bench_decks["offset"], "ota", cell)
    assert "Ibias VDD IBIAS 5u" in bench
    bench = bench.replace("Ibias VDD IBIAS 5u", f"Ibias VDD IBIAS {ibias:.6g}")
    signed = ngspice.run(bench, ["vos_mv"], corner="tt", vdd=1.62, name="offset_bench").figures["vos_mv"]

    copies = offset_mc._run((*offset_mc.deck(cell, 2, DESIGN, FACTS), "tt", 1.62, 27.0, offset_mc.SEED))
    assert copies[0] == pytest.approx(signed, abs=1e-3)
    assert copies[1] == pytest.approx(signed, abs=1e-3)
    assert abs(signed) < 20


# That a seed repeats the kit's draws is covered by tests/test_ngspice.py
def test_each_copy_draws_its_own_mismatch():
    job = (*offset_mc.deck(small_cell(), 3, DESIGN, FACTS), offset_mc.MISMATCH, 1.62, 27.0, offset_mc.SEED)
    assert len(set(offset_mc._run(job))) == 3


def test_a_copy_without_its_figure_fails():
    text, names = offset_mc.deck((CASES / "ota_linear.spice").read_text(), 2, DESIGN, FACTS)
    text = text.replace(f"echo {names[1]} = $&vos1\n", "")
    with pytest.raises(OffsetError, match="no figure vos_mv_1"):
        offset_mc._run((text, names, None, 1.62, 27.0, offset_mc.SEED))


def test_a_crashing_deck_fails():
    text, names = offset_mc.deck((CASES / "ota_linear.spice").read_text(), 2, DESIGN, FACTS)
    with pytest.raises(OffsetError, match="seed"):
        offset_mc._run((text.replace("Vcm INP 0", "Vcm INP"), names, None, 1.62, 27.0, offset_mc.SEED))


def test_samples_must_fill_whole_decks():
    with pytest.raises(OffsetError, match="whole number of decks"):
        offset_mc.simulate("", DESIGN, FACTS, 1.62, 27.0, samples=120, copies=50)


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------

def test_the_statistics_match_a_hand_calculation():
    found = offset_mc.statistics([1.0, 2.0, 3.0, 4.0])
    assert found.mean == pytest.approx(2.5)
    assert found.sigma == pytest.approx(math.sqrt(5 / 3))
    assert found.sigma_error == pytest.approx(math.sqrt(5 / 3) / math.sqrt(6))


@pytest.mark.parametrize("values, words", [([1.0], "two samples"), ([1.0, float("nan")], "finite")])
def test_too_few_or_garbled_samples_fail(values, words):
    with pytest.raises(OffsetError, match=words):
        offset_mc.statistics(values)


@pytest.mark.parametrize("sign", (1, -1))
def test_a_ratio_just_inside_its_allowance_holds_and_just_past_it_does_not(sign):
    predicted = 4.0
    count = 501
    error_share = 1 / math.sqrt(2 * (count - 1))          # sigma_error over sigma

    def sigma_at(step):
        # ratio r with |r - 1| = 0.1 + 2 r share + step
        return predicted * (1 + sign * (0.1 + step)) / (1 - sign * 2 * error_share)

    inside = offset_mc.judge(Statistics(count, 0.0, sigma_at(-1e-4)), predicted)
    past = offset_mc.judge(Statistics(count, 0.0, sigma_at(1e-3)), predicted)
    assert inside.held and not past.held


def test_a_prediction_of_no_sigma_cannot_be_judged():
    with pytest.raises(OffsetError, match="predicted sigma"):
        offset_mc.judge(Statistics(500, 0.0, 4.0), 0.0)


# ----------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------

def test_the_prediction_is_that_of_the_offset_condition():
    predicted = offset_mc.prediction(RECORD, "the record")
    figures = RECORD["conditions"]["tt@1.62"]["figures"]
    assert predicted.condition == "tt@1.62"
    assert (predicted.corner, predicted.vdd, predicted.temp) == ("tt", 1.62, 27.0)
    assert predicted.sigma == pytest.approx(1e3 * figures["sigma"])
    assert predicted.systematic == pytest.approx(1e3 * figures["systematic"])


def without_row(document):
    document["conditions"]["tt@1.62"]["rows"] = ["output_swing"]


def twice_held(document):
    document["conditions"]["tt"]["rows"] = ["offset_3sigma"]


def without_sigma(document):
    document["conditions"]["tt@1.62"]["figures"].pop("sigma_M5")


def text_sigma(document):
    document["conditions"]["tt@1.62"]["figures"]["sigma"] = "3.7 mV"


@pytest.mark.parametrize("change, words", [
    (without_row,   "0 conditions hold"),
    (twice_held,    "2 conditions hold"),
    (without_sigma, "no figure sigma_M5"),
    (text_sigma,    "no figure sigma"),
])
def test_a_sizing_without_a_readable_prediction_fails(change, words):
    document = json.loads(json.dumps(RECORD))
    change(document)
    with pytest.raises(OffsetError, match=words):
        offset_mc.prediction(document, "the record")


def test_a_garbled_or_missing_sizing_file_stops_the_command(tmp_path, capsys):
    assert offset_mc.main(["--sizing", str(written(tmp_path, "{ not json")), "--out", str(tmp_path / "o.md")]) == 1
    assert "not JSON" in capsys.readouterr().err
    assert offset_mc.main(["--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path / "o.md")]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "o.md").exists()


@pytest.mark.parametrize("fingers, samples, copies", [(59, 500, 25), (71, 500, 25), (40, 500, 50),
                                                      (71, 40, 20), (2001, 500, 1)])
def test_a_deck_holds_at_most_its_instance_count_and_divides_the_samples(fingers, samples, copies):
    cell = "\n".join(f"XM1[{index}] d g s b sky130_fd_pr__nfet_01v8" for index in range(fingers))
    assert offset_mc.copies_for(cell, samples) == copies


def test_a_cell_without_transistors_has_no_copies():
    with pytest.raises(OffsetError, match="no transistor"):
        offset_mc.copies_for("* empty\n", 500)


def test_a_sizing_without_conditions_has_no_prediction():
    with pytest.raises(OffsetError, match="has no conditions"):
        offset_mc.prediction({"design": {}}, "the record")
