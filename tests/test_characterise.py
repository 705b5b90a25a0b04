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

# one length, a narrow outer finger and a wide one of either side, coarse steps
SHAPES = ((0.66, True), (4.0, False), (4.0, True))
INNER  = (4.0, False)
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


def at(sweep, name, shape, body, vgs, vds):
    width, outer = shape
    index = (0,
             int(np.flatnonzero(np.isclose(sweep["w"], width) & (sweep["outer"] == outer))[0]),
             int(np.flatnonzero(np.isclose(sweep["vsb"], body))[0]),
             int(np.flatnonzero(np.isclose(sweep["vgs"], vgs))[0]),
             int(np.flatnonzero(np.isclose(sweep["vds"], vds))[0]))
    return sweep[name][index]


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

def test_the_full_grid_follows_the_plan():
    nfet, pfet = Grid.full("nfet_01v8"), Grid.full("pfet_01v8")

    assert nfet.lengths == (0.15, 0.25, 0.35, 0.5, 0.6, 0.7, 1, 1.2, 1.4, 2, 2.4, 2.8, 4, 4.8, 5.7, 8)
    subspaces.check_lengths(nfet.lengths)
    assert nfet.widths == (0.42, 0.42, 0.66, 0.66, 1.03, 1.03, 1.62, 1.62, 2.55, 2.55, 4.0, 4.0)
    assert nfet.outer == (False, True) * 6
    assert pfet.shapes == nfet.shapes
    assert nfet.body == (0.0, 0.25, 0.5, 0.75, 0.9, 1.05, 1.2, 1.4) and pfet.body == (0.0,)
    assert len(nfet.vgs) == 161 and nfet.vgs[0] == 0.2 and nfet.vgs[-1] == 1.8
    assert len(pfet.vgs) == 141 and pfet.vgs[0] == 0.4 and pfet.vgs[-1] == 1.8
    assert len(nfet.vds) == 36 and nfet.vds[0] == 0.05 and nfet.vds[-1] == 1.8


def test_the_finger_widths_span_the_programs_range():
    widths = characterise.finger_widths()

    assert (widths[0], widths[-1]) == subspaces.FINGER_SPAN
    assert all(round(width, 2) == width for width in widths)
    steps = np.diff(np.log(widths))
    assert steps.max() < 1.05 * steps.min()


@pytest.mark.parametrize("length, side", [
    (0.15, 0.215), (0.25, 0.165), (0.275, 0.155), (0.28, 0.15), (0.29, 0.145), (0.3, 0.145), (8, 0.145),
])
def test_short_gates_take_the_pitch_floor(length, side):
    # 0.275 um leaves 0.1525 um, which goes up to the drawing grid
    assert characterise.contact_side(length) == pytest.approx(side, abs=1e-12)


@pytest.mark.parametrize("length, outer, areas", [
    # half columns of 0.145 um, or whole columns of 0.145 + 0.145 um
    (0.5,  False, {"ad": 0.2349, "as": 0.2349, "pd": 1.91, "ps": 1.91}),
    (0.5,  True,  {"ad": 0.4698, "as": 0.4698, "pd": 3.82, "ps": 3.82}),
    # the pitch floor of 0.58 um leaves 0.215 um on either side of a 0.15 um gate
    (0.15, False, {"ad": 0.3483, "as": 0.3483, "pd": 2.05, "ps": 2.05}),
    (0.15, True,  {"ad": 0.5832, "as": 0.5832, "pd": 3.96, "ps": 3.96}),
])
def test_diffusion_of_an_inner_and_an_outer_finger(length, outer, areas):
    assert characterise.diffusion(1.62, length, outer) == pytest.approx(areas)


@pytest.mark.parametrize("count, areas", [
    # one finger ends the row on both sides
    (1, {"ad": 0.4698, "as": 0.4698, "pd": 3.82, "ps": 3.82}),
    # whole sources at both ends and one shared drain
    (2, {"ad": 0.2349, "as": 0.4698, "pd": 1.91, "ps": 3.82}),
    # a whole and a shared column each, over three fingers
    (3, {"ad": 0.3132, "as": 0.3132, "pd": 7.64 / 3, "ps": 7.64 / 3}),
])
def test_row_diffusion_is_the_mean_per_finger(count, areas):
    assert characterise.row_diffusion(1.62, 0.5, count) == pytest.approx(areas)


INSTANCE = re.compile(r"^(xw\d+b\d+) d g 0 (b\d+) (\S+) L=(\S+) W=(\S+) nf=(\S+) ad=(\S+) as=(\S+) "
                      r"pd=(\S+) ps=(\S+) nrd=(\S+) nrs=(\S+) sa=0 sb=0 sd=0$", re.MULTILINE)


@pytest.mark.parametrize("length, inner, outer", [
    (0.5,  (0.2349, 1.91), (0.4698, 3.82)),
    (0.15, (0.3483, 2.05), (0.5832, 3.96)),
])
def test_the_deck_holds_single_fingers_of_either_side(length, inner, outer):
    grid = Grid((length,), ((1.62, False), (1.62, True)), (0.0, 0.5), (0.2, 1.8, 0.2), (0.1, 1.8, 0.1))
    text, names = characterise.deck("nfet_01v8", "tt", length, grid)
    found = {match[0]: match[1:] for match in INSTANCE.findall(text)}

    assert names == ["xw0b0", "xw1b0", "xw0b1", "xw1b1"]
    assert sorted(found) == sorted(names)
    assert text.count(" nf=") == len(names)
    for name, (body, model, drawn, width, count, ad, source_area, pd, ps, nrd, nrs) in found.items():
        area, perimeter = outer if name.startswith("xw1") else inner
        assert (body, model, float(drawn), float(width), count) == (
            "b" + name[-1], characterise.MODELS["nfet_01v8"], length, 1.62, "1"), name
        assert [float(value) for value in (ad, source_area)] == pytest.approx([area, area]), name
        assert [float(value) for value in (pd, ps)] == pytest.approx([perimeter, perimeter]), name
        assert [float(value) for value in (nrd, nrs)] == pytest.approx([0.29 / 1.62] * 2), name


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

    assert nfet["id"].shape == (1, 3, 2, 9, 18)
    assert pfet["cgg"].shape == (1, 3, 1, 8, 18)
    assert nfet["outer"].dtype == bool and pfet["outer"].dtype == bool
    assert nfet["outer"].tolist() == pfet["outer"].tolist() == [True, False, True]
    assert nfet["w"].tolist() == [0.66, 4.0, 4.0]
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
        assert at(sweep, name, INNER, 0.0, vgs, vds) == pytest.approx(expected[name], rel=0.01), name
    assert at(sweep, "id", INNER, 0.0, vgs, vds) == pytest.approx(sign * figures["drain_current"],
                                                                  rel=0.01)


@pytest.mark.parametrize("device", sorted(SMALL))
def test_the_finger_sides_differ_in_their_junctions_alone(runs, device):
    sweeps, _ = runs
    sweep = sweeps[device]
    inner, outer = (int(np.flatnonzero((sweep["w"] == 4.0) & (sweep["outer"] == side))[0])
                    for side in (False, True))

    for name in characterise.QUANTITIES:
        if name not in ("cdb", "csb"):
            assert np.allclose(sweep[name][:, outer], sweep[name][:, inner], rtol=1e-6, atol=0), name

    # The excess of the outer finger is junction, which the gate does not move
    for name in ("cdb", "csb"):
        excess = sweep[name][:, outer] - sweep[name][:, inner]
        assert (sweep[name][:, outer] > 1.1 * sweep[name][:, inner]).all(), name
        assert (np.ptp(excess, axis=2) < 0.03 * excess.min(axis=2)).all(), name


def test_the_pfet_is_stored_with_positive_voltages_and_current(runs):
    sweeps, directs = runs
    pfet = sweeps["pfet_01v8"]

    for axis in ("vgs", "vds"):
        assert (pfet[axis] > 0).all()
    for name in characterise.QUANTITIES:
        assert (pfet[name] > 0).all(), name
    # the current leaves the drain into the drain source
    assert directs["pfet_01v8"]["drain_current"] > 0
    assert at(pfet, "id", INNER, 0.0, 1.2, 0.9) == pytest.approx(
        directs["pfet_01v8"]["drain_current"], rel=0.01)


def test_the_nfet_body_plane_matches_a_lifted_source(runs):
    """Case S1 of doc/design_review.rst, on the swept Vsb plane."""
    sweeps, directs = runs
    nfet, figures = sweeps["nfet_01v8"], directs["nfet_01v8"]

    for name in ("id", "vth", "gmbs", "gm"):
        assert at(nfet, name, INNER, 0.5, 0.8, 0.9) == pytest.approx(figures[f"body_{name}"],
                                                                     rel=0.01), name
    assert at(nfet, "vth", INNER, 0.5, 0.8, 0.9) > at(nfet, "vth", INNER, 0.0, 0.8, 0.9) + 0.05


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


def test_a_sweep_file_without_a_side_for_every_width_fails(runs, tmp_path):
    sweeps, _ = runs
    stored = dict(sweeps["nfet_01v8"])
    del stored["outer"]
    np.savez(tmp_path / "sideless.npz", **stored)
    with pytest.raises(SweepError, match="sideless.npz has no outer"):
        characterise.load(tmp_path / "sideless.npz")

    for sides in ([True, False], [True, False, True, False]):
        stored = {**sweeps["nfet_01v8"], "outer": np.array(sides)}
        np.savez(tmp_path / "uneven.npz", **stored)
        with pytest.raises(SweepError, match=f"has {len(sides)} finger sides for 3 widths"):
            characterise.load(tmp_path / "uneven.npz")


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
