# ----------------------------------------------------------------------
# conftest.py   Shared fixtures of the test suites
# ----------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ("ac", "loop", "swing", "offset", "step", "icmr")


@pytest.fixture(scope="session")
def bench_decks():
    """The bench netlists, made by xschem through the Makefile."""
    result = subprocess.run(["make", "--no-print-directory", "netlists"], cwd=ROOT,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        pytest.fail(f"make netlists failed:\n{result.stdout[-3000:]}")
    return {name: (ROOT / "build" / "benches" / f"{name}.spice").read_text()
            for name in BENCHES}


@pytest.fixture(scope="session")
def cell_netlist(bench_decks):
    """The OTA's own netlist, made by the same make netlists."""
    return (ROOT / "build" / "netlist" / "ota.spice").read_text()
