# ----------------------------------------------------------------------
# test_device_check.py   Device and mirror check against ngspice
# ----------------------------------------------------------------------

import json

import pytest

from gwaith_posy import device_check
from gwaith_posy.blocks import ota
from gwaith_posy.device_check import Figure, judge, within

NFET = "nfet_01v8"
PFET = "pfet_01v8"

# A sizing record of the committed form, with round values
DESIGN = {"w1": 41.1, "l1": 0.6, "nf1": 15.0, "w3": 1.26, "l3": 0.8, "nf3": 3.0, "w5": 5.08, "nf5": 2.0,
          "w7": 5.74, "l7": 1.16, "nf7": 7.0, "w9": 57.6, "nf9": 16.0, "w10": 2.27, "nf10": 1.0,
          "l9": 1.48, "s": 4.031746, "ibias": 2e-7}
STATE  = {"ibias": 2e-7, "vgs10": 0.55, "vtail": 0.3, "i9": 5e-6, "i1": 2.49e-6, "i2": 2.51e-6,
          "vgs1": 0.6, "vgs2": 0.601, "vds1": 0.39, "vds2": 0.38, "vsb1": 1.1, "vsg3": 1.11,
          "vsg4": 1.12, "i5": 5.1e-6, "vsd5": 1.14, "vgs8": 0.66, "i6": 5.1e-6}

# Hand-check mirror of one finger width, fed 2 uA
FINGER    = 1.0      # um
LENGTH    = 1.0      # um
REFERENCE = 2e-6     # A
GUESS     = 0.9      # V, output drain before the diode voltage is known


def record():
    return {"combination": {"input": "l2.weak", "load": "l2.moderate2", "mirror": "l3.moderate1",
                            "tail": "l3.moderate1"},
            "design": dict(DESIGN),
            "instances": ota.sizes_table(DESIGN),
            "conditions": {"tt": {"corner": "tt", "vdd_v": 1.8, "temp_c": 27.0, "state": dict(STATE)}}}


def written(tmp_path, document):
    path = tmp_path / "sizing.json"
    path.write_text(document if isinstance(document, str) else json.dumps(document))
    return path


def figure(quantity, error, name="M1"):
    return Figure(name, quantity, 1.0, 1.0 + error)


# ----------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------

@pytest.mark.parametrize("quantity", sorted(device_check.TOLERANCES))
@pytest.mark.parametrize("sign", (1, -1))
def test_an_error_just_inside_its_tolerance_is_met_and_just_past_it_is_missed(quantity, sign):
    tolerance = device_check.TOLERANCES[quantity]

    assert within(sign * tolerance * (1 - 1e-6), tolerance)
    assert not within(sign * tolerance * (1 + 1e-6), tolerance)
    assert figure(quantity, sign * tolerance * (1 - 1e-6)).met
    assert not figure(quantity, sign * tolerance * (1 + 1e-6)).met


def test_the_error_is_ngspice_over_the_prediction_less_one():
    found = Figure("M5", "gds", predicted=2e-7, simulated=2.5e-7)

    assert found.error == pytest.approx(0.25)
    assert found.row == "gwaith:cases:ota_devices.M5.gds"
    assert Figure("mirror_M5", "gain", 2.0, 1.6).row == "gwaith:cases:ota_devices.mirror_M5.gain"


# ----------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------

MET    = figure("gds", 0.10, "M3")
MISSED = figure("gds", -0.30, "M5")
GAIN   = figure("gain", 0.06, "mirror_M5")


@pytest.mark.parametrize("figures", ([MET, MISSED, GAIN], [GAIN, MISSED, MET]))
def test_listed_misses_and_unlisted_met_rows_pass(figures):
    verdicts, failures = judge(figures, {MISSED.row, GAIN.row})

    assert failures == []
    assert verdicts == {MET.row: "met", MISSED.row: "missed, listed", GAIN.row: "missed, listed"}


@pytest.mark.parametrize("figures", ([MET, MISSED, GAIN], [GAIN, MISSED, MET]))
def test_an_unlisted_miss_fails(figures):
    verdicts, failures = judge(figures, {GAIN.row})

    assert verdicts[MISSED.row] == "missed"
    assert len(failures) == 1 and MISSED.row in failures[0] and "not on the pending list" in failures[0]


@pytest.mark.parametrize("figures", ([MET, MISSED, GAIN], [GAIN, MISSED, MET]))
def test_a_listed_row_that_is_met_fails(figures):
    verdicts, failures = judge(figures, {MET.row, MISSED.row, GAIN.row})

    assert verdicts[MET.row] == "met, listed"
    assert len(failures) == 1 and MET.row in failures[0] and "must leave the pending list" in failures[0]


def test_a_listed_row_that_names_no_figure_fails():
    _, failures = judge([MET], {"gwaith:cases:ota_devices.M2.gds"})

    assert failures == ["gwaith:cases:ota_devices.M2.gds is on the pending list, but the check has no such figure"]


def test_the_pending_list_gives_the_first_word_of_each_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\n\ngwaith:cases:ota_devices.M3.gds   the reason\n  gwaith:other:row\n")

    assert device_check.pending_rows(path) == {"gwaith:cases:ota_devices.M3.gds", "gwaith:other:row"}


# ----------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------

def test_a_sizing_record_is_read(tmp_path):
    sizing = device_check.read_sizing(written(tmp_path, record()))

    assert sizing.instances["M2"] == (41.1, 0.6, 15)
    assert sizing.state == STATE
    assert sizing.vdd == 1.8


def without_state(document):
    del document["conditions"]["tt"]["state"]
    return document


def without_value(document):
    del document["conditions"]["tt"]["state"]["vsd5"]
    return document


def without_condition(document):
    document["conditions"]["tt@1.62"] = document["conditions"].pop("tt")
    return document


def moved_instance(document):
    document["instances"]["M6"]["w_um"] = 5.2
    return document


@pytest.mark.parametrize("change, words", [
    (lambda document: "{\"design\": ", "is not JSON"),
    (lambda document: [1, 2], "holds no table"),
    (without_state, "has no state"),
    (without_value, "has no vsd5"),
    (without_condition, "has no tt condition"),
    (moved_instance, "the design gives w5"),
])
def test_a_garbled_sizing_file_stops_the_command(tmp_path, capsys, change, words):
    path = written(tmp_path, change(record()))
    report = tmp_path / "devices.md"

    code = device_check.main(["--sizing", str(path), "--report", str(report)])

    assert code != 0
    assert words in capsys.readouterr().err
    assert not report.exists()


def test_a_missing_sizing_file_stops_the_command(tmp_path, capsys):
    code = device_check.main(["--sizing", str(tmp_path / "sizing.json"), "--report", str(tmp_path / "devices.md")])

    assert code != 0
    assert "is missing" in capsys.readouterr().err


def test_a_missing_pending_list_stops_the_command(tmp_path, capsys):
    code = device_check.main(["--sizing", str(written(tmp_path, record())),
                              "--pending", str(tmp_path / "pending"), "--report", str(tmp_path / "devices.md")])

    assert code != 0
    assert "the pending list" in capsys.readouterr().err


def test_a_missing_model_stops_the_command(tmp_path, capsys):
    with pytest.raises(ota.BlockError):
        device_check.run_check(written(tmp_path, record()), models_folder=tmp_path)

    code = device_check.main(["--sizing", str(written(tmp_path, record())), "--models", str(tmp_path),
                              "--report", str(tmp_path / "devices.md")])
    assert code != 0
    assert "model" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Mirrors in ngspice
# ----------------------------------------------------------------------

def shape(count):
    return (FINGER * count, LENGTH, count)


@pytest.fixture(scope="module")
def nfet_diode():
    """The diode voltage of one nfet finger at the reference current."""
    found = device_check.mirror_currents(NFET, shape(1), shape(1), REFERENCE, GUESS, 1.8, name="hand_nfet")
    assert found["diode_current"] == pytest.approx(REFERENCE, rel=1e-6)
    return found["diode_voltage"]


def test_a_mirror_of_two_identical_nfets_has_a_gain_of_one(nfet_diode):
    found = device_check.mirror_currents(NFET, shape(1), shape(1), REFERENCE, nfet_diode, 1.8, name="hand_nfet")

    assert found["output_current"] / found["diode_current"] == pytest.approx(1, rel=0.005)


def test_an_nfet_mirror_of_two_fingers_to_one_has_a_gain_of_two(nfet_diode):
    found = device_check.mirror_currents(NFET, shape(1), shape(2), REFERENCE, nfet_diode, 1.8, name="hand_nfet")

    assert found["output_current"] / found["diode_current"] == pytest.approx(2, rel=0.01)


def test_a_pfet_mirror_of_two_fingers_to_one_has_a_gain_of_two():
    first = device_check.mirror_currents(PFET, shape(1), shape(2), REFERENCE, GUESS, 1.8, name="hand_pfet")
    assert first["diode_current"] == pytest.approx(REFERENCE, rel=1e-6)

    found = device_check.mirror_currents(PFET, shape(1), shape(2), REFERENCE, first["diode_voltage"], 1.8,
                                         name="hand_pfet")
    assert found["output_current"] / found["diode_current"] == pytest.approx(2, rel=0.01)
    assert found["diode_voltage"] == pytest.approx(first["diode_voltage"], abs=1e-6)
