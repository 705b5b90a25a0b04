# ----------------------------------------------------------------------
# kit.py   Paths and corner names of the SKY130 kit
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

PDK              = "sky130A"
DEFAULT_PDK_ROOT = "/opt/pdk"

PROCESS_CORNERS  = ("tt", "ss", "ff", "sf", "fs")
MISMATCH_CORNERS = ("tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm")
NFET            = "sky130_fd_pr__nfet_01v8"
PFET            = "sky130_fd_pr__pfet_01v8"


class KitError(RuntimeError):
    """The kit is missing or a name is not one of its own."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def combined_library():
    path = pdk_root() / PDK / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"no model library at {path}")
    return path


def spinit():
    """The kit's ngspice start-up file, which sets its compatibility mode."""
    path = pdk_root() / PDK / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise KitError(f"no ngspice start-up file at {path}")
    return path


def check_corner(corner):
    """A section of the kit's combined library, with or without mismatch."""
    if corner not in PROCESS_CORNERS + MISMATCH_CORNERS:
        raise KitError(f"unknown process corner {corner!r}, "
                       f"expected one of {', '.join(PROCESS_CORNERS + MISMATCH_CORNERS)}")
    return corner


def device_quantity(instance, device, quantity):
    """The ngspice name of a quantity of a kit transistor.

    The kit wraps each transistor in a subcircuit, so the BSIM4 model
    sits one level below the instance, as in
    @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm].
    """
    return f"@m.{instance.lower()}.m{device}[{quantity}]"


# ----------------------------------------------------------------------
# Kit and device checks
# ----------------------------------------------------------------------

TRANSISTOR_LIBRARY = ("continuous", "models_fet.spice")


def check_kit():
    """The combined library, once the kit named by PDK is known to be ours."""
    named = os.environ.get("PDK")
    if named and named != PDK:
        raise KitError(f"PDK is set to {named!r}, but gwaith-posy models the {PDK} kit only")
    return combined_library()


def check_device(model):
    """Fail unless the kit's transistor library defines subcircuit MODEL."""
    path = combined_library().parent.joinpath(*TRANSISTOR_LIBRARY)
    if not path.is_file():
        raise KitError(f"no transistor library at {path}")
    pattern = re.compile(rf"^\.subckt\s+{re.escape(model)}\s", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(path.read_text(errors="replace")):
        raise KitError(f"the kit defines no subcircuit {model} in {path}")
    return model
