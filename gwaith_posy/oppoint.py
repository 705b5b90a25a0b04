# ----------------------------------------------------------------------
# oppoint.py   One device's ngspice operating point and slopes
# ----------------------------------------------------------------------

from . import characterise, kit, ngspice

STEP = 1e-3     # V, each way, of the terminal slopes


def operating_point(device, bias, name="oppoint"):
    """ngspice's operating point and the slopes of the terminal current.

    BIAS gives the total width w, length l, finger count nf, Vsb, and Vgs
    and Vds over the source, or Vsg and Vsd for the pfet. The nfet's
    source is lifted Vsb above its grounded bulk, as the input pair's is,
    and gate and drain ride on it. The pfet deck is referenced to its
    source and well, which sit together at 0 V. Figures are printed to 12
    digits, because a 1 mV step can move the drain current by less than
    one part in 10^4, which the default 6 digits resolve only coarsely.
    """
    model = f"sky130_fd_pr__{device}"
    sign = -1 if device.startswith("pfet") else 1
    source = bias["vsb"]
    shape = " ".join(f"{key}={value:.6g}" for key, value in characterise.diffusion(bias["w"], bias["nf"]).items())
    lines = [f"* operating point of {model}",
             f"Vsource source 0 {sign * source}", "Vbulk bulk 0 0",
             f"Vgate gate 0 {sign * (source + bias['vgs'])}", f"Vdrain drain 0 {sign * (source + bias['vds'])}",
             f"Xdevice drain gate source bulk {model} L={bias['l']} W={bias['w']} nf={bias['nf']} {shape}",
             ".control", "set numdgt=12", "op"]
    for term in characterise.OPERATING:
        lines += [f"let {term} = {kit.device_quantity('xdevice', model, term)}", f"print {term}"]

    # Terminal slopes, as the fit takes them
    slopes = []
    for terminal, value in (("Vgate", source + bias["vgs"]), ("Vdrain", source + bias["vds"]), ("Vbulk", 0.0)):
        for side, offset in (("up", STEP), ("down", -STEP)):
            lines += [f"alter {terminal} dc={sign * (value + offset)}", "op",
                      f"let {terminal.lower()}_{side} = abs(i(Vdrain))", f"print {terminal.lower()}_{side}"]
            slopes.append(f"{terminal.lower()}_{side}")
        lines.append(f"alter {terminal} dc={sign * value}")
    lines += [".endc", ".end"]
    values = ngspice.run("\n".join(lines) + "\n", (*characterise.OPERATING, *slopes), name=name).figures

    found = characterise.compose(values)
    found["id"] = abs(found["id"])
    found["gm_inner"] = found["gm"]
    found["gm"] = (values["vgate_up"] - values["vgate_down"]) / (2 * STEP)
    found["gds"] = (values["vdrain_up"] - values["vdrain_down"]) / (2 * STEP)
    found["gmb"] = (values["vbulk_up"] - values["vbulk_down"]) / (2 * STEP)
    return found
