# ----------------------------------------------------------------------
# montecarlo.py   Offset Monte Carlo statistics into a datasheet
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .results import ResultsError, read_runs, replace_section, sim_run_name

BEGIN = "<!-- monte carlo begin: written by python -m gwaith_posy.montecarlo from the run named below; do not edit -->"
END   = "<!-- monte carlo end -->"

FIGURE = "vos_mv"
SAMPLE = re.compile(r"^(?P<place>.+)_sample_(?P<number>\d+)$")
PLACE  = re.compile(r"^(?P<corner>.+?)_vdd_(?P<vdd>[0-9.]+)$")


@dataclass(frozen=True)
class Statistics:
    count: int
    mean:  float
    sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma

    @property
    def sigma_error(self):
        """Standard error of sigma of a normal sample."""
        return self.sigma / math.sqrt(2 * (self.count - 1))

    @property
    def mean_error(self):
        return self.sigma / math.sqrt(self.count)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_samples(folder, count, figure=FIGURE):
    """FIGURE of every sample run under FOLDER, in sample order.

    The runs must be exactly samples 1 to COUNT of one place, each with a
    log that prints FIGURE once.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ResultsError(f"{folder} is missing; run make mc first")

    numbers, places = set(), set()
    for path in sorted(folder.iterdir()):
        match = SAMPLE.match(path.name)
        if not path.is_dir() or not match:
            raise ResultsError(f"{path} is not a sample run")
        places.add(match["place"])
        numbers.add(int(match["number"]))
    if len(places) > 1:
        raise ResultsError(f"{folder} holds samples of {len(places)} places: {', '.join(sorted(places))}")
    if numbers != set(range(1, count + 1)):
        missing = sorted(set(range(1, count + 1)) - numbers)
        extra   = sorted(numbers - set(range(1, count + 1)))
        raise ResultsError(f"{folder} does not hold exactly samples 1 to {count} "
                           f"(missing {missing[:5]}, extra {extra[:5]})")

    place = places.pop()
    samples = [f"{place}_sample_{number}" for number in range(1, count + 1)]
    runs = read_runs(folder, samples, (figure,))
    return [runs[sample][figure] for sample in samples], place


def statistics(values):
    """Mean and sample standard deviation, with n - 1 in the denominator."""
    count = len(values)
    if count < 2:
        raise ResultsError(f"statistics need at least two samples, not {count}")
    mean  = math.fsum(values) / count
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    return Statistics(count, mean, sigma)


# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

def place_text(place):
    """A run folder's place, such as tt_vdd_1.62, in words."""
    match = PLACE.match(place)
    return f"{match['corner']} and {match['vdd']} V" if match else place


def section(figures, place, run):
    lines = [BEGIN, "",
             f"Table 5.4 gives the offset over {figures.count} mismatch samples at {place_text(place)}, from the {run} "
             "on the extracted layout. Sigma is the sample standard deviation.", "",
             "| figure | value (mV) |", "|---|---|",
             f"| mean | {figures.mean:+.3f} |",
             f"| sigma | {figures.sigma:.3f} |",
             f"| mean - 3 sigma | {figures.low:+.3f} |",
             f"| mean + 3 sigma | {figures.high:+.3f} |",
             "", END]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gwaith_posy.montecarlo")
    parser.add_argument("block")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--root", default=".")
    options = parser.parse_args(argv)
    root = Path(options.root)
    try:
        values, place = read_samples(root / "build" / "mc" / options.block / "spec" / "offset",
                                     options.samples)
        run = sim_run_name(root / "build" / "mc" / f"{options.block}.run", "offset")
        sheet = root / "doc" / f"{options.block}.md"
        sheet.write_text(replace_section(sheet.read_text(), section(statistics(values), place, run),
                                         BEGIN, END))
    except ResultsError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
