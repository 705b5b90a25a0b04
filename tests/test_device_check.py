# ----------------------------------------------------------------------
# test_device_check.py   Device and mirror check against ngspice
# ----------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from gwaith_posy import characterise, device_check, oppoint
from gwaith_posy.blocks import ota
from gwaith_posy.device_check import CheckError, Figure, judge, mirror_figure, within

ROOT = Path(__file__).resolve().parents[1]

NFET = "nfet_01v8"
PFET = "pfet_01v8"

# A sizing record of the committed form, with round values and one
# finger width in each mirror
DESIGN = {"w1": 41.1, "l1": 0.6, "nf1": 15.0, "w3": 1.26, "l3": 0.8, "nf3": 3.0, "w5": 2.52, "nf5": 6.0,
          "w7": 5.74, "l7": 1.16, "nf7": 7.0, "w9": 57.6, "nf9": 16.0, "w10": 3.6, "nf10": 1.0,
          "l9": 1.48, "s": 2.0, "ibias": 2e-7}
STATE  = {"ibias": 2e-7, "vgs10": 0.55, "vtail": 0.3, "i9": 5e-6, "i1": 2.49e-6, "i2": 2.51e-6,
          "vgs1": 0.6, "vgs2": 0.601, "vds1": 0.39, "vds2": 0.38, "vsb1": 1.1, "vsg3": 1.11,
          "vsg4": 1.12, "i5": 5.1e-6, "vsd5": 1.14, "vgs8": 0.66, "i6": 5.1e-6}

# Hand-check mirror of one finger width, fed 2 uA
FINGER    = 1.0      # um
LENGTH    = 1.0      # um
REFERENCE = 2e-6     # A

# Diode voltage of one nfet finger at the reference current and the
# supply of each corner, read from a first run of the same deck; the
# output drain is held there so that the gain is the finger ratio alone
DIODE = {"tt": (0.7117, 1.8), "sf_hot": (0.6457, 1.62)}

EXTREMES = [f"{process}_1v62_{side}" for process in ("tt", "ss", "ff", "sf", "fs") for side in ("cold", "hot")]


def record():
    conditions = {"tt": {"corner": "tt", "vdd_v": 1.8, "temp_c": 27.0, "state": dict(STATE)}}
    for name in EXTREMES:
        process, _, side = name.split("_")
        conditions[name] = {"corner": f"{process}_{side}", "vdd_v": 1.62,
                            "temp_c": -20.0 if side == "cold" else 85.0, "state": dict(STATE)}
    return {"combination": {"input": "l2.weak", "load": "l2.moderate2", "mirror": "l3.moderate1",
                            "tail": "l3.moderate1"},
            "design": dict(DESIGN),
            "instances": ota.sizes_table(DESIGN),
            "conditions": conditions}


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
    assert Figure("M5", "gds", 2e-7, 2.5e-7, device_check.AT_CURRENT).row \
        == "gwaith:cases:ota_devices.M5.at_current.gds"
    assert Figure("mirror_M5", "gain", 2.0, 1.6).row == "gwaith:cases:ota_devices.mirror_M5.gain"


# ----------------------------------------------------------------------
# Mirror gains
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", (1, -1))
def test_a_gain_just_inside_1_percent_of_the_finger_ratio_is_met_and_just_past_it_is_missed(sign):
    inside = mirror_figure("mirror_M5", 3.0, {"tt": 3.0 * (1 + sign * 0.0099)})
    past = mirror_figure("mirror_M5", 3.0, {"tt": 3.0 * (1 + sign * 0.0101)})

    assert inside.met and inside.predicted == 3.0
    assert not past.met


@pytest.mark.parametrize("gains", ({"tt": 2.01, "ss_1v62_hot": 1.97}, {"ss_1v62_hot": 1.97, "tt": 2.01}))
def test_the_gain_row_takes_the_worst_condition_in_either_order(gains):
    found = mirror_figure("mirror_M7", 2.0, gains)

    assert found.condition == "ss_1v62_hot"
    assert found.simulated == 1.97
    assert found.error == pytest.approx(-0.015)
    assert not found.met


def test_a_mirror_without_a_gain_stops_the_check():
    with pytest.raises(CheckError, match="no simulated gain"):
        mirror_figure("mirror_M9", 16.0, {})


def test_the_finger_ratio_needs_one_finger_width_and_length():
    assert device_check.finger_ratio("mirror_M5", (1.26, 0.8, 3), (2.52, 0.8, 6)) == 2.0

    with pytest.raises(CheckError, match="is not a finger ratio"):
        device_check.finger_ratio("mirror_M5", (1.26, 0.8, 3), (2.6, 0.8, 6))
    with pytest.raises(CheckError, match="is not a finger ratio"):
        device_check.finger_ratio("mirror_M5", (1.26, 0.8, 3), (2.52, 0.9, 6))


def test_the_mirrors_are_checked_at_tt_and_each_extreme_at_1v62(tmp_path):
    _, conditions = ota.read_limits(ROOT / "signoff" / "ota.limits.toml")
    sizing = device_check.read_sizing(written(tmp_path, record()))

    found = device_check.mirror_conditions(conditions, sizing)

    assert list(found) == ["tt"] + EXTREMES
    assert {name: (condition.corner, condition.vdd) for name, condition in found.items()}["sf_1v62_hot"] \
        == ("sf_hot", 1.62)


def without_extreme(document):
    del document["conditions"]["ss_1v62_hot"]
    return document


def moved_extreme(document):
    document["conditions"]["fs_1v62_cold"]["temp_c"] = 27.0
    return document


@pytest.mark.parametrize("change, words", [
    (without_extreme, "has no condition ss_1v62_hot"),
    (moved_extreme, "but the limits file gives fs_cold, 1.62 V and -20 C"),
])
def test_a_mirror_condition_missing_from_the_sizing_file_stops_the_check(tmp_path, change, words):
    _, conditions = ota.read_limits(ROOT / "signoff" / "ota.limits.toml")
    sizing = device_check.read_sizing(written(tmp_path, change(record())))

    with pytest.raises(CheckError, match=re.escape(words)):
        device_check.mirror_conditions(conditions, sizing)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

INSTANCE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__\w+ (.*)$", re.MULTILINE)


def instances(text):
    """Each instance line of a deck as (name, drain, parameters)."""
    return [(match.group(1), match.group(2), dict(word.split("=") for word in match.group(6).split()))
            for match in INSTANCE.finditer(text)]


def assert_single_fingers(found, width, length, count):
    areas = characterise.row_diffusion(width / count, length, count)
    assert len(found) == count
    for _, _, parameters in found:
        assert set(parameters) == {"L", "W", "nf", "ad", "as", "pd", "ps", "nrd", "nrs"}
        assert parameters["nf"] == "1"
        assert float(parameters["W"]) == pytest.approx(width / count)
        assert float(parameters["L"]) == pytest.approx(length)
        assert float(parameters["nrd"]) == float(parameters["nrs"]) == pytest.approx(0.29 / (width / count))
        for key, value in areas.items():
            assert float(parameters[key]) == pytest.approx(value, rel=1e-9), key


def test_a_mirror_deck_draws_each_device_as_single_finger_instances():
    text = device_check.mirror_deck("pfet_01v8", (1.26, 0.8, 3), (2.52, 0.8, 6), REFERENCE, 1.0, 1.8)
    found = instances(text)

    assert " m=" not in text.lower()
    assert_single_fingers([entry for entry in found if entry[1] == "diode_drain"], 1.26, 0.8, 3)
    assert_single_fingers([entry for entry in found if entry[1] == "drain"], 2.52, 0.8, 6)
    assert len({name for name, _, _ in found}) == 9


@pytest.mark.parametrize("device", ("nfet_01v8", "pfet_01v8"))
def test_the_operating_point_and_servo_decks_draw_single_finger_instances(device):
    bias = {"w": 57.6, "l": 1.48, "nf": 16, "vsb": 0.0, "vgs": 0.6, "vds": 0.3}
    point, printed = oppoint.point_deck(device, bias)
    servo = oppoint.servo_deck(device, bias, 4e-6)

    for text in (point, servo):
        assert " m=" not in text.lower()
        assert_single_fingers(instances(text), 57.6, 1.48, 16)
    # every finger's figures are printed, to be summed
    assert {f"id_{index}" for index in range(16)} <= set(printed)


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
    assert list(sizing.conditions) == ["tt"] + EXTREMES
    assert sizing.conditions["ss_1v62_hot"].temp == 85.0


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


def extreme_without_state(document):
    del document["conditions"]["ff_1v62_cold"]["state"]
    return document


@pytest.mark.parametrize("change, words", [
    (lambda document: "{\"design\": ", "is not JSON"),
    (extreme_without_state, "condition ff_1v62_cold has no state"),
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


@pytest.mark.parametrize("corner", sorted(DIODE))
def test_an_nfet_mirror_of_two_fingers_to_one_has_a_gain_of_two(corner):
    voltage, vdd = DIODE[corner]
    found = device_check.mirror_currents(NFET, shape(1), shape(2), REFERENCE, voltage, vdd,
                                         name=f"hand_nfet_{corner}", corner=corner)

    assert found["diode_current"] == pytest.approx(REFERENCE, rel=1e-6)
    assert found["diode_voltage"] == pytest.approx(voltage, abs=1e-3)
    assert mirror_figure("mirror", 2.0, {corner: found["output_current"] / found["diode_current"]}).met
