# ----------------------------------------------------------------------
# test_ota_inputs.py   OTA program inputs and first-cut prediction
# ----------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from gwaith_posy import ngspice, size, subspaces
from gwaith_posy.blocks import ota

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "ota"
MODELS = ROOT / "models"
BLOCK  = ROOT / "blocks" / "ota.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"

GARBLED_LIMITS = CASES / "garbled.limits.toml"
GARBLED_MODEL  = CASES / "garbled_model.json"
GARBLED_MAP    = CASES / "garbled_subspaces.toml"

# Hand-sized first cut of xschem/ota.sch, W over all fingers and L in um
FIRST_CUT = {
    "w1":  20.0, "l1": 1.0, "nf1":  4,
    "w3":   4.0, "l3": 0.7, "nf3":  2,
    "w5":   8.0,            "nf5":  4,
    "w7":   8.0, "l7": 1.5, "nf7":  4,
    "w9":   8.0, "l9": 1.0, "nf9":  2,
    "w10":  4.0,            "nf10": 1,
    "s":    2.0,
    "ibias": 5e-6,
}

TYPICAL    = "tt"
TOLERANCE  = 0.15
BOX_ROUNDS = 3
SEED       = 1
FIGURES    = ("gain_db", "idd_ua")

# The first model file that Models reads, so that a fault there fails fast
FIRST_MODEL = "nfet_01v8_ff_cold.json"


def edited(source, pattern, replacement, path):
    """SOURCE with exactly one match of PATTERN replaced, written to PATH."""
    text, count = re.subn(pattern, replacement, source.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} matched {count} times in {source}"
    path.write_text(text)
    return path


def linked_models(folder, changes):
    """A models folder of links to models/, with CHANGES of name to a target, or None to leave out."""
    folder.mkdir()
    for entry in sorted(MODELS.iterdir()):
        target = changes.get(entry.name, entry)
        if target is not None:
            (folder / entry.name).symlink_to(target)
    return folder


# ----------------------------------------------------------------------
# Limits and block files
# ----------------------------------------------------------------------

def test_missing_limits_file(tmp_path):
    with pytest.raises(ota.BlockError, match=r"the limits file .*absent\.limits\.toml is missing"):
        ota.load(BLOCK, tmp_path / "absent.limits.toml")


def test_garbled_limits_file():
    with pytest.raises(ota.BlockError, match=r"the limits file .*garbled\.limits\.toml is garbled"):
        ota.load(BLOCK, GARBLED_LIMITS)


def test_limits_without_a_binding_row(tmp_path):
    limits = edited(LIMITS, r'^\[\[spec\]\]\nname\s*=\s*"output_swing"\n(?:(?!\[\[).*\n)*', "",
                    tmp_path / "ota.limits.toml")
    names = [row["name"] for row in tomllib.loads(limits.read_text())["spec"]]
    assert "output_swing" not in names and "dc_gain" in names

    with pytest.raises(ota.BlockError, match=r"has no row output_swing"):
        ota.load(BLOCK, limits)


def test_limits_for_another_kit(tmp_path):
    limits = edited(LIMITS, r"^kit\s*=.*$", 'kit = "nokit"', tmp_path / "ota.limits.toml")
    with pytest.raises(ota.BlockError, match=r"the limits are for kit 'nokit'"):
        ota.load(BLOCK, limits)


def test_missing_block_file(tmp_path):
    with pytest.raises(ota.BlockError, match=r"the block file .*absent\.toml is missing"):
        ota.load(tmp_path / "absent.toml")


def test_block_file_for_another_kit(tmp_path):
    block = edited(BLOCK, r"^kit\s*=.*$", 'kit = "nokit"', tmp_path / "ota.toml")
    with pytest.raises(ota.BlockError, match=r"names kit 'nokit'"):
        ota.load(block)


def test_block_group_without_a_device(tmp_path):
    block = edited(BLOCK, r'^(\w+\s*=\s*\[[^\]\n]*?),\s*"M10"', r"\1", tmp_path / "ota.toml")
    with pytest.raises(ota.BlockError, match=r"the groups must hold M1, .*M10 once each"):
        ota.load(block)


@pytest.mark.parametrize("guard, message", (("0.5", r"rounding_guard is a relative margin below 0.5, not 0.5"),
                                             ("-0.02", r"rounding_guard"),
                                             ('"two"', r"rounding_guard")))
def test_block_file_with_an_unusable_rounding_guard(tmp_path, guard, message):
    block = edited(BLOCK, r"^rounding_guard\s*=\s*[^#\n]*", f"rounding_guard = {guard} ", tmp_path / "ota.toml")
    with pytest.raises(ota.BlockError, match=message):
        ota.load(block)


def test_block_file_without_a_rounding_guard(tmp_path):
    block = edited(BLOCK, r"^rounding_guard\s*=.*\n", "", tmp_path / "ota.toml")
    with pytest.raises(ota.BlockError, match=r"rounding_guard"):
        ota.load(block)


def test_the_guard_tightens_each_row_toward_its_sense():
    block = ota.Block(*ota.load(), {"input": "l3.moderate1", "load": "l2.moderate2",
                                    "mirror": "l3.moderate2", "tail": "l3.moderate2"})
    for name, row in block.rows.items():
        limit = ota.offset_target(row) if name == "offset_3sigma" else row.limit
        assert block.goal(name) == limit
        tightened = block.goal(name, 0.02)
        assert tightened == pytest.approx(limit * (1.02 if row.sense == "min" else 0.98), rel=1e-12), name


def test_size_command_reports_garbled_limits(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    code = size.main(["ota", "--limits", str(GARBLED_LIMITS), "--out", str(out)])
    error = capsys.readouterr().err

    assert code == 1
    assert re.search(r"^gwaith-posy size: the limits file .*garbled\.limits\.toml is garbled", error,
                     re.MULTILINE), error
    assert not out.exists()


# ----------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------

MODEL_FAULTS = {
    "missing model":  ({FIRST_MODEL: None},
                       rf"{FIRST_MODEL} is missing"),
    "missing map":    ({"subspaces.toml": None},
                       r"subspaces\.toml is missing"),
    "garbled model":  ({FIRST_MODEL: GARBLED_MODEL},
                       rf"{FIRST_MODEL} is not JSON"),
    "wrong device":   ({FIRST_MODEL: MODELS / "pfet_01v8_ff_cold.json"},
                       r"holds pfet_01v8 at ff_cold, not nfet_01v8 at ff_cold"),
    "wrong corner":   ({FIRST_MODEL: MODELS / "nfet_01v8_ff_hot.json"},
                       r"holds nfet_01v8 at ff_hot, not nfet_01v8 at ff_cold"),
}


@pytest.mark.parametrize("fault", MODEL_FAULTS)
def test_faulty_models_folder(fault, tmp_path):
    changes, message = MODEL_FAULTS[fault]
    folder = linked_models(tmp_path / "models", changes)
    with pytest.raises(ota.BlockError, match=message):
        ota.load(BLOCK, LIMITS, folder)


def test_garbled_subspace_map(tmp_path):
    folder = linked_models(tmp_path / "models", {"subspaces.toml": GARBLED_MAP})
    with pytest.raises(ota.BlockError, match=r"subspaces\.toml is garbled"):
        ota.load(BLOCK, LIMITS, folder)


# ----------------------------------------------------------------------
# First cut at tt, design review R2
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def loaded():
    return ota.load()


def hand_currents(design):
    """Drain currents of the first cut from IBIAS and its mirror ratios."""
    tail = design["ibias"] * design["w9"] / design["w10"]
    half = 0.5 * tail
    mirrored = half * design["w5"] / design["w3"]
    return {"M10": design["ibias"], "M9": tail, "M1": half, "M3": half,
            "M5": mirrored, "M6": mirrored, "M7": mirrored, "M8": mirrored}


def evaluated_currents(block, evaluation, condition):
    points = ota.terminals(evaluation.state, condition.vdd, block.vout, block.models.body(ota.NFET))
    return {device: point["id"] for device, point in points.items()}


def group_boxes(facts, models, design, currents):
    """The map's box of every group at its L and the IC of its pooled current and width.

    Members of a group share L and current density in the first cut, but
    the tail's M9 and M10 straddle IC = 1, so the group takes one pooled
    IC rather than the IC of any one device. L = 1 um is the shared edge
    of bands l2 and l3, and the first box of the map that holds it is taken.
    """
    _, boxes, _ = subspaces.read_map(models.folder / "subspaces.toml")
    combination = {}
    for group, devices in facts.groups.items():
        kinds   = {ota.DEVICES[device][0] for device in devices}
        lengths = {design[ota.DEVICES[device][2]] for device in devices}
        assert len(kinds) == 1 and len(lengths) == 1, f"group {group} mixes devices or lengths"
        kind, length = kinds.pop(), lengths.pop()
        width = sum(design[ota.DEVICES[device][1]] for device in devices)
        current = sum(currents[device] for device in devices)
        ic = subspaces.inversion_coefficient(current, width, length, models.currents[kind])
        held = [box.name for box in boxes if bool(box.holds(length, ic))]
        assert held, f"no box of the map holds group {group} at L = {length} um and IC = {ic:.3g}"
        combination[group] = held[0]
    return combination


@pytest.fixture(scope="module")
def first_cut(loaded):
    """The block and evaluation of the first cut at tt, with boxes taken from its own currents."""
    facts, rows, conditions, models = loaded
    condition = conditions[TYPICAL]
    combination = group_boxes(facts, models, FIRST_CUT, hand_currents(FIRST_CUT))
    for _ in range(BOX_ROUNDS):
        block = ota.Block(facts, rows, conditions, models, combination)
        evaluation = block.evaluate(FIRST_CUT, condition)
        settled = group_boxes(facts, models, FIRST_CUT, evaluated_currents(block, evaluation, condition))
        if settled == combination:
            print(f"first cut boxes: {combination}")
            return block, evaluation
        combination = settled
    pytest.fail(f"the first cut's boxes did not settle in {BOX_ROUNDS} evaluations, last {combination}")


# ----------------------------------------------------------------------
# AC bench on the first cut
# ----------------------------------------------------------------------

SIZED   = re.compile(r"^X(M\d+)(\[\d+\])?(\s.*?\s)L=\S+ W=\S+ nf=\S+", re.MULTILINE | re.IGNORECASE)
CURRENT = re.compile(r"^(Ibias\s+VDD\s+IBIAS\s+)\S+", re.MULTILINE)


def first_cut_deck(deck, design):
    """The ac deck with every OTA finger and the bias source set to DESIGN.

    The deck's finger counts are the schematic's and must be the design's,
    and each single-finger instance takes the design's W over its count.
    """
    sizes = ota.sizes_table(design)
    found = {}

    def sized(match):
        instance = match.group(1).upper()
        assert instance in sizes, f"the ac deck has an instance X{instance} that the OTA does not size"
        found[instance] = found.get(instance, 0) + 1
        entry = sizes[instance]
        width = entry["w_um"] / entry["nf"]
        return f"X{match.group(1)}{match.group(2) or ''}{match.group(3)}L={entry['l_um']:g} W={width:g} nf=1"

    deck = SIZED.sub(sized, deck)
    assert sorted(found) == sorted(sizes), f"the ac deck sizes {sorted(found)}, not {sorted(sizes)}"
    counts = {instance: entry["nf"] for instance, entry in sizes.items()}
    assert found == counts, f"the ac deck draws {found} fingers, the design asks for {counts}"
    deck, count = CURRENT.subn(rf"\g<1>{design['ibias']:g}", deck)
    assert count == 1, "the ac deck has no single Ibias source from VDD to IBIAS"
    return deck


@pytest.fixture(scope="module")
def ac_bench(bench_decks, loaded, tmp_path_factory):
    condition = loaded[2][TYPICAL]
    deck = first_cut_deck(bench_decks["ac"], FIRST_CUT)

    # Runs go to a folder of this module rather than build/spice
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ngspice, "RUN_ROOT", tmp_path_factory.mktemp("ac_bench"))
        try:
            return ngspice.run(deck, FIGURES, corner=TYPICAL, vdd=condition.vdd, temp=condition.temp,
                               name="ac_first_cut", seed=SEED)
        except ngspice.SpiceError as error:
            pytest.fail(f"the ac bench did not run on the first cut at {TYPICAL}: {error}")


def test_first_cut_gain_matches_ac_bench(first_cut, ac_bench):
    _, evaluation = first_cut
    predicted = evaluation.figures["gain"]
    simulated = 10 ** (ac_bench.figures["gain_db"] / 20)
    print(f"first cut gain at {TYPICAL}: {predicted:.1f} V/V predicted, {simulated:.1f} V/V simulated")
    assert predicted == pytest.approx(simulated, rel=TOLERANCE)


# ----------------------------------------------------------------------
# Supply current of the first cut
# ----------------------------------------------------------------------

def test_first_cut_current_is_the_branch_sum(loaded, first_cut):
    block, evaluation = first_cut
    condition = loaded[2][TYPICAL]
    state = evaluation.state
    assert state["ibias"] == FIRST_CUT["ibias"]

    # Branch currents again from the models at the evaluated terminals
    points = ota.terminals(state, condition.vdd, block.vout, block.models.body(ota.NFET))
    branches = {device: block.model(device, condition.corner, "id", FIRST_CUT, points[device],
                                    program=False)
                for device in ("M9", "M5", "M6")}
    assert branches["M9"] == pytest.approx(state["i9"], rel=1e-9)
    assert branches["M5"] == pytest.approx(state["i5"], rel=1e-9)
    assert branches["M6"] == pytest.approx(state["i6"], rel=1e-9)

    hand = FIRST_CUT["ibias"] + sum(branches.values())
    assert evaluation.figures["current"] == pytest.approx(hand, rel=1e-9)


def test_first_cut_current_matches_ac_bench(first_cut, ac_bench):
    _, evaluation = first_cut
    predicted = evaluation.figures["current"] * 1e6
    simulated = ac_bench.figures["idd_ua"]
    print(f"first cut supply current at {TYPICAL}: {predicted:.2f} uA predicted, "
          f"{simulated:.2f} uA simulated")
    assert predicted == pytest.approx(simulated, rel=TOLERANCE)
