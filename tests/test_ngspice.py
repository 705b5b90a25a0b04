# ----------------------------------------------------------------------
# test_ngspice.py   Raw files and seeds of the ngspice runner
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gwaith_posy import kit, ngspice

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def sweep():
    return ngspice.run((CASES / "runner_sweep.spice").read_text(), corner=None,
                       name="sweep", raw="sweep.raw", vectors=("v(in)", "v(out)"))


def test_binary_raw_file_holds_the_sweep(sweep):
    assert np.allclose(sweep.vectors["v(in)"], [0, 0.25, 0.5, 0.75, 1])
    assert np.allclose(sweep.vectors["v(out)"], 0.75 * sweep.vectors["v(in)"])


def test_ascii_raw_file_reads_the_same(sweep):
    plot = ngspice.read_raw(sweep.folder / "sweep_ascii.raw")[-1]

    for name in ("v(in)", "v(out)"):
        assert np.allclose(plot[name], sweep.vectors[name])


def test_a_missing_vector_fails():
    with pytest.raises(ngspice.SpiceError, match="no vector i\\(vin\\)"):
        ngspice.run((CASES / "runner_sweep.spice").read_text(), corner=None,
                    name="sweep", raw="sweep.raw", vectors=("v(out)", "i(vin)"))


def test_a_raw_file_not_written_fails():
    with pytest.raises(ngspice.SpiceError, match="was not written"):
        ngspice.run((CASES / "runner_sweep.spice").read_text(), corner=None,
                    name="sweep", raw="other.raw")


def test_a_cut_or_garbled_raw_file_fails(sweep, tmp_path):
    data = (sweep.folder / "sweep.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(ngspice.SpiceError, match="cut short"):
        ngspice.read_raw(tmp_path / "cut.raw")

    text = (sweep.folder / "sweep_ascii.raw").read_text().replace("No. Points:", "No. Dots:")
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(ngspice.SpiceError, match="no. points"):
        ngspice.read_raw(tmp_path / "garbled.raw")


@pytest.mark.parametrize("case", ["runner_seed.spice", "runner_agauss.spice"])
def test_the_seed_fixes_draws_made_while_and_after_reading_the_deck(case):
    deck = (CASES / case).read_text()
    draws = [ngspice.run(deck, ("draw",), corner=None, name="seed", seed=seed).figures["draw"]
             for seed in (7, 7, 8)]

    assert draws[0] == draws[1]
    assert draws[0] != draws[2]


# ----------------------------------------------------------------------
# Start-up file
# ----------------------------------------------------------------------

def test_every_run_loads_the_kit_start_up_file_first(sweep):
    kit_lines = kit.spinit().read_text().strip().splitlines()
    lines = (sweep.folder / ".spiceinit").read_text().strip().splitlines()

    assert lines[:len(kit_lines)] == kit_lines
    assert "set ngbehavior=hsa" in kit_lines
    assert lines[len(kit_lines):] == ["set num_threads=1", "set rndseed=1"]


def test_a_kit_without_its_start_up_file_stops_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(ngspice.SpiceError, match="no ngspice start-up file"):
        ngspice.run((CASES / "runner_sweep.spice").read_text(), corner=None, name="nokit")
