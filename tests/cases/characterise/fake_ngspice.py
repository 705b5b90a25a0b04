# ----------------------------------------------------------------------
# fake_ngspice.py   ngspice stand-in that spoils a sweep on purpose
# ----------------------------------------------------------------------

# A deliberate test fault, run in place of ngspice by test_characterise.py.
# It runs the real ngspice named by REAL_NGSPICE and spoils the run as
# FAULT says. "missing" drops every gmbs vector from the deck's save
# lines before the run, and "garbled" overwrites the point count in the
# header of the raw file after it.
#
# Both faults stop the command while the raw file is read, before its
# point count is held to the grid, so the deck's dc sweep is cut to
# three points per source to spare the minute of the full sweep.

import os
import re
import subprocess
import sys
from pathlib import Path

fault = os.environ["FAULT"]
deck = Path(sys.argv[-1])


def coarse(match):
    drain_low, drain_high, gate_low, gate_high = (float(match[index]) for index in (2, 3, 6, 7))
    return (f"dc {match[1]} {drain_low:g} {drain_high:g} {(drain_high - drain_low) / 2:g} "
            f"{match[5]} {gate_low:g} {gate_high:g} {(gate_high - gate_low) / 2:g}")


text = re.sub(r"^dc (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", coarse, deck.read_text(),
              flags=re.MULTILINE)
if fault == "missing":
    text = re.sub(r" @\S+\[gmbs\]", "", text)
deck.write_text(text)

result = subprocess.run([os.environ["REAL_NGSPICE"]] + sys.argv[1:])

if fault == "garbled":
    raw = Path("sweep.raw")
    raw.write_bytes(re.sub(rb"No\. Points: \d+", b"No. Points: lots", raw.read_bytes(), count=1))

sys.exit(result.returncode)
