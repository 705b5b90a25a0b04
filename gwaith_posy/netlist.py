# ----------------------------------------------------------------------
# netlist.py   Sized cell as single-finger SPICE instances
# ----------------------------------------------------------------------

import math

from . import characterise

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
DIGITS = 1e-6     # um, least finger width and length written


class NetlistError(ValueError):
    """A sizing that cannot be written as a cell."""


def finger_lines(device, model, nets, width, length, count, names=None):
    """COUNT single-finger instances of total WIDTH, with the row's mean diffusion.

    The names are NAMES, or else those of xschem's bus instances,
    XDEVICE[i], so that fingers.devices reads the cell as it reads the
    schematic.
    """
    if model not in MODELS:
        raise NetlistError(f"{device} has model {model}, which is not a 1.8 V kit transistor")
    if count != int(count) or count < 1:
        raise NetlistError(f"{device} has {count} fingers, not a whole count of one or more")
    count = int(count)
    for name, value in (("width", width), ("length", length)):
        if not math.isfinite(value) or value < DIGITS:
            raise NetlistError(f"{device} has {name} {value} um")
    finger = width / count
    areas = characterise.row_diffusion(finger, length, count)
    squares = characterise.SQUARES / finger
    shape = (f"ad={areas['ad']:.10g} as={areas['as']:.10g} pd={areas['pd']:.10g} ps={areas['ps']:.10g}"
             f" nrd={squares:.10g} nrs={squares:.10g}")
    drain, gate, source, bulk = nets
    if names is None:
        names = [f"X{device}[{index}]" for index in reversed(range(count))] if count > 1 else [f"X{device}"]
    if len(names) != count:
        raise NetlistError(f"{device} has {count} fingers but {len(names)} names")
    return [f"{name} {drain} {gate} {source} {bulk} {MODELS[model]} L={length:.6g} W={finger:.6g} nf=1 {shape}"
            for name in names]


def cell(name, ports, nets, instances, title):
    """Subcircuit NAME of every device of NETS at its sizing in INSTANCES.

    NETS maps a device to (model, drain, gate, source, bulk), INSTANCES
    a device to {"w_um", "l_um", "nf"} with w_um the total width.
    """
    missing = sorted(set(nets) - set(instances))
    extra = sorted(set(instances) - set(nets))
    if missing or extra:
        raise NetlistError(f"the sizing lacks {', '.join(missing) or 'nothing'} "
                           f"and holds unknown {', '.join(extra) or 'nothing'}")
    lines = [f"* {title}", f".subckt {name} {' '.join(ports)}"]
    for device, (model, *terminals) in nets.items():
        sizes = instances[device]
        try:
            width, length, count = float(sizes["w_um"]), float(sizes["l_um"]), sizes["nf"]
        except (KeyError, TypeError, ValueError):
            raise NetlistError(f"{device} lacks a number for w_um, l_um or nf") from None
        if isinstance(count, bool) or not isinstance(count, (int, float)):
            raise NetlistError(f"{device} has nf {count!r}")
        lines += finger_lines(device, model, terminals, width, length, count)
    lines.append(".ends")
    return "\n".join(lines) + "\n"
