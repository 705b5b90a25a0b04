# ----------------------------------------------------------------------
# oppoint.py   One device's ngspice operating point and slopes
# ----------------------------------------------------------------------

from . import characterise, kit, netlist, ngspice

STEP         = 1e-3     # V, each way, of the terminal slopes
SERVO_GAIN   = 1e6      # V/V, gate drive per volt of drain error
SERVO_RELTOL = 1e-7
SERVO_VNTOL  = 1e-10    # V
GATE_SPAN    = (0.0, characterise.SUPPLY_TOP)    # V, Vgs or Vsg that the servo can drive
SPAN_MARGIN  = 1e-3     # V, nearest approach of a settled gate to either end of the span

# Quantities that every finger carries alike, read as the mean of the fingers
INTENSIVE = ("vdsat", "vth")


def finger_names(prefix, count):
    return [f"{prefix}f{index}" for index in range(count)]


def fingers(prefix, drain, gate, source, bulk, device, width, length, count):
    """COUNT single-finger instances of one device, each with the row's mean diffusion.

    WIDTH is the total width. The kit shifts an instance at a process
    corner by its own total width, so a device of several fingers is
    drawn as that many instances of nf 1 and never as one of nf above 1.
    """
    return netlist.finger_lines(prefix, device, (drain, gate, source, bulk), width, length, count,
                                names=finger_names(prefix, count))


def _sources(device, bias):
    """Supply lines of the lifted nfet or the source-referenced pfet, and the sign of its voltages."""
    sign = -1 if device.startswith("pfet") else 1
    source = bias["vsb"]
    lines = [f"Vsource source 0 {sign * source}", "Vbulk bulk 0 0"]
    return sign, source, lines


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------

def point_deck(device, bias):
    """The operating-point deck of BIAS and the names of the figures that it prints."""
    model = f"sky130_fd_pr__{device}"
    sign, source, lines = _sources(device, bias)
    count = int(bias["nf"])
    lines = [f"* operating point of {model}, {count} fingers", *lines,
             f"Vgate gate 0 {sign * (source + bias['vgs'])}", f"Vdrain drain 0 {sign * (source + bias['vds'])}",
             *fingers("Xdevice", "drain", "gate", "source", "bulk", device, bias["w"], bias["l"], count),
             ".control", "set numdgt=12", "op"]
    printed = []
    for index, instance in enumerate(finger_names("Xdevice", count)):
        for term in characterise.OPERATING:
            figure = f"{term}_{index}"
            lines += [f"let {figure} = {kit.device_quantity(instance, model, term)}", f"print {figure}"]
            printed.append(figure)

    # Terminal slopes, as the fit takes them
    for terminal, value in (("Vgate", source + bias["vgs"]), ("Vdrain", source + bias["vds"]), ("Vbulk", 0.0)):
        for side, offset in (("up", STEP), ("down", -STEP)):
            lines += [f"alter {terminal} dc={sign * (value + offset)}", "op",
                      f"let {terminal.lower()}_{side} = abs(i(Vdrain))", f"print {terminal.lower()}_{side}"]
            printed.append(f"{terminal.lower()}_{side}")
        lines.append(f"alter {terminal} dc={sign * value}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(printed)


def operating_point(device, bias, name="oppoint"):
    """ngspice's operating point of the device and the slopes of its drain current.

    BIAS gives the total width w, length l, finger count nf, Vsb, and Vgs
    and Vds over the source, or Vsg and Vsd for the pfet. The nfet's
    source is lifted Vsb above its grounded bulk, as the input pair's is,
    and gate and drain ride on it. The pfet deck is referenced to its
    source and well, which sit together at 0 V. The currents, conductances
    and capacitances are sums over the fingers. Figures are printed to 12
    digits, because a 1 mV step can move the drain current by less than
    one part in 10^4, which the default 6 digits resolve only coarsely.
    """
    text, printed = point_deck(device, bias)
    values = ngspice.run(text, printed, name=name).figures

    # Sums over the fingers
    count = int(bias["nf"])
    summed = {term: sum(values[f"{term}_{index}"] for index in range(count)) for term in characterise.OPERATING}
    for term in INTENSIVE:
        summed[term] /= count
    found = characterise.compose(summed)
    found["id"] = abs(found["id"])
    found["gm_inner"] = found["gm"]
    found["gm"] = (values["vgate_up"] - values["vgate_down"]) / (2 * STEP)
    found["gds"] = (values["vdrain_up"] - values["vdrain_down"]) / (2 * STEP)
    found["gmb"] = (values["vbulk_up"] - values["vbulk_down"]) / (2 * STEP)
    return found


# ----------------------------------------------------------------------
# Gate for a current
# ----------------------------------------------------------------------

class ServoError(ngspice.SpiceError):
    """The gate servo found no gate voltage for the current."""


def servo_deck(device, bias, current):
    """The deck of a gate servo that holds the device at CURRENT and the Vds and Vsb of BIAS."""
    model = f"sky130_fd_pr__{device}"
    sign, source, lines = _sources(device, bias)
    count = int(bias["nf"])
    low, high = GATE_SPAN
    middle, half = sign * (source + (low + high) / 2), (high - low) / 2
    feed = f"Ifeed 0 drain DC {current:.12g}" if sign > 0 else f"Ifeed drain 0 DC {current:.12g}"
    lines = [f"* gate servo of {model}, {count} fingers", *lines,
             f"Vtarget target 0 {sign * (source + bias['vds'])}", feed,
             f"Bgate gate 0 V = {middle:.12g} + {half:.12g} * tanh({SERVO_GAIN:g} * (v(drain) - v(target)) "
             f"/ {half:.12g})",
             *fingers("Xdevice", "drain", "gate", "source", "bulk", device, bias["w"], bias["l"], count),
             f".nodeset v(gate)={sign * (source + bias['vgs'])} v(drain)={sign * (source + bias['vds'])}",
             f".option reltol={SERVO_RELTOL:g} vntol={SERVO_VNTOL:g}",
             ".control", "set numdgt=12", "op",
             f"let gate_voltage = {sign} * (v(gate) - v(source))", "print gate_voltage",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_for_current(device, bias, current, name="servo"):
    """Vgs (Vsg for the pfet) at which the device carries CURRENT at the Vds and Vsb of BIAS.

    A current source feeds the drain, and an amplifier drives the gate
    until the drain sits at its target, which it misses by about 1 uV.
    The amplifier saturates smoothly at the ends of GATE_SPAN, because an
    unbounded gate can settle at thousands of volts, where the kit's gate
    leakage carries the current. The tolerances are tightened, because at
    the default ones Newton stops with the gate up to 1 mV off, which
    moves the current by 0.5 %.
    """
    found = ngspice.run(servo_deck(device, bias, current), ("gate_voltage",), name=name)
    voltage = found.figures["gate_voltage"]
    low, high = GATE_SPAN
    if not low + SPAN_MARGIN <= voltage <= high - SPAN_MARGIN:
        raise ServoError(f"the gate servo of sky130_fd_pr__{device} settled at {voltage:g} V for "
                         f"{current:g} A, at the end of its span of {low:g} to {high:g} V "
                         f"(run folder {found.folder})", found.log)
    return voltage


def current_point(device, bias, current, name="oppoint"):
    """The operating point at the gate voltage that gives CURRENT, and that voltage."""
    voltage = gate_for_current(device, bias, current, name=f"{name}_servo")
    found = operating_point(device, {**bias, "vgs": voltage}, name=name)
    if abs(found["id"] / current - 1) > 1e-3:
        raise ServoError(f"sky130_fd_pr__{device} carries {found['id']:g} A at the servo's gate voltage "
                         f"{voltage:.6f} V, not {current:g} A")
    return found, voltage
