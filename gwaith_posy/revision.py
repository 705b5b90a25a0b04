# ----------------------------------------------------------------------
# revision.py   The source commit that a record names
# ----------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
UNKNOWN = "unknown"


def commit():
    """The source commit, marked dirty when the tree has changes, or UNKNOWN without git."""
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return UNKNOWN
