# ----------------------------------------------------------------------
# test_review_cases.py   Cases of the second plan review, by simulation
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from gwaith_posy import fit, ngspice
from test_models import MODELS, model_at, operating_point

CASES = Path(__file__).resolve().parent / "cases"

# The device of case S1, at the top of the swept Vsb span
LIFTED = {"l": 0.5, "w": 2.0, "nf": 1, "vsb": 0.75, "vgs": 1.2, "vds": 0.82}


def test_body_effect_of_the_kit_device():
    """Case S1 of doc/design_review.rst, the size of the effect."""
    run = ngspice.run((CASES / "body_effect.spice").read_text(),
                    ("vth_grounded", "vth_lifted", "gmb_over_gm"), name="body_effect")
    shift = run.figures["vth_lifted"] - run.figures["vth_grounded"]

    assert 0.10 < shift < 0.25
    assert 0.08 < run.figures["gmb_over_gm"] < 0.25


# On the single-finger models of commit d96086d the lifted current reads
# 0.703 of the grounded one against 0.628 in ngspice, a miss listed as
# gwaith:cases:body_effect_drop
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed as gwaith:cases:body_effect_drop")
def test_the_nfet_models_carry_the_body_effect():
    """Case S1 with the typical nfet models, grounded and lifted."""
    document = fit.load_model(MODELS / "nfet_01v8_tt.json")
    grounded = {**LIFTED, "vsb": 0.0}
    found = {}
    for name, bias in (("grounded", grounded), ("lifted", LIFTED)):
        simulated = operating_point("nfet_01v8", bias)
        subspace, values = model_at(document, bias, simulated["id"])
        found[name] = (simulated, {quantity: fit.predict(document, subspace, quantity, values)
                                   for quantity in ("id", "gm", "gmb")})

    # the lifted current over the grounded one, at equal Vgs and Vds
    model_drop = found["lifted"][1]["id"] / found["grounded"][1]["id"]
    spice_drop = found["lifted"][0]["id"] / found["grounded"][0]["id"]
    print(f"lifted over grounded current: model {model_drop:.3f}, ngspice {spice_drop:.3f}")
    assert spice_drop < 0.9
    assert model_drop == pytest.approx(spice_drop, rel=0.10)

    simulated, predicted = found["lifted"]
    ratio = predicted["gmb"] / predicted["gm"]
    print(f"gmb/gm lifted: model {ratio:.3f}, ngspice {simulated['gmb'] / simulated['gm']:.3f}")
    assert ratio == pytest.approx(simulated["gmb"] / simulated["gm"], rel=0.20)
