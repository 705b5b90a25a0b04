# ----------------------------------------------------------------------
# test_models.py   Committed models against ngspice and their fixture
# ----------------------------------------------------------------------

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
# the odd count held out at that finger width, and for the nfet on the
# held-out Vsb plane of 1.05 V, so never seen by any fit. Gate and drain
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

# Finger-count scaling: a finger width between the swept ones, and the
# equal total width of the design review's finding
SCALED_FINGER = 1.05     # um
SCALED_LENGTH = 0.5      # um
SCALED_BIAS   = {"nfet_01v8": (0.6, 0.9), "pfet_01v8": (1.2, 0.9)}
SCALING       = 1e-3     # relative, of the current ratio to the count ratio

# A fitted gmb this far from the slope of the terminal current fails,
# well inside a factor of 2
GMB_AGREEMENT = 0.15


def drain_currents(device, shapes, vgs, vds):
    """ngspice's drain current of each (total width, fingers) at one bias."""
    model = f"sky130_fd_pr__{device}"
    sign = -1 if device.startswith("pfet") else 1
    lines = [f"* finger scaling of {model}", f"Vgate gate 0 {sign * vgs}", f"Vdrain drain 0 {sign * vds}"]
    for index, (width, count) in enumerate(shapes):
        shape = " ".join(f"{key}={value:.6g}" for key, value in characterise.diffusion(width, count).items())
        lines += [f"Vsense{index} drain d{index} 0",
                  f"Xdevice{index} d{index} gate 0 0 {model} L={SCALED_LENGTH} W={width:.6g} nf={count} {shape}"]
    lines += [".control", "op"] + [f"print abs(i(Vsense{index}))" for index in range(len(shapes))]
    lines += [".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", name=f"scaling_{device}").log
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
# Finger count
# ----------------------------------------------------------------------

@pytest.mark.parametrize("device", sorted(SCALED_BIAS))
def test_the_current_scales_with_the_count_at_equal_finger_width(device):
    vgs, vds = SCALED_BIAS[device]
    two, eight, one, split = drain_currents(device, [(2 * SCALED_FINGER, 2), (8 * SCALED_FINGER, 8),
                                                     (8.4, 1), (8.4, 8)], vgs, vds)
    print(f"{device}: 8 / 2 fingers of {SCALED_FINGER} um carry {eight / two:.5f} times, "
          f"8.4 um in one or eight fingers {one / split:.3f} times")

    assert eight / two == pytest.approx(4, rel=SCALING)
    # equal total width does not scale, so the models go per finger
    assert abs(one / split - 1) > 0.2

    document = fit.load_model(MODELS / f"{device}_tt.json")
    values = {"l": SCALED_LENGTH, "vgs": vgs, "vds": vds, "vsb": 0.0}
    ic = subspaces.inversion_coefficient(two, 2 * SCALED_FINGER, SCALED_LENGTH, document["i0_a"])
    name = fit.subspace_of(document, SCALED_LENGTH, ic)
    models = [fit.predict(document, name, "id", {**values, "w": count * SCALED_FINGER, "nf": count})
              for count in (2, 8)]
    assert models[1] / models[0] == pytest.approx(4, rel=1e-9)
