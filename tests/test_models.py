# ----------------------------------------------------------------------
# test_models.py   Committed models against ngspice and their fixture
# ----------------------------------------------------------------------

import functools
import json
from pathlib import Path

import numpy as np
import pytest

from gwaith_posy import characterise, fit, maxaffine, ngspice, subspaces
from gwaith_posy.oppoint import operating_point

ROOT   = Path(__file__).resolve().parents[1]
MODELS = ROOT / "models"
CASES  = ROOT / "tests" / "cases" / "fit"

# One bias at the held-out length 0.7 um, with seven fingers of 1.03 um,
# and for the nfet on the held-out Vsb plane of 1.05 V, so never seen by
# any fit. Gate and drain
# voltages are Vgs and Vds over the source, or Vsg and Vsd for the pfet.
HELD_OUT_BIAS = {
    "nfet_01v8": {"l": 0.7, "w": 7.21, "nf": 7, "vsb": 1.05, "vgs": 0.90, "vds": 0.90},
    "pfet_01v8": {"l": 0.7, "w": 7.21, "nf": 7, "vsb": 0.0,  "vgs": 1.20, "vds": 0.90},
}
CHECKED = {"nfet_01v8": ("id", "gm", "gds", "gmb", "cgg", "cdb", "csb"),
           "pfet_01v8": ("id", "gm", "gds", "cgg", "cdb", "csb")}

# Largest error at the held-out point, beside the model's own reported
# maximum. At this point the typical models of commit 78ec940 read the
# pfet's id 12.6 % low, its gds 7.4 % and cdb 8.4 % off, the nfet's id
# 20.3 % high and the others within 5.7 %.
TOLERANCE = {"id": 0.15, "gm": 0.10, "gds": 0.15, "gmb": 0.10, "cgg": 0.05, "cdb": 0.15, "csb": 0.10}

# Fingers in parallel: seven fingers of a swept width at a held-out
# length, and the model files of the corners that the check takes
PARALLEL_FINGER  = 1.03     # um
PARALLEL_COUNT   = 7
PARALLEL_LENGTH  = 0.7      # um
PARALLEL_BIAS    = {"nfet_01v8": (0.8, 0.9), "pfet_01v8": (1.1, 0.9)}
PARALLEL_CORNERS = {"tt": ("tt", 27.0), "ss_hot": ("ss", 85.0), "sf_hot": ("sf", 85.0)}

# Sixteen of the narrowest fingers, where the kit's corner shift is largest
NARROW_FINGER    = 0.42     # um
NARROW_COUNT     = 16
NARROW_LENGTH    = 0.5      # um

# A fitted gmb this far from the slope of the terminal current fails,
# well inside a factor of 2
GMB_AGREEMENT = 0.15


def drain_currents(shapes, corner="tt", temp=27.0):
    """ngspice's drain current of each shape, (device, finger width, nf, instances, L), in one deck.

    Each device type has its own gate and drain at its PARALLEL_BIAS.
    """
    lines = ["* fingers of both devices"]
    for device, (vgs, vds) in PARALLEL_BIAS.items():
        sign, kind = (-1, "p") if device.startswith("pfet") else (1, "n")
        lines += [f"Vgate{kind} gate{kind} 0 {sign * vgs}", f"Vdrain{kind} drain{kind} 0 {sign * vds}"]
    for index, (device, finger, count, instances, length) in enumerate(shapes):
        kind = "p" if device.startswith("pfet") else "n"
        shape = characterise.row_diffusion(finger, length, count * instances)
        area = " ".join(f"{key}={value * count:.6g}" for key, value in shape.items())
        lines.append(f"Vsense{index} drain{kind} d{index} 0")
        lines += [f"Xdevice{index}_{copy} d{index} gate{kind} 0 0 sky130_fd_pr__{device} L={length} "
                  f"W={finger * count:.6g} nf={count} {area}" for copy in range(instances)]
    lines += [".control", "op"] + [f"print abs(i(Vsense{index}))" for index in range(len(shapes))]
    lines += [".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", corner=corner, temp=temp, name="fingers").log
    found = {}
    for line in log.splitlines():
        key, _, value = line.partition("=")
        if key.strip().startswith("abs(i(vsense"):
            found[int(key.strip()[len("abs(i(vsense"):-2])] = float(value)
    assert sorted(found) == list(range(len(shapes))), log
    return [found[index] for index in range(len(shapes))]


def model_at(document, bias, current):
    ic = subspaces.inversion_coefficient(current, bias["w"], bias["l"], document["i0_a"])
    name = fit.subspace_of(document, bias["l"], ic)
    return name, {**bias, "id": current}


@pytest.fixture(scope="module")
def held_out_points():
    return {device: operating_point(device, bias, name=f"held_{device}")
            for device, bias in HELD_OUT_BIAS.items()}


# The nfet's id at its held-out point, a held-out length on a held-out
# Vsb plane, reads 20 % high, a miss listed as gwaith:cases:held_out_id.
ID_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                            reason="listed as gwaith:cases:held_out_id")


@pytest.mark.parametrize("device, quantity", [
    pytest.param(device, quantity, marks=ID_MISS) if (device, quantity) == ("nfet_01v8", "id")
    else (device, quantity)
    for device in sorted(HELD_OUT_BIAS) for quantity in CHECKED[device]])
def test_held_out_point_within_the_reported_error(device, quantity, held_out_points):
    document = fit.load_model(MODELS / f"{device}_tt.json")
    bias = HELD_OUT_BIAS[device]
    simulated = held_out_points[device]
    assert bias["vds"] >= simulated["vdsat"] + fit.SATURATION_MARGIN

    name, values = model_at(document, bias, simulated["id"])
    entry = document["subspaces"][name]["quantities"][quantity]
    predicted = fit.predict(document, name, quantity, values)
    if quantity in ("cdb", "csb"):
        # A row of seven fingers has one whole end column of each kind
        finger = values["w"] / values["nf"]
        inner = {**values, "w": values["w"] - finger, "nf": values["nf"] - 1}
        outer = {**values, "w": finger, "nf": 1}
        predicted = fit.predict(document, name, quantity, inner) \
            + fit.predict(document, name, f"{quantity}_outer", outer)
    error = abs(predicted / simulated[quantity] - 1)
    print(f"{device} {name} {quantity}: model {predicted:.4g}, ngspice {simulated[quantity]:.4g}, "
          f"error {100 * error:.2f} %, reported max {100 * entry['held_out_error']['max']:.2f} %")
    assert error <= entry["held_out_error"]["max"] * 1.001
    assert error <= TOLERANCE[quantity]


def test_the_fitted_gmb_matches_the_slope_of_the_terminal_current(held_out_points):
    """The bulk is stepped by 1 mV each way at the nfet's held-out point."""
    document = fit.load_model(MODELS / "nfet_01v8_tt.json")
    bias = HELD_OUT_BIAS["nfet_01v8"]
    simulated = held_out_points["nfet_01v8"]
    name, values = model_at(document, bias, simulated["id"])

    predicted = fit.predict(document, name, "gmb", values)
    print(f"gmb in {name}: model {predicted:.4g} S, slope {simulated['gmb']:.4g} S, "
          f"ngspice gmbs {simulated['gmbs']:.4g} S")
    assert abs(predicted / simulated["gmb"] - 1) < GMB_AGREEMENT
    # the fit's scaling of gmbs by the terminal to inner gm, at this point
    scaled = simulated["gmbs"] * simulated["gm"] / simulated["gm_inner"]
    assert scaled == pytest.approx(simulated["gmb"], rel=0.02)


def test_fixture_refits_the_committed_coefficients_exactly():
    paths = sorted(CASES.glob("*_tt_*.npz"))
    assert paths, "no fit fixture in tests/cases/fit"
    for path in paths:
        fixture = np.load(path)
        document = fit.load_model(MODELS / f"{fixture['device']}_{fixture['corner']}.json")
        committed = document["subspaces"][str(fixture["subspace"])]["quantities"][str(fixture["quantity"])]
        settings = maxaffine.load_settings(ROOT / "blocks" / "fit.toml")

        model = maxaffine.fit(fixture["log_inputs"], fixture["log_outputs"], settings, int(fixture["seed"]))

        assert int(fixture["seed"]) == committed["seed"]
        assert json.dumps(model.model.to_dict()) == json.dumps(
            {key: committed[key] for key in ("exponents", "log_coefficients")})


def test_the_map_and_the_models_agree():
    currents, boxes, fingers = subspaces.read_map(MODELS / "subspaces.toml")
    for device in HELD_OUT_BIAS:
        document = fit.load_model(MODELS / f"{device}_tt.json")
        assert document["i0_a"] == pytest.approx(currents[device], rel=1e-6)
        assert list(document["subspaces"]) == [box.name for box in boxes]
        assert document["mismatch"]["a_vt_mv_um"] > 0


# ----------------------------------------------------------------------
# Fingers in parallel
# ----------------------------------------------------------------------

@functools.cache
def corner_currents(corner):
    """Every finger current that the tests take at one corner, from one deck.

    make unit hands TestFingersAtCorners to one worker, so the deck of
    a corner runs once.
    """
    process, temp = characterise.parse_corner(corner)
    least, most = subspaces.FINGER_SPAN
    shapes = {("bounds", device, width): (device, width, 1, 1, PARALLEL_LENGTH)
              for device in PARALLEL_BIAS for width in (least, most)}
    sets = [("parallel", PARALLEL_FINGER, PARALLEL_COUNT, PARALLEL_LENGTH)] if corner in PARALLEL_CORNERS else []
    if corner == "sf_hot":
        sets.append(("narrow", NARROW_FINGER, NARROW_COUNT, NARROW_LENGTH))
    for name, finger, count, length in sets:
        for device in PARALLEL_BIAS:
            shapes[(name, device, "single")] = (device, finger, 1, count, length)
            shapes[(name, device, "grouped")] = (device, finger, count, 1, length)
    return dict(zip(shapes, drain_currents(list(shapes.values()), process, temp)))


def single_and_grouped(corner, name, device):
    currents = corner_currents(corner)
    return currents[(name, device, "single")], currents[(name, device, "grouped")]


# The tests of one corner share its deck, and make unit hands a class to
# one worker, apart from the rest of the file
class TestFingersAtCorners:
    @pytest.mark.parametrize("corner", sorted(PARALLEL_CORNERS))
    def test_a_model_of_n_fingers_holds_against_n_single_finger_instances(self, corner):
        for device, (vgs, vds) in PARALLEL_BIAS.items():
            parallel, grouped = single_and_grouped(corner, "parallel", device)
            document = fit.load_model(MODELS / f"{device}_{corner}.json")
            bias = {"l": PARALLEL_LENGTH, "vgs": vgs, "vds": vds, "vsb": 0.0,
                    "w": PARALLEL_COUNT * PARALLEL_FINGER, "nf": PARALLEL_COUNT}
            name, values = model_at(document, bias, parallel)
            entry = document["subspaces"][name]["quantities"]["id"]
            predicted = fit.predict(document, name, "id", values)
            error = abs(predicted / parallel - 1)
            shift = abs(grouped / parallel - 1)
            print(f"{device} {corner} {name}: model {predicted:.5g} A, {PARALLEL_COUNT} single fingers "
                  f"{parallel:.5g} A, one instance of nf {PARALLEL_COUNT} {grouped:.5g} A, error {100 * error:.2f} %, "
                  f"nf shift {100 * shift:.2f} %, reported max {100 * entry['held_out_error']['max']:.2f} %")
            assert error <= entry["held_out_error"]["max"], device
            if corner == "tt":
                assert shift < 1e-3, device

    def test_one_instance_of_n_fingers_leaves_the_fit_at_sf(self):
        # The kit shifts an instance at a process corner by its total width,
        # most for narrow fingers, the case of design review R24
        for device, (vgs, vds) in PARALLEL_BIAS.items():
            parallel, grouped = single_and_grouped("sf_hot", "narrow", device)
            document = fit.load_model(MODELS / f"{device}_sf_hot.json")
            bias = {"l": NARROW_LENGTH, "vgs": vgs, "vds": vds, "vsb": 0.0,
                    "w": NARROW_COUNT * NARROW_FINGER, "nf": NARROW_COUNT}
            name, values = model_at(document, bias, parallel)
            entry = document["subspaces"][name]["quantities"]["id"]
            error = abs(fit.predict(document, name, "id", values) / parallel - 1)
            shift = abs(grouped / parallel - 1)
            print(f"{device} sf_hot {name}: {NARROW_COUNT} single fingers {parallel:.5g} A, one instance "
                  f"{grouped:.5g} A, shift {100 * shift:.1f} %, model error {100 * error:.1f} %, "
                  f"mean held-out {100 * entry['held_out_error']['mean']:.1f} %")
            assert shift > max(error, entry["held_out_error"]["mean"]), device

    @pytest.mark.parametrize("corner", characterise.CORNERS)
    def test_every_finger_width_at_the_bounds_simulates_at_every_corner(self, corner):
        currents = corner_currents(corner)
        assert all(current > 0 for key, current in currents.items() if key[0] == "bounds")
        assert len([key for key in currents if key[0] == "bounds"]) == 4
