# ----------------------------------------------------------------------
# test_mismatch.py   Pair decks, Pelgrom fit and table reader
# ----------------------------------------------------------------------

import copy
import math
import re

import numpy as np
import pytest

from gwaith_posy import characterise, mismatch

WIDTHS = mismatch.FINGER_WIDTHS
INSTANCE = re.compile(r"^(x\d+_\d+[ab])(\d+)\s+drain gate 0 0 (\S+)\s+(.*)$")


def differences(a_vt, a_beta, pairs=4000, seed=5):
    """Pair differences drawn for known coefficients by finger width, in V and in parts.

    A_VT and A_BETA map each finger width to its coefficient.
    """
    generator = np.random.default_rng(seed)
    drawn = {}
    for width, fingers, length in mismatch.SIZES:
        scale = 1 / math.sqrt(width * fingers * length)
        drawn[(width, fingers, length)] = (generator.normal(0, a_vt[width] * scale, pairs),
                                           generator.normal(0, a_beta[width] * scale, pairs))
    return drawn, {width: mismatch.seeds(index) for index, width in enumerate(WIDTHS)}


def rising(least, most):
    return {width: least + (most - least) * index / (len(WIDTHS) - 1)
            for index, width in enumerate(WIDTHS)}


def table(a_vt, a_beta):
    """A minimal table of the new form, coefficients in mV um and % um."""
    return {"a_vt_mv_um": 5.0, "a_beta_pct_um": 0.05,
            "finger_widths": [{"finger_width_um": width, "a_vt_mv_um": a_vt[width],
                               "a_beta_pct_um": a_beta[width]} for width in WIDTHS]}


OLD_FORM = {"a_vt_mv_um": 6.7757, "a_beta_pct_um": 0.0418,
            "sizes_um": [[1.0, 0.5], [2.0, 1.0], [5.0, 2.0], [10.0, 4.0]],
            "pairs": [1000] * 4}


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def test_the_finger_widths_are_those_of_the_characterisation():
    assert WIDTHS == characterise.finger_widths()
    assert len(WIDTHS) == 6
    assert WIDTHS[0] == 0.42 and WIDTHS[-1] == 4.0


def test_the_pair_deck_holds_single_finger_instances_only():
    text = mismatch.deck("nfet_01v8", 0.66, pairs=3)
    lines = [line for line in text.splitlines() if line.startswith("x")]

    assert len(lines) == 3 * 2 * sum(fingers for fingers, _ in mismatch.SHAPES)
    for line in lines:
        match = INSTANCE.match(line)
        assert match, line
        parameters = dict(word.lower().split("=") for word in match.group(4).split())
        assert parameters == {"l": parameters["l"], "w": "0.66", "nf": "1"}, line
        assert match.group(3) == "sky130_fd_pr__nfet_01v8"
    assert not re.search(r"\bm\s*=|\bmult\s*=", text, re.IGNORECASE)


def test_a_device_of_n_fingers_is_n_instances():
    text = mismatch.deck("pfet_01v8", 4.0, pairs=2)
    devices = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            length = float(dict(word.split("=") for word in match.group(4).split())["L"])
            devices.setdefault(match.group(1), []).append((int(match.group(2)), length))

    assert len(devices) == 2 * 2 * len(mismatch.SHAPES)
    for size, (fingers, length) in enumerate(mismatch.SHAPES):
        for name in (f"x{size}_{pair}{side}" for pair in range(2) for side in "ab"):
            assert devices[name] == [(finger, length) for finger in range(fingers)]
    assert max(fingers for fingers, _ in mismatch.SHAPES) > 1


def test_the_fingers_of_a_device_add():
    figures = {"x2_0a0_vth": 0.40, "x2_0a0_id": 1e-5, "x2_0a0_gm": 1e-4,
               "x2_0a1_vth": 0.46, "x2_0a1_id": 3e-5, "x2_0a1_gm": 3e-4}

    threshold, current, gm = mismatch.combine(figures, 2, 0, "a", 2)

    assert threshold == pytest.approx(0.445)
    assert current == pytest.approx(4e-5)
    assert gm == pytest.approx(4e-4)


def test_a_missing_finger_fails():
    figures = {"x2_0a0_vth": 0.40, "x2_0a0_id": 1e-5, "x2_0a0_gm": 1e-4}

    with pytest.raises(mismatch.MismatchError, match="x2_0a1_vth"):
        mismatch.combine(figures, 2, 0, "a", 2)


def test_the_run_count_is_fixed():
    seeds = [seed for index in range(len(WIDTHS)) for seed in mismatch.seeds(index)]

    assert seeds == list(range(mismatch.SEED, mismatch.SEED + mismatch.DECKS * len(WIDTHS)))
    assert mismatch.PAIRS * 2 * sum(fingers for fingers, _ in mismatch.SHAPES) <= 400


def test_unknown_device_fails():
    with pytest.raises(mismatch.MismatchError, match="nokit_nfet"):
        mismatch.sample("nokit_nfet")


def test_a_width_off_the_grid_fails():
    with pytest.raises(mismatch.MismatchError, match="0.5"):
        mismatch.sample("nfet_01v8", finger_widths=(0.5,))


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def test_known_coefficients_are_recovered_at_every_finger_width():
    a_vt, a_beta = rising(4e-3, 9e-3), rising(2e-2, 5e-3)
    found = mismatch.pelgrom(differences(a_vt, a_beta))

    assert [row["finger_width_um"] for row in found["finger_widths"]] == list(WIDTHS)
    for row in found["finger_widths"]:
        width = row["finger_width_um"]
        assert row["a_vt_mv_um"] == pytest.approx(a_vt[width] * 1e3, rel=0.03)
        assert row["a_beta_pct_um"] == pytest.approx(a_beta[width] * 1e2, rel=0.03)
        assert row["pairs"] == [4000] * len(mismatch.SHAPES)
        assert row["fingers"] == [fingers for fingers, _ in mismatch.SHAPES]
        assert row["seeds"] == mismatch.seeds(WIDTHS.index(width))
    assert found["pairs"] == [4000] * len(mismatch.SIZES)


def test_the_overall_coefficients_lie_among_the_rows():
    found = mismatch.pelgrom(differences(rising(4e-3, 9e-3), rising(2e-2, 5e-3)))
    rows = found["finger_widths"]

    assert min(row["a_vt_mv_um"] for row in rows) < found["a_vt_mv_um"] < max(row["a_vt_mv_um"] for row in rows)
    assert min(row["a_beta_pct_um"] for row in rows) < found["a_beta_pct_um"] \
        < max(row["a_beta_pct_um"] for row in rows)


def test_threshold_and_beta_are_not_swapped():
    constant = dict.fromkeys(WIDTHS)
    found = mismatch.pelgrom(differences({w: 9e-3 for w in constant}, {w: 2e-3 for w in constant}))

    assert found["a_vt_mv_um"] == pytest.approx(9.0, rel=0.03)
    assert found["a_beta_pct_um"] == pytest.approx(0.2, rel=0.03)


def test_no_spread_fails():
    drawn, seeds = differences(rising(4e-3, 9e-3), rising(2e-2, 5e-3))
    size = mismatch.SIZES[4]
    drawn[size] = (np.zeros(10), drawn[size][1])

    with pytest.raises(mismatch.MismatchError, match="threshold"):
        mismatch.pelgrom((drawn, seeds))


# ----------------------------------------------------------------------
# Table reader
# ----------------------------------------------------------------------

def test_a_swept_width_gives_its_own_row_in_volts_and_fractions():
    a_vt, a_beta = rising(4.0, 9.0), rising(2.0, 0.5)

    assert mismatch.coefficients(table(a_vt, a_beta), 1.03) == pytest.approx((a_vt[1.03] * 1e-3, a_beta[1.03] * 1e-2))


@pytest.mark.parametrize("a_vt, a_beta", [(rising(4.0, 9.0), rising(2.0, 0.5)),
                                          (rising(9.0, 4.0), rising(0.5, 2.0))])
def test_interpolation_is_linear_in_log_finger_width(a_vt, a_beta):
    low, high = WIDTHS[2], WIDTHS[3]
    width = math.sqrt(low * high)

    found = mismatch.coefficients(table(a_vt, a_beta), width)

    assert found[0] == pytest.approx((a_vt[low] + a_vt[high]) / 2 * 1e-3)
    assert found[1] == pytest.approx((a_beta[low] + a_beta[high]) / 2 * 1e-2)


@pytest.mark.parametrize("a_vt, a_beta", [(rising(4.0, 9.0), rising(2.0, 0.5)),
                                          (rising(9.0, 4.0), rising(0.5, 2.0))])
def test_the_ends_are_read_just_inside_and_refused_just_past(a_vt, a_beta):
    values = table(a_vt, a_beta)
    least, most = WIDTHS[0], WIDTHS[-1]

    near_least = mismatch.coefficients(values, least + 1e-3)
    near_most = mismatch.coefficients(values, most - 1e-3)
    assert near_least[0] == pytest.approx(a_vt[least] * 1e-3, rel=0.01)
    assert near_least[1] == pytest.approx(a_beta[least] * 1e-2, rel=0.01)
    assert near_most[0] == pytest.approx(a_vt[most] * 1e-3, rel=0.01)
    assert near_most[1] == pytest.approx(a_beta[most] * 1e-2, rel=0.01)
    assert near_least != near_most

    for width in (least - 1e-3, most + 1e-3):
        with pytest.raises(mismatch.MismatchError, match="outside"):
            mismatch.coefficients(values, width)


@pytest.mark.parametrize("a_vt, a_beta", [(rising(4.0, 9.0), rising(2.0, 0.5)),
                                          (rising(9.0, 4.0), rising(0.5, 2.0))])
def test_greatest_takes_the_largest_row_of_each(a_vt, a_beta):
    assert mismatch.greatest(table(a_vt, a_beta)) == pytest.approx((9.0e-3, 2.0e-2))


def test_the_old_form_is_read_at_every_width():
    assert mismatch.coefficients(OLD_FORM, 0.42) == pytest.approx((6.7757e-3, 0.0418e-2))
    assert mismatch.coefficients(OLD_FORM, 20.0) == pytest.approx((6.7757e-3, 0.0418e-2))
    assert mismatch.greatest(OLD_FORM) == pytest.approx((6.7757e-3, 0.0418e-2))


def garbled():
    good = table(rising(4.0, 9.0), rising(2.0, 0.5))
    cases = {"not a table": [], "no rows": {**good, "finger_widths": []},
             "rows not a list": {**good, "finger_widths": {}}}
    for name, change in (("missing a_vt", lambda row: row.pop("a_vt_mv_um")),
                         ("missing a_beta", lambda row: row.pop("a_beta_pct_um")),
                         ("missing width", lambda row: row.pop("finger_width_um")),
                         ("text a_vt", lambda row: row.update(a_vt_mv_um="6.1")),
                         ("negative a_beta", lambda row: row.update(a_beta_pct_um=-0.1)),
                         ("zero a_vt", lambda row: row.update(a_vt_mv_um=0)),
                         ("nan a_vt", lambda row: row.update(a_vt_mv_um=float("nan"))),
                         ("boolean width", lambda row: row.update(finger_width_um=True))):
        case = copy.deepcopy(good)
        change(case["finger_widths"][3])
        cases[name] = case
    repeated = copy.deepcopy(good)
    repeated["finger_widths"][3]["finger_width_um"] = WIDTHS[2]
    swapped = copy.deepcopy(good)
    swapped["finger_widths"][1], swapped["finger_widths"][2] = swapped["finger_widths"][2], swapped["finger_widths"][1]
    cases.update({"repeated width": repeated, "widths out of order": swapped,
                  "old form without a_vt": {"a_beta_pct_um": 0.04}})
    return cases


@pytest.mark.parametrize("name", list(garbled()))
def test_a_garbled_table_fails(name):
    with pytest.raises(mismatch.MismatchError):
        mismatch.coefficients(garbled()[name], 1.0)


@pytest.mark.parametrize("width", [0, -1.0, float("nan"), "1.0", None])
def test_a_garbled_finger_width_fails(width):
    with pytest.raises(mismatch.MismatchError, match="finger width"):
        mismatch.coefficients(table(rising(4.0, 9.0), rising(2.0, 0.5)), width)


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

def test_a_short_run_gives_the_coefficient_of_its_own_sigma():
    width = 1.03
    sampled = mismatch.sample("nfet_01v8", finger_widths=(width,), decks=1, pairs=12)
    found = mismatch.pelgrom(sampled)
    row, = found["finger_widths"]

    # A through the origin, by hand from each size's spread in mV
    areas = [width * fingers * length for fingers, length in mismatch.SHAPES]
    sigmas = [np.std(sampled[0][(width, fingers, length)][0], ddof=1) * 1e3
              for fingers, length in mismatch.SHAPES]
    by_hand = sum(s / math.sqrt(a) for s, a in zip(sigmas, areas)) / sum(1 / a for a in areas)

    assert row["seeds"] == [mismatch.SEED + 2 * mismatch.DECKS]
    assert row["pairs"] == [12] * len(mismatch.SHAPES)
    assert row["sigma_vt_mv"] == pytest.approx(sigmas, abs=1e-4)
    assert row["a_vt_mv_um"] == pytest.approx(by_hand, abs=1e-4)
    assert min(s * math.sqrt(a) for s, a in zip(sigmas, areas)) <= by_hand \
        <= max(s * math.sqrt(a) for s, a in zip(sigmas, areas))
    assert 1 < row["a_vt_mv_um"] < 30
    assert row["a_beta_pct_um"] > 0

    a_vt, a_beta = mismatch.coefficients(found, width)
    assert a_vt == pytest.approx(by_hand * 1e-3, abs=1e-7)
    assert a_beta == pytest.approx(row["a_beta_pct_um"] * 1e-2)
