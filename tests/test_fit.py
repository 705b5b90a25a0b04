# ----------------------------------------------------------------------
# test_fit.py   The fit stage on a synthetic long-channel sweep
# ----------------------------------------------------------------------

import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gwaith_posy import fit, maxaffine, model_report, subspaces

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "fit"
SETTINGS = CASES / "settings.toml"
LENGTHS  = (0.15, 0.25, 0.35, 0.5, 0.6, 0.7, 1, 1.2, 1.4, 2, 2.4, 2.8, 4, 4.8, 5.7, 8)

# Outer over inner junction capacitance of the synthetic fingers
OUTER_CDB = 1.8
OUTER_CSB = 2.2


def synthetic_sweep(path, i0=1e-7, slope=1.3, thermal=0.02585, outer_gain=1.0):
    """EKV currents with a body effect and smooth positive capacitances and conductances.

    Every finger width is swept as an inner and an outer finger, which
    differ in cdb and csb. OUTER_GAIN scales every other array of the
    outer fingers, so that a test can tell the two apart by any quantity.
    """
    l, w = np.array(LENGTHS), np.array([0.42, 0.42, 1.3, 1.3, 4.0, 4.0])
    outer = np.array([False, True] * 3)
    vsb, vgs, vds = np.array([0.0, 0.5]), np.arange(0.25, 1.8001, 0.02), np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    L, W, VSB, VGS, VDS = np.meshgrid(l, w, vsb, vgs, vds, indexing="ij")
    OUTER = np.broadcast_to(outer[None, :, None, None, None], L.shape)
    threshold = 0.4 + 0.05 / L + 0.3 * (np.sqrt(0.8 + VSB) - np.sqrt(0.8))
    ic = np.log1p(np.exp((VGS - threshold) / (2 * slope * thermal))) ** 2
    current = i0 * W / L * ic * (1 + 0.1 * VDS / L)
    gm = current * 2 / (slope * thermal * (1 + np.sqrt(1 + 4 * ic)))
    area = W * L * 1e-14
    gain = np.where(OUTER, outer_gain, 1.0)
    sweep = {"id": current, "gm": gm, "gmbs": 0.2 * gm, "gds": current * 0.1 / L + 1e-15,
             "vdsat": 2 * slope * thermal * np.sqrt(1 + ic),
             "cgs": area * (0.3 + 0.4 * ic / (1 + ic)), "cgd": W * 3e-16 * (1 + 0.1 / VDS),
             "cgg": area * (0.5 + 0.3 * ic / (1 + ic))}
    sweep = {name: values * gain for name, values in sweep.items()}
    sweep["cdb"] = W * 5e-16 / np.sqrt(1 + VDS) * np.where(OUTER, OUTER_CDB, 1.0) * (1 + 0.1 * VSB)
    sweep["csb"] = W * 5e-16 * np.where(OUTER, OUTER_CSB, 1.0) * (1 + 0.1 * VSB)
    np.savez(path, l=l, w=w, outer=outer, vsb=vsb, vgs=vgs, vds=vds, **sweep)
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fit")
    sweep = synthetic_sweep(folder / "sweep.npz")
    path, document = fit.build("nfet_01v8", "tt", sweep, SETTINGS, jobs=2, out_folder=folder,
                               map_path=folder / "subspaces.toml", pelgrom=False)
    return folder, path, document


def test_every_filled_subspace_has_every_quantity(built):
    _, path, document = built
    filled = {name: entry for name, entry in document["subspaces"].items() if entry["quantities"]}

    assert path.name == "nfet_01v8_tt.json"
    assert filled
    for name, entry in filled.items():
        assert list(entry["quantities"]) == fit.quantities_of("nfet_01v8"), name
        for quantity, model in entry["quantities"].items():
            assert model["variables"] == list(fit.variables_of("nfet_01v8", quantity))
            assert len(model["exponents"][0]) == len(model["variables"])


def test_the_nfet_fits_take_vsb_and_the_pfet_fits_do_not():
    assert fit.variables_of("nfet_01v8", "gm")[-1] == "vsb_phi"
    assert fit.variables_of("nfet_01v8", "cdb")[-1] == "vsb_phi"
    assert "vsb_phi" not in fit.variables_of("pfet_01v8", "gm")
    assert "gmb" in fit.quantities_of("nfet_01v8") and "gmb" not in fit.quantities_of("pfet_01v8")
    for quantity in fit.QUANTITIES:
        assert "wf" in fit.variables_of("pfet_01v8", quantity)
        assert "nf" not in fit.variables_of("nfet_01v8", quantity)
    assert fit.quantities_of("pfet_01v8")[-4:] == ["csb", "cdb_outer", "csb_outer", "cgg"]


def test_every_quantity_is_fitted_for_one_finger():
    powers = {quantity: fit.finger_power(quantity) for quantity in fit.QUANTITIES}

    assert powers == {"gm": 1, "inv_gm": -1, "gds": 1, "gmb": 1, "id": 1, "vdsat": 0, "cgs": 1, "cgd": 1,
                      "cdb": 1, "csb": 1, "cdb_outer": 1, "csb_outer": 1, "cgg": 1}
    assert fit.OUTER_QUANTITIES == ("cdb_outer", "csb_outer")
    assert fit.QUANTITIES["cdb_outer"][0] == "cdb" and fit.QUANTITIES["csb_outer"][0] == "csb"
    for quantity in ("gm", "inv_gm", "gds", "gmb"):
        assert "idf" in fit.variables_of("nfet_01v8", quantity)


def test_a_fit_output_is_the_swept_fingers_own_value(tmp_path):
    columns = fit.points(fit.load_sweep(synthetic_sweep(tmp_path / "sweep.npz")))
    mask = np.isclose(columns["w"], 1.3) & ~columns["outer"]
    _, log_id = fit.design(columns, "nfet_01v8", "id", mask)
    log_inputs, log_inverse = fit.design(columns, "nfet_01v8", "inv_gm", mask)
    _, log_cdb = fit.design(columns, "nfet_01v8", "cdb", mask)

    assert np.allclose(np.exp(log_id), columns["id"][mask])
    assert np.allclose(np.exp(log_inverse), 1 / columns["gm"][mask])
    assert np.allclose(np.exp(log_cdb), columns["cdb"][mask])
    # finger width, current per finger and Vsb + 0.8 V, by hand
    assert np.allclose(np.exp(log_inputs[:, 0]), 1.3)
    assert np.allclose(np.exp(log_inputs[:, 4]), columns["id"][mask])
    assert np.allclose(np.exp(log_inputs[:, 5]), columns["vsb"][mask] + 0.8)


def rows(log_inputs, log_outputs):
    """The rows of one fit, rounded to compare as sets."""
    return {tuple(row) for row in np.round(np.column_stack([log_inputs, log_outputs]), 9)}


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_each_fit_takes_its_own_finger_side(tmp_path, device):
    sweep = fit.load_sweep(synthetic_sweep(tmp_path / "sweep.npz", outer_gain=1.5))
    columns = fit.points(sweep)
    settings = maxaffine.load_settings(SETTINGS)
    count, work, _ = fit.jobs_of(columns, device, subspaces.technology_current(sweep), settings)
    sides = {side: {quantity: rows(*fit.design(columns, device, quantity, columns["outer"] == side))
                    for quantity in fit.quantities_of(device)} for side in (False, True)}

    # every outer finger beside its inner one
    cdb = columns["cdb"].reshape(len(LENGTHS), 6, -1)
    assert np.allclose(cdb[:, 1::2], OUTER_CDB * cdb[:, 0::2])

    seen = set()
    for quantity, _, _, _, train, test, _, _ in work:
        side = quantity in ("cdb_outer", "csb_outer")
        for part in (train, test):
            found = rows(*part)
            assert found <= sides[side][quantity], quantity
            assert not found & sides[not side][quantity], quantity
        seen.add(quantity)
    assert count > 0 and seen == set(fit.quantities_of(device))


def test_the_model_file_states_every_unit(built):
    _, _, document = built
    named = {name for names in document["variables"].values() for name in names}

    assert named | set(document["variables"]) <= set(document["units"])
    assert document["units"]["idf"] == "A" and document["units"]["wf"] == "um"
    assert document["units"]["inv_gm"] == "ohm" and document["units"]["cdb"] == "F"
    assert document["meanings"]["vsb_phi"] == f"Vsb + {fit.BODY_POTENTIAL} V"


def test_held_out_points_are_scored_and_never_trained(built):
    _, _, document = built
    scored = [model for entry in document["subspaces"].values()
              for model in entry["quantities"].values() if "held_out_error" in model]

    assert scored
    for model in scored:
        assert 0 <= model["held_out_error"]["mean"] <= model["held_out_error"]["max"] * (1 + 1e-9)
    columns = fit.points(fit.load_sweep(built[0] / "sweep.npz"))
    sets, held = fit.held_out(columns)
    lengths = np.round(columns["l"], 6)
    for length in subspaces.HELD_OUT_LENGTHS:
        assert held[lengths == round(length, 6)].all()
    assert held[np.isin(columns["vsb"], fit.HELD_BODY)].all()
    assert set(sets) == {"length", "body", "drawn"}
    rest = ~(sets["length"] | sets["body"])
    assert 0.15 < held[rest].mean() < 0.25
    assert np.array_equal(sets["drawn"], held & rest)
    # inner and outer fingers alike
    for side in (False, True):
        assert 0.15 < held[rest & (columns["outer"] == side)].mean() < 0.25
    groups = {"length", "body", "drawn", "finger 0.42", "finger 1.3", "finger 4", "vsb 0", "vsb 0.5"}
    for model in scored:
        assert set(model["held_out_sets"]) <= groups
        for name, part in model["held_out_sets"].items():
            assert part["points"] > 0 and part["mean"] <= part["max"] * (1 + 1e-9), name
    assert "fingers" not in document["held_out"]


def test_the_inverse_gm_fit_bounds_the_reciprocal(built):
    _, _, document = built
    entry = next(entry for entry in document["subspaces"].values() if entry["quantities"])
    gm, inverse = entry["quantities"]["gm"], entry["quantities"]["inv_gm"]

    assert gm["variables"] == inverse["variables"] == ["wf", "l", "vgs", "vds", "idf", "vsb_phi"]
    assert np.sign(gm["exponents"][0][4]) == -np.sign(inverse["exponents"][0][4])


def test_a_device_of_several_fingers_scales_the_finger_by_its_power(built):
    folder, _, document = built
    columns = fit.points(fit.load_sweep(folder / "sweep.npz"))
    name = next(name for name, entry in document["subspaces"].items()
                if {"id", "inv_gm", "vdsat", "cdb_outer"} <= set(entry["quantities"]))
    index = int(np.flatnonzero(np.isclose(columns["w"], 1.3) & (columns["vsb"] == 0.5)
                               & (columns["vgs"] > 1))[0])
    single = np.arange(columns["w"].size) == index
    device = {"w": 4 * columns["w"][index], "nf": 4, "id": 4 * columns["id"][index],
              **{key: columns[key][index] for key in ("l", "vgs", "vds", "vsb")}}

    for quantity, scale in (("id", 4), ("inv_gm", 0.25), ("vdsat", 1), ("cdb_outer", 4)):
        finger = fit.predict_points(document, name, quantity, columns, single)[0]
        assert fit.predict(document, name, quantity, device) == pytest.approx(scale * finger, rel=1e-9), quantity

    finger = {**device, "wf": columns["w"][index], "idf": columns["id"][index]}
    del finger["nf"]
    assert fit.predict(document, name, "vdsat", finger) > 0
    with pytest.raises(fit.ModelError, match="id in .* needs nf"):
        fit.predict(document, name, "id", finger)


def test_the_outer_models_follow_the_outer_fingers(built):
    folder, _, document = built
    columns = fit.points(fit.load_sweep(folder / "sweep.npz"))
    ic = subspaces.inversion_coefficient(columns["id"], columns["w"], columns["l"], document["i0_a"])
    filled = [name for name, entry in document["subspaces"].items()
              if {"cdb", "csb", "cdb_outer", "csb_outer"} <= set(entry["quantities"])]

    assert filled
    for name in filled:
        box = subspaces.Subspace(name, *document["subspaces"][name]["l_um"], *document["subspaces"][name]["ic"])
        saturated = columns["vds"] >= columns["vdsat"] + fit.SATURATION_MARGIN
        inner = box.holds(columns["l"], ic) & saturated & ~columns["outer"]
        for quantity, ratio in (("cdb", OUTER_CDB), ("csb", OUTER_CSB)):
            inside = fit.predict_points(document, name, quantity, columns, inner)
            outside = fit.predict_points(document, name, f"{quantity}_outer", columns, inner)
            assert np.median(outside / inside) == pytest.approx(ratio, rel=0.03), (name, quantity)


def test_the_same_seeds_give_the_same_models(built, tmp_path):
    folder, _, first = built
    _, second = fit.build("nfet_01v8", "tt", folder / "sweep.npz", SETTINGS, jobs=1, out_folder=tmp_path,
                          map_path=tmp_path / "subspaces.toml", pelgrom=False)

    assert json.dumps(first["subspaces"]) == json.dumps(second["subspaces"])


def test_the_report_names_the_run_and_every_subspace(built, tmp_path):
    folder, _, document = built
    report = tmp_path / "model_error.md"
    model_report.write(folder, report)
    text = report.read_text()

    assert text.startswith("<!-- Generated by gwaith-posy fit")
    assert document["run"]["commit"] in text
    for name, entry in document["subspaces"].items():
        assert (f"| {name} |" in text) == bool(entry["quantities"])
    # cdb, csb, cdb_outer and csb_outer all have models
    row = next(line for line in text.split("## 4 ", 1)[1].splitlines() if line.startswith("| `nfet_01v8_tt"))
    cells = [cell.strip() for cell in row.strip("|").split("|")][1:]
    assert len(cells) == 4 and all(re.fullmatch(r"\d+\.\d", cell) for cell in cells), row


@pytest.mark.parametrize("device, corner, words", [
    ("nokit_01v8", "tt", "unknown device"),
    ("nfet_01v8", "typical", "unknown corner"),
])
def test_unknown_names_fail(tmp_path, device, corner, words):
    with pytest.raises(fit.ModelError, match=words):
        fit.build(device, corner, tmp_path / "none.npz", SETTINGS, jobs=1, out_folder=tmp_path)


def test_a_missing_array_or_a_bad_value_fails(tmp_path):
    sweep = dict(np.load(synthetic_sweep(tmp_path / "good.npz")))
    del sweep["cdb"]
    np.savez(tmp_path / "short.npz", **sweep)
    with pytest.raises(fit.ModelError, match="has no cdb"):
        fit.load_sweep(tmp_path / "short.npz")

    sweep = dict(np.load(tmp_path / "good.npz"))
    del sweep["outer"]
    np.savez(tmp_path / "sideless.npz", **sweep)
    with pytest.raises(fit.ModelError, match="has no outer"):
        fit.load_sweep(tmp_path / "sideless.npz")

    sweep = dict(np.load(tmp_path / "good.npz"))
    sweep["outer"] = sweep["outer"][:-1]
    np.savez(tmp_path / "uneven.npz", **sweep)
    with pytest.raises(fit.ModelError, match="5 finger sides for 6 widths"):
        fit.load_sweep(tmp_path / "uneven.npz")

    sweep = dict(np.load(tmp_path / "good.npz"))
    sweep["cdb"][3, 1, 0, 5, 2] = -1e-16
    np.savez(tmp_path / "negative.npz", **sweep)
    with pytest.raises(fit.ModelError, match="cdb holds a value that is not positive"):
        fit.points(fit.load_sweep(tmp_path / "negative.npz"))

    (tmp_path / "garbled.npz").write_text("not a sweep")
    with pytest.raises(fit.ModelError, match="not a sweep file"):
        fit.load_sweep(tmp_path / "garbled.npz")


def test_gm_gds_and_gmb_are_slopes_of_the_terminal_current(tmp_path):
    sweep = dict(np.load(synthetic_sweep(tmp_path / "sweep.npz")))
    sweep["gm"] = sweep["gm"] * 2
    sweep["gds"] = sweep["gds"] * 3
    columns = fit.points(sweep)
    current = sweep["id"]
    terminal = np.gradient(current, sweep["vgs"], axis=3)

    assert np.allclose(columns["gm"], terminal.ravel())
    assert np.allclose(columns["gds"], np.gradient(current, sweep["vds"], axis=4).ravel())
    # ngspice's gmbs, here a tenth of its doubled gm, scaled as gm is
    assert np.allclose(columns["gmb"], 0.1 * terminal.ravel())
    # the EKV slope at one interior point, by hand
    index = (6, 1, 1, 40, 2)
    step = sweep["vgs"][1] - sweep["vgs"][0]
    slope = (current[6, 1, 1, 41, 2] - current[6, 1, 1, 39, 2]) / (2 * step)
    assert columns["gm"].reshape(current.shape)[index] == pytest.approx(slope, rel=1e-12)


def test_points_above_the_supply_enter_no_fit():
    columns = {"vsb": np.array([1.2, 1.2, 1.2, 0.0]), "vgs": np.array([0.78, 0.79, 0.5, 1.8]),
               "vds": np.array([0.5, 0.5, 0.79, 1.8])}

    assert fit.reachable(columns).tolist() == [True, False, False, True]


def test_a_sweep_without_a_grounded_plane_fails(tmp_path):
    sweep = dict(np.load(synthetic_sweep(tmp_path / "sweep.npz")))
    sweep["vsb"] = sweep["vsb"] + 0.25

    with pytest.raises(fit.ModelError, match="no Vsb = 0 plane"):
        fit.points(sweep)


@pytest.mark.parametrize("arguments, words", [
    (["nokit_01v8", "--corner", "tt"], "unknown device"),
    (["nfet_01v8", "--corner", "tt", "--sweep", "GARBLED"], "not a sweep file"),
    (["nfet_01v8", "--corner", "ss_hot", "--sweep", "MISSING"], "is missing"),
])
def test_the_command_fails_with_a_clear_message(tmp_path, capsys, arguments, words):
    (tmp_path / "garbled.npz").write_text("not a sweep")
    arguments = [str(tmp_path / "garbled.npz") if word == "GARBLED" else
                 str(tmp_path / "missing.npz") if word == "MISSING" else word for word in arguments]

    assert fit.main(arguments) == 1
    assert words in capsys.readouterr().err


def test_make_models_refuses_a_device_that_is_not_in_the_kit():
    run = subprocess.run(["make", "--no-print-directory", "models", "DEVICES=nokit_01v8", "JOBS=1"],
                         cwd=ROOT, capture_output=True, text=True)

    assert run.returncode != 0
    assert "invalid choice: 'nokit_01v8'" in run.stderr
