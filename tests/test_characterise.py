# ----------------------------------------------------------------------
# test_characterise.py   Device sweeps against direct ngspice runs
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from gwaith_posy import characterise, ngspice, subspaces
from gwaith_posy.characterise import Grid, SweepError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"

# one length, two devices (one and two fingers), coarse steps
SHAPES = ((3.06, 1), (8.0, 2))
SMALL = {
    "nfet_01v8": Grid((0.5,), SHAPES, (0.0, 0.5), (0.2, 1.8, 0.2), (0.1, 1.8, 0.1)),
    "pfet_01v8": Grid((0.5,), SHAPES, (0.0,),     (0.4, 1.8, 0.2), (0.1, 1.8, 0.1)),
}

# Vgs or Vsg, Vds or Vsd of the direct decks, and the sign that turns the
# current of their drain source into the stored drain current
BIAS = {
    "nfet_01v8": (0.8, 0.9, -1),
    "pfet_01v8": (1.2, 0.9,  1),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The small sweeps and the direct decks of both devices, side by side."""
    folder = tmp_path_factory.mktemp("sweeps")

    def sweep(device):
        path = folder / f"{device}_tt.npz"
        characterise.characterise(device, "tt", grid=SMALL[device], jobs=1, out=path,
                                  command="test")
        return characterise.load(path)

    def direct(device):
        deck = (CASES / f"direct_{device.split('_')[0]}.spice").read_text()
        return ngspice.run(deck, name="direct").figures

    with ThreadPoolExecutor(max_workers=2) as pool:
        sweeps  = {device: pool.submit(sweep, device) for device in SMALL}
        directs = {device: pool.submit(direct, device) for device in SMALL}
        return ({device: future.result() for device, future in sweeps.items()},
                {device: future.result() for device, future in directs.items()})


def at(sweep, name, width, body, vgs, vds):
    index = (0,
             int(np.flatnonzero(np.isclose(sweep["w"], width))[0]),
             int(np.flatnonzero(np.isclose(sweep["vsb"], body))[0]),
             int(np.flatnonzero(np.isclose(sweep["vgs"], vgs))[0]),
             int(np.flatnonzero(np.isclose(sweep["vds"], vds))[0]))
    return sweep[name][index]


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

def test_the_full_grid_follows_the_plan():
    nfet, pfet = Grid.full("nfet_01v8"), Grid.full("pfet_01v8")

    assert nfet.lengths == (0.15, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.7, 8)
    assert sorted(set(nfet.finger_widths)) == [0.42, 0.66, 1.03, 1.62, 2.55, 4.0]
    assert nfet.fingers == (1, 2, 3, 4, 7, 8, 16) * 6
    assert pfet.shapes == nfet.shapes
    assert nfet.body == (0.0, 0.25, 0.5, 0.75, 0.9, 1.05, 1.2, 1.4) and pfet.body == (0.0,)
    assert len(nfet.vgs) == 161 and nfet.vgs[0] == 0.2 and nfet.vgs[-1] == 1.8
    assert len(pfet.vgs) == 141 and pfet.vgs[0] == 0.4 and pfet.vgs[-1] == 1.8
    assert len(nfet.vds) == 36 and nfet.vds[0] == 0.05 and nfet.vds[-1] == 1.8

    for width, count in nfet.shapes:
        finger = width / count
        assert round(finger, 2) == pytest.approx(finger)
        assert 0.42 <= finger <= 4


def test_the_finger_widths_span_the_programs_range():
    widths = characterise.finger_widths()

    assert (widths[0], widths[-1]) == subspaces.FINGER_SPAN
    assert all(round(width, 2) == width for width in widths)
    steps = np.diff(np.log(widths))
    assert steps.max() < 1.05 * steps.min()


def test_diffusion_follows_the_symbol_formula():
    # two fingers share one drain and have two sources
    assert characterise.diffusion(8.0, 2) == pytest.approx(
        {"ad": 1.16, "as": 2.32, "pd": 8.58, "ps": 17.16})
    assert characterise.diffusion(8.25, 3) == pytest.approx(
        {"ad": 1.595, "as": 1.595, "pd": 12.16, "ps": 12.16})


def test_corner_names():
    assert len(characterise.CORNERS) == 11
    assert characterise.parse_corner("tt") == ("tt", 27.0)
    assert characterise.parse_corner("ss_cold") == ("ss", -20.0)
    assert characterise.parse_corner("fs_hot") == ("fs", 85.0)
    for corner in characterise.CORNERS:
        characterise.parse_corner(corner)
    for corner in ("tt_warm", "xx_cold", "ss", "TT", "tt_", "nokit"):
        with pytest.raises(ValueError, match="unknown corner"):
            characterise.parse_corner(corner)


# ----------------------------------------------------------------------
# Sweeps against direct runs
# ----------------------------------------------------------------------

def test_the_sweep_file_holds_its_axes(runs):
    sweeps, _ = runs
    nfet, pfet = sweeps["nfet_01v8"], sweeps["pfet_01v8"]

    assert nfet["id"].shape == (1, 2, 2, 9, 18)
    assert pfet["cgg"].shape == (1, 2, 1, 8, 18)
    assert list(nfet["nf"]) == [1, 2]
    assert (nfet["process"], nfet["temperature"], nfet["command"]) == ("tt", 27.0, "test")
    assert nfet["device"] == "nfet_01v8" and nfet["corner"] == "tt"
    assert nfet["workers"] == 1 and nfet["seconds"] > 0


@pytest.mark.parametrize("device", sorted(SMALL))
def test_the_sweep_matches_a_direct_operating_point(runs, device):
    sweeps, directs = runs
    sweep, figures = sweeps[device], directs[device]
    vgs, vds, sign = BIAS[device]
    expected = characterise.compose({name: figures[f"op_{name}"]
                                     for name in characterise.OPERATING})

    for name in ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cdb", "csb"):
        assert at(sweep, name, 8.0, 0.0, vgs, vds) == pytest.approx(expected[name], rel=0.01), name
    assert at(sweep, "id", 8.0, 0.0, vgs, vds) == pytest.approx(sign * figures["drain_current"],
                                                                rel=0.01)


def test_the_pfet_is_stored_with_positive_voltages_and_current(runs):
    sweeps, directs = runs
    pfet = sweeps["pfet_01v8"]

    for axis in ("vgs", "vds"):
        assert (pfet[axis] > 0).all()
    for name in characterise.QUANTITIES:
        assert (pfet[name] > 0).all(), name
    # the current leaves the drain into the drain source
    assert directs["pfet_01v8"]["drain_current"] > 0
    assert at(pfet, "id", 8.0, 0.0, 1.2, 0.9) == pytest.approx(
        directs["pfet_01v8"]["drain_current"], rel=0.01)


def test_the_nfet_body_plane_matches_a_lifted_source(runs):
    """Case S1 of doc/design_review.rst, on the swept Vsb plane."""
    sweeps, directs = runs
    nfet, figures = sweeps["nfet_01v8"], directs["nfet_01v8"]

    for name in ("id", "vth", "gmbs", "gm"):
        assert at(nfet, name, 8.0, 0.5, 0.8, 0.9) == pytest.approx(figures[f"body_{name}"],
                                                                   rel=0.01), name
    assert at(nfet, "vth", 8.0, 0.5, 0.8, 0.9) > at(nfet, "vth", 8.0, 0.0, 0.8, 0.9) + 0.05


@pytest.mark.parametrize("device", sorted(SMALL))
def test_the_capacitance_sums_match_small_signal_currents(runs, device):
    _, directs = runs
    figures = directs[device]
    summed = characterise.compose({name: figures[f"ac_{name}"]
                                   for name in characterise.OPERATING})

    for name in ("cgg", "cgs", "cgd", "cdb", "csb"):
        assert summed[name] == pytest.approx(figures[f"{name}_ac"], rel=0.01), name


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

AXES = [("L", "um", [0.5]), ("W", "um", [1.0]), ("Vsb", "V", [0.0]),
        ("Vgs", "V", [0.6, 0.7]), ("Vds", "V", [0.9])]


def plain():
    quantities = {name: np.ones((1, 1, 1, 2, 1)) for name in characterise.QUANTITIES}
    return quantities, np.ones((1, 1, 1, 2, 1))


def test_a_positive_quantity_at_its_limit():
    quantities, overlap = plain()
    quantities["gm"][0, 0, 0, 1, 0] = 5e-324
    characterise.check(quantities, AXES, overlap)

    quantities["gm"][0, 0, 0, 1, 0] = 0.0
    with pytest.raises(SweepError, match=r"gm is not positive at 1 points, first 0 at .*Vgs 0.7 V"):
        characterise.check(quantities, AXES, overlap)


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_a_quantity_that_is_not_finite_fails(value):
    quantities, overlap = plain()
    quantities["csb"][0, 0, 0, 0, 0] = value
    with pytest.raises(SweepError, match="csb is not finite"):
        characterise.check(quantities, AXES, overlap)


def test_cgd_at_its_floor():
    floor = characterise.CGD_FLOOR
    quantities, overlap = plain()
    quantities["cgd"][0, 0, 0, :, 0] = [floor * (1 - 1e-9), floor * (1 + 1e-9)]
    raised = characterise.check(quantities, AXES, overlap)

    assert raised[0, 0, 0, :, 0].tolist() == [True, False]
    assert quantities["cgd"][0, 0, 0, :, 0].tolist() == [floor, floor * (1 + 1e-9)]


def test_cgd_at_its_least():
    least = characterise.CGD_LEAST
    quantities, overlap = plain()
    quantities["cgd"][0, 0, 0, :, 0] = [least * (1 - 1e-9), 0.5]
    assert characterise.check(quantities, AXES, overlap)[0, 0, 0, 0, 0]

    quantities, overlap = plain()
    quantities["cgd"][0, 0, 0, :, 0] = [0.5, least * (1 + 1e-9)]
    with pytest.raises(SweepError, match="cgd is below -1 times cgdo at 1 points"):
        characterise.check(quantities, AXES, overlap)


def test_gmbs_is_floored_only_above_the_supply():
    # Vsb 1.2 V: a gate at 0.78 V over the source is just at the top, 0.79 V past it
    axes = [("L", "um", [0.15]), ("W", "um", [0.42]), ("Vsb", "V", [1.2]),
            ("Vgs", "V", [0.78, 0.79]), ("Vds", "V", [0.5])]
    quantities, overlap = plain()
    quantities["gmbs"][0, 0, 0, :, 0] = [1e-6, -1e-8]
    characterise.check(quantities, axes, overlap)

    assert quantities["gmbs"][0, 0, 0, :, 0].tolist() == [1e-6, characterise.GMBS_FLOOR]
    assert characterise.beyond_supply(axes)[0, 0, 0, :, 0].tolist() == [False, True]

    quantities, overlap = plain()
    quantities["gmbs"][0, 0, 0, :, 0] = [-1e-8, 1e-6]
    with pytest.raises(SweepError, match="gmbs is not positive at 1 points, first -1e-08 at .*Vgs 0.78 V"):
        characterise.check(quantities, axes, overlap)


def test_a_missing_or_misshapen_quantity_fails():
    quantities, overlap = plain()
    del quantities["vdsat"]
    with pytest.raises(SweepError, match="no vdsat"):
        characterise.check(quantities, AXES, overlap)

    quantities, overlap = plain()
    quantities["vth"] = np.ones((1, 1, 1, 1, 2))
    with pytest.raises(SweepError, match="vth has shape"):
        characterise.check(quantities, AXES, overlap)


# ----------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------

def test_a_garbled_sweep_file_fails():
    with pytest.raises(SweepError, match="garbled.npz is not readable"):
        characterise.load(CASES / "garbled.npz")


def test_a_sweep_file_without_a_quantity_or_with_a_zero_fails(runs, tmp_path):
    sweeps, _ = runs
    stored = dict(sweeps["nfet_01v8"])

    del stored["gds"]
    np.savez(tmp_path / "short.npz", **stored)
    with pytest.raises(SweepError, match="short.npz has no gds"):
        characterise.load(tmp_path / "short.npz")

    stored = dict(sweeps["nfet_01v8"])
    stored["cdb"] = stored["cdb"].copy()
    stored["cdb"][0, 1, 1, 2, 3] = 0.0
    np.savez(tmp_path / "zero.npz", **stored)
    with pytest.raises(SweepError, match="cdb is not positive at 1 points"):
        characterise.load(tmp_path / "zero.npz")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def command(arguments, tmp_path, **environment):
    out = tmp_path / "sweep.npz"
    result = subprocess.run([sys.executable, "-m", "gwaith_posy.cli", "characterise"]
                            + arguments + ["--out", str(out)],
                            cwd=ROOT, env=dict(os.environ, **environment),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert not out.exists()
    return result


@pytest.mark.parametrize("fault, message", [
    ("missing", r"no vector @m\.xw0b0\.msky130_fd_pr__nfet_01v8\[gmbs\], "),
    ("garbled", r"sweep\.raw has no valid 'no\. points' line"),
])
def test_a_spoiled_ngspice_run_stops_the_command(tmp_path, fault, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    stand_in = folder / "ngspice"
    stand_in.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    stand_in.chmod(0o755)

    result = command(["nfet_01v8", "--corner", "tt", "--jobs", "1"], tmp_path,
                     PATH=f"{folder}{os.pathsep}{os.environ['PATH']}",
                     REAL_NGSPICE=shutil.which("ngspice"), FAULT=fault)

    assert result.returncode == 1
    assert "gwaith-posy characterise:" in result.stderr
    assert re.search(message, result.stderr)


@pytest.mark.parametrize("environment, message", [
    ({"PDK": "nokit"}, "PDK is set to 'nokit'"),
    ({"PDK_ROOT": "/nonexistent/nokit"}, "no model library at /nonexistent/nokit/"),
])
def test_a_kit_that_is_not_here_stops_the_command(tmp_path, environment, message):
    result = command(["pfet_01v8", "--corner", "tt"], tmp_path, **environment)

    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["nfet_01v8", "--corner", "tt_warm"], "unknown corner 'tt_warm'"),
    (["nfet_01v8", "--corner", "nokit"], "unknown corner 'nokit'"),
    (["nfet_01v8"], "the following arguments are required: --corner"),
    (["nfet_03v3", "--corner", "tt"], "invalid choice: 'nfet_03v3'"),
    (["nfet_01v8", "--corner", "tt", "--jobs", "0"], "--jobs takes a whole number above 0"),
])
def test_a_wrong_argument_stops_the_command(tmp_path, arguments, message):
    result = command(arguments, tmp_path)

    assert result.returncode == 2
    assert message in result.stderr
