# ----------------------------------------------------------------------
# inputrange.py   Follower input range into a datasheet
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .results import ResultsError, read_runs, replace_section, sim_run_name

BEGIN = "<!-- input range begin: written by python -m gwaith_posy.inputrange from the run named below; do not edit -->"
END   = "<!-- input range end -->"

# row codes printed by benches/icmr.sch
ROWS    = {1: "dc_gain", 2: "gbw", 3: "phase_margin"}
FIGURES = ("low_v", "high_v", "low_row", "high_row")


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_range(folder, corners, vdd):
    """Figures of the icmr bench at each corner, from the run logs under FOLDER."""
    if not Path(folder).is_dir():
        raise ResultsError(f"{folder} is missing; run make icmr first")
    if not corners:
        raise ResultsError("no corner is named for the input range")

    runs = read_runs(folder, [f"{corner}_vdd_{vdd}" for corner in corners], FIGURES)
    ranges = {}
    for corner in corners:
        figures = runs[f"{corner}_vdd_{vdd}"]
        for side in ("low_row", "high_row"):
            if figures[side] not in ROWS:
                raise ResultsError(f"{folder}/{corner}_vdd_{vdd}: {side} is row code {figures[side]:g}, not 1, 2 or 3")
        ranges[corner] = figures
    return ranges


# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

def section(ranges, vdd, run):
    """The input range at each corner, and the range common to all of them."""
    low_corner  = max(ranges, key=lambda corner: ranges[corner]["low_v"])
    high_corner = min(ranges, key=lambda corner: ranges[corner]["high_v"])
    low, high   = ranges[low_corner]["low_v"], ranges[high_corner]["high_v"]

    lines = [BEGIN, "",
             f"Table 6.1 gives the input range of the follower at {vdd} V, from the {run} on the extracted "
             "layout. Each edge is the outermost level found to meet the three rows, and the row beside it "
             "is the one missed just outside.", "",
             "| corner | low (V) | limited by | high (V) | limited by | span (V) |",
             "|---|---|---|---|---|---|"]
    for corner, figures in ranges.items():
        lines.append(f"| {corner} | {figures['low_v']:.3f} | {ROWS[figures['low_row']]} "
                     f"| {figures['high_v']:.3f} | {ROWS[figures['high_row']]} "
                     f"| {figures['high_v'] - figures['low_v']:.3f} |")
    if low < high:
        common = f"The range common to every corner is {low:.3f} V ({low_corner}) to {high:.3f} V ({high_corner})."
    else:
        common = (f"No input level is common to every corner, because {low_corner} starts at {low:.3f} V "
                  f"and {high_corner} ends at {high:.3f} V.")
    lines += ["", common, "", END]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gwaith_posy.inputrange")
    parser.add_argument("block")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--vdd", required=True)
    parser.add_argument("--root", default=".")
    options = parser.parse_args(argv)
    root = Path(options.root)
    corners = [corner for corner in options.corners.split(",") if corner]
    try:
        ranges = read_range(root / "build" / "icmr" / options.block / "spec" / "icmr", corners, options.vdd)
        run = sim_run_name(root / "build" / "icmr" / f"{options.block}.run", "icmr")
        sheet = root / "doc" / f"{options.block}.md"
        sheet.write_text(replace_section(sheet.read_text(), section(ranges, options.vdd, run), BEGIN, END))
    except ResultsError as error:
        print(f"inputrange: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
