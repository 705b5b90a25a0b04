# ----------------------------------------------------------------------
# ngspice.py   Batch ngspice runner, figure and raw-file reader
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit

ROOT     = Path(__file__).resolve().parents[1]
RUN_ROOT = ROOT / "build" / "spice"

# Set after the kit's own start-up file, which every run loads, because
# without its compatibility mode a multi-finger instance in some of the
# kit's bins stops ngspice.
SPICEINIT = (
    "set num_threads=1\n"
    "set rndseed={seed}\n"
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR_LINE  = re.compile(r"\berror\b|failed!|\baborted\b|timestep too small",
                         re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS_LINE   = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed no usable figures."""

    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


@dataclass
class Run:
    figures: dict
    folder:  Path
    log:     str
    vectors: dict = field(default_factory=dict)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def header(corner, vdd, temp, seed=1):
    # .option seed fixes the draws made while the deck is read, such as
    # the kit's mismatch; rndseed in .spiceinit fixes those made later.
    lines = [f".option seed={int(seed)}"]
    if corner is not None:
        kit.check_corner(corner)
        lines.append(f".lib {kit.combined_library()} {corner}")
    lines.append(f".param vdd={float(vdd):.12g}")
    lines.append(f".option temp={float(temp):.12g}")
    return "\n".join(lines) + "\n"


def replace_subckt(deck, name, text):
    """Swap the definition of subcircuit NAME for TEXT."""
    lines = deck.splitlines()
    starts = [i for i, line in enumerate(lines)
              if (m := SUBCKT_LINE.match(line)) and m.group(1).lower() == name.lower()]
    if len(starts) != 1:
        raise SpiceError(f"expected one .subckt {name} in the deck, found {len(starts)}")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines)) if ENDS_LINE.match(lines[i])), None)
    if end is None:
        raise SpiceError(f".subckt {name} has no .ends")
    return "\n".join(lines[:start] + text.strip().splitlines() + lines[end + 1:]) + "\n"


def replace_control(deck, control):
    """Swap the deck's one .control block for CONTROL."""
    lines = deck.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SpiceError("expected one .control block in the deck")
    body = control.strip().splitlines()
    return "\n".join(lines[:starts[0]] + body + lines[ends[0] + 1:]) + "\n"


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def parse_figures(log):
    """Read every 'name = number' line of a run's log.

    A line of that shape whose value is not a finite number, and a name
    printed twice with two values, are errors rather than figures.
    """
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"garbled figure line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} is {text}")
        if name in figures and figures[name] != value:
            raise SpiceError(f"figure {name} printed as both {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def check_log(log):
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise SpiceError("ngspice reported: " + "; ".join(errors[:5]))


# ----------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------

def run(deck, figures=(), corner="tt", vdd=1.8, temp=27, name="run", seed=1,
        raw=None, vectors=()):
    """Run DECK once in batch ngspice and return its figures.

    The kit header goes after the deck's title line. A corner of None
    loads no models, for decks of ideal elements only. Every name in
    FIGURES must be printed, or the run fails. RAW names a raw file
    that the deck writes in its run folder, and every name in VECTORS
    must be in its last plot.
    """
    title, _, body = deck.partition("\n")
    text = title + "\n" + header(corner, vdd, temp, seed) + body

    RUN_ROOT.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=RUN_ROOT))
    try:
        start = kit.spinit().read_text()
    except (kit.KitError, OSError) as error:
        raise SpiceError(str(error)) from None
    (folder / ".spiceinit").write_text(start.rstrip("\n") + "\n" + SPICEINIT.format(seed=int(seed)))
    (folder / "deck.spice").write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder,
                                env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = result.stdout
    (folder / "run.log").write_text(log)

    where = f" (run folder {folder})"
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}{where}", log)
    try:
        check_log(log)
        found = parse_figures(log)
    except SpiceError as error:
        raise SpiceError(f"{error}{where}", log) from None
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise SpiceError(f"no figure {', '.join(missing)} printed{where}", log)

    plot = {}
    if raw is not None:
        plots = read_raw(folder / raw)
        plot = plots[-1]
        missing = [vector for vector in vectors if vector.lower() not in plot]
        if missing:
            raise SpiceError(f"no vector {', '.join(missing)} in {raw}{where}", log)
    return Run(found, folder, log, plot)


# ----------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------

def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII.

    Each plot is a dict of lower-case vector names to numpy arrays,
    complex where the plot is complex.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file {path} was not written")
    data = path.read_bytes()
    plots = []
    position = 0
    while data[position:].strip():
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise SpiceError(f"raw file {path} ends inside a header")
            line = data[position:end].decode("ascii", "replace").rstrip("\r")
            position = end + 1
            if not line.strip() and not header:
                continue
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                count = _raw_count(header, "no. variables", path)
                for _ in range(count):
                    end = data.find(b"\n", position)
                    words = data[position:end].decode("ascii", "replace").split()
                    position = end + 1
                    if len(words) < 3:
                        raise SpiceError(f"raw file {path} has a garbled variable line")
                    names.append(words[1].lower())
                continue
            if key in ("binary", "values"):
                break
            header[key] = value.strip()

        count  = len(names)
        points = _raw_count(header, "no. points", path)
        kind   = np.complex128 if "complex" in header.get("flags", "").lower() else np.float64
        if key == "binary":
            size = np.dtype(kind).itemsize * count * points
            if position + size > len(data):
                raise SpiceError(f"raw file {path} is cut short")
            values = np.frombuffer(data[position:position + size], dtype=kind).reshape(points, count)
            position += size
        else:
            values, position = _raw_ascii(data, position, points, count, kind, path)
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
    if not plots:
        raise SpiceError(f"raw file {path} holds no plot")
    return plots


def _raw_count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise SpiceError(f"raw file {path} has no valid '{key}' line") from None


def _raw_ascii(data, position, points, count, kind, path):
    values = np.zeros((points, count), dtype=kind)
    lines = data[position:].decode("ascii", "replace").split("\n")
    index = 0
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise SpiceError(f"raw file {path} is cut short")
            words = lines[index].split()
            text = words[-1] if variable else words[1] if len(words) > 1 else ""
            try:
                parts = [float(part) for part in text.split(",")]
            except ValueError:
                raise SpiceError(f"raw file {path} has a garbled value: {lines[index]!r}") from None
            values[point, variable] = complex(*parts) if kind is np.complex128 else parts[0]
            index += 1
    used = sum(len(line) + 1 for line in lines[:index])
    return values, position + used
