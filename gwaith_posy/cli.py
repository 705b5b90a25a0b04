# ----------------------------------------------------------------------
# cli.py   The gwaith-posy command and its stages
# ----------------------------------------------------------------------

import argparse
import importlib
import sys

# stage name, module, help line
STAGES = (
    ("characterise", "gwaith_posy.characterise", "sweep a device in ngspice at one corner"),
    ("fit",          "gwaith_posy.fit",          "fit the sub-space max-monomial models of a device"),
    ("size",         "gwaith_posy.size",         "size a block by its geometric program"),
    ("score",        "gwaith_posy.design_score", "score the device models at a sized design's geometry"),
    ("devices",      "gwaith_posy.device_check", "check the sized OTA's devices and mirrors against ngspice"),
    ("check",        "gwaith_posy.check",        "hold a sizing against ngspice at every condition of its limits"),
    ("offset",       "gwaith_posy.offset_mc",    "hold the sized OTA's offset sigma against 500 mismatch samples"),
)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="gwaith-posy")
    parser.add_argument("stage", choices=[name for name, _, _ in STAGES],
                        help="; ".join(f"{name}: {words}" for name, _, words in STAGES))
    if not argv or argv[0] in ("-h", "--help"):
        parser.print_help()
        return 0 if argv else 2
    stage = parser.parse_args(argv[:1]).stage
    module = importlib.import_module(dict((name, path) for name, path, _ in STAGES)[stage])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
